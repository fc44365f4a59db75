* Baivolt wake-up, the wake bench's slowest case alone: PD high for the minimum PD time, down over 1 ms
.include $ROOT/spice/baivolt.spice

* supply through the source impedance, ramped from 0 V in 100 us
vsup vsrc 0 pwl(0 0 100u {vdd})
rsup vsrc vsl 10
lsup vsl vdd_pin 5n

* PD from the digital rail's driver (1 kOhm out), at {vddd}: up in 1 ns at 8 ms, once started,
* high for pd_min, down over 1 ms, then low to the end, 17.9 ms after the fall starts. The
* wake-up's tail is slow: stretched to the row's 5 ms limit, the ss 1.1 V tail keeps its last
* 5 ms flat within 0.08 % in this window (0.2 % needed; 0.23 % in a 14 ms one). PD rises at
* 8 ms, as in the wake bench: at 6 ms one mismatch sample at ss 1.8 V still sat 40.3 % over its
* running current on the start-up's tail, outside the started-state check.
.param pd_min = 100u
vpd pdsrc 0 pwl(0 0 8m 0 {8m + 1n} {vddd} {8m + pd_min} {vddd} {9m + pd_min} 0)
rpd pdsrc pd 1k

xdut vdd_pin 0 vout pd baivolt
cload vout 0 5p

.include $ROOT/benches/options.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vdd_pin) v(pd) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) @m.xdut.xo.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xo.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]
tran 10u 26m 0 10u
* the generator's current as the follower's two bias sinks copy it, for the started-state check
let ibias = (@m.xdut.xo.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xo.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]) / 2
wrdata wake_min_1ms.dat v(vout) v(vdd_pin) v(pd) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) ibias
.endc
.end
