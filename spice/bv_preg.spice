* bv_preg: pre-regulator. PMOS pass Mp = 6 x Md mirroring the diode Md at G; common-source
* error NMOS Me (gate VFB) over the diode Mdd, so VREG = Vgs(Me) + Vgs(Mdd); Me's current I_e
* is folded onto G through Mx/Mi; Ms sinks I_b = 4 I_U from G on VBN.
* Setpoint: I_e = I_b - I_VREG/k. At 5 I_U of load plus the generator's 1 I_U:
* I_b 5.8 nA, Md 1.5 nA, I_e 4.3 nA, Mp 9 nA; block current 10 nA at tt 1.2 V.
* Me sits in an isolated p-well (deep n-well) with its body on its source: Me's body
* effect would add part of Mdd's -1 mV/K to Vgs(Me). VREG spread ss 0 C 1.1 V to ff 70 C 1.8 V:
* 196 mV here, against 257 mV for the draft (Me body on VSS, nfet_01v8 Mdd); window 200 mV.

.subckt bv_preg VDD VSS VREG VFB VBN G
* pass device, k = 6 units of Md (separate instances, one row with Md)
XMp1 VREG G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of Md; L = 8: lowest gds at the 0.15 V dropout knee (L = 20 at k = 3 and L = 4 both worse at ss 1.1 V)
XMp2 VREG G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of Md
XMp3 VREG G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of Md
XMp4 VREG G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of Md
XMp5 VREG G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of Md
XMp6 VREG G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of Md; k = 6 doubles loop gain over k = 3 (PSRR at ss 1.1 V 38 -> 63 dB); PM still 76 deg
* gate diode
XMd G G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5 nA; 8 um2 gate keeps the G pole (7 gates) about 4x the UGF: PM 75-78 deg
* bias sink, 4 unit sinks under a cascode
XMc G VBN NS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt at W/L 4 on the same gate: holds NS at 0.145-0.17 V, I_b flat over VDD
XMs1 NS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink (the generator's W=1 L=20 unit), I_b = 4 I_U
XMs2 NS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
XMs3 NS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
XMs4 NS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
* error current fold, 1:1
XMx X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ W/L 0.5: Vsg 0.46 V at ss 0 C leaves Me 0.22 V of VDS at 1.1 V; 72 um2 against mismatch, which moves I_e and VREG
XMi G X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches Mx; at 72 um2 the X pole still sits several times above the UGF
* error stage, VREG = Vgs(Me) + Vgs(Mdd) at I_e
XMe X VFB N1 N1 sky130_fd_pr__nfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ body on source (deep n-well); W sets VREG: 0.948 V ss 0 C, 0.863 tt, 0.751 ff 70 C
XMdd N1 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lvt near its threshold (3 nA/um): smallest TC for the second Vgs
* rail decoupling
XCreg VREG VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ 6 pF: dominant pole, UGF 7 kHz; floor 5 pF
* wire loads
CwG G VSS 8f $ wire load estimate
CwX X VSS 3f $ wire load estimate
CwN N1 VSS 5f $ wire load estimate
* Me's isolated p-well: its deep n-well sits on the rail, not VDD, so the well junction couples
* no supply into N1. The kit's pw2dn and ps2dn junction capacitance for a 10 x 25 um island, at
* its reverse bias (0.48 V and 0.85 V) and process corner
CJw N1 VREG {1e-12*(250*sw_pw_dnw_cj*pwr(1.817,-0.33982) + 70*3.743e-4*sw_func_pw_dnw_cj*pwr(1.898,-0.23357))}
CJdn VSS VREG {1e-12*(600*sw_dnw_sub_cj*pwr(2.589,-0.49) + 100*8.1664e-4*sw_func_dnw_sub_cj*pwr(2.589,-0.20024))}
CwS NS VSS 2f $ wire load estimate
CwR VREG VSS 10f $ wire load estimate
.ends bv_preg
