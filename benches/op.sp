* Baivolt operating point: supply ramped from 0 V in 100 us, read after 15 ms
.include $ROOT/spice/baivolt.spice

* supply through the source impedance
vsup vsrc 0 pwl(0 0 100u {vdd})
rsup vsrc vsl 10
lsup vsl vdd_pin 5n

xdut vdd_pin 0 vout baivolt
cload vout 0 5p

.include $ROOT/benches/options.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* device currents exist in a transient only when saved by name
save v(vout) v(vdd_pin) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.ic2) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) v(xdut.xo.xigen.vr) i(vsup)
save @m.xdut.xo.xigen.xmn1.xm11.msky130_fd_pr__nfet_01v8[id] @m.xdut.xo.xigen.xmn1.xm21.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xo.xsui.xmk.msky130_fd_pr__nfet_01v8[id] @m.xdut.xo.xsup.xmk.msky130_fd_pr__nfet_01v8[id]
tran 20u 15m 0 20u
let idd = -i(vsup)
* the generator's highest stack is the gate of Mr, VR; its current is XMN1's, two paths
let gen_top = v(xdut.xo.xigen.vr)
let igen = @m.xdut.xo.xigen.xmn1.xm11.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xo.xigen.xmn1.xm21.msky130_fd_pr__nfet_01v8[id]
let i_su_igen = @m.xdut.xo.xsui.xmk.msky130_fd_pr__nfet_01v8[id]
let i_su_preg = @m.xdut.xo.xsup.xmk.msky130_fd_pr__nfet_01v8[id]
wrdata op.dat v(vout) v(vdd_pin) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.ic2) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) idd gen_top igen i_su_igen i_su_preg
.endc
.end
