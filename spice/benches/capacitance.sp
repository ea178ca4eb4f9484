* taprow bench: input pin capacitance as charge over swing
* The pin rises at trise and falls at tfall; the charge that its source delivers over each
* ramp and the settling after it, over the swing, is the pin's capacitance.
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}
.options reltol=1e-5 trtol=1
.param ramp=1e-10

Vdd vdd 0 ${vdd}
Vpin pin 0 pwl(0 0 ${trise} 0 '${trise}+ramp' ${vdd} ${tfall} ${vdd} '${tfall}+ramp' 0)
${side_sources}
${instance}
${loads}

.control
tran ${step} ${stop} 0 ${max_step}
meas tran charge_rise integ i(Vpin) from=${trise} to=${tfall}
meas tran charge_fall integ i(Vpin) from=${tfall} to=${stop}
.endc
.end
