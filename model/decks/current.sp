* Baivolt model check: the whole circuit with the core's current moved by +10 %
* The six blocks connected as in spice/baivolt.spice (closed), with an ammeter between each
* generator output and the core's input, and an F source adding a share of that current at the
* core's input. DC only: the well-junction and wire capacitors of the top level are left out.
* started state, as benches/nodeset.inc (bench restart at ss 1.1 V 0 C)
.nodeset v(vreg)=0.921 v(vbn)=0.488 v(vbp)=0.461 v(vr)=0.651 v(xigen.x)=0.062 v(ic1)=0.467 v(ic2)=0.618 v(v1)=0.143 v(vref)=0.295 v(vout)=0.295
.nodeset v(g)={vdd-0.462} v(xpreg.x)={vdd-0.473} v(xpreg.ns)=0.142 v(xpreg.e1)=0.427 v(xpreg.e2)=0.403 v(xpreg.e3)=0.387 v(xpreg.e4)=0.375 v(xpreg.e5)=0.364 v(xpreg.e6)=0.355 v(xpreg.e7)=0.347 v(xpreg.n1)=0.340
.nodeset v(xbuf.pb)={vdd-0.547} v(xbuf.t)=0.805 v(xbuf.g)=0.345
.nodeset v(xbuf.n1a)=0.736 v(xbuf.n1b)=0.757 v(xbuf.n1c)=0.770 v(xbuf.n1d)=0.780 v(xbuf.n1e)=0.788 v(xbuf.n1f)=0.794 v(xbuf.n1g)=0.800
.nodeset v(xbuf.n2a)=0.736 v(xbuf.n2b)=0.757 v(xbuf.n2c)=0.770 v(xbuf.n2d)=0.780 v(xbuf.n2e)=0.788 v(xbuf.n2f)=0.794 v(xbuf.n2g)=0.800
.nodeset v(xbuf.n3a)=0.050 v(xbuf.n3b)=0.034 v(xbuf.n3c)=0.024 v(xbuf.n3d)=0.017 v(xbuf.n3e)=0.012 v(xbuf.n3f)=0.007 v(xbuf.n3g)=0.003
.nodeset v(xbuf.n4a)=0.050 v(xbuf.n4b)=0.034 v(xbuf.n4c)=0.024 v(xbuf.n4d)=0.017 v(xbuf.n4e)=0.012 v(xbuf.n4f)=0.007 v(xbuf.n4g)=0.003
.nodeset v(xin.nb)={vdd} v(pdv)=0 v(en)={vdd} v(xsui.c)=0 v(xsui.kick)=0 v(xsup.c)=0
.nodeset v(xsup.kick)=0 v(xsup.r1)=0 v(xsup.rc)=0 v(xsup.hold)={vdd-0.328} v(xsup.rst)=0

vsup vsrc 0 {vdd}
rsup vsrc vsl 10
lsup vsl vdd_pin 5n

* PD from the digital rail's driver, through its output resistance, held low
vpd pdsrc 0 0
rpd pdsrc pd 1k
xin vdd_pin 0 pd en pdv bv_in
xpreg vdd_pin 0 vreg vreg vbn g en pdv bv_preg
xsup vdd_pin 0 g vbn en pdv bv_su_preg
xigen vreg 0 vbn vbp ic1g ic2g vr bv_igen
xsui en 0 vbn vbp pdv bv_su_igen
vam1 ic1g ic1 0
vam2 ic2g ic2 0
fmv1 0 ic1 vam1 0
fmv2 0 ic2 vam2 0
xcore ic1 ic2 vref 0 vreg v1 bv_core
xbuf vdd_pin 0 vref vout vout vbn en pdv bv_buf
cload vout 0 5p

.include $ROOT/benches/options.inc
.options reltol=1e-5
.control
set num_threads=1
foreach k 0 0.1
  alter fmv1 gain = $k
  alter fmv2 gain = $k
  op
  let ib = (@m.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] + @m.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]) / 2
  let icore = i(vam1) * (1 + $k)
  echo "current $k $&v(vout) $&v(vreg) $&v(vbn) $&v(xsui.kick) $&v(xsup.kick) $&ib $&icore"
end
.endc
.end
