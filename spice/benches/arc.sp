* taprow bench: delay and output slew of one combinational arc
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}
.options reltol=1e-5 trtol=1
.param ramp=1e-10 load=1e-15

Vdd vdd 0 ${vdd}
Vin in 0 pwl(0 ${start_level} ${tstart} ${start_level} '${tstart}+ramp' ${end_level})
${side_sources}
${instance}
Cload out 0 'load'

.control
tran ${step} ${stop} 0 ${max_step}
meas tran delay trig v(in) val=${input_level} ${input_edge}=1 targ v(out) val=${output_level} ${output_edge}=1
meas tran slew trig v(out) val=${slew_first} ${output_edge}=1 targ v(out) val=${slew_second} ${output_edge}=1
.endc
.end
