* Baivolt top level: the six leaves, with both loops open (baivolt_open) or closed (baivolt).
* Open: VREG is the pre-regulator's output (pass device and rail capacitor); VFB is the rail as
* its loads see it (error stage, generator, generator start-up); VINN is the follower's feedback.

.subckt baivolt_open VDD VSS VOUT VREG VFB VINN
* pre-regulator and its start-up, on VDD
xpreg VDD VSS VREG VFB VBN G bv_preg
xsup VDD VSS G VBN bv_su_preg

* generator, its start-up and the core, on the rail as the pre-regulator senses it (VFB): the
* generator's current moves with its supply, and I_b with it, so the rail's loads close a second,
* positive path through Ms and Mp. Opening the rail at VFB opens both paths at once.
xigen VFB VSS VBN VBP IC1 IC2 bv_igen
xsui VFB VSS VBN VBP bv_su_igen
xcore IC1 IC2 VREF VSS bv_core

* follower, on VDD
xbuf VDD VSS VREF VINN VOUT VBN bv_buf

* wire load estimates: VBN runs from the generator to the pre-regulator and the follower,
* VREG feeds the generator and the core, VREF crosses to the follower
cwvbn VBN VSS 20f
cwvreg VREG VSS 15f
cwvref VREF VSS 10f
cwg G VSS 5f
cwvout VOUT VSS 10f
.ends baivolt_open

.subckt baivolt VDD VSS VOUT
xo VDD VSS VOUT VREG VREG VOUT baivolt_open
.ends baivolt
