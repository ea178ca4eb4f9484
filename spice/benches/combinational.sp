* taprow bench: delay, slew and input capacitance of a combinational cell
* Input P starts at p_v0 and ramps to p_v1 from p_t1 over p_r1, and so on to p_v4 from p_t4
* over p_r4. Levels, times, ramps and loads are .param values, so every arc and capacitance
* point of the cell runs on this one loaded circuit.
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}
.options reltol=1e-5 trtol=1
.param ${parameters}

Vdd vdd 0 ${vdd}
${sources}
${instance}
${loads}

.control
* block arc
tran ${step} ${stop} 0 ${max_step}
meas tran qend find v(out_${output}) at=${tend}
meas tran delay trig v(in_${input}) val=${input_level} ${input_edge}=1 targ v(out_${output}) val=${output_level} ${output_edge}=1
meas tran slew trig v(out_${output}) val=${slew_first} ${output_edge}=1 targ v(out_${output}) val=${slew_second} ${output_edge}=1
* block capacitance
tran ${step} ${stop} 0 ${max_step}
meas tran charge_rise integ i(vin_${input}) from=${trise} to=${tfall}
meas tran charge_fall integ i(vin_${input}) from=${tfall} to=${stop}
.endc
.end
