* bv_su_igen: start-up of the generator loop, a kick on VBP that only a loop at rest can fire.

.subckt bv_su_igen EN VSS VBN VBP PDV
* coupling from EN onto C: EN follows a supply ramp and rises when PD falls
XCc C EN sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF: C ~0.9 of EN's edge
* gate of the kick: open while VBN is at VSS, shut by a started VBN
XMg KICK VBN C EN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the pre-regulator's start-up: a supply step lifts C only ~0.15 V over VBN, where XMg carries less than the releases
* kick, pulls VBP low
XMk VBP KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick: uA at KICK 0.7 V; L = 4 holds its VGS = 0 leakage at pA
* releases, KICK and C to VSS once VBN is up: two unit sinks in series (I_U/2) each
XMr1 KICK VBN R1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lets go only once VBN is near its level
XMr2 R1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears KICK in ~0.1 ms
XMrc1 C VBN RC VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMr1, for C: clears a supply edge's charge off C
XMrc2 RC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMr2
* power-down: C and KICK clamped, VBN to VSS
XMc KICK PDV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ KICK at VSS while PDV is high
XMcc C PDV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMc, for C
XMo VBN PDV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ VBN's gates (several pF) would take ms to leak down through XMN1 alone
.ends bv_su_igen
