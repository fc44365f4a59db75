# Baivolt

Baivolt is a sub-microwatt voltage reference on SKY130 for the always-on domain of a wearable
sensing chip. It gives about 0.30 V at its follower output into 5 pF from a 1.1 to 1.8 V supply
and draws about 29 nA at 1.2 V and 27 C. A subthreshold pre-regulator builds a quiet internal
rail, VREG, near 0.85 V. That rail powers an Oguey-type current generator and a core of two
stacked threshold-difference cells (nfet_01v8 against nfet_01v8_lvt), so the supply reaches the
core only through the pre-regulator's rejection. A PMOS-input five-transistor OTA on the supply
follows the core's output and drives the load. Each of the two loops has its own start-up, which
is off once the circuit runs. While the supply is at 0 V, a reset in the pre-regulator's
start-up clears VBN and EN from charge they held, so the 100 us ramp after a loss of the supply
to 0 V starts the circuit as a ramp from rest does. A supply that only sags, to 0.3 V for a
millisecond or more, does not trip the reset, and Vref is then not within 1 % 5 ms after the
ramp back at ss 1.1 V. A power-down pin, PD, driven from the chip's digital rail, turns the
whole reference off; it reads 0 while that rail is absent, so the reference runs by default.

```
VDD 1.1-1.8 V ─┬──────────────────────────────────────────┬──────────────────────────┐
               │                                          │                          │
  bv_su_preg ─G─► bv_preg: PMOS pass Mp = 6 x Md,         │                    bv_buf, on VDD:
  (pulls G low    CS error stage Me (+ source diode),     │                    5T PMOS-input OTA
   until VBN up)  error current mirrored onto G           │                    follower + bias
               │          │ VREG ≈ 2 Vgs (0.77-0.92 V)    │                          │
               │   bv_igen ◄── bv_su_igen                 │       VREF ─► VINP  VOUT ─► 5 pF
               │   Oguey generator on VREG                │                 ▲
               │    │ IC1, IC2            │ VBN ──────────┴── (pre-regulator sink, follower bias)
               │    ▼                     │
               │   bv_core: two stacked nfet_01v8 / nfet_01v8_lvt cells ─► VREF ≈ 0.30 V
VSS ───────────┴──────────────────────────────────────────────────────────────────────────

PD (VDDD) ─► bv_in, on VDD: PDV (PD on VDD's levels) and EN (its inverse) to every block
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.1 to 1.8 V | the always-on supply |
| VSS | ground | 0 V | |
| VOUT | output | about 0.30 V | the reference, into 5 pF; held at VSS while PD = 1 |
| PD | input | 0 or VDDD (1.6 to 1.95 V), independent of VDD | 1 powers the reference down; reads 0 with VDDD absent |

PD must stay high for at least 100 us, the minimum PD time, once raised; the control block in the
digital domain enforces it. The reference is back within 1 % of its value at most 5 ms after PD
falls (row wake). The minimum is set by VREG's discharge at ss 0 C, which takes 1.57 us,
so it holds a large margin; the design notes give the mechanism ("Power-down").

## Results

Every figure below is from the run `signoff run signoff/baivolt.toml` that `make test` made on a
clean clone of the present netlists (CI's command, `bash .ci/run`, on an idle 8-core machine 22.0 and 22.1 minutes in
the two runs of the restart landing and 26.4 in the run of the supply-loss wording, over the
plan's 20 minutes), at the corner named. The
netlists are the extracted layouts of bv_igen, bv_su_igen and bv_core (capacitance only) and the
schematics of bv_preg, bv_su_preg, bv_buf and bv_in (junction areas, estimated wire loads);
signoff's own table calls such a mix "schematic". That run ends in SIGNOFF OPEN: every row of the
specification and every row met before is met at tt, ss and ff, and all four planted faults are
caught. What is open (`signoff/pending`) is bv_ctrl, the control block of the digital domain,
with its seven rows and its logic fault, which are not built yet, and the start-up work of
version 2: the nine rows on the generator's current, VREG and VOUT after a start-up, a wake-up
and a brown-out, the least rejection, the detector of VREG's sag and the bounded kick's fault.
Those rows are printed unmet with their figures below; three attempts at bounded kicks are
recorded in the design notes ("Start-up without overshoot") and none held every corner, so the
kicks are still the ones of the power-down landing, now with the supply-loss reset beside them. Each drawn block's own
configuration ends in SIGNOFF PASS. The corners are tt (1.2 V, 27 C, VDDD 1.8 V), ss (1.1 V,
0 C, resistors and capacitors high, VDDD 1.6 V) and ff (1.8 V, 70 C, low, VDDD 1.95 V). Mismatch
rows use the sign-off's 100 (tt) or 30 (ss, ff) fixed-seed samples. PD is held at 0 V in every
bench that is not about power-down.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| Vref at VOUT (vref_typ at tt; vref) | 0.29 to 0.31 V at tt; 0.285 to 0.315 V | 0.3010 V | 0.2946 V | 0.3076 V |
| supply current (idd) | at most 60 nA at tt | 28.95 nA | 22.48 nA | 40.17 nA |
| Vref change, VDD 1.1 to 1.8 V (line) | at most 2000 uV | 55.3 uV | 100.8 uV | 50.9 uV |
| rejection at 100 Hz, 1.1 V (psrr) | at least 35 dB; 50 dB at tt (stretch) | 63.4 dB | 61.1 dB | 65.3 dB |
| temperature coefficient, box, 0 to 70 C (tc) | at most 200 ppm/C; 100 at tt (stretch) | 24.7 ppm/C | 15.1 ppm/C | 26.3 ppm/C |
| spread, sigma/mean, 100 samples at tt (spread) | at most 1.667 % | 0.66 % | | |
| start-up, 100 us ramp to 1.1 / 1.8 V (startup) | at most 5000 us | 2391 / 2406 us | 2895 / 2837 us | 1939 / 1992 us |
| restart, the 100 us ramp to 1.1 / 1.8 V after 0.3, 1 and 5 ms at 0 V, slowest of three (restart, own row) | at most 5000 us from the ramp's start | 2485 / 2469 us | 2979 / 2912 us | 2011 / 2039 us |
| start-up, 30 samples at ss (startup_mc, own row) | at most 5000 us, every sample | | 3465 us (slowest) | |
| start-up, 10 ms ramp (startup_slow, own row) | at most 15000 us from the ramp's start | | 9969 us | 6934 us |
| supply edges, 0.7 V and 0.1 V in 1 us (step_recovery, own row) | back within 1 % by 1000 us | 117 us | 140 us | 181 us |
| largest deviation on a 0.7 V edge, up / down (line_step) | reported | 10.6 / 8.2 mV | 10.5 / 8.4 mV | 11.2 / 8.4 mV |
| follower phase margin, 1.1 / 1.8 V (pm_buf) | at least 55 deg | 72.4 / 72.5 deg | 73.2 / 73.3 deg | 71.3 / 71.5 deg |
| pre-regulator phase margin, 1.1 / 1.8 V (pm_preg) | at least 45 deg | 60.9 / 60.0 deg | 62.5 / 61.4 deg | 60.3 / 59.6 deg |
| VREG (op) | reported | 0.852 V | 0.918 V | 0.778 V |
| VREG over its highest stack (vreg_margin, own row; _mc on 30 samples) | at least 0.15 V | 0.226 V | 0.270 V; least 0.260 V | 0.167 V; least 0.157 V |
| VDD pin over VREG (dropout_margin, own row; _mc on 30 samples) | at least 0.15 V | 0.348 V | 0.182 V; least 0.163 V | 1.022 V; least 1.004 V |
| start-up currents once started, each start-up's ground, generator / pre-regulator (own rows) | at most 100 pA each | 3.5 / 6.2 pA | 3.1 / 5.5 pA | 7.0 / 12.4 pA |
| generator current spread, 100 samples at tt (igen_spread, own row) | at most 10 % | 9.0 % | | |
| least VDS - vdsat of the saturated devices (sat_margin, own row; _mc on 30 samples) | at least 2 VT | 4.10 VT | 4.44 VT; least 4.32 VT | 3.36 VT; least 3.02 VT |
| Mb2's VDS over 4 VT + 20 mV (mb2_vds, own row) | at least 0 mV | 30.9 mV | 37.7 mV | 18.3 mV |
| model against transistors, largest Vref difference over the grid (model) | at most 1000 uV | 29.4 uV | 31.0 uV | 41.9 uV |
| model's ln I term against the transistors, core current +10 % (model_lni, own row) | within 10 % | 0.22 % (circuit 1224, model 1227 uV) | 0.23 % (1109, 1112 uV) | 0.73 % (1416, 1406 uV) |
| supply current with PD = 1 (idd_pd_tt at tt; idd_pd, own rows) | at most 100 pA at tt; 2000 pA | 29.4 pA | 22.2 pA | 574 pA |
| VOUT from 1 ms after PD rises (pd_vout, own row) | at most 10 mV | 0.12 uV | 0.08 uV | 1.7 uV |
| VREG under 1 % after PD rises (pd) | reported | 1.05 us | 1.54 us | 0.45 us |
| wake-up after PD falls, slowest of four cases, 1.1 / 1.8 V (wake, own row) | at most 5000 us | 3216 / 3165 us | 3652 / 3521 us | 2801 / 2779 us |
| the slowest wake-up case alone (PD high 100 us, falling over 1 ms), 30 samples at ss, 1.1 / 1.8 V (wake_mc, own row) | at most 5000 us, every sample | | 4210 / 4080 us (slowest) | |
| PD toggled five times, from the last fall (pd_toggle, own row) | at most 5000 us | 2474 us | 2908 us | 2149 us |
| VOUT through a supply ramp and 0.7 V steps with PD = 1 (pd_supply, own row) | at most 10 mV | 0.17 mV | 0.19 mV | 0.43 mV |
| supply current 1 ms after each of them (pd_supply_idd, own row) | at most 2000 pA | 48.9 pA | 45.2 pA | 579 pA |
| brown-out, 0.5 V for 1 ms (brownout, own row) | back within 1 % by 5000 us | 883 us | 827 us | 2153 us |
| start-up, 100 ms ramp (startup_100ms, own row at ss) | at most 105000 us from the ramp's start | | 63436 us | |
| generator's current, peak over final, after the 100 us ramp, 1.1 / 1.8 V (igen_peak, own row, pending) | at most 2 | 85 / 115 | 104 / 145 | 74 / 97 |
| the same after a wake-up, slowest of four (igen_peak_wake, own row, pending) | at most 2 | 193 / 919 | 177 / 1062 | 182 / 716 |
| the same after the brown-out (igen_peak_brownout, own row, pending) | at most 2 | 1.0 / 600 | 1.0 / 1.0 | 1.0 / 596 |
| VREG's peak over its final value after the ramp (vreg_peak, own row, pending) | at most 0.1 V | 0.235 / 0.545 V | 0.172 / 0.544 V | 0.305 / 0.582 V |
| the same after a wake-up (vreg_peak_wake, own row, pending) | at most 0.1 V | 0.234 / 0.920 V | 0.171 / 0.859 V | 0.305 / 0.990 V |
| the same after the brown-out (vreg_peak_brownout, own row, pending) | at most 0.1 V | 0.000 / 0.932 V | 0.000 / 0.000 V | 0.000 / 0.990 V |
| VOUT's peak over its final value after the ramp (overshoot, own row, pending) | at most 10 % | 62 / 73 % | 53 / 74 % | 64 / 76 % |
| the same after a wake-up (overshoot_wake, own row, pending) | at most 10 % | 63 / 167 % | 48 / 153 % | 79 / 183 % |
| the same after the brown-out (overshoot_brownout, own row, pending) | at most 10 % | 2.2 / 154 % | 3.2 / 5.6 % | 0.0 / 173 % |
| least rejection, 1 Hz to 1 MHz, 1.1 V (psrr_worst, own row, pending) | at least 35 dB | 30.2 dB (5.6 kHz) | 29.8 dB (4.5 kHz) | 30.5 dB (6.3 kHz) |
| PD at VDDD 1.6 V under VDD 1.8 V: current / wake-up (idd_pd_vddd_low, wake_vddd_low, own rows) | 2000 pA / 5000 us | 45.4 pA / 2562 us | 39.1 pA / 2964 us | 573 pA / 2146 us |
| PD at VDDD 1.95 V over VDD 1.1 V: current / wake-up (idd_pd_vddd_high, wake_vddd_high, own rows) | 2000 pA / 5000 us | 27.5 pA / 2438 us | 22.9 pA / 2890 us | 541 pA / 2017 us |
| VDDD removed while PD = 1, PD falling over 100 us (wake_vddd_off, own row) | at most 5000 us | 2537 us | 2969 us | 2210 us |
| area of the drawn blocks, core / generator / its start-up (make layout) | reported | 2909 / 7277 / 595 um2 | | |

Spread is sigma over mean of 100 fixed-seed mismatch samples of the op bench at tt, the
follower's offset included. The generator's current is read at its six unit sinks on VBN. A
VDD ramp with VDDD at 0 is the start-up bench itself: PD sits at 0 V there, which is what an
unpowered driver leaves, and a keeper in bv_in holds PD low if the pin floats. The wake-up is
counted from the start of PD's fall, so the 1 ms edge counts whole. Against the plan's target of 1 ms to
within 1 %, every start-up, restart and wake-up above is 1.9 to 3.7 times too slow at the corners
and 4.2 times in wake_mc's slowest sample: the overshoot's tail,
the generator's current decaying from twice its level, is the whole of that time (design
notes, "Start-up without overshoot"). The peaks are read against the mean of the window's
last 1 ms: the generator's current at the follower's two bias sinks, VREG, and VOUT in percent
of its final value. At 1.1 V the brown-out fires no kick, so nothing overshoots. The pre-regulator's phase
margin is about 10 degrees lower than version 1's because of the generator's boost capacitor
(design notes, "A brown-out: four attempts"); it keeps 14.6 degrees over its limit. The figures not yet met, and the parts not
yet built, are in `signoff/pending`, which `make test` prints. The four crossings of the ranges
are in the design notes (`make crossings`, not run in CI).

The datasheet, `doc/datasheet.md`, has the electrical characteristics (min, typical and max over
tt, ss and ff, and Vref with 3 sigma of mismatch at each), the power-down figures, the output
noise from `.noise`, the supply current by block, the model's agreement, and the curves; its
figures come from the runs of `make datasheet`, which it names.

## Layout

The generator (bv_igen), its start-up (bv_su_igen) and the core (bv_core) are drawn by short
Magic scripts in `layout/` from the kit's device generators, with straight wires, and extracted
with capacitance only. The core's Mb units sit in one common-centroid column with end dummies;
the Mt units sit in three isolated p-well islands inside one deep n-well (an Mt1 half, Mt2, the
other Mt1 half, so the two groups share a centroid), and the 2 pF MIM capacitor is beside them.
The generator's mirror units are interdigitated in one n-well, the eight pair units sit around
XMN1, Mr and Mrd run as rows of series units, and the two 27 um MIM units of the VR boost lie
over the right half of the array, where the block has no metal3 or metal4. The generator's
start-up keeps its 10 um MIM at one end, with its eight NMOS and its lvt PMOS gate in three rows
beside it. The pre-regulator, its start-up, the follower and the power-down input are not drawn
yet; they are simulated from their schematics, with estimated wire loads. The pre-regulator's
6 pF is already written as four MIM units of 27.5 um, which the kit's generator can draw.

![The drawn core](doc/bv_core_layout.png)

| block | area | wiring capacitance (extracted) |
|---|---|---|
| bv_core | 2909 um2 (76.2 x 38.2 um) | 320 fF |
| bv_igen | 7277 um2 (82.8 x 87.9 um) | 1398 fF |
| bv_su_igen | 595 um2 (57.3 x 10.4 um) | 72 fF |

The areas are the GDS bounding boxes and the capacitance is the sum of the extracted wire
capacitors, as `make layout` prints them (bash scripts/layout.sh, run on the committed scripts).
Area is reported and gates nothing.

## Use

```
make tt      # every bench at the typical corner, and the table of rows
make test    # the measurement tests and the sign-off, as CI runs them
```

Other targets run single benches through `signoff sim`:

| target | what it runs |
|---|---|
| `make corners` | op, line and tc at tt, ss and ff, ending in a table of Vref, TC, line change and current per corner, each corner with the model's row beside the transistors' |
| `make mismatch SEED=N` | 100 mismatch samples of op at tt (seed 1 by default), then sigma/mean and 3 sigma of Vref, the worst sample and any sample that did not start |
| `make crossings` | the shortest bench of each block at the four crossings of the ranges (ss 0 C 1.1 V and ff 70 C 1.1 V with the passives the other way, ss 70 C 1.8 V, ff 0 C 1.8 V), from `crossings/` |
| `make psrr VDD=V` | rejection at each decade from 1 Hz to 1 MHz at tt |
| `make startup CORNER=C TEMP=T` | the 100 us and 10 ms ramps at one corner (TEMP optional) |
| `make saturation` | VDS minus vdsat of every device meant saturated, at ss and ff |
| `make layout` | draws bv_core, bv_igen and bv_su_igen with Magic, extracts them, and prints each block's area and wiring capacitance |
| `make layout-picture` | redraws `doc/bv_core_layout.png` from the built GDS |
| `make model-check CORNER=C` | the model against the whole circuit at one corner (tt by default): characterisation, the grid with both values at each point, and the ln I check |
| `make model-params` | characterises the model at tt, ss and ff into `build/model/params` (`make model-params-update` copies the files to `model/params`) |
| `make datasheet` | the datasheet's runs, its curves in `doc/` and its generated tables (installs matplotlib; not run in CI) |

An unknown corner, or a missing ngspice, signoff, Magic or kit, stops the target with a message
naming it.

## Tools

The project needs ngspice (45), Magic with the SKY130 kit under PDK_ROOT, Icarus Verilog and
Verilator for the model, Python 3 with pytest, numpy and the klayout module (matplotlib for
`make datasheet` only), and `signoff`, the sign-off command of this machine's image. `signoff run signoff/baivolt.toml` judges every row of the specification and the
project's own rows, and `signoff run signoff/CELL.toml` each drawn block alone (DRC, LVS,
extraction and one row on the block); the last line of each is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list, and the design is not signed off.

## Layout of the project

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block (seven, with the power-down input bv_in), and `baivolt.spice` with the open-loop and closed top levels and the well-junction estimates |
| `layout/` | the Magic scripts that draw bv_core, bv_igen and bv_su_igen from the kit's device generators |
| `benches/` | plain ngspice decks, one a bench (the drawn blocks' own decks among them), `measure.py`, which turns their tables into figures, and `running_values.json`, the started circuit's current and Vref against temperature (generated by `scripts/running_values.py`) |
| `signoff/` | `baivolt.toml` (cells, benches, the project's rows, faults), the locked limits it includes, one configuration for each drawn block, and `pending` |
| `crossings/` | the configuration with the four crossing corners, for `make crossings` only |
| `datasheet/` | the configuration of the datasheet's runs (the sign-off's, with the noise and current-by-block benches), for `make datasheet` only |
| `model/` | the real-number model `baivolt.sv`, its generated parameters `params/`, the characteriser and the model check with their decks (`decks/`) and Icarus benches |
| `scripts/` | the layout build (`layout.sh`), its picture (`layout_png.py`), the corner, saturation and mismatch summaries, the running values' generator, and the datasheet's curves and tables (`datasheet.py`) |
| `tests/` | tests of the measurement code and of the model and its fits; the inputs written here are in `tests/cases/`, the planted faults in `tests/cases/faults/` |
| `doc/` | the datasheet and its curves, design notes (failures, fixes, the model, crossings, mismatch at the corners, the saturation listing), the review table `design_review.rst` and the picture of the drawn core |

## Benches

Every deck drives VDD from `{vdd}` through 10 ohm and 5 nH, drives PD through 1 kohm (the
digital driver's output), loads VOUT with 5 pF and takes its figures at VOUT. PD sits at 0 V in
every bench that is not about power-down; the power-down benches raise it to `{vddd}`, the
corner's digital rail, in 1 ns. No figure comes from a circuit that is off, stuck or half started: each bench
checks VREG (0.70 to 1.05 V), VBN (0.25 to 0.65 V) and VOUT (0.20 to 0.40 V), that both start-up
kicks sit within 50 mV of VSS, and that the generator's current (as the follower's bias sinks
copy it) and VOUT lie within 40 % and 3 % of the running values of the run's process and
temperature, before it prints anything. The start-up bench also needs the last 5 ms flat within
0.2 %.

| bench | what it does | figures |
|---|---|---|
| op | supply ramp 0 to {vdd} in 100 us, read at the end of a 15 ms transient | vref_v, idd_na, vreg_v, vreg and dropout margins, start-up currents, igen_na (the generator's current at its six unit sinks) |
| line | started at {vdd}, moved to 1.1 V, then a 20 ms ramp to 1.8 V | dvref_uv |
| line_step | started, then supply edges 1.1 to 1.8 to 1.1 V and 1.2 to 1.3 to 1.2 V, each in 1 us and held 4 ms | peak deviation and recovery to 1 % of each edge; recovery_us, the slowest |
| tc | 0 to 70 C in 5 C steps from the started operating point | tc_ppm (box method) |
| psrr | AC on the supply, 1 Hz to 1 MHz, referred to the VDD pin | psrr100_db, and at 1, 10 and 100 kHz; psrr_worst_db and psrr_worst_hz, the least rejection over the sweep's points |
| startup | 0 to {vdd} in 100 us, 25 ms transient | t_settle_us, last exit from 1 % of the final value; igen_peak, vreg_peak_v and overshoot_pct over the run |
| startup_slow, startup_100ms | 0 to {vdd} in 10 ms (30 ms transient) or 100 ms (130 ms) | t_settle_us and the three peaks |
| pm_buf, pm_preg | Tian's double injection at VINN or VFB of the open-loop top level | pm_deg, ugf_hz |
| sat | supply ramp 0 to {vdd} in 100 us, devices listed at the end of a 15 ms transient | sat_margin_vt, mb2_vds_margin_mv, and the listing sat_listing.txt |
| pd | started, PD up at 8 ms for 4 ms, then down (in 1 ns, or over `pd_fall`) | pd_vout_mv (from 1 ms after PD rises), idd_pd_pa (1 ms, ending 0.1 ms before PD falls), vreg_discharge_us, wake_us |
| wake | started, then PD high for 100 us (down in 1 ns), 100 us (down over 1 ms), 10 ms (1 ns) and 10 ms (1 ms), each followed by 16 ms low; the started state checked after each | wake time of each case from the start of PD's fall; wake_us, the slowest; the three peaks of each case and the worst of the four |
| wake_min_1ms | started, then PD high for 100 us and falling over 1 ms, 17.9 ms window: the slowest case of the wake bench alone, for the mismatch row | wake_us and the three peaks |
| pd_toggle | started, PD 200 us high and 200 us low five times, then low for 16 ms | toggle_wake_us, from the last fall |
| brownout | started, VDD to 0.5 V for 1 ms and back, each edge in 10 us | brownout_us, from the return; the three peaks from the return |
| restart | started, then VDD to 0 V in 100 us for 0.3, 1 and 5 ms, each time back on the 100 us ramp and followed 16 ms | restart time of each loss from the ramp's start (last exit from 1 %), and the time under 10 mV; restart_us, the slowest |
| pd_supply | PD high from the start; a 100 us ramp from 0 V to {vdd}, then to 1.1 V, 1.1 to 1.8 V in 1 us, and back | pd_supply_vout_mv (largest VOUT), pd_supply_idd_pa (largest current, 1 to 1.2 ms after each move) |
| core_block, igen_block, su_igen_block | each drawn block alone: the core and the generator on a bench rail of 0.85 V, the generator's start-up with EN ramped to {vdd} | core_vref_v, iu_na, su_igen_kick_na |
| model_check | command: characterisation, the model in Icarus and the whole circuit on the grid, and the core's current 10 % higher | vref_err_uv, lni_err_pct, and the figures behind them |
| model_params | command: characterisation alone, for `make model-params` | v0_v, c0_mv, fit_vref_uv, t_start_us |
| noise, idd_blocks | `.noise` at VOUT; the current in each block's ground (datasheet only, in `datasheet/`) | noise densities and 0.1 to 10 Hz integral; idd by block |

## Model

`model/baivolt.sv` is the real-number SystemVerilog model (VDD, VSS, TEMP in; VOUT and IDD out;
one parameter set a process corner). Its equations are at its top: Vref against temperature
(second order) and supply, with a term in the logarithm of the core's current; the supply
current; first-order supply rejection; VOUT held at 0 V until the start-up time after VDD
crosses its start level. `model/characterise.py` writes `model/params/CORNER.svh` from block
runs at that corner on the sign-off's own cells: the generator and the core together with their
own currents (and with the core's current moved by -10 % and +10 %), the pre-regulator and the
follower, each on bench sources (`model/decks/blocks.sp`); the whole circuit's rejection, start
level and start-up. `make model-params` runs it at tt, ss and ff into `build/model/params`,
`make model-params-update` copies those files to `model/params`, and the sign-off's `[[rebuilt]]`
entry fails when the committed files differ from the ones CI builds.

Bench model_check (`model/check.py`) characterises at the corner, runs the model in Icarus and
the whole circuit on 20 points (1.1, 1.35, 1.6 and 1.8 V at 0, 15, 35, 55 and 70 C: the four
corners of the range, and sixteen points off the characterisation grid of 1.1, 1.2, 1.45 and
1.8 V by 0 to 70 C in 10 C steps), and prints vref_err_uv, the largest difference. It also runs
the whole circuit with the core's current 10 % higher and compares the change of Vref with the
model's ln I term (row model_lni). The model's known-answer tests (`tests/test_model.py`, on
typed parameters in `tests/cases/model/`) run from `make test`. The datasheet says how to use the
model, what it leaves out, and its agreement at each corner.
