* bv_buf: PMOS-input 5T OTA follower on VDD
.subckt bv_buf VDD VSS VINP VINN VOUT VBN

* bias branch, 2 x I_U
XMB1 PB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit sink, I_U
XMB2 PB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit sink, I_U
XMPD PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ reference diode, 3 nA; long L: ro, small W: gate area

* tail, 1:4 of the diode
XMT1 T PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ tail unit, 3 nA, same as diode
XMT2 T PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ tail unit, 3 nA, same as diode
XMT3 T PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ tail unit, 3 nA, same as diode
XMT4 T PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ tail unit, 3 nA, same as diode

* input pair, n-well on T
XM1A G VINP P1 T sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ 2 x 50 um2: offset sigma; L 40 total: gain
XM1B P1 VINP T T sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ 2 x 50 um2: offset sigma; L 40 total: gain
XM2A VOUT VINN P2 T sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ 2 x 50 um2: offset sigma; L 40 total: gain
XM2B P2 VINN T T sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ 2 x 50 um2: offset sigma; L 40 total: gain

* mirror load, lvt
XM3A G G G1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ W/L 2/3 over L 60: Vgs near VREF, low gds
XM3B G1 G G2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ W/L 2/3 over L 60: Vgs near VREF, low gds
XM3C G2 G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ W/L 2/3 over L 60: Vgs near VREF, low gds
XM4A VOUT G O1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ matches XM3A
XM4B O1 G O2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ matches XM3B
XM4C O2 G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ matches XM3C

* wire loads
CWPB PB VSS 5f $ wire load estimate
CWT T VSS 5f $ wire load estimate
CWG G VSS 5f $ wire load estimate
.ends bv_buf
