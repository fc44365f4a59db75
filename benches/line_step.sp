* Baivolt supply steps: 1.1 -> 1.8 -> 1.1 V and 1.2 -> 1.3 -> 1.2 V, each edge in 1 us
.include $ROOT/spice/baivolt.spice

* started at the corner's supply, moved to 1.1 V by 7 ms; edges at 8, 12, 20 and 24 ms, each
* followed by 4 ms of hold; 1.1 to 1.2 V in 2 ms between the two pairs
vsup vsrc 0 pwl(0 0 100u {vdd} 6m {vdd} 7m 1.1 8m 1.1 8.001m 1.8 12m 1.8 12.001m 1.1
+ 14m 1.1 16m 1.2 20m 1.2 20.001m 1.3 24m 1.3 24.001m 1.2 28m 1.2)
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
save v(vout) v(vdd_pin) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) v(xdut.xo.g) v(xdut.xo.xbuf.pb) v(xdut.xo.ic2) @m.xdut.xo.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xo.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]
tran 1u 28m 0 20u
* the generator's current as the follower's two bias sinks copy it, for the started-state check
let ibias = (@m.xdut.xo.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xo.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]) / 2
wrdata line_step.dat v(vout) v(vdd_pin) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) v(xdut.xo.g) v(xdut.xo.xbuf.pb) v(xdut.xo.ic2) ibias
.endc
.end
