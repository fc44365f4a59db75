* bv_igen: Oguey-type self-cascode current generator on VREG.

* PMOS mirror unit, 2 series x 2 parallel: the W/L of one 4/20 device on four times its area,
* so mirror mismatch, which moves Vx directly, stays below 1 %
.subckt bv_igen_pu D G S
XM11 D G M1 S sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt: Vsg ~0.37 V at I_U leaves VREG headroom
XM12 M1 G S S sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L 40 in all: output resistance
XM21 D G M2 S sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second path: area for matching
XM22 M2 G S S sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second path
.ends bv_igen_pu

* NMOS unit of the pair (body on VSS: no isolated well): 2 series x 2 parallel nfet_01v8 W/L 1/20; the W/L of the plain 1/20
* unit sink that the other blocks copy from VBN, on four times its area (80 um2) for matching.
.subckt bv_igen_nu D G S B
XM11 D G M1 B sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak inversion: Vgs steps by n*VT*ln K
XM12 M1 G S B sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lower half of the series pair
XM21 D G M2 B sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second path: area for matching
XM22 M2 G S B sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second path
.ends bv_igen_nu

* Four lvt 0.42/20 units in series on one gate: a 0.42/80 device, the unit of Mr and Mrd.
* Minimum W and the longest bin make the smallest W/L, which is what pushes Mr and Mrd out of
* weak inversion at nanoamps.
.subckt bv_igen_r4 D G S B
XM1 D G M1 B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min W for lvt, max L of the bins
XM2 M1 G M2 B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ series unit
XM3 M2 G M3 B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ series unit
XM4 M3 G S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ series unit
.ends bv_igen_r4

.subckt bv_igen VREG VSS VBN VBP IC1 IC2 VR
* PMOS 1:1 mirror on VBP, five branches of one unit each
XMPa VBN VBP VREG bv_igen_pu $ feeds the VBN diode XMN1
XMPb VBP VBP VREG bv_igen_pu $ the mirror's diode, fed by the pair's upper device XMN2
XMPc VR VBP VREG bv_igen_pu $ feeds the diode stack Mrd that biases Mr's gate
XMPo1 IC1 VBP VREG bv_igen_pu $ core cell 1 current
XMPo2 IC2 VBP VREG bv_igen_pu $ core cell 2 current

* self-cascode pair: XMN1 one unit, XMN2 K = 8 units; Vx ~ n*VT*ln 8 ~ 68 mV at tt
XMN1 VBN VBN VSS VSS bv_igen_nu $ the unit sink I_U; VBN ~0.45 V, the gate every VBN sink copies
XMN2a VBP VBN X VSS bv_igen_nu $ K = 8: ln 8 sets Vx; more units only lengthen Mr and Mrd
XMN2b VBP VBN X VSS bv_igen_nu $ unit 2 of 8
XMN2c VBP VBN X VSS bv_igen_nu $ unit 3 of 8
XMN2d VBP VBN X VSS bv_igen_nu $ unit 4 of 8
XMN2e VBP VBN X VSS bv_igen_nu $ unit 5 of 8
XMN2f VBP VBN X VSS bv_igen_nu $ unit 6 of 8
XMN2g VBP VBN X VSS bv_igen_nu $ unit 7 of 8
XMN2h VBP VBN X VSS bv_igen_nu $ unit 8 of 8

* Mr: the lower device, 8 units (0.42/640) from X to VSS on gate VR, in triode at Vds = Vx;
* Nr/Nd = 8/13 ~ 0.6 with Mrd puts both well above weak inversion (VR - Vth ~ 0.2 V), so
* the current follows beta*VT^2 and mirror error moves it ~3.4 % per %
XMR1 X VR R1 VSS bv_igen_r4 $ Mr unit 1 of 8
XMR2 R1 VR R2 VSS bv_igen_r4 $ Mr unit 2
XMR3 R2 VR R3 VSS bv_igen_r4 $ Mr unit 3
XMR4 R3 VR R4 VSS bv_igen_r4 $ Mr unit 4
XMR5 R4 VR R5 VSS bv_igen_r4 $ Mr unit 5
XMR6 R5 VR R6 VSS bv_igen_r4 $ Mr unit 6
XMR7 R6 VR R7 VSS bv_igen_r4 $ Mr unit 7
XMR8 R7 VR VSS VSS bv_igen_r4 $ Mr unit 8

* Mrd: the separate diode branch on Mr's gate, 13 units (0.42/1040) at I_U: moderate inversion
* sets VR ~0.64 V at tt, 0.2 V under VREG; the unit count sets I_U (~1/Nd)
XMD1 VR VR D1 VSS bv_igen_r4 $ Mrd unit 1 of 13
XMD2 D1 VR D2 VSS bv_igen_r4 $ Mrd unit 2
XMD3 D2 VR D3 VSS bv_igen_r4 $ Mrd unit 3
XMD4 D3 VR D4 VSS bv_igen_r4 $ Mrd unit 4
XMD5 D4 VR D5 VSS bv_igen_r4 $ Mrd unit 5
XMD6 D5 VR D6 VSS bv_igen_r4 $ Mrd unit 6
XMD7 D6 VR D7 VSS bv_igen_r4 $ Mrd unit 7
XMD8 D7 VR D8 VSS bv_igen_r4 $ Mrd unit 8
XMD9 D8 VR D9 VSS bv_igen_r4 $ Mrd unit 9
XMD10 D9 VR D10 VSS bv_igen_r4 $ Mrd unit 10
XMD11 D10 VR D11 VSS bv_igen_r4 $ Mrd unit 11
XMD12 D11 VR D12 VSS bv_igen_r4 $ Mrd unit 12
XMD13 D12 VR VSS VSS bv_igen_r4 $ Mrd unit 13

* boost of VR from the rail: 2.9 pF against the ~700 um2 of Mr and Mrd gate on VR, so a rail
* that comes back (start-up, brown-out) lifts VR at once instead of through the loop, whose
* current recovers from 40 % over about 10 ms; two units of at most 30 um
XCb1 VR VREG sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ top plate VR, bottom plate on the rail
XCb2 VR VREG sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ second unit

.ends bv_igen
