* Baivolt power-down: started, PD raised for 4 ms, then lowered; VOUT, supply current, wake-up
.include $ROOT/spice/baivolt.spice

* supply through the source impedance, ramped from 0 V in 100 us
vsup vsrc 0 pwl(0 0 100u {vdd})
rsup vsrc vsl 10
lsup vsl vdd_pin 5n

* PD from the digital rail's driver (1 kOhm out), at {vddd}: up at 8 ms in 1 ns, down at 12 ms
* over pd_fall (1 ns; a longer fall stands for the driver losing its rail)
.param pd_fall = 1n
vpd pdsrc 0 pwl(0 0 8m 0 {8m + 1n} {vddd} 12m {vddd} {12m + pd_fall} 0)
rpd pdsrc pd 1k

xdut vdd_pin 0 vout pd baivolt
cload vout 0 5p

.include $ROOT/benches/options.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vdd_pin) v(pd) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) i(vsup) @m.xdut.xo.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xo.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]
tran 10u 28m 0 10u
let idd = -i(vsup)
* the generator's current as the follower's two bias sinks copy it, for the started-state check
let ibias = (@m.xdut.xo.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xo.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]) / 2
wrdata pd.dat v(vout) v(vdd_pin) v(pd) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) ibias idd
.endc
.end
