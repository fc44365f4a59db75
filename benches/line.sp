* Baivolt line regulation: started at 1.1 V, then VDD ramped slowly to 1.8 V
.include $ROOT/spice/baivolt.spice

* supply through the source impedance: started at the corner's supply (0 to {vdd} in 100 us),
* moved to 1.1 V by 9 ms, held, then 1.1 to 1.8 V from 12 to 32 ms; the figure is the ramp's
vsup vsrc 0 pwl(0 0 100u {vdd} 8m {vdd} 9m 1.1 12m 1.1 32m 1.8 34m 1.8)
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
tran 20u 34m 0 50u
* the generator's current as the follower's two bias sinks copy it, for the started-state check
let ibias = (@m.xdut.xo.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xo.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]) / 2
linearize
wrdata line.dat v(vout) v(vdd_pin) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) ibias
.endc
.end
