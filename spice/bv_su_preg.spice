* bv_su_preg: pre-regulator start-up. The supply ramp lifts KICK through Cc; XMk pulls G low
* (pass device on, VREG follows VDD) until VBN is up; XMr1/XMr2 then hold KICK at VSS and
* XMk is off (pA). No DC path once started.
* The release is deliberately weak (half a unit): released early, at VREG ~0.55 V with VBN
* partly up, the loop sits in a stuck state at ff 70 C (10 ms ramp): Mp's off-leakage feeds
* the gated load and Me still out-draws the small I_b.

.subckt bv_su_preg VDD VSS G VBN
* supply coupling onto KICK
XCc KICK VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF: KICK ~0.9 VDD on a 100 us ramp, ~0.55 V on a 10 ms ramp
* kick, pulls G low
XMk G KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ est. ~0.1 uA at KICK 0.55 V, far above Md (1.5 nA); L = 2: 1 pA off at ff 70 C 1.8 V
* release, KICK to VSS once VBN is up: two generator units in series (I_U/2)
XMr1 KICK VBN R1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak enough to hold KICK until VBN is fully up on a 10-30 ms ramp
XMr2 R1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong enough to clear KICK within ~1 ms after a 100 us ramp
* wire loads
CwK KICK VSS 2f $ wire load estimate
CwR R1 VSS 1f $ wire load estimate
.ends bv_su_preg
