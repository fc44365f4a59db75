* Baivolt wake-up: started, then PD raised four times, each time lowered and followed 16 ms
.include $ROOT/spice/baivolt.spice

* supply through the source impedance, ramped from 0 V in 100 us
vsup vsrc 0 pwl(0 0 100u {vdd})
rsup vsrc vsl 10
lsup vsl vdd_pin 5n

* PD from the digital rail's driver (1 kOhm out), at {vddd}, every edge up in 1 ns. High for
* the minimum PD time (pd_min) or 10 ms, each down in 1 ns or over 1 ms, then 16 ms low:
*   1: pd_min, 1 ns   2: pd_min, 1 ms   3: 10 ms, 1 ns   4: 10 ms, 1 ms
.param pd_min = 100u
vpd pdsrc 0 pwl(0 0 8m 0 {8m + 1n} {vddd} {8m + pd_min} {vddd} {8m + pd_min + 1n} 0
+ 25m 0 {25m + 1n} {vddd} {25m + pd_min} {vddd} {26m + pd_min} 0
+ 43m 0 {43m + 1n} {vddd} 53m {vddd} {53m + 1n} 0
+ 70m 0 {70m + 1n} {vddd} 80m {vddd} 81m 0)
rpd pdsrc pd 1k

xdut vdd_pin 0 vout pd baivolt
cload vout 0 5p

.include $ROOT/benches/options.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vdd_pin) v(pd) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) @m.xdut.xo.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xo.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]
tran 10u 97m 0 10u
* the generator's current as the follower's two bias sinks copy it, for the started-state check
let ibias = (@m.xdut.xo.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xo.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]) / 2
wrdata wake.dat v(vout) v(vdd_pin) v(pd) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) ibias
.endc
.end
