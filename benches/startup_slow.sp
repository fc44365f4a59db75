* Baivolt start-up on a slow supply: VDD ramped from 0 V in 10 ms, 30 ms run
.include $ROOT/spice/baivolt.spice

vsup vsrc 0 pwl(0 0 10m {vdd})
rsup vsrc vsl 10
lsup vsl vdd_pin 5n

xdut vdd_pin 0 vout baivolt
cload vout 0 5p

.include $ROOT/benches/options.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vdd_pin) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick)
tran 20u 30m 0 20u
wrdata startup.dat v(vout) v(vdd_pin) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick)
.endc
.end
