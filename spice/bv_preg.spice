* bv_preg: pre-regulator, a PMOS pass device closed through a common-source error stage.

.subckt bv_preg VDD VSS VREG VFB VBN G EN PDV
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
XMe1 X VFB E1 N1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ Me: eight lvt units in series (W/L 1/381), near moderate inversion: its VGS falls less with temperature than a wide device's, which narrows VREG's spread from ss 0 C to ff 70 C
XMe2 E1 VFB E2 N1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe3 E2 VFB E3 N1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe4 E3 VFB E4 N1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe5 E4 VFB E5 N1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe6 E5 VFB E6 N1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe7 E6 VFB E7 N1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe8 E7 VFB N1 N1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ source unit; all eight share the isolated p-well on N1
XMdd N1 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.4 l=20 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ lvt near its threshold: smallest TC for the second Vgs; W sets VREG: 0.92 V ss 0 C, 0.86 tt, 0.78 ff 70 C
* power-down: pass device off, rail discharged
XMoff G EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ G to VDD while EN is low; regular Vth: femtoamps into G once running
XMdis VREG PDV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ VREG under 1 % in 1.6 us at ss 0 C; off it leaks picoamps, far under a unit of I_b
* rail decoupling, four MIM units (6 pF)
XCreg1 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 $ dominant pole, unity gain at 3 to 5 kHz over the corners; floor 5 pF
XCreg2 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 $ units of at most 30 um a side
XCreg3 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCreg4 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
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
