* two binned devices, one card value garbled
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
+
.param l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0 nrd = {0.14/w} nrs = {0.14/w}
+ sa = 0 sb = 0 sd = 0
+ swx_vth = {sw_shift+sw_mm*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
+ swx_nrds = {100*nf/w+400}
Msky130_fd_pr__nfet_01v8 d g s b nmodel l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nrd = {nrd}
* + deltox = 0
+ nrs = {nrs} sa = {sa} sb = {sb} sd = {sd} nf = {nf}
+ delvto = {swx_vth*(0.05*7/w+0.95)}
.model nmodel.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5 rsh = {swx_nrds*} vth0 = 0.45
.model nmodel.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 1E-6
+ wmax = 5E-6 version = 4.5 rsh = {swx_nrds} vth0 = 0.47
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b mult=1
.param l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0 nrd = {0.14/w} nrs = {0.14/w} sa = 0 sb = 0 sd = 0
Msky130_fd_pr__pfet_01v8 d g s b pmodel l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nrd = {nrd}
+ nrs = {nrs} nf = {nf} delvto = {-sw_shift}
.model pmodel.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 2E-6 wmin = 4.2E-7
+ wmax = 1E-5 version = 4.5 vth0 = -0.4
.ends sky130_fd_pr__pfet_01v8
