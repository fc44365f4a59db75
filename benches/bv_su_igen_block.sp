* bv_su_igen block alone: EN ramped 0 to {vdd} in 100 us, PMOS diode on VBP, VBN stepped at 1 ms

* EN as the input block drives it on a supply ramp, through a source impedance
ven ens 0 pwl(0 0 100u {vdd})
ren ens en 1k
* PDV low, through a source impedance
vpdv pdvs 0 0
rpdv pdvs pdv 1k
* the regulated rail of the VBP load, held at its level
vreg vreg 0 0.85
* the generator's VBN: held at 0 V through the ramp, up to its level at 1 ms
vbn vbs 0 pwl(0 0 1m 0 1.01m 0.45)
rbn vbs vbn 100k
* VBP load: one path of the generator's lvt mirror diode (4/20 twice in series, W 4 L 40)
xmp1 vbp vbp mp vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xmp2 mp vbp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=20
* ammeter: current from the load into the block's VBP
vm vbp vbpin 0

xdut en 0 vbn vbpin pdv bv_su_igen

.include $ROOT/benches/options.inc
.control
set num_threads=1
save v(en) v(vbn) v(vbp) v(xdut.kick) i(vm)
tran 1u 3m 0 5u
* sentinels: a measure that misses its point leaves these and prints nothing
let ik = -1
let vk = -1
let ioff = -1
let vkoff = -1
let vbnoff = -1
meas tran ik find i(vm) at=100u
meas tran vk find v(xdut.kick) at=100u
* averaged: trapezoidal steps ring the 0 V source's current by pA around its mean
meas tran ioff avg i(vm) from=2.5m to=3m
meas tran vkoff find v(xdut.kick) at=3m
meas tran vbnoff find v(vbn) at=3m
* kicking: KICK up at the end of the ramp, drawing current from VBP
if (vk gt 0.3) and (ik gt 0)
  let su_igen_kick_na = ik * 1e9
  print su_igen_kick_na
else
  echo "bv_su_igen_block: no kick at the end of the ramp (KICK $&vk V, current $&ik A)"
end
* released: VBN at its level and KICK cleared to VSS at the end
if (vbnoff gt 0.44) and (vkoff gt -0.05) and (vkoff lt 0.05)
  let su_igen_off_pa = ioff * 1e12
  print su_igen_off_pa
else
  echo "bv_su_igen_block: not released at 3 ms (KICK $&vkoff V, VBN $&vbnoff V)"
end
.endc
.end
