* bv_igen alone: unit current I_U on a 0.85 V VREG, from the started operating point

* VREG from a bench source through a source impedance (the pre-regulator's output in the chip)
vreg vsrc 0 0.85
rsrc vsrc vsl 10
lsrc vsl vreg_pin 5n
cvreg vreg_pin 0 6p

xdut vreg_pin 0 vbn vbp ic1 ic2 vr bv_igen

* the core's inputs: IC1 near 0.45 V, IC2 near 0.6 V; the current is read in these sources
vic1 ic1 0 0.45
vic2 ic2 0 0.6

* the loop has a zero-current state: start from the started one (bench op, tt 27 C)
.nodeset v(vbn)=0.45 v(vbp)=0.524 v(vr)=0.626 v(xdut.x)=0.068

.control
set num_threads=1
op
let iu_na = i(vic1)*1e9
let ic2_na = i(vic2)*1e9
let vbn_v = v(vbn)
let vx_mv = v(xdut.x)*1e3
* started state: VBN within its window and the unit current flowing; nothing is printed otherwise
if (vbn_v > 0.3) & (vbn_v < 0.6) & (iu_na > 0.05)
  echo "iu_na = $&iu_na"
  echo "ic2_na = $&ic2_na"
  echo "vbn_v = $&vbn_v"
  echo "vx_mv = $&vx_mv"
else
  echo "bv_igen not started: VBN at $&vbn_v V"
end
.endc
.end
