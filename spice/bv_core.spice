* bv_core: two stacked threshold-difference cells (design review R1). Each cell gives
* Vgs(Mb) - Vgs(Mt): the nfet_01v8/lvt threshold difference (CTAT) plus the PTAT term of Mt's
* larger W/L; Mt 1/13 against Mb 1/20 (ratio 1.54) cancels the two near 30 C, at ~0.113 V a cell,
* VREF ~0.226 V at tt. Every device is 2 series x 2 parallel separate unit instances (the W/L of
* one unit on four times its area): sigma(VREF) ~0.7 % with the generator, by mismatch samples.
* Bodies on VSS. Fed by IC1 and IC2 from the generator, about 1.5 nA each.

.subckt bv_core IC1 IC2 VREF VSS
* cell 1, from VSS to V1
XMT1a IC1 IC1 T1a VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=13 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mt1: lvt diode, W/L 1/13 sets the PTAT slope
XMT1b T1a IC1 V1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=13 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mt1 series unit
XMT1c IC1 IC1 T1c VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=13 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mt1 second path: area for matching
XMT1d T1c IC1 V1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=13 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mt1 second path
XMB1a V1 IC1 B1a VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mb1: regular Vth, W/L 1/20, weak inversion
XMB1b B1a IC1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mb1 series unit
XMB1c V1 IC1 B1c VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mb1 second path
XMB1d B1c IC1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mb1 second path
* cell 2, from V1 to VREF
XMT2a IC2 IC2 T2a VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=13 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mt2: as Mt1; its body effect is in the sizing
XMT2b T2a IC2 VREF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=13 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mt2 series unit
XMT2c IC2 IC2 T2c VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=13 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mt2 second path
XMT2d T2c IC2 VREF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=13 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mt2 second path
XMB2a VREF IC2 B2a VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mb2: VDS is cell 1's 0.12 V, > 4 VT + 20 mV at 70 C
XMB2b B2a IC2 V1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mb2 series unit
XMB2c VREF IC2 B2c VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mb2 second path
XMB2d B2c IC2 V1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mb2 second path
* output filter
XCref VREF VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF: holds VREF against the follower pair's gate charge; PM 62 -> 72 deg at tt
* wire loads
CwV1 V1 VSS 3f $ wire load estimate
CwIC1 IC1 VSS 3f $ wire load estimate
CwIC2 IC2 VSS 3f $ wire load estimate
.ends bv_core
