* Baivolt operating point: supply ramped from 0 V in 100 us, read after 15 ms
.include $ROOT/spice/baivolt.spice

* supply through the source impedance
vsup vsrc 0 pwl(0 0 100u {vdd})
rsup vsrc vsl 10
lsup vsl vdd_pin 5n

xdut vdd_pin 0 vout baivolt
cload vout 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20u 15m 0 20u
let idd = -i(vsup)
let gen_top = v(xdut.xo.gen_top)
let i_su_igen = @m.xdut.xo.xsui.xmk.msky130_fd_pr__pfet_01v8_lvt[id]
let i_su_preg = @m.xdut.xo.xsup.xmk.msky130_fd_pr__nfet_01v8[id]
wrdata op.dat v(vout) v(vdd_pin) v(xdut.xo.vreg) v(xdut.xo.vbn) v(xdut.xo.ic2) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) idd gen_top i_su_igen i_su_preg
.endc
.end
