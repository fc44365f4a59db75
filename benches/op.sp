* Baivolt operating point: supply ramped from 0 V in 100 us, read after 15 ms
.include $ROOT/spice/baivolt.spice

* supply through the source impedance
vsup vsrc 0 pwl(0 0 100u {vdd})
rsup vsrc vsl 10
lsup vsl vdd_pin 5n

* the closed circuit, with each start-up's ground through an ammeter
* PD from the digital rail's driver, through its output resistance, held low
vpd pdsrc 0 0
rpd pdsrc pd 1k
xdut vdd_pin 0 vout vreg vreg vout vssu vssp pd baivolt_open
vsu vssu 0 0
vsp vssp 0 0
cload vout 0 5p

.include $ROOT/benches/options.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* device currents exist in a transient only when saved by name
save v(vout) v(vdd_pin) v(vreg) v(xdut.vbn) v(xdut.ic2) v(xdut.xsui.kick) v(xdut.xsup.kick) v(xdut.vr) i(vsup) i(vsu) i(vsp)
save @m.xdut.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xpreg.xms1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xpreg.xms2.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xpreg.xms3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xpreg.xms4.msky130_fd_pr__nfet_01v8[id]
tran 20u 15m 0 20u
let idd = -i(vsup)
* the generator's highest stack is the gate of Mr, VR
let gen_top = v(xdut.vr)
* the generator's unit current as its six unit sinks on VBN copy it (follower bias, pre-regulator)
let igen = (@m.xdut.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xpreg.xms1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xpreg.xms2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xpreg.xms3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xpreg.xms4.msky130_fd_pr__nfet_01v8[id]) / 6
let ibias = (@m.xdut.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]) / 2
let i_su_igen = i(vsu)
let i_su_preg = i(vsp)
wrdata op.dat v(vout) v(vdd_pin) v(vreg) v(xdut.vbn) v(xdut.ic2) v(xdut.xsui.kick) v(xdut.xsup.kick) idd gen_top igen ibias i_su_igen i_su_preg
.endc
.end
