* taprow bench: a latch transparent while its enable is high
* gate_to_q: the enable loads Q on a first pulse and closes, D moves to the new level, and the
* measured enable edge at tclock opens the latch. d_to_q: the enable is held high and D moves.
* setup: D moves before the enable closes at tclose, and the new level must pass to Q with its
* D to Q delay pushed out no more than the bisection allows. hold: D moves after the enable
* closes, and Q must keep the held level. A pulse-width point opens the enable for one pulse
* from tclock, and D returns to the old level after it closes. Each input is a four-edge source
* whose levels, times and ramps are .param values, so every point runs on this one loaded circuit.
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
* block gate_to_q
tran ${step} ${stop} 0 ${max_step}
meas tran qstart find v(out_${output}) at=${tclock}
meas tran qend find v(out_${output}) at=${tend}
meas tran delay trig v(in_${clock}) val=${clock_level} rise=1 td=${tclock} targ v(out_${output}) val=${output_level} ${output_edge}=LAST
meas tran slew trig v(out_${output}) val=${slew_first} ${output_edge}=LAST targ v(out_${output}) val=${slew_second} ${output_edge}=LAST
* block d_to_q
tran ${step} ${stop} 0 ${max_step}
meas tran qend find v(out_${output}) at=${tend}
meas tran delay trig v(in_${input}) val=${input_level} ${input_edge}=1 targ v(out_${output}) val=${output_level} ${output_edge}=1
meas tran slew trig v(out_${output}) val=${slew_first} ${output_edge}=1 targ v(out_${output}) val=${slew_second} ${output_edge}=1
* block setup
tran ${step} ${stop} 0 ${max_step}
meas tran qstart find v(out_${output}) at=${dstart}
meas tran qend find v(out_${output}) at=${tend}
meas tran delay trig v(in_${data}) val=${data_level} ${data_edge}=1 td=${dstart} targ v(out_${output}) val=${output_level} ${output_edge}=LAST
* block hold
tran ${step} ${stop} 0 ${max_step}
meas tran qstart find v(out_${output}) at=${tclose}
meas tran qend find v(out_${output}) at=${tend}
meas tran qmax max v(out_${output}) from=${tclose} to=${tend}
meas tran qmin min v(out_${output}) from=${tclose} to=${tend}
* block capacitance
tran ${step} ${stop} 0 ${max_step}
meas tran charge_rise integ i(vin_${input}) from=${trise} to=${tfall}
meas tran charge_fall integ i(vin_${input}) from=${tfall} to=${stop}
.endc
.end
