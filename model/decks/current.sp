* Baivolt model check: the whole circuit with the core's current moved by +10 %
* The six blocks connected as in spice/baivolt.spice (closed), with an ammeter between each
* generator output and the core's input, and an F source adding a share of that current at the
* core's input. DC only: the well-junction and wire capacitors of the top level are left out.
* started state (bench op, tt 1.2 V 27 C)
.nodeset v(vbn)=0.450 v(vbp)=0.524 v(vr)=0.626 v(xigen.x)=0.068 v(ic1)=0.426 v(ic2)=0.580
.nodeset v(v1)=0.147 v(vref)=0.301 v(xsui.kick)=0 v(xsup.kick)=0 v(vreg)=0.852
.nodeset v(g)={vdd-0.324} v(xpreg.x)={vdd-0.312} v(xpreg.n1)=0.369 v(xpreg.ns)=0.153
.nodeset v(xbuf.pb)={vdd-0.417} v(xbuf.t)=0.685 v(xbuf.g)=0.308 v(vout)=0.301
.nodeset v(xin.nb)={vdd} v(pdv)=0 v(en)={vdd} v(xsup.c)=0 v(xsui.c)=0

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
