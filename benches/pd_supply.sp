* Baivolt supply moved while powered down: PD up first, then a 100 us ramp and 0.7 V steps
.include $ROOT/spice/baivolt.spice

* supply through the source impedance: 0 to {vdd} from 0.1 to 0.2 ms, moved to 1.1 V by 4 ms,
* 1.1 to 1.8 V in 1 us at 5 ms, back to 1.1 V in 1 us at 8 ms
vsup vsrc 0 pwl(0 0 100u 0 200u {vdd} 3m {vdd} 4m 1.1 5m 1.1 5.001m 1.8 8m 1.8 8.001m 1.1 11m 1.1)
rsup vsrc vsl 10
lsup vsl vdd_pin 5n

* PD from the digital rail's driver (1 kOhm out), up at {vddd} from 0 to 10 us, before the supply
vpd pdsrc 0 pwl(0 0 10u {vddd})
rpd pdsrc pd 1k

xdut vdd_pin 0 vout pd baivolt
cload vout 0 5p

.include $ROOT/benches/options.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vdd_pin) v(pd) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.g) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) i(vsup)
tran 1u 11m 0 10u
let idd = -i(vsup)
wrdata pd_supply.dat v(vout) v(vdd_pin) v(pd) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.g) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) idd
.endc
.end
