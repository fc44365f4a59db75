* bv_su_igen: start-up of the generator loop, with no current once started.

.subckt bv_su_igen VREG VSS VBN VBP
XCc KICK VREG sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 6x KICK's own load: KICK ~0.85 VREG on a ramp; bottom plate on VREG
XMk VBP KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick: uA at KICK 0.7 V; L = 4 holds its VGS = 0 leakage at pA
XMr1 KICK VBN R1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ release, two unit sinks in series (I_U/2): lets go only once VBN is near its level,
XMr2 R1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ which shortens the slow-ramp start (ss 15.5 -> 10.8 ms); still clears KICK in ~0.1 ms
.ends bv_su_igen
