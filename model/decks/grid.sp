* Baivolt model check: the whole circuit on the check grid of supply and temperature
* The grid holds the four corners of the range (1.1 and 1.8 V at 0 and 70 C) and points
* between them that are not characterisation points (1.35 and 1.6 V; 15, 35 and 55 C).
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

* reltol 1e-5 as the tc bench: each point within a microvolt of its solution
.include $ROOT/benches/options.inc
.options reltol=1e-5
.control
set num_threads=1
* each point from the nodesets: continued from the point before, the operating point at 15 C
* and 1.35 V landed on a second solution, 66 uV under the started circuit's
foreach t 0 15 35 55 70
  foreach s 1.1 1.35 1.6 1.8
    reset
    option temp=$t
    alter vsup dc = $s
    op
    let ib = (@m.xdut.xo.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xo.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]) / 2
    let idd = -i(vsup)
    echo "grid $t $s $&v(vout) $&v(xdut.vreg) $&v(xdut.xo.vbn) $&v(xdut.xo.xsui.kick) $&v(xdut.xo.xsup.kick) $&ib $&idd"
  end
end
.endc
.end
