* bitcell_row_2 with R5 (WL.t1 to WL.t0, 440.228 ohm) removed, which leaves the access gate on WL.t0 open

.subckt bitcell_row_bare_2 WL BL_0 BLB_0 BL_1 BLB_1 VGND VPWR
X0 a_111_212.t1 a_40_126.t4 VPWR.t5 VPWR.t4 sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1638 ps=1.2 w=0.42 l=0.15
X1 a_549_212.t0 a_478_126.t3 VGND.t3 VGND.t2 sky130_fd_pr__nfet_01v8 ad=0.1856 pd=1.86 as=0.2496 ps=1.42 w=0.64 l=0.15
X2 VGND.t5 a_549_212.t3 a_478_126.t1 VGND.t4 sky130_fd_pr__nfet_01v8 ad=0.2496 pd=1.42 as=0.1856 ps=1.86 w=0.64 l=0.15
X3 a_111_212.t2 WL.t2 BLB_0.t0 VGND.t7 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.147 ps=1.54 w=0.42 l=0.15
X4 VPWR.t7 a_111_212.t4 a_40_126.t1 VPWR.t6 sky130_fd_pr__pfet_01v8 ad=0.1638 pd=1.2 as=0.1218 ps=1.42 w=0.42 l=0.15
X5 a_111_212.t0 a_40_126.t3 VGND.t11 VGND.t10 sky130_fd_pr__nfet_01v8 ad=0.1856 pd=1.86 as=0.2496 ps=1.42 w=0.64 l=0.15
X6 VGND.t1 a_111_212.t3 a_40_126.t0 VGND.t0 sky130_fd_pr__nfet_01v8 ad=0.2496 pd=1.42 as=0.1856 ps=1.86 w=0.64 l=0.15
X7 a_549_212.t1 a_478_126.t4 VPWR.t1 VPWR.t0 sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1638 ps=1.2 w=0.42 l=0.15
X8 a_478_126.t2 WL.t1 BL_1.t0 VGND.t8 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.147 ps=1.54 w=0.42 l=0.15
X9 VPWR.t3 a_549_212.t4 a_478_126.t0 VPWR.t2 sky130_fd_pr__pfet_01v8 ad=0.1638 pd=1.2 as=0.1218 ps=1.42 w=0.42 l=0.15
X10 a_40_126.t2 WL.t3 BL_0.t0 VGND.t6 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.147 ps=1.54 w=0.42 l=0.15
X11 a_549_212.t2 WL.t0 BLB_1.t0 VGND.t9 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.147 ps=1.54 w=0.42 l=0.15
R0 BLB_1 BLB_1.t0 253.022
R1 BL_1 BL_1.t0 253.022
R2 BLB_0 BLB_0.t0 253.022
R3 BL_0 BL_0.t0 253.022
R4 WL WL.t3 451.163
R6 WL.t3 WL.t2 440.228
R7 WL.t2 WL.t1 263.493
R8 VPWR.t4 VPWR.t2 886.668
R9 VPWR.n5 VPWR.n2 626.035
R10 VPWR.n1 VPWR.n0 626.035
R11 VPWR.n5 VPWR.n4 370
R12 VPWR.n3 VPWR.n1 370
R13 VPWR.n3 VPWR.t0 327.223
R14 VPWR.t2 VPWR.n3 327.223
R15 VPWR.n4 VPWR.t4 327.223
R16 VPWR.n4 VPWR.t6 327.223
R17 VPWR.n2 VPWR.t5 182.929
R18 VPWR.n2 VPWR.t7 182.929
R19 VPWR.n0 VPWR.t1 182.929
R20 VPWR.n0 VPWR.t3 182.929
R21 VPWR.n6 VPWR.n1 37.5336
R22 VPWR.n6 VPWR.n5 27.3711
R23 VPWR VPWR.n6 1.83223
R24 VGND.t8 VGND.t7 1293.19
R25 VGND.n3 VGND.n1 1170
R26 VGND.n5 VGND.n4 1170
R27 VGND.n4 VGND.t2 733.333
R28 VGND.n4 VGND.t4 733.333
R29 VGND.t10 VGND.n3 733.333
R30 VGND.n3 VGND.t0 733.333
R31 VGND.t2 VGND.t9 346.954
R32 VGND.t4 VGND.t8 346.954
R33 VGND.t7 VGND.t10 346.954
R34 VGND.t0 VGND.t6 346.954
R35 VGND.n1 VGND.n0 270.836
R36 VGND.n5 VGND.n2 270.836
R37 VGND.n0 VGND.t11 73.1255
R38 VGND.n0 VGND.t1 73.1255
R39 VGND.n2 VGND.t3 73.1255
R40 VGND.n2 VGND.t5 73.1255
R41 VGND.n6 VGND.n5 37.3389
R42 VGND.n6 VGND.n1 27.4264
R43 VGND VGND.n6 0.0822308
R44 a_478_126.t0 a_478_126.n1 686.894
R45 a_478_126.n1 a_478_126.n2 222.776
R46 a_478_126.n2 a_478_126.t3 330.63
R47 a_478_126.n2 a_478_126.t4 137.829
R48 a_478_126.n1 a_478_126.n0 79.0593
R49 a_478_126.n0 a_478_126.t2 281.771
R50 a_478_126.n0 a_478_126.t1 212.189
R51 a_549_212.t1 a_549_212.n1 727.553
R52 a_549_212.n1 a_549_212.n2 222.776
R53 a_549_212.n2 a_549_212.t3 157.109
R54 a_549_212.n2 a_549_212.t4 311.349
R55 a_549_212.n1 a_549_212.n0 38.4005
R56 a_549_212.n0 a_549_212.t2 281.771
R57 a_549_212.n0 a_549_212.t0 212.189
R58 a_40_126.t1 a_40_126.n1 686.894
R59 a_40_126.n1 a_40_126.n2 222.776
R60 a_40_126.n2 a_40_126.t3 330.63
R61 a_40_126.n2 a_40_126.t4 137.829
R62 a_40_126.n1 a_40_126.n0 79.0593
R63 a_40_126.n0 a_40_126.t2 281.771
R64 a_40_126.n0 a_40_126.t0 212.189
R65 a_111_212.t1 a_111_212.n1 727.553
R66 a_111_212.n1 a_111_212.n2 222.776
R67 a_111_212.n2 a_111_212.t3 157.109
R68 a_111_212.n2 a_111_212.t4 311.349
R69 a_111_212.n1 a_111_212.n0 38.4005
R70 a_111_212.n0 a_111_212.t2 281.771
R71 a_111_212.n0 a_111_212.t0 212.189
C0 WL VPWR 0.01865f
C1 BLB_1 VPWR 0.49905f
C2 BLB_0 VPWR 0.50768f
C3 BLB_1 WL 0.00466f
C4 BLB_0 WL 0.0057f
C5 BL_1 VPWR 0.06407f
C6 VPWR BL_0 0.05538f
C7 BL_1 WL 0.00569f
C8 WL BL_0 0.02976f
C9 BLB_1 BL_1 0
C10 BL_1 BLB_0 0.24947f
C11 BLB_0 BL_0 0
C12 BLB_1 VGND 0.82293f
C13 BL_1 VGND 0.94339f
C14 BLB_0 VGND 0.89705f
C15 BL_0 VGND 0.87488f
C16 WL VGND 0.62858f
C17 VPWR VGND 2.30993f
C18 a_111_212.t1 VGND 0.04647f
C19 a_111_212.t0 VGND 0.0625f
C20 a_111_212.n0 VGND 0.07817f
C21 a_111_212.t2 VGND 0.04699f
C22 a_111_212.n1 VGND 0.15078f
C23 a_111_212.t4 VGND 0.03223f
C24 a_111_212.t3 VGND 0.02563f
C25 a_111_212.n2 VGND 0.09651f
C26 a_40_126.t1 VGND 0.04037f
C27 a_40_126.t0 VGND 0.05837f
C28 a_40_126.n0 VGND 0.08898f
C29 a_40_126.t2 VGND 0.04389f
C30 a_40_126.n1 VGND 0.12789f
C31 a_40_126.t4 VGND 0.01681f
C32 a_40_126.t3 VGND 0.03737f
C33 a_40_126.n2 VGND 0.09f
C34 a_549_212.t1 VGND 0.04012f
C35 a_549_212.t0 VGND 0.05395f
C36 a_549_212.n0 VGND 0.06748f
C37 a_549_212.t2 VGND 0.04057f
C38 a_549_212.n1 VGND 0.13015f
C39 a_549_212.t4 VGND 0.02782f
C40 a_549_212.t3 VGND 0.02213f
C41 a_549_212.n2 VGND 0.08331f
C42 a_478_126.t0 VGND 0.04595f
C43 a_478_126.t1 VGND 0.06644f
C44 a_478_126.n0 VGND 0.10129f
C45 a_478_126.t2 VGND 0.04996f
C46 a_478_126.n1 VGND 0.14558f
C47 a_478_126.t4 VGND 0.01914f
C48 a_478_126.t3 VGND 0.04254f
C49 a_478_126.n2 VGND 0.10245f
C50 VPWR.t1 VGND 0.01343f
C51 VPWR.t3 VGND 0.01343f
C52 VPWR.n0 VGND 0.02766f
C53 VPWR.n1 VGND 0.09619f
C54 VPWR.t5 VGND 0.01343f
C55 VPWR.t7 VGND 0.01343f
C56 VPWR.n2 VGND 0.02766f
C57 VPWR.t0 VGND 0.19094f
C58 VPWR.n3 VGND 0.09286f
C59 VPWR.t2 VGND 0.19094f
C60 VPWR.t4 VGND 0.19094f
C61 VPWR.t6 VGND 0.19094f
C62 VPWR.n4 VGND 0.09286f
C63 VPWR.n5 VGND 0.01433f
C64 VPWR.n6 VGND 0.44367f
C65 WL.t0 VGND 0.01248f
C66 WL.t1 VGND 0.01966f
C67 WL.t2 VGND 0.01966f
C68 WL.t3 VGND 0.02569f
C69 BL_0.t0 VGND 0.01908f
C70 BLB_0.t0 VGND 0.08815f
C71 BL_1.t0 VGND 0.04312f
C72 BLB_1.t0 VGND 0.06156f
.ends

