S2 bitline leakage through off access transistors, tt
* The bitcell is not drawn yet. The access device takes the size that the
* case assumes, with an assumed 0.29 um of contacted diffusion beyond the gate.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* one off access transistor, bitline to a stored 0
Vbitline bitline_source 0 dc 1.8
Vmeter bitline_source bitline dc 0
Xaccess bitline 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* keeper-free bitline of 199 off cells
Cline line 0 200f
Xcells line 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=199
.ic v(line)=1.8

.control
* Measure once at the default gmin of 1e-12 S first. It adds about 1.8 pA a
* device at 1.8 V, which hides the real leakage at 25 C.
option temp=25
dc vbitline 1.0 1.8 0.05
meas dc ioff_default_gmin_25c find i(vmeter) at=1.8

* lower gmin below the leakage
option gmin=1e-18
dc vbitline 1.0 1.8 0.05
meas dc ioff_25c find i(vmeter) at=1.8
meas dc ioff_25c_at_1v0 find i(vmeter) at=1.0

* repeat at 100 C
option temp=100
dc vbitline 1.0 1.8 0.05
meas dc ioff_100c find i(vmeter) at=1.8
meas dc ioff_100c_at_1v0 find i(vmeter) at=1.0

* let the line fall 0.8 V at 100 C
tran 0.1u 5m 0 0.5u
meas tran fall_100c when v(line)=1.0 fall=1
.endc
.end
