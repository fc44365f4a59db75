* Baivolt follower phase margin: Tian's double injection at VINN, pre-regulator loop closed
.include $ROOT/spice/baivolt.spice
.include $ROOT/benches/nodeset_open.inc

vsup vsrc 0 {vdd}
rsup vsrc vsl 10
lsup vsl vdd_pin 5n

* PD from the digital rail's driver, through its output resistance, held low
vpd pdsrc 0 0
rpd pdsrc pd 1k
xdut vdd_pin 0 vout vreg vreg vinn 0 0 pd baivolt_open
cload vout 0 5p

* injection at the break from VOUT (driver) to VINN (sense)
vinj vinn vout dc 0 ac 1
iinj 0 vinn dc 0 ac 0

.include $ROOT/benches/options.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* the generator's current as the follower's two bias sinks copy it, for the started-state check
let ibias = (@m.xdut.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]) / 2
wrdata pm_op.dat v(vout) v(vdd_pin) v(vreg) v(xdut.vbn) v(xdut.xsui.kick) v(xdut.xsup.kick) ibias
ac dec 20 0.1 10meg
wrdata pm_voltage.dat v(vinn) i(vinj)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 0.1 10meg
wrdata pm_current.dat v(vinn) i(vinj)
.endc
.end
