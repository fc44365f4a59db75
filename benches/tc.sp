* Baivolt temperature coefficient: operating points from 0 to 70 C in 5 C steps at VDD
.include $ROOT/spice/baivolt.spice
.include $ROOT/benches/nodeset.inc

vsup vsrc 0 {vdd}
rsup vsrc vsl 10
lsup vsl vdd_pin 5n

* PD from the digital rail's driver, through its output resistance, held low
vpd pdsrc 0 0
rpd pdsrc pd 1k
xdut vdd_pin 0 vout pd baivolt
cload vout 0 5p

* reltol 1e-5: the default 1e-3 lets each operating point stop 0.3 mV short on a 0.3 V node,
* which moved tc_ppm by 6 ppm/C with another nodeset; at 1e-5 two nodesets agree within 0.3 ppm/C
.include $ROOT/benches/options.inc
.options reltol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vdd_pin) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) @m.xdut.xo.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xo.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]
dc temp 0 70 5
* the generator's current as the follower's two bias sinks copy it, for the started-state check
let ibias = (@m.xdut.xo.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xo.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]) / 2
wrdata tc.dat v(vout) v(vdd_pin) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) ibias
.endc
.end
