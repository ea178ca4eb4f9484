Predecode line driver output resistance, tt
* The driver is an inverter of a 4.0/0.15 um pfet and a 2.0/0.15 um nfet,
* with 0.29 um of contacted diffusion beyond the gate. It drives a lumped
* 250 fF load from a 20 ps input ramp, once rising and once falling, and its
* effective resistance is t50 / (ln 2 C) of each output edge.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.param cload=250f

* supply
Vsupply vdd 0 1.8

* input rises at 1 ns and falls at 6 ns, each in 20 ps
Vin in 0 pwl(0 0 1n 0 1.02n 1.8 6n 1.8 6.02n 0)

* driver
XMpull_up out in vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpull_down out in 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load
Cload out 0 {cload}

.control
set noaskquit
tran 1p 11n
meas tran t50_fall trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
meas tran t50_rise trig v(in) val=0.9 fall=1 targ v(out) val=0.9 rise=1
let r_fall = t50_fall / (ln(2) * 250e-15)
let r_rise = t50_rise / (ln(2) * 250e-15)
echo "predecode_driver t50_fall_s $&t50_fall r_fall_ohm $&r_fall"
echo "predecode_driver t50_rise_s $&t50_rise r_rise_ohm $&r_rise"
quit
.endc
.end
