* bv_su_preg: pre-regulator start-up, off once VBN is up

.subckt bv_su_preg VDD VSS G VBN
* supply coupling onto KICK
XCc KICK VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.21 pF: KICK ~0.95 VDD on a ramp; bottom plate on VDD
* kick, pulls G low
XMk G KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ uA at KICK 0.7 V beats Md; L = 2 for pA off leakage
* release, KICK to VSS once VBN is up
XMr KICK VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 I_U: clears KICK in ~15 us, zero VDS after
* wire loads
CwK KICK VSS 2f $ wire load estimate
.ends bv_su_preg
