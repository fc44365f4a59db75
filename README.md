# Baivolt

Baivolt is a sub-microwatt voltage reference on SKY130 for the always-on domain of a wearable
sensing chip. It gives about 0.30 V at its follower output into 5 pF from a 1.1 to 1.8 V supply
and draws about 29 nA at 1.2 V and 27 C. A subthreshold pre-regulator builds a quiet internal
rail, VREG, near 0.85 V. That rail powers an Oguey-type current generator and a core of two
stacked threshold-difference cells (nfet_01v8 against nfet_01v8_lvt), so the supply reaches the
core only through the pre-regulator's rejection. A PMOS-input five-transistor OTA on the supply
follows the core's output and drives the load. Each of the two loops has its own start-up, which
is off once the circuit runs.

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
```

## Results

Every figure below is from the schematic netlists (with junction areas and estimated wire loads),
from the run `signoff run signoff/baivolt.toml` at the corner named. The corners are tt (1.2 V,
27 C), ss (1.1 V, 0 C, resistors and capacitors high) and ff (1.8 V, 70 C, low).

RESULTS_TABLE

Spread is sigma over mean of 100 fixed-seed mismatch samples of the op bench at tt, the
follower's offset included. The figures not yet met, and the parts not yet built, are in
`signoff/pending`, which `make test` prints.

## Use

```
make tt      # every bench at the typical corner, and the table of rows
make test    # the measurement tests and the sign-off, as CI runs them
```

Other targets run single benches through `signoff sim`:

| target | what it runs |
|---|---|
| `make corners` | op, line and tc at tt, ss and ff, ending in a table of Vref, TC, line change and current per corner |
| `make mismatch SEED=N` | 100 mismatch samples of op at tt (seed 1 by default) |
| `make psrr VDD=V` | rejection at each decade from 1 Hz to 1 MHz at tt |
| `make startup CORNER=C TEMP=T` | the 100 us and 10 ms ramps at one corner (TEMP optional) |
| `make saturation` | VDS minus vdsat of every device meant saturated, at ss and ff |
| `make layout`, `make model-check` | not built yet: each stops with a message and a non-zero status |

An unknown corner, or a missing ngspice or signoff, stops the target with a message naming it.

## Tools

The project needs ngspice (45), Python 3 with pytest, and `signoff`, the sign-off command of this
machine's image. `signoff run signoff/baivolt.toml` judges every row of the specification and the
project's own rows, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list, and the design is not signed off.

## Layout of the project

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and `baivolt.spice` with the open-loop and closed top levels |
| `benches/` | plain ngspice decks, one a bench, and `measure.py`, which turns their tables into figures |
| `signoff/` | `baivolt.toml` (cells, benches, the project's rows), the locked limits it includes, and `pending` |
| `scripts/` | `corner_table.py`, the table that `make corners` prints |
| `tests/` | tests of the measurement code; the inputs written here are in `tests/cases/` |
| `docs/` | design notes (failures, fixes, the saturation listing) and the review table |

## Benches

Every deck drives VDD from `{vdd}` through 10 ohm and 5 nH, loads VOUT with 5 pF and takes its
figures at VOUT. No figure comes from a circuit that is off or stuck: each bench checks VREG
(0.70 to 1.05 V), VBN (0.25 to 0.65 V) and VOUT (0.20 to 0.40 V), and that both start-up kicks
sit within 50 mV of VSS, before it prints anything. The start-up bench also needs the last 5 ms
flat within 0.2 %.

| bench | what it does | figures |
|---|---|---|
| op | supply ramp 0 to {vdd} in 100 us, read at the end of a 15 ms transient | vref_v, idd_na, vreg_v, vreg and dropout margins, start-up currents, igen_na |
| line | started at {vdd}, moved to 1.1 V, then a 20 ms ramp to 1.8 V | dvref_uv |
| tc | 0 to 70 C in 5 C steps from the started operating point | tc_ppm (box method) |
| psrr | AC on the supply, 1 Hz to 1 MHz, referred to the VDD pin | psrr100_db, and at 1, 10 and 100 kHz |
| startup | 0 to {vdd} in 100 us, 25 ms transient | t_settle_us, last exit from 1 % of the final value |
| startup_slow | 0 to {vdd} in 10 ms, 30 ms transient | t_settle_us |
| pm_buf, pm_preg | Tian's double injection at VINN or VFB of the open-loop top level | pm_deg, ugf_hz |
| sat | the started operating point | sat_margin_vt, mb2_vds_margin_mv, and the listing sat_listing.txt |

## Model

The model is not built yet. It will be real-number SystemVerilog giving Vref against temperature
and supply, with a term in the logarithm of the core's current, the supply current, first-order
rejection and start-up time, from block runs at the same corner (the generator and the core
together, with their own currents). Its check against the whole circuit must always include the
four corners of the range (1.1 and 1.8 V at 0 and 70 C), whether or not they were
characterisation points, and interior points of VDD and temperature that were not. A grid that
leaves out the ends of the range can miss a drop of the whole circuit's Vref near 1.1 V that block
runs with a healthy VREG do not show.
