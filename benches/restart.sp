* Baivolt restart: started, then the supply to 0 V for 0.3, 1 and 5 ms, each time back on a 100 us ramp
.include $ROOT/spice/baivolt.spice

* supply through the source impedance: up from 0 V in 100 us, 8 ms running, then three losses.
* Each falls to 0 V in 100 us, stays there for the case's time and comes back in 100 us, with
* 16 ms running before the next.
*   1: 0.3 ms   2: 1 ms   3: 5 ms
vsup vsrc 0 pwl(0 0 100u {vdd} 8m {vdd} 8.1m 0 8.4m 0 8.5m {vdd}
+ 24.5m {vdd} 24.6m 0 25.6m 0 25.7m {vdd}
+ 41.7m {vdd} 41.8m 0 46.8m 0 46.9m {vdd} 63m {vdd})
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
tran 10u 63m 0 10u
* the generator's current as the follower's two bias sinks copy it, for the started-state check
let ibias = (@m.xdut.xo.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xo.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]) / 2
wrdata restart.dat v(vout) v(vdd_pin) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) ibias
.endc
.end
