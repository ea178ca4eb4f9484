* taprow bench: clock to output and data constraint of an edge-triggered flip-flop
* CLK loads v0 on a fast first edge; D moves to v1 on a fast edge at tdata, then to v2
* on the constrained edge that starts at dstart; the measured CLK edge starts at tclock.
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}
.options reltol=1e-5 trtol=1
.param ramp=1e-10 load=1e-15 dramp=1e-10 dstart=2e-9 tclock=3e-9

Vdd vdd 0 ${vdd}
Vclk clk 0 pwl(0 0 ${tfirst} 0 '${tfirst}+${fast}' ${vdd} ${tfall} ${vdd} '${tfall}+${fast}' 0 'tclock' 0 'tclock+ramp' ${vdd})
Vd d 0 pwl(0 ${v0} ${tdata} ${v0} '${tdata}+${fast}' ${v1} 'dstart' ${v1} 'dstart+dramp' ${v2})
${instance}
Cload q 0 'load'

.control
tran ${step} ${stop} 0 ${max_step}
meas tran qstart find v(q) at=${tclock}
meas tran qend find v(q) at=${tend}
meas tran delay trig v(clk) val=${clock_level} rise=1 td=${tclock} targ v(q) val=${output_level} ${output_edge}=LAST
meas tran slew trig v(q) val=${slew_first} ${output_edge}=LAST targ v(q) val=${slew_second} ${output_edge}=LAST
.endc
.end
