* Baivolt top level: the seven leaves, with both loops open (baivolt_open) or closed (baivolt).
* Open: VREG is the pre-regulator's output (pass device and rail capacitor); VFB is the rail as
* its loads see it (error stage, generator, generator start-up); VINN is the follower's feedback.
* VSSU and VSSP are the grounds of the generator's and the pre-regulator's start-ups, tied to VSS
* in baivolt; a bench reads each start-up's current there. PD (1 powers down) comes from the
* digital rail.

* Well junction estimates: the kit's pw2dn and ps2dn junction capacitance at the reverse bias vr,
* with its process corner. The kit's diode models themselves stalled the transient (time step
* collapsed during the supply ramp); their leakage at these areas is in the femtoamps.
.subckt bv_pw2dn pwell dnwell area=1 perim=1 vr=0.5
cj pwell dnwell {1e-12*(area*sw_pw_dnw_cj*pwr(1+vr/0.58758,-0.33982) + perim*3.743e-4*sw_func_pw_dnw_cj*pwr(1+vr/0.5348,-0.23357))}
.ends bv_pw2dn

.subckt bv_ps2dn sub dnwell area=1 perim=1 vr=0.5
cj sub dnwell {1e-12*(area*sw_dnw_sub_cj*pwr(1+vr/0.5348,-0.49) + perim*8.1664e-4*sw_func_dnw_sub_cj*pwr(1+vr/0.5348,-0.20024))}
.ends bv_ps2dn

.subckt baivolt_open VDD VSS VOUT VREG VFB VINN VSSU VSSP PD
* power-down input, on VDD
xin VDD VSS PD EN PDV bv_in

* pre-regulator and its start-up, on VDD
xpreg VDD VSS VREG VFB VBN G EN PDV bv_preg
xsup VDD VSSP G VBN EN PDV bv_su_preg

* generator, its start-up and the core, on the rail as the pre-regulator senses it (VFB): the
* generator's current moves with its supply, and I_b with it, so the rail's loads close a second,
* positive path through Ms and Mp. Opening the rail at VFB opens both paths at once.
xigen VFB VSS VBN VBP IC1 IC2 VR bv_igen
xsui EN VSSU VBN VBP PDV bv_su_igen
xcore IC1 IC2 VREF VSS VFB V1 bv_core

* well junctions of the core's isolated p-wells, as drawn (Mt1 two halves, Mt2, one deep n-well);
* the extraction carries only an overlap capacitance of part of the area term, so these add the
* whole junction on top and err high
xjw1 V1 VFB bv_pw2dn area=238 perim=88 vr=0.70
xjw2 VREF VFB bv_pw2dn area=178 perim=54 vr=0.55
xjdn VSS VFB bv_ps2dn area=554 perim=104 vr=0.85

* follower, on VDD
xbuf VDD VSS VREF VINN VOUT VBN EN PDV bv_buf

* wire load estimates: VBN runs from the generator to the pre-regulator and the follower,
* VREG feeds the generator and the core, VREF crosses to the follower
cwvbn VBN VSS 20f
cwvreg VREG VSS 15f
cwvref VREF VSS 10f
cwg G VSS 5f
cwvout VOUT VSS 10f
.ends baivolt_open

.subckt baivolt VDD VSS VOUT PD
xo VDD VSS VOUT VREG VREG VOUT VSS VSS PD baivolt_open
.ends baivolt
