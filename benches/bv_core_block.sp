* bv_core block alone: IC1 and IC2 fed 1.4 nA each from a 0.85 V bench rail, WELL on that rail

* the regulated rail (VREG's level), through a source impedance
vrail rs 0 0.85
rrail rs rail 1k
* the generator's two output currents, 1.4 nA each, drawn from the rail
i1 rail ic1 dc 1.4n
i2 rail ic2 dc 1.4n

xdut ic1 ic2 vref 0 rail v1 bv_core

* thermal voltage at the run's temperature
bvt vt 0 v=8.617333e-5*(temper+273.15)

.include $ROOT/benches/options.inc
.control
set num_threads=1
op
let vref = v(vref)
let v1 = v(v1)
let vds2 = v(vref) - v(v1)
let floor = 4 * v(vt) + 0.02
let ic1 = v(ic1)
let ic2 = v(ic2)
* the core's state: both cells conducting, each Mb above 4 VT + 20 mV, the gates below the rail
* by the 0.15 V that the generator's PMOS outputs need
if (v1 gt floor) and (vds2 gt floor) and (ic1 lt 0.7) and (ic2 lt 0.7)
  let core_vref_v = vref
  let core_vds_mb2_mv = vds2 * 1000
  let core_v1_v = v1
  print core_vref_v core_vds_mb2_mv core_v1_v
else
  echo "bv_core_block: core not in its state (V1 $&v1 V, VREF - V1 $&vds2 V, floor $&floor V, IC1 $&ic1 V, IC2 $&ic2 V)"
end
.endc
.end
