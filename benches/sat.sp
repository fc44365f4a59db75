* Baivolt saturation listing: VDS - vdsat of every device meant saturated, at the end of a
* started transient at the corner's supply and temperature
.include $ROOT/spice/baivolt.spice

* supply ramped from 0 V in 100 us, as in bench op: a transient reaches the started state that an
* operating point from nodesets missed on some mismatch samples
vsup vsrc 0 pwl(0 0 100u {vdd})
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
save v(vout) v(vdd_pin) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) v(xdut.xo.vref) v(xdut.xo.v1) v(xdut.xo.ic1) v(xdut.xo.ic2) v(xdut.xo.xbuf.t) v(xdut.xo.xbuf.g)
save @m.xdut.xo.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xo.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]
* a 10 us step ceiling: at 20 us the solver rejected steps over and over and the run took 2.5
* times as long, with the same listing
tran 10u 15m 0 10u
* the device listings below are of the last time point
* the generator's current as the follower's two bias sinks copy it, for the started-state check
let ibias = (@m.xdut.xo.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xo.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]) / 2
wrdata sat_op.dat v(vout) v(vdd_pin) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) v(xdut.xo.vref) v(xdut.xo.v1) v(xdut.xo.ic1) v(xdut.xo.ic2) v(xdut.xo.xbuf.t) v(xdut.xo.xbuf.g) ibias
* The devices meant saturated of the schematic blocks, by name. In a series stack only the unit
* at the drain end is (the others are pieces of one long channel). The start-ups' devices are off
* or at zero VDS once started: none of them is listed.
foreach d xpreg.xmp1.msky130_fd_pr__pfet_01v8_lvt xpreg.xmp2.msky130_fd_pr__pfet_01v8_lvt xpreg.xmp3.msky130_fd_pr__pfet_01v8_lvt xpreg.xmp4.msky130_fd_pr__pfet_01v8_lvt xpreg.xmp5.msky130_fd_pr__pfet_01v8_lvt xpreg.xmp6.msky130_fd_pr__pfet_01v8_lvt
echo saturated $d
show m.xdut.xo.$d : vds vdsat
end
foreach d xpreg.xmd.msky130_fd_pr__pfet_01v8_lvt xpreg.xmx.msky130_fd_pr__pfet_01v8_lvt xpreg.xmi.msky130_fd_pr__pfet_01v8_lvt
echo saturated $d
show m.xdut.xo.$d : vds vdsat
end
foreach d xbuf.xm1a.msky130_fd_pr__pfet_01v8_lvt xbuf.xm2a.msky130_fd_pr__pfet_01v8_lvt xbuf.xmt1.msky130_fd_pr__pfet_01v8_lvt xbuf.xmt2.msky130_fd_pr__pfet_01v8_lvt xbuf.xmt3.msky130_fd_pr__pfet_01v8_lvt
echo saturated $d
show m.xdut.xo.$d : vds vdsat
end
foreach d xbuf.xmt4.msky130_fd_pr__pfet_01v8_lvt xbuf.xmpd.msky130_fd_pr__pfet_01v8_lvt
echo saturated $d
show m.xdut.xo.$d : vds vdsat
end
foreach d xpreg.xms1.msky130_fd_pr__nfet_01v8 xpreg.xms2.msky130_fd_pr__nfet_01v8 xpreg.xms3.msky130_fd_pr__nfet_01v8 xpreg.xms4.msky130_fd_pr__nfet_01v8
echo saturated $d
show m.xdut.xo.$d : vds vdsat
end
foreach d xbuf.xmb1.msky130_fd_pr__nfet_01v8 xbuf.xmb2.msky130_fd_pr__nfet_01v8
echo saturated $d
show m.xdut.xo.$d : vds vdsat
end
foreach d xpreg.xmc.msky130_fd_pr__nfet_01v8_lvt xpreg.xmdd.msky130_fd_pr__nfet_01v8_lvt xpreg.xme1.msky130_fd_pr__nfet_01v8_lvt
echo saturated $d
show m.xdut.xo.$d : vds vdsat
end
foreach d xbuf.xm3a.msky130_fd_pr__nfet_01v8_lvt xbuf.xm4a.msky130_fd_pr__nfet_01v8_lvt
echo saturated $d
show m.xdut.xo.$d : vds vdsat
end
* Every device, for the drawn blocks: their extracted devices are renumbered, so measure.py
* picks the ones meant saturated from the netlist itself (cells.spice)
echo all devices
show all : vds vdsat
.endc
.end
