* bv_preg: pre-regulator, PMOS pass with folded error current

.subckt bv_preg VDD VSS VREG VFB VBN G
* pass device, k = 3 units of Md
XMp1 VREG G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of Md; L = 8 for gds over VSD 0.15 to 0.9 V
XMp2 VREG G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of Md
XMp3 VREG G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of Md; k = 3 keeps the G pole far out
* gate diode
XMd G G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 um2 gate: G pole > 20x UGF at 3 nA
* bias sink, 4 unit sinks under a cascode
XMc G VBN NS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, W/L 80x unit: holds NS ~0.15 V, I_b flat over VDD
XMs1 NS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink, I_b = 4 I_U
XMs2 NS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
XMs3 NS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
XMs4 NS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
* error current fold, 1:1
XMx X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L = 0.5: low Vsg leaves Me VDS at ss 1.1 V
XMi G X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches Mx; 8 um2 keeps X pole high
* error stage, VREG = Vgs(Me) + Vgs(Mdd)
XMe X VFB N1 VSS sky130_fd_pr__nfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ W/L 0.6: VREG 0.83 V tt, <= 0.95 V ss 0 C
XMdd N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as Me: second Vgs, halves gm_e
* rail decoupling
XCreg VREG VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ 6 pF: dominant pole, floor 5 pF
* wire loads
CwG G VSS 5f $ wire load estimate
CwX X VSS 3f $ wire load estimate
CwN N1 VSS 2f $ wire load estimate
CwS NS VSS 2f $ wire load estimate
CwR VREG VSS 10f $ wire load estimate
.ends bv_preg
