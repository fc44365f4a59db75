* Baivolt line regulation: started at 1.1 V, then VDD ramped slowly to 1.8 V
.include $ROOT/spice/baivolt.spice

* supply through the source impedance: 0 to 1.1 V in 100 us, hold, 1.1 to 1.8 V over 20 ms
vsup vsrc 0 pwl(0 0 100u 1.1 10m 1.1 30m 1.8 32m 1.8)
rsup vsrc vsl 10
lsup vsl vdd_pin 5n

xdut vdd_pin 0 vout baivolt
cload vout 0 5p

* KLU, and a 10 uV node tolerance: the zero-current nodes of the stacks otherwise hold the
* step at tens of ns before start-up; figures are unchanged at this tolerance (op, tt)
.options klu vntol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vdd_pin) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick)
tran 20u 32m 0 50u
* the ramp itself is judged; the first 10 ms are the start-up
linearize
wrdata line.dat v(vout) v(vdd_pin) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick)
.endc
.end
