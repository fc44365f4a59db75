* bv_in: power-down input on VDD, PD from the digital rail to PDV and EN.

.subckt bv_in VDD VSS PD EN PDV
* input inverter, regular threshold: PD may sit 0.2 V under VDD (VDDD 1.6 V, VDD 1.8 V) or
* 0.85 V over it (1.95 V, 1.1 V); the pfet_01v8 leaks picoamps at that 0.2 V
XMn1 NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate only on PD: no static current from the input
XMp1 NB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L 1: off current at Vsg 0.2 V under 10 pA at ff 70 C
* PDV, PD restored on VDD: gates the clamps, the VREG and VBN discharge and the VOUT switch
XMn2 PDV NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMp2 PDV NB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* EN, one stage after PDV: the clamps let go before EN's edge reaches the coupling capacitors
XMn3 EN PDV VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives 0.4 pF of coupling capacitors and two PMOS gates
XMp3 EN PDV VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.74 ps=3.74 $ EN's rise is the start-ups' kick edge, fast against any edge of PD
* keeper: PD reads 0 while its driver is unpowered; off once PD is up (EN low)
XMkp PD EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L 8: weak against the driver
* wire loads
CwNB NB VSS 2f $ wire load estimate
CwPDV PDV VSS 20f $ wire load estimate: PDV runs to every block
CwEN EN VSS 20f $ wire load estimate: EN runs to every block
.ends bv_in
