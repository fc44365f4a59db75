* bv_buf: unity-gain follower on VDD, a PMOS-input five-transistor OTA driving 5 pF.
.subckt bv_buf VDD VSS VINP VINN VOUT VBN EN PDV

* bias branch, 2 x I_U = 3 nA
XMB1 PB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink, copy of the I_U diode: I_U
XMB2 PB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink, separate instance: I_U
XMPD PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias diode, 3 nA; lvt: Vsg 0.43 V tt, 0.57 V ss 0 C leaves the sinks >= 0.53 V at 1.1 V

* tail, 4 units of the diode: 12 nA
XMT1 T PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit = diode unit (1:1 each); L 20: ro for common-mode and supply rejection
XMT2 T PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT3 T PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT4 T PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit

* input pair: pfet_01v8_lvt W 10 L 8 x 5 = 400 um2 a side, n-well on T (no body effect,
* well capacitance kept off VDD); near weak inversion at 6 nA: gm/Id 18 /V, gm 0.11 uS
XM1A G VINP N1A T sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pair, diode side, drain unit: Pelgrom 10.9 mV.um/sqrt(400 um2) = 0.54 mV a side
XM1B N1A VINP N1B T sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pair, diode side, stack unit
XM1C N1B VINP N1C T sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pair, diode side, stack unit
XM1D N1C VINP N1D T sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pair, diode side, stack unit
XM1E N1D VINP N1E T sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pair, diode side, stack unit
XM1F N1E VINP N1F T sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pair, diode side, stack unit
XM1G N1F VINP N1G T sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pair, diode side, stack unit
XM1H N1G VINP T T sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pair, diode side, source unit
XM2A VOUT VINN N2A T sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pair, output side, drain unit; matches XM1A-H
XM2B N2A VINN N2B T sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pair, output side, stack unit
XM2C N2B VINN N2C T sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pair, output side, stack unit
XM2D N2C VINN N2D T sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pair, output side, stack unit
XM2E N2D VINN N2E T sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pair, output side, stack unit
XM2F N2E VINN N2F T sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pair, output side, stack unit
XM2G N2F VINN N2G T sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pair, output side, stack unit
XM2H N2G VINN T T sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pair, output side, source unit

* mirror load: nfet_01v8_lvt W 16 L 8 x 5 (W/L 0.4, 640 um2 a side): Vgs 0.31 V at
* 6 nA tt, 0.36 V ss 0 C, 0.26 V ff 70 C: the pair's drain unit keeps >= 3.4 VT over
* vdsat at ff 70 C 1.8 V, VINP 0.25 V (input floor); 5.46 mV.um/sqrt(640 um2) = 0.22 mV
* a side, x gm3/gm1 (1.6) at the input; gate area kept small enough that the
* mirror pole and the stack nodes cost 15 deg: PM 75 deg at every corner
XM3A G G N3A VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror diode, drain unit
XM3B N3A G N3B VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror diode, stack unit
XM3C N3B G N3C VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror diode, stack unit
XM3D N3C G N3D VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror diode, stack unit
XM3E N3D G N3E VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror diode, stack unit
XM3F N3E G N3F VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror diode, stack unit
XM3G N3F G N3G VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror diode, stack unit
XM3H N3G G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror diode, source unit
XM4A VOUT G N4A VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror output, drain unit; matches XM3A-H
XM4B N4A G N4B VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror output, stack unit
XM4C N4B G N4C VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror output, stack unit
XM4D N4C G N4D VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror output, stack unit
XM4E N4D G N4E VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror output, stack unit
XM4F N4E G N4F VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror output, stack unit
XM4G N4F G N4G VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror output, stack unit
XM4H N4G G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror output, source unit

* power-down: tail off, VOUT held at VSS
XMpo PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ PB to VDD while EN is low
XMvo VOUT PDV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ VOUT under 2 uV 1 ms after PD rises; off it leaks picoamps from VOUT
* wire loads
CWPB PB VSS 5f $ wire load estimate: bias gate line to 4 tail units
CWT T VSS 10f $ wire load estimate: tail to the two pair stacks and their wells
CWG G VSS 10f $ wire load estimate: mirror gate line along 16 units
.ends bv_buf
