* bv_core: two stacked threshold-difference cells, nfet_01v8 over nfet_01v8_lvt, giving VREF.

.subckt bv_core IC1 IC2 VREF VSS WELL V1
* WELL: the deep n-well under both Mt p-wells, biased from the rail. V1 is brought out for the
* p-well junction estimate of the top level.
* cell 1, from VSS to V1; Mt1's p-well is tied to V1
XMT1a IC1 IC1 V1 V1 sky130_fd_pr__nfet_01v8_lvt w=1 l=11 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mt1: lvt diode; W/L 4/11 in all sets the PTAT slope (tuned for zero TC at tt)
XMT1b IC1 IC1 V1 V1 sky130_fd_pr__nfet_01v8_lvt w=1 l=11 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mt1 unit 2: four units for matching area (44 um2)
XMT1c IC1 IC1 V1 V1 sky130_fd_pr__nfet_01v8_lvt w=1 l=11 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mt1 unit 3
XMT1d IC1 IC1 V1 V1 sky130_fd_pr__nfet_01v8_lvt w=1 l=11 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mt1 unit 4
XMB1a V1 IC1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mb1: regular Vth, W/L 4/20 in all, weak inversion; VDS = V1 ~0.15 V
XMB1b V1 IC1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mb1 unit 2: 80 um2 in all for matching
XMB1c V1 IC1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mb1 unit 3
XMB1d V1 IC1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mb1 unit 4
* cell 2, from V1 to VREF; Mt2's p-well is tied to VREF
XMT2a IC2 IC2 VREF VREF sky130_fd_pr__nfet_01v8_lvt w=1 l=11 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mt2: as Mt1, body on its source, so the two cells are alike
XMT2b IC2 IC2 VREF VREF sky130_fd_pr__nfet_01v8_lvt w=1 l=11 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mt2 unit 2
XMT2c IC2 IC2 VREF VREF sky130_fd_pr__nfet_01v8_lvt w=1 l=11 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mt2 unit 3
XMT2d IC2 IC2 VREF VREF sky130_fd_pr__nfet_01v8_lvt w=1 l=11 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mt2 unit 4
XMB2a VREF IC2 V1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mb2: as Mb1; VDS = VREF - V1, one cell's ~0.15 V
XMB2b VREF IC2 V1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mb2 unit 2
XMB2c VREF IC2 V1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mb2 unit 3
XMB2d VREF IC2 V1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mb2 unit 4
* output filter
XCref VREF VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF: holds VREF against the follower pair's gate charge; PM 62 -> 72 deg at tt
.ends bv_core
