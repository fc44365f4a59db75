* Baivolt start-up on a 100 ms supply ramp from 0 V, 120 ms run
.include $ROOT/spice/baivolt.spice

vsup vsrc 0 pwl(0 0 100m {vdd})
rsup vsrc vsl 10
lsup vsl vdd_pin 5n

* PD from the digital rail's driver, through its output resistance, held low
vpd pdsrc 0 0
rpd pdsrc pd 1k
xdut vdd_pin 0 vout pd baivolt
cload vout 0 5p

.include $ROOT/benches/options.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vdd_pin) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) @m.xdut.xo.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xo.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]
tran 20u 120m 0 20u
* the generator's current as the follower's two bias sinks copy it, for the started-state check
let ibias = (@m.xdut.xo.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xo.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]) / 2
wrdata startup.dat v(vout) v(vdd_pin) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) ibias
.endc
.end
