* Baivolt supply current by block: supply ramped from 0 V in 100 us, read after 15 ms
* This deck mirrors spice/baivolt.spice's connections (baivolt_open closed as baivolt): the seven
* leaves, the well junctions and the wire loads, with a 0 V ammeter in each block's VSS, so a
* block's ground current is what it draws, from VDD or from VREG; keep the two in step. The
* pre-regulator's own current leaves out what its pass device hands on to the rail's loads,
* which their own ammeters count.
.include $ROOT/spice/baivolt.spice

* supply through the source impedance
vsup vsrc 0 pwl(0 0 100u {vdd})
rsup vsrc vsl 10
lsup vsl vdd_pin 5n

* PD from the digital rail's driver, through its output resistance, held low
vpd pdsrc 0 0
rpd pdsrc pd 1k
* power-down input, on VDD
xin vdd_pin gin pd en pdv bv_in
* pre-regulator and its start-up, on VDD
xpreg vdd_pin gpreg vreg vreg vbn g en pdv bv_preg
xsup vdd_pin gsup g vbn en pdv bv_su_preg
* generator, its start-up and the core, on VREG
xigen vreg gigen vbn vbp ic1 ic2 vr bv_igen
xsui en gsui vbn vbp pdv bv_su_igen
xcore ic1 ic2 vref gcore vreg v1 bv_core
* well junctions of the core's isolated p-wells (capacitance only, no DC current)
xjw1 v1 vreg bv_pw2dn area=238 perim=88 vr=0.70
xjw2 vref vreg bv_pw2dn area=178 perim=54 vr=0.55
xjdn 0 vreg bv_ps2dn area=554 perim=104 vr=0.85
* follower, on VDD, closed as VINN = VOUT
xbuf vdd_pin gbuf vref vout vout vbn en pdv bv_buf
* wire load estimates (no DC current)
cwvbn vbn 0 20f
cwvreg vreg 0 15f
cwvref vref 0 10f
cwg g 0 5f
cwvout vout 0 10f

* the ammeters, one in each block's ground
vin gin 0 0
vpreg gpreg 0 0
vsu_preg gsup 0 0
vigen gigen 0 0
vsu_igen gsui 0 0
vcore gcore 0 0
vbuf gbuf 0 0

cload vout 0 5p

.include $ROOT/benches/options.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* device currents exist in a transient only when saved by name
save v(vout) v(vdd_pin) v(vreg) v(vbn) v(xsui.kick) v(xsup.kick) i(vsup)
save i(vin) i(vpreg) i(vsu_preg) i(vigen) i(vsu_igen) i(vcore) i(vbuf)
save @m.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] @m.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]
tran 20u 15m 0 20u
let idd = -i(vsup)
* the generator's current as the follower's two bias sinks copy it, for the started-state check
let ibias = (@m.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] + @m.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]) / 2
let i_in = i(vin)
let i_preg = i(vpreg)
let i_su_preg = i(vsu_preg)
let i_igen = i(vigen)
let i_su_igen = i(vsu_igen)
let i_core = i(vcore)
let i_buf = i(vbuf)
wrdata idd_blocks.dat v(vout) v(vdd_pin) v(vreg) v(vbn) v(xsui.kick) v(xsup.kick) ibias idd i_in i_preg i_su_preg i_igen i_su_igen i_core i_buf
.endc
.end
