* test input: drawn blocks as extracted (devices renumbered), numbers chosen for the test
.subckt bv_igen VREG VSS VBN VBP IC1 IC2
X1 net_n20_435_49_315 VBN VBP VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
X2 x vr xmr1_m1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.06 pd=0.71 as=0.06 ps=0.71 w=0.42 l=20
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
Cw0 VBN VSS 1e-15
.ends bv_igen
.subckt bv_core IC1 IC2 VREF VSS WELL V1
X0 v1 IC1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
X4 VREF VSS sky130_fd_pr__cap_mim_m3_1 l=32 w=32
.ends bv_core
