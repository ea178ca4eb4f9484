* Weak inverter for the settling-window tests: the two devices of the kit's inv_1 drive Y through
* 2 Mohm, so that Y into 0.16 pF has a time constant of about 320 ns, more than the bounded retries
* of the drive run can wait for.
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Yd VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Yd VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
R0 Yd Y 2e6
.ends
