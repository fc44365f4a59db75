* Baivolt supply rejection: AC on the supply, VOUT against the VDD pin, 1 Hz to 1 MHz
.include $ROOT/spice/baivolt.spice
.include $ROOT/benches/nodeset.inc

vsup vsrc 0 dc {vdd} ac 1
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
op
* the generator's current as the follower's two bias sinks copy it, for the started-state check
let ibias = (@m.xdut.xo.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xo.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]) / 2
wrdata psrr_op.dat v(vout) v(vdd_pin) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) ibias
ac dec 20 1 1meg
wrdata psrr.dat v(vout) v(vdd_pin)
.endc
.end
