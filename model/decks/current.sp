* Baivolt model check: the whole circuit with the core's current moved by +10 %
* The six blocks connected as in spice/baivolt.spice (closed), with an ammeter between each
* generator output and the core's input, and an F source adding a share of that current at the
* core's input. DC only: the well-junction and wire capacitors of the top level are left out.
* The two levels repeat baivolt's hierarchy, so benches/nodeset.inc names the same nodes here.
.include $ROOT/benches/nodeset.inc

.subckt current_open VDD VSS VOUT VREG PD
xin VDD VSS PD EN PDV bv_in
xpreg VDD VSS VREG VREG VBN G EN PDV bv_preg
xsup VDD VSS G VBN EN PDV bv_su_preg
xigen VREG VSS VBN VBP IC1G IC2G VR bv_igen
xsui EN VSS VBN VBP PDV bv_su_igen
vam1 IC1G IC1 0
vam2 IC2G IC2 0
fmv1 VSS IC1 vam1 {kshare}
fmv2 VSS IC2 vam2 {kshare}
xcore IC1 IC2 VREF VSS VREG V1 bv_core
xbuf VDD VSS VREF VOUT VOUT VBN EN PDV bv_buf
.ends current_open

.subckt current_top VDD VSS VOUT PD
xo VDD VSS VOUT VREG PD current_open
.ends current_top

* the share of the core's current added at its inputs, set by the control loop
.param kshare = 0

vsup vsrc 0 {vdd}
rsup vsrc vsl 10
lsup vsl vdd_pin 5n

* PD from the digital rail's driver, through its output resistance, held low
vpd pdsrc 0 0
rpd pdsrc pd 1k
xdut vdd_pin 0 vout pd current_top
cload vout 0 5p

.include $ROOT/benches/options.inc
.options reltol=1e-5
.control
set num_threads=1
foreach k 0 0.1
  alterparam kshare = $k
  reset
  op
  let ib = (@m.xdut.xo.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xo.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]) / 2
  let icore = i(v.xdut.xo.vam1) * (1 + $k)
  echo "current $k $&v(vout) $&v(xdut.vreg) $&v(xdut.xo.vbn) $&v(xdut.xo.xsui.kick) $&v(xdut.xo.xsup.kick) $&ib $&icore"
end
.endc
.end
