* Baivolt saturation listing: VDS - vdsat of every device meant saturated, from the started
* operating point at the corner's supply and temperature
.include $ROOT/spice/baivolt.spice
.include $ROOT/benches/nodeset.inc

vsup vsrc 0 {vdd}
rsup vsrc vsl 10
lsup vsl vdd_pin 5n

xdut vdd_pin 0 vout baivolt
cload vout 0 5p

.include $ROOT/benches/options.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata sat_op.dat v(vout) v(vdd_pin) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) v(xdut.xo.vref) v(xdut.xo.xcore.v1) v(xdut.xo.ic1) v(xdut.xo.ic2) v(xdut.xo.xbuf.t) v(xdut.xo.xbuf.g)
* The devices meant saturated. In a series stack only the unit at the drain end is (the others
* are pieces of one long channel); the core's units are all in parallel and all listed. Mr works
* in triode by design, and the start-ups' devices are off or at zero VDS once started: none of
* them is listed.
foreach d xpreg.xmp1.msky130_fd_pr__pfet_01v8_lvt xpreg.xmp2.msky130_fd_pr__pfet_01v8_lvt xpreg.xmp3.msky130_fd_pr__pfet_01v8_lvt xpreg.xmp4.msky130_fd_pr__pfet_01v8_lvt xpreg.xmp5.msky130_fd_pr__pfet_01v8_lvt xpreg.xmp6.msky130_fd_pr__pfet_01v8_lvt
echo saturated $d
show m.xdut.xo.$d : vds vdsat
end
foreach d xpreg.xmd.msky130_fd_pr__pfet_01v8_lvt xpreg.xmx.msky130_fd_pr__pfet_01v8_lvt xpreg.xmi.msky130_fd_pr__pfet_01v8_lvt xigen.xmpa.xm11.msky130_fd_pr__pfet_01v8_lvt xigen.xmpa.xm21.msky130_fd_pr__pfet_01v8_lvt xigen.xmpb.xm11.msky130_fd_pr__pfet_01v8_lvt
echo saturated $d
show m.xdut.xo.$d : vds vdsat
end
foreach d xigen.xmpb.xm21.msky130_fd_pr__pfet_01v8_lvt xigen.xmpc.xm11.msky130_fd_pr__pfet_01v8_lvt xigen.xmpc.xm21.msky130_fd_pr__pfet_01v8_lvt xigen.xmpo1.xm11.msky130_fd_pr__pfet_01v8_lvt xigen.xmpo1.xm21.msky130_fd_pr__pfet_01v8_lvt xigen.xmpo2.xm11.msky130_fd_pr__pfet_01v8_lvt
echo saturated $d
show m.xdut.xo.$d : vds vdsat
end
foreach d xigen.xmpo2.xm21.msky130_fd_pr__pfet_01v8_lvt xbuf.xm1a.msky130_fd_pr__pfet_01v8_lvt xbuf.xm2a.msky130_fd_pr__pfet_01v8_lvt xbuf.xmt1.msky130_fd_pr__pfet_01v8_lvt xbuf.xmt2.msky130_fd_pr__pfet_01v8_lvt xbuf.xmt3.msky130_fd_pr__pfet_01v8_lvt
echo saturated $d
show m.xdut.xo.$d : vds vdsat
end
foreach d xbuf.xmt4.msky130_fd_pr__pfet_01v8_lvt xbuf.xmpd.msky130_fd_pr__pfet_01v8_lvt
echo saturated $d
show m.xdut.xo.$d : vds vdsat
end
foreach d xpreg.xms1.msky130_fd_pr__nfet_01v8 xpreg.xms2.msky130_fd_pr__nfet_01v8 xpreg.xms3.msky130_fd_pr__nfet_01v8 xpreg.xms4.msky130_fd_pr__nfet_01v8 xpreg.xme.msky130_fd_pr__nfet_01v8 xigen.xmn1.xm11.msky130_fd_pr__nfet_01v8
echo saturated $d
show m.xdut.xo.$d : vds vdsat
end
foreach d xigen.xmn1.xm21.msky130_fd_pr__nfet_01v8 xigen.xmn2a.xm11.msky130_fd_pr__nfet_01v8 xigen.xmn2a.xm21.msky130_fd_pr__nfet_01v8 xigen.xmn2b.xm11.msky130_fd_pr__nfet_01v8 xigen.xmn2b.xm21.msky130_fd_pr__nfet_01v8 xigen.xmn2c.xm11.msky130_fd_pr__nfet_01v8
echo saturated $d
show m.xdut.xo.$d : vds vdsat
end
foreach d xigen.xmn2c.xm21.msky130_fd_pr__nfet_01v8 xigen.xmn2d.xm11.msky130_fd_pr__nfet_01v8 xigen.xmn2d.xm21.msky130_fd_pr__nfet_01v8 xigen.xmn2e.xm11.msky130_fd_pr__nfet_01v8 xigen.xmn2e.xm21.msky130_fd_pr__nfet_01v8 xigen.xmn2f.xm11.msky130_fd_pr__nfet_01v8
echo saturated $d
show m.xdut.xo.$d : vds vdsat
end
foreach d xigen.xmn2f.xm21.msky130_fd_pr__nfet_01v8 xigen.xmn2g.xm11.msky130_fd_pr__nfet_01v8 xigen.xmn2g.xm21.msky130_fd_pr__nfet_01v8 xigen.xmn2h.xm11.msky130_fd_pr__nfet_01v8 xigen.xmn2h.xm21.msky130_fd_pr__nfet_01v8 xcore.xmb1a.msky130_fd_pr__nfet_01v8 xcore.xmb1b.msky130_fd_pr__nfet_01v8
echo saturated $d
show m.xdut.xo.$d : vds vdsat
end
foreach d xcore.xmb1c.msky130_fd_pr__nfet_01v8 xcore.xmb1d.msky130_fd_pr__nfet_01v8 xcore.xmb2a.msky130_fd_pr__nfet_01v8 xcore.xmb2b.msky130_fd_pr__nfet_01v8 xcore.xmb2c.msky130_fd_pr__nfet_01v8 xcore.xmb2d.msky130_fd_pr__nfet_01v8 xbuf.xmb1.msky130_fd_pr__nfet_01v8 xbuf.xmb2.msky130_fd_pr__nfet_01v8
echo saturated $d
show m.xdut.xo.$d : vds vdsat
end
foreach d xpreg.xmc.msky130_fd_pr__nfet_01v8_lvt xpreg.xmdd.msky130_fd_pr__nfet_01v8_lvt xigen.xmd1.xm1.msky130_fd_pr__nfet_01v8_lvt xcore.xmt1a.msky130_fd_pr__nfet_01v8_lvt xcore.xmt1c.msky130_fd_pr__nfet_01v8_lvt xcore.xmt2a.msky130_fd_pr__nfet_01v8_lvt
echo saturated $d
show m.xdut.xo.$d : vds vdsat
end
foreach d xcore.xmt1b.msky130_fd_pr__nfet_01v8_lvt xcore.xmt1d.msky130_fd_pr__nfet_01v8_lvt xcore.xmt2b.msky130_fd_pr__nfet_01v8_lvt xcore.xmt2d.msky130_fd_pr__nfet_01v8_lvt
echo saturated $d
show m.xdut.xo.$d : vds vdsat
end
foreach d xcore.xmt2c.msky130_fd_pr__nfet_01v8_lvt xbuf.xm3a.msky130_fd_pr__nfet_01v8_lvt xbuf.xm4a.msky130_fd_pr__nfet_01v8_lvt
echo saturated $d
show m.xdut.xo.$d : vds vdsat
end
.endc
.end
