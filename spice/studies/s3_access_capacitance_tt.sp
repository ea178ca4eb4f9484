S3 gate and drain capacitance of one access transistor, tt
* The bitcell is not drawn yet. The access device takes the size that the
* case assumes, with an assumed 0.29 um of contacted diffusion beyond the gate.
* Each capacitance is charge over swing, from the integrated current of a
* meter in series with the swung terminal.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* supplies
Vhigh high 0 dc 1.8
Vgate_ramp gate_ramp 0 pwl(0 0 0.1n 0 0.2n 1.8)
Vdrain_small drain_small 0 pwl(0 1.8 0.1n 1.8 0.2n 1.7)
Vdrain_read drain_read 0 pwl(0 1.8 0.1n 1.8 0.2n 1.0)

* gate swing 0 to 1.8 V with drain and source at 0 V
Vmeter_gate_low gate_ramp gate_low dc 0
Xgate_low 0 gate_low 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate swing with the bitline at 1.8 V and a stored 0
Vmeter_gate_zero gate_ramp gate_zero dc 0
Xgate_zero high gate_zero 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate swing with the bitline at 1.8 V and a stored 1
Vmeter_gate_one gate_ramp gate_one dc 0
Xgate_one high gate_one high 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drain swing 1.8 to 1.7 V, gate and source at 0 V
Vmeter_drain_small drain_small drain_small_device dc 0
Xdrain_small drain_small_device 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vmeter_overlap_small drain_small overlap_small_device dc 0
Xoverlap_small overlap_small_device 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* drain swing 1.8 to 1.0 V, the read swing of the case
Vmeter_drain_read drain_read drain_read_device dc 0
Xdrain_read drain_read_device 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vmeter_overlap_read drain_read overlap_read_device dc 0
Xoverlap_read overlap_read_device 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.control
option temp=25
tran 1p 2n

* integrate the charge of each meter
meas tran charge_gate_low integ i(vmeter_gate_low) from=0 to=2n
meas tran charge_gate_zero integ i(vmeter_gate_zero) from=0 to=2n
meas tran charge_gate_one integ i(vmeter_gate_one) from=0 to=2n
meas tran charge_drain_small integ i(vmeter_drain_small) from=0 to=2n
meas tran charge_overlap_small integ i(vmeter_overlap_small) from=0 to=2n
meas tran charge_drain_read integ i(vmeter_drain_read) from=0 to=2n
meas tran charge_overlap_read integ i(vmeter_overlap_read) from=0 to=2n
.endc
.end
