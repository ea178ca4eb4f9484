* taprow bench: clock to output, setup, hold and input capacitance of an edge-triggered flip-flop
* CLK loads Q on a fast first edge and falls; D moves to its held level, then makes the
* constrained edge; the measured CLK edge starts at tclock. A pulse-width point makes a CLK
* pulse from tclock instead, and D returns to the old level once the pulse is over; Q is judged
* on the CLK edge that captures. Each input is a four-edge source whose levels, times and ramps
* are .param values, so every point runs on this one circuit.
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
* block clock_to_q
tran ${step} ${stop} 0 ${max_step}
meas tran qstart find v(out_${output}) at=${tclock}
meas tran qend find v(out_${output}) at=${tend}
meas tran delay trig v(in_${clock}) val=${clock_level} rise=1 td=${tclock} targ v(out_${output}) val=${output_level} ${output_edge}=LAST
meas tran slew trig v(out_${output}) val=${slew_first} ${output_edge}=LAST targ v(out_${output}) val=${slew_second} ${output_edge}=LAST
* block capacitance
tran ${step} ${stop} 0 ${max_step}
meas tran charge_rise integ i(vin_${input}) from=${trise} to=${tfall}
meas tran charge_fall integ i(vin_${input}) from=${tfall} to=${stop}
.endc
.end
