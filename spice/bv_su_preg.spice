* bv_su_preg: start-up of the pre-regulator loop, a kick on G that only a loop at rest can fire.

.subckt bv_su_preg VDD VSS G VBN EN PDV
* coupling from EN onto C: EN follows a supply ramp and rises when PD falls
XCc C EN sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF: C ~0.9 of EN's edge; ~0.55 V on a 10 ms supply ramp
* gate of the kick: open while VBN is at VSS, shut by a started VBN
XMg KICK VBN C VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt: passes C from 0.5 V up with VBN at VSS; W/L 1/48 keeps it under the releases' current with C 0.3 V above VBN; body on VDD deepens its threshold once started
* kick, pulls G low
XMk G KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ est. ~0.1 uA at KICK 0.55 V, far above Md (1.5 nA); L = 2: 1 pA off at ff 70 C 1.8 V
* releases, C and KICK to VSS once VBN is up: two generator units in series (I_U/2) each
XMr1 KICK VBN R1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak enough to hold KICK until VBN is fully up on a 10-30 ms ramp
XMr2 R1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong enough to clear KICK within ~1 ms after a 100 us ramp
XMrc1 C VBN RC VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMr1, for C: clears a supply edge's charge off C in ~0.2 ms
XMrc2 RC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMr2
* clamps, C and KICK held at VSS while powered down
XMcc C PDV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ zero VDS once started: no current
XMkc KICK PDV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMcc
* supply-loss reset: HOLD keeps the running supply's charge once the supply is gone, and RST,
* an inverter of the supply run from HOLD, clears VBN and EN from it
XMh HOLD HOLD VDD HOLD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ diode, body on HOLD: blocks once the supply falls; regular Vth: pA back through it, so HOLD lasts for tens of ms
XCh HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF against about 20 fF on RST
XMrp RST VDD HOLD HOLD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ RST to HOLD once the supply is a threshold under HOLD; weak, so XMrn holds RST down in a dip to 0.5 V
XMrn RST VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ RST at VSS from a supply of about 0.5 V up
XMcv VBN RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VBN's gates keep 0.3 V for tens of ms through XMN1 alone, which shuts both kicks' gates
XMce EN RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EN keeps 0.4 V on its drain junction, which takes that much off the next edge
* wire loads
CwC C VSS 2f $ wire load estimate
CwK KICK VSS 2f $ wire load estimate
CwR R1 VSS 1f $ wire load estimate
CwRC RC VSS 1f $ wire load estimate
CwH HOLD VSS 1f $ wire load estimate
CwT RST VSS 2f $ wire load estimate
.ends bv_su_preg
