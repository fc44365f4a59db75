* Baivolt model characterisation: the lowest supply that holds Vref, ramped down from the run's
.include $ROOT/spice/baivolt.spice

* Supply through the source impedance: up from 0 V in 100 us, 10 ms running, then down to 0.6 V
* over 60 ms (8 to 20 mV/ms), slow against every node of the started circuit. A transient, not a
* DC sweep: at ss the sweep's points jump between the circuit's solutions.
vsup vsrc 0 pwl(0 0 100u {vdd} 10m {vdd} 70m 0.6)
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
save v(vsrc) v(vout) v(vdd_pin) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) @m.xdut.xo.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xo.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]
tran 10u 70m 0 10u
* the generator's current as the follower's two bias sinks copy it, for the started-state check
let ibias = (@m.xdut.xo.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xo.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]) / 2
wrdata floor.dat v(vout) v(vdd_pin) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) ibias
.endc
.end
