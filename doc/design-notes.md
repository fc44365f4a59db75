# Baivolt design notes

These notes keep what went wrong while Baivolt was built, why, and what was changed. Each
figure names the run that gave it. Runs marked "bench run" were single benches run with
`signoff sim signoff/baivolt.toml BENCH --corner C` on the netlist of that time; their folders
were not kept. Until the core was drawn every bench ran on the schematic. Since then bv_igen,
bv_su_igen and bv_core are simulated from their extracted layouts (capacitance only) and the
other blocks (four, with version 2's bv_in) from their schematics; such runs are marked
"extracted core". Runs marked "schematic netlists" were made with `--schematic`, every block
from its schematic, while a drawn block was being changed. Figures of the
present netlist that name no other run are from the run `signoff run signoff/baivolt.toml`
whose table is in the README. The last sections hold the crossings, the mismatch runs at the
corners and the saturation listing of the present netlist.

## Where the design departs from the plan

- **VREF is about 0.30 V, with each Mt in an isolated p-well.** With every body on VSS the two
  cells gave 0.113 V each at zero TC (VREF 0.2245 V at tt, op bench run), below the plan's 0.26 to
  0.32 V, and Mb2's drain-source voltage (one cell's output) was 14 to 35 mV short of
  4 VT + 20 mV. Narrower bins for Mt and Mb did not move the zero-TC output by more than a few
  millivolts. Mt's body effect was the cause: Mt1 sits 0.11 V and Mt2 0.22 V above the substrate.
  Each Mt now sits in a p-well of its own inside a deep n-well, with its body on its source, and
  one cell gives about 0.15 V. The layout has to draw two isolated p-wells (V1 and VREF) and the
  deep n-well around them.
- **The pre-regulator's mirror ratio k is 6, not about 3.** With k = 3 the rejection at ss 1.1 V
  was 38 dB in a block bench of bv_preg with stand-in loads (not kept), too close to the 35 dB
  limit. At k = 6 the phase margin was still 74 to 77 degrees (row pm_preg, version 1's first
  cut), because Md and Mx keep small gates.
- **Me's body is on its source**, which needs a deep n-well as well. With its body on VSS, VREG
  spread over corners beyond the window the core and generator can use.
- **The pre-regulator draws about 10 nA** (block bench of bv_preg, not kept), against 9 nA in the plan's budget; the total at tt is
  29 nA, well inside the limit of 60 nA.

- **The core has two more ports.** WELL is the deep n-well under both Mt islands, tied to the
  rail in the top level so that no supply couples through the well junctions into V1 and VREF.
  V1 is brought out because the top level carries the junction estimate of Mt1's well, and an
  element outside a subcircuit cannot reach an inner node.
- **Well junctions are capacitors, not the kit's diodes.** The kit's pw2dn and ps2dn diode models
  stalled the transient of the op bench: the time step collapsed at 51 us of the supply ramp and
  5 minutes of run time reached 52 us (bench run op at tt, extracted core). Their leakage at
  these areas is in the femtoamps, so the top level and bv_preg carry their junction capacitance
  instead, from the kit's own area and edge parameters at the reverse bias of the operating
  point and with the process corner's factor. The drawn core's extraction adds an overlap
  capacitance of 0.12 fF/um2 on top, so the estimate errs high.
- **The pre-regulator's start-up gates its kick through XMg**, a PMOS whose gate is VBN. The
  next section has the reason.
- **In bv_preg, Mx and Mi are 72 um2 each (W 6, L 12), Me is eight lvt units of W 0.42, L 20
  in series, and Mdd is 6.4 um wide.** The plan kept Mx's gate under 10 um2 for the X pole and
  had a single wide nfet_01v8 for Me. The mismatch rows needed both changes (below), and pm_preg
  stayed at 65 degrees or more at every corner and crossing in version 1; version 2's boost
  capacitor takes it to 57.9 degrees at the least (below, and the crossings).

- **bv_igen has VR as a seventh port.** The bounded kicks of the start-up work release on VR,
  the gate of Mr, so the top level brings it out; the netlist is otherwise unchanged.
- **The boost capacitor from VREG onto VR stays.** The plan replaces it with a detector of
  VREG's sag; that detector is not built yet ("Start-up without overshoot" below).

- **Power-down adds a seventh leaf, bv_in**, with three inverters on VDD rather than the plan's
  two: PD, then PDV (PD restored on VDD), then EN. EN comes one stage after PDV so that the
  clamps on the kick nodes have let go before EN's edge reaches the coupling capacitors. A
  long NMOS keeper, gated by EN, holds PD low while its driver has no rail.
- **VBP has no switch of its own.** It sits on the generator's PMOS diode, so it follows VREG
  to VSS when the rail is discharged, which is its off level.
- **The generator's start-up gates its kick through a PMOS on VBN**, as the pre-regulator's
  does, and clamps its C and KICK; the plan drives its capacitor from EN and no more. The next
  section has the reason.
- **bv_igen has a boost capacitor from VREG onto VR** (two MIM units, 2.9 pF), for the
  brown-out (below). It is drawn over the transistor array, so the block keeps its size.
- **baivolt has a fourth port, PD, and baivolt_open two more**: VSSP, the pre-regulator
  start-up's ground, which bench op reads through an ammeter, and PD.

## Power-down

PD comes from the chip's digital rail, VDDD (1.6 to 1.95 V), which is independent of VDD. bv_in
reads it with one inverter of regular-threshold devices on VDD: PD may sit 0.2 V under VDD
(VDDD 1.6 V, VDD 1.8 V), where an lvt PMOS would conduct nanoamps, or 0.85 V over it (1.95 V
against 1.1 V), where it drives only gates. Two more inverters give PDV, PD on VDD's levels,
and EN, its inverse. With PD high:

| block | what PD does | device |
|---|---|---|
| bv_preg | G to VDD, so the pass device is off | XMoff, pfet_01v8 on EN |
| bv_preg | VREG to VSS | XMdis, nfet_01v8 on PDV |
| bv_su_igen | VBN to VSS; C and KICK to VSS | XMo, XMcc and XMc on PDV |
| bv_su_preg | C and KICK to VSS | XMcc and XMkc on PDV |
| bv_buf | PB to VDD, so the tail is off; VOUT to VSS | XMpo on EN, XMvo on PDV |

VBP sits on the generator's PMOS diode and goes to VSS with VREG. What is left is leakage: the
six lvt units of the pass device with the whole supply across them, and the follower's four lvt
tail units. Both start-ups couple EN's edge onto C: a supply ramp with PD low raises EN with
VDD, and PD falling is an edge of the whole supply on EN, one inverter after PDV has let go of
the clamps. While PD is high EN stays at VSS, so a supply ramp or step couples nothing, and
the clamps hold both kick nodes at VSS in any case. Since VREG is discharged, a wake-up after a
short PD pulse is a start-up from rest like any other.

The minimum PD time is 100 us. The pd bench prints how long VREG takes to fall under 1 % of its
level after PD rises (vreg_discharge_us): 1.57 us at ss 0 C, the slowest of the three corners
(the README's run), and 1.76 us at the slowest crossing (ss 70 C, 1.1 V, PD from 1.95 V), so
the minimum holds a margin of more than 50. The control block holds PD high for at least that time.

Every device that power-down adds on VREG is off while the reference runs: XMdis leaks 1.5 pA
at ff 70 C 1.8 V, against a unit sink of about 1.7 nA there (operating point of the sat bench at
ff, schematic netlists). A load on VREG lowers I_e = I_b - I_load/k, and 1.5 pA is under a
thousandth of a unit, so I_b needs no share of it and VREG's window is version 1's.

## Start-up without overshoot

Both kicks of the power-down landing are bounded by their size and by a slow release, not by
the level of the node they drive, so every start-up and wake-up overshoots and the overshoot
sets the start-up time. The figures below are hand estimates from the netlist (gate areas at
about 8.4 fF/um2, the kit's long-channel thresholds) checked against single bench runs.

**The generator's kick.** EN's edge couples through the 0.2 pF capacitor onto C, which reaches
0.9 of the edge: about 0.55 V on a 10 ms ramp at ss and 1.62 V on a 1 ns wake-up at ff 1.8 V. XMg
passes C to KICK while VBN is low, and XMk (nfet_01v8 1/4) pulls VBP to VSS. With VBP at VSS each
of the five mirror units (W/L 8/40, lvt) sees the whole rail as its Vsg and carries about 2 uA at
0.85 V and close to 20 uA once the rail has gone to the supply. The release is two I_U/2 sinks on
VBN, which discharge KICK and C (about 0.23 pF with XMg's channel) in 0.1 to 0.3 ms once VBN is
up. The kick therefore delivers of the order of 100 pC into each mirror branch: VBN (about
1020 um2 of gate, 2.5 pF below threshold) and VR (Mr and Mrd, 1.75 pF below Mr's threshold and
4.6 pF above it, plus 2.9 pF of boost) are both driven far above their levels, and the
generator's current, read at the follower's bias sinks, peaks near 1000 times I_U (920 times at
tt 1.8 V, bench run wake at tt).

**The pre-regulator's kick.** Its XMk (1/2) pulls the pass gate G to VSS for the same 0.1 to
0.3 ms. Mp (six lvt units of W/L 1/8) then sources tens of microamps into the 6 pF rail, so VREG
reaches the supply within microseconds (1.77 V at 1.8 V, the same bench run). G's own gate charge (seven 8 um2
gates, about 0.7 pC at 1.8 V) comes back through Md when the kick lets go and is mirrored six-fold
into the rail, about 4 pC or 0.7 V on 6 pF.

**The slow node.** Once both kicks have let go, VREG sits over its level because the
pre-regulator's setpoint I_e = I_b - I_load/k moves with I_b = 4 I_U, and I_U is still high. The
generator's excess decays through VR: Mrd at moderate inversion gives VR a conductance of the order
of 10 nS against its 4.6 pF (7.5 pF with the boost), and the loop's own gain stretches that. The
decay of ibias over final, fitted on the runs of attempt 1 below (at ss on its variant with 3 pF
from VREG to VBP), has a time constant of about
1.5 to 1.7 ms at tt, 1.2 to 1.4 ms at ff and 2.4 to 2.6 ms at ss. VOUT moves about 12.8 mV per
e-fold of the generator's current, so VOUT is within 4 % 50 us after the edge and then creeps for
2 to 3 ms: that tail is the start-up time.

**What a bounded kick has to do.** VBN and VR take about the same charge from identical mirror
units, but VR also needs Mr's threshold, so a kick released at VBN's level leaves Mr off, and a
kick released on VR overshoots VBN by whatever the mirror carried while VR was still climbing.
Charging VR (6.4 pF to about 0.63 V) and VBN (2.5 pF to 0.45 V) takes about 5 pC. A kick that
keeps the generator's current within twice I_U (row igen_peak) can carry only about 3 nA, which
takes about 1.7 ms; a faster kick has to feed VR without feeding VBN's diode, or let go before VBN
has charged. The pre-regulator's kick has an easier target: about 6 pF times 0.78 to 0.92 V,
4.7 to 5.5 pC straight into VREG, released at VREG's own level.

### Start-up without overshoot: three attempts
None of the three is in the netlist: each left a locked or version-1 row missed at some corner,
so the present start-ups stay and the peak rows are pending (`signoff/pending`). Every figure is
from single bench runs (`signoff sim ... --samples 0`) on copies of the project; igen_peak is the
generator's current at the follower's bias sinks over its final value, vreg_peak VREG's peak over
its final value, overshoot VOUT's peak over its final value.

| attempt | change | what it gave | why it is not in |
|---|---|---|---|
| present | the power-down landing's kicks (figures of the README's clean-clone run) | startup 1939 to 2895 us; igen_peak 74 to 145, vreg_peak 0.17 to 0.58 V, overshoot 53 to 76 % after the ramp; up to 1062, 0.99 V and 183 % after a 1 ns wake-up at 1.8 V | (the netlist) |
| 1 | generator's kick released on VR (regular 1/20 pairs), VBP pulled down only to an lvt diode's drop (0.42/1), VR cleared while PD = 1; old pre-regulator start-up | start-up 741 / 1663 us at tt, 747 / 1420 us at ff, 3274 us at ss 1.1 V; igen_peak 12 to 101 after the ramp, 511 to 581 on 1.8 V wake-ups; least rejection 34.5 to 35.3 dB without the boost | the 10 ms ramp at ss no longer settled (the kick fired on EN's edge at VDD 0.66 to 0.88 V and let go with the loop at 2 to 8 %); the 100 ms ramp at ss not settled at 130 ms; the block row su_igen_kick at 10.3 nA (tt) and 1.27 nA (ss) against 15 nA |
| 2 | pre-regulator's kick injects a bounded current straight into VREG through a small PMOS mirror, released (latched) by a replica of the error stage against a PMOS from VREG; G no longer pulled; old generator start-up | alone (generator kick taken out) VREG within -21 to +38 mV of its final value in all twelve ramp and wake cases; with the generator, start-up 1701 to 2660 us, wake 2428 to 3159 us, startup_slow 9710 / 9536 us at ss / ff | with the generator's present kick VREG still peaks +0.17 to +0.99 V (I_b follows the generator's overshoot), no better than the present start-up; the latch never re-arms after a brown-out, which did not recover at ff without the boost |
| 3 | 1 and 2 together, the boost back; the second device of each release stack on VBN, so the kick lets go only with both VR and VBN up; then seventeen sizings of the limiter, the release stacks and the pre-regulator's kick current | first sizing: start-up 900 / 691 us at tt, 5887 / 3389 us at ss, 454 / 1365 us at ff, igen_peak 7.3 / 2.1, 1.0 / 1.0, 11.7 / 42; best (limiter 8/0.5, stacks of L 2, pre-regulator kick L 20): 2276 / 564, 2299 / 1654, 3960 / 682 us, igen_peak 1.0 / 4.8, 1.0 / 1.0, 1.2 / 4.6, vreg_peak at most 0.24 V, wake 1195 us at ff 1.8 V and 2697 us at ss 1.1 V, startup_slow 10860 / 13296 us | igen_peak and vreg_peak still missed at 1.8 V; VOUT 15 to 39 % over its final value in every sizing; the drawn start-up's layout, the faults and the mismatch rows not redone |

Attempt 1, failures met on the way (runs under the attempt's own folders, schematic netlists):
- Releases of lvt 0.42/1 let go with VR at about 0.45 V against its 0.65 V at ss 1.1 V; the
  generator then crept up from about 30 % (start-up 6820 us). Regular 1/20 pairs let go within
  a few millivolts of VR's level.
- nfet_01v8 of W 0.42, L 20 stops ngspice at ss ("Pclm = -0.0043 is not positive"): the kit has
  no usable ss bin at that size, so the release units are W 1.
- After a correct release at ss 1.1 V the current still fell to 0.43 of its level by 0.5 ms:
  the old pre-regulator's kick had taken VREG to 1.10 V, and as VREG fell back to 0.84 V, VBP (on
  the mirror's 1600 um2 of gate) did not follow and the mirror lost its Vsg. A 3 pF capacitor
  from VREG to VBP cured it in a scratch copy but slowed tt 1.8 V; attempt 2 removes the cause.
- The kick, fired on EN's edge early in a slow ramp, is not fired again later: a start-up that
  fires on the loop's level, not on an edge, is what the slow ramps need.

Attempt 2, failures met on the way:
- The replica first ran from C at four times its size; its own 100 nA drained VREG at the trip
  and the latch stalled halfway. The replica now runs from KICK at half the size.
- An lvt output device with the whole supply across it raised the PD current at ff from 572 to
  784 pA; it is now 0.42/4 with a regular PMOS in its source cut by PDV (575 pA).
- On the 10 ms ramp at ff, single release devices with a floating detector leaked C (VREG stuck
  at 0.2 V), a regular replica switch tripped the latch at VREG 0.615 V (17406 us), and the VBN
  releases cleared KICK at VBN 0.28 V (16374 us); two-device release stacks, an lvt replica
  switch and no VBN release gave 9536 us.
- The ss operating point of the AC benches needs ngspice's true-gmin stepping even on the
  present netlist; with the new block it fell into a kicked state until the Mrd stack's nodes had
  nodesets.

Attempt 3's sizings (schematic netlists, startup at tt, ss and ff and both supplies; the
best also on wake and startup_slow) showed three more things.
- The limiter, an lvt NMOS diode from VBP to VSS, is referred to VSS, but the mirror's Vsg that
  sets the kick's current is referred to the rail: the running Vsg is 0.46 V at ss, 0.33 V at tt
  and 0.17 V at ff, so any size lets go below the final current at ss (0.09 to 0.15 of it) and
  far above it at ff (21 times). A limit referred to the rail, such as a replica of a mirror
  unit, is the next thing to try.
- At 1.8 V the current climbs from 1.1 to 2.2 times at the release to 4.6 to 5.6 times within
  20 us: VBN lifts I_b, I_b lifts VREG, and the boost capacitor lifts VR with it. The boost is
  a positive path during the start-up as well as the supply-rejection cost of P2.
- VOUT's overshoot is mostly the follower's. At ss its bias is a fraction of a nanoamp during
  the start-up, its mirror gate stays near VSS while VOUT slews, and the output sink turns on
  only after VOUT has passed VREF; the input pair's tail also pulls VREF up through 400 um2 of
  gate. With the follower fed from a copy of VREF (a diagnostic source, not a design), VREF
  rose with no overshoot at ss and VOUT still went 15.8 % over. No kick sizing can bring row
  overshoot under 10 % on its own: the follower's bias has to be up before VOUT is released.

Attempt 3 shows the two kicks cannot be sized apart. Once the pre-regulator's kick has let go at
VREG's level, the rail holds only as long as I_b does, so a generator that comes up slowly lets
VREG sag to 0.6 V and starves itself (with the narrow limiter, start-up took 9 to 15 ms at tt
and never finished at ss). A kick that keeps igen_peak near 1 at ss, where the limiter's
diode and the mirror share the lowest rail, comes from below and is too slow, while the same
sizes overshoot at ff. The next step is a level-sensitive generator kick (fired while VBN is low,
with no edge), whose current is set relative to the rail, together with a pre-regulator release
that waits for I_b.

### The least rejection
With the boost capacitor in place the least rejection over 1 Hz to 1 MHz at 1.1 V is 30.2 dB at
tt (5.6 kHz), 29.8 dB at ss (4.5 kHz) and 30.5 dB at ff (6.3 kHz), against the 35 dB of row
psrr_worst (the README's clean-clone run). The boost was taken out first, as the
plan asks, to find where the rest goes.
Without it, pm_preg came back to 69.8 to 74.1 degrees (bench pm_preg at
tt, ss and ff, 1.1 and 1.8 V, bench runs on the boost-free netlist, not kept) and the rejection at 100 Hz to 62.9 to 66.2 dB,
but the least rejection over 1 Hz to 1 MHz at 1.1 V was 31.0 dB at ss (4.5 kHz), 31.4 dB at tt
(5.0 kHz) and 31.8 dB at ff (6.3 kHz), under the 35 dB of row psrr_worst. The same deck at ss,
with more nodes written, split the path. At 5 kHz VREG follows the pin at -22 dB, VREF at
-34 dB and VBN, a bias node that should be quiet, at -31 dB (and -24 dB at 100 kHz, far above
VREG's -53 dB there). In copies with the core's deep n-well on VREF (which alone moved the
minimum by 0.3 dB), giving the follower its own quiet supply moved the minimum only to 33.4 dB,
and feeding its two bias sinks and the start-ups' XMg gates from fixed copies of VBN's level (a
diagnostic only) moved it to 43 dB. Both
start-ups' C nodes followed EN, which is the supply while PD = 0, at -9 dB at 5 kHz and -2.6 dB
at 100 kHz: their releases hold C only through nanoamp sinks, so above about 10 kHz the 0.2 pF
coupling capacitor wins, and C reaches VBN through the VBN-gated devices beside it (gate to
channel and to well). With both start-ups taken out of the same deck the least rejection was
41.8 dB at 2.8 kHz and VBN sat at -61 dB. Tying the core's deep n-well to VREF instead of VREG
changed it by 0.4 dB, so the well stays on the rail. The shortfall is the start-ups' coupling
into VBN, not the rail or the follower, which leave about 7 dB over the row without them (runs in
a scratch copy of the psrr deck at ss 1.1 V, not kept).

Attempt 1's generator start-up, whose C is held by releases on VR rather than on VBN, gave
34.9, 34.5 and 35.3 dB at tt, ss and ff without the boost. The brown-out then misses (below),
so the boost is back, the row is pending and the start-ups' coupling into VBN is the thing to
remove next: no gate on VBN next to a node that follows EN.

### The brown-out path off the generator's gate: not built
Without the boost the brown-out takes 7.7 ms at tt and 10.4 to 11.1 ms at ss (runs of attempts 1
and 2), over the row's 5 ms, so the boost stays until its replacement works. A detector of
VREG's sag that draws no current while VREG is healthy is the difficult part. A static inverter
on VDD with VREG as its input conducts at 1.8 V. EN's return edge is only 0.6 V on a brown-out
at 1.1 V, too small to lift the gate of a switch from the sagged VR (about 0.45 V) by a
threshold. Holding a switch's gate near VBN so that the edge can lift it far enough needs a path
into VBN, which puts EN's ripple on VBN, the cause of the low least rejection above. Each was
worked by hand and none was simulated, so the row brownout is still met by the boost capacitor
and the item is pending.

### Peak figures and the short wake deck
The peaks are read against the mean of the window's last 1 ms, as bench op reads a running value,
because one point can sit on a numerical wiggle (on the runs of the day the two agree to about
1e-6). Each window is also checked for its started state at its end. The windows are the whole
run for the supply ramps, PD's fall to the next rise for each wake-up, and the supply's return to
the end for the brown-out.

The row wake_mc ran the whole wake bench (four wake-ups, 97 ms) on 30 samples at each supply,
and took most of CI's time. Its deck now holds only the slowest case of every corner run, PD
high for the minimum PD time and falling over 1 ms, with the same 17.9 ms window after the fall.
It gave 3269.6 us against the wake bench's 3272.0 us at ss 1.1 V, and 3253.1 against 3246.2 us
at ss 1.8 V, for 15.1 s of CPU a run instead of 50.0 s (single runs at ss, netlist of version 1
without the boost). A 14 ms window would have cut the run further but failed the 5 ms
flatness rule at ss 1.1 V (0.23 % against 0.2 %).
PD first rose at 6 ms. In the first clean-clone run one of the 60 samples (ss 1.8 V, sample
25) still carried 40.3 % more than its running current at that moment, on its start-up's tail,
and the started-state check refused it, so the row had no figure. PD now rises at 8 ms as in
the wake bench, and that sample wakes in 3049 us (a rerun of its deck, 26 ms, about 20 s of CPU).

### CI time
The clean-clone CI run of the power-down landing took 28 minutes, 64 % of its CPU time in the
row wake_mc. That row now runs the short wake deck (about 20 s a run instead of 50 s), and the
saturation bench runs with a 10 us step ceiling (25 s instead of 62 s at tt, the same listing at
tt, ss and ff). The clean-clone run of this landing took 28.8 minutes (175 minutes of CPU), and the last one 24.5 minutes (147 minutes of CPU); it is still
over the plan's 20 minutes. The two changes cut about 4100 s of single-run CPU time, about 8
minutes at 8 cores, yet the two runs took about as long as the last landing's 28 minutes; why is not found yet. Of its simulations, the 163 runs of op (100 samples at tt for the
locked row spread, 30 each at ss and ff for the VREG margins) take about 38 % of the CPU time, the
63 of sat 17 %, the 60 of the short wake deck 13 % and the 36 of startup 10 %; the faults add
about 5 minutes after the rows. A 10 ms op transient instead of 15 ms would save about an eighth
of the CPU, but on the slowest sample at ss it reads VREG 2.7 mV higher and VOUT 0.26 mV higher
than at 15 ms (op tables of the first clean-clone run of this landing), against the few
millivolts that the worst sample of vreg_margin_mc keeps, so op stays at 15 ms and the budget
stays pending. The clean-clone run of the restart landing, with bench restart (six runs of a
63 ms transient) and the model's ramp-down deck added, took 22.1 and 22.0 minutes. A third run,
after a change to the README and datasheet's words alone, took 26.4 minutes with the same figures;
why it took longer is not found.

## Failures and fixes

### A restart after a short loss of the supply
A supply that fell to 0 V for a short time and came back on the 100 us ramp did not start the
circuit at ss 1.1 V. Bench restart (started, then the supply to 0 V in 100 us for 0.3, 1 and
5 ms, each time back on the 100 us ramp with 16 ms running) on the power-down landing's netlist
gave no figure at ss 1.1 V: 16 ms after the 0.3 ms loss VOUT was 0.2835 V and the generator's
current 0.22 nA against 1.02 nA. At tt 1.1 V the window's last 5 ms still moved by 5.0 mV. At
1.8 V and at ff it restarted in 2063 to 2979 us (bench runs restart at tt, ss and ff, 1.1 and
1.8 V). Every start-up bench began with every node at 0 V, and the brown-out bench dips only to
0.5 V, where VREG and the generator keep running, so none of them showed it.

The cause is the charge the nodes keep while the supply is gone. VBN's gates discharge only
through XMN1 in weak inversion, so VBN was still at 0.33 V at the end of the 0.3 ms loss (ss 1.1
V, bench run restart), and EN kept 0.43 V on its drain junction. On the return EN rose by only
0.67 V, both C nodes reached 0.60 V, and with 0.33 V on the gates of XMg the kicks rose to 6 mV:
neither loop was kicked, and the circuit crept back through its own loop.

A first cut discharged VBN and EN through lvt PMOS devices with their gates on the supply (VBN
W 8 L 0.5, EN W 1 L 8). Their source is the node they discharge, so they fade in weak inversion
too: VBN came down to 0.17 V and EN to 0.26 V, C reached 0.64 V, and XMg, with its body 0.5 V
over its source, passed picoamps. Both kicks rose from -0.07 V to 0.15 V over 15 ms, and ss
1.1 V still did not restart after 0.3 ms; tt 1.1 V did not settle within its window (bench runs
restart, scratch copies of the deck with those devices).

The fix is a supply-loss reset in bv_su_preg. A PMOS diode charges HOLD, a node of 0.2 pF, to
the running supply less about 0.33 V, and blocks once the supply falls. RST is an inverter of the
supply run from HOLD: once the supply is a threshold under HOLD and XMrn has let go, RST rises
to HOLD (0.72 V at ss 1.1 V) and two NMOS devices clear VBN and EN to VSS within 0.1 ms. On the
return XMrn has pulled RST down before the supply reaches 0.5 V, and the start-ups see the whole
of EN's edge, as from rest: C reached 0.78 and 0.81 V and both kicks fired. HOLD falls by about
4 mV a ms while the supply is gone, so the reset holds for losses far longer than the bench's.
These levels are from bench restart at ss 1.1 V in a scratch copy of the deck that also wrote
HOLD, RST, EN and C. In a dip to
0.5 V XMrn keeps RST within 2 mV of VSS (bench runs brownout at tt and ff 1.8 V and ss 1.1 V),
so the brown-out does not reset the circuit. Bench restart now gives 2011 to
2979 us at tt, ss and ff, 1.1 and 1.8 V, the slowest of the three losses in each (the README's
clean-clone run), 2464 us at tt 1.1 V 0 C (the run in "Crossings"), and 2983, 2902 and 2897 us
after losses of 0.05, 20 and 100 ms at ss 1.1 V (a scratch copy of the deck). The reset adds to the pre-regulator start-up's ground
the off-current of XMce, with EN at the supply, and XMrn's gate leakage: row su_preg_off reads
5.5 to 12.4 pA instead of 2.8 to 6.5 pA. The drain junction of XMcv on VBN moves the generator's
current by -0.09 % and VOUT by -6 uV at tt (bench op at tt with and without XMcv, 15 and 40 ms
runs); a device of a quarter of its area moved it the same. The six new devices take mismatch
draws of their own, so the rows on mismatch samples read other samples than before: spread
0.66 % instead of 0.62 %, startup_mc 3465 us instead of 3698 us at its slowest (the README's
run and the one before it).

### The ss operating point on the high-current solution
With the reset in place, benches tc and psrr gave no figure at ss: their operating point landed
on the high-current solution (VBN 0.80 V, VREG 1.063 V, 136 nA at the follower's sinks). The
nodesets of the time held only the main nodes, at tt values, so the direct solution failed at ss
and the path of gmin stepping chose the solution. It was chance: two capacitors to VSS on nodes
that no device touched tipped the same deck onto the high-current solution (scratch copies of
tc at ss). benches/nodeset.inc now holds the started state at ss 1.1 V 0 C of every node of the
schematic blocks, the internal nodes of the pre-regulator's error stack, the follower's stacks
and the start-ups included. With it tc and psrr converge directly at tt, ss and ff, with no gmin
stepping at all (bench runs tc and psrr at the three corners); with the same set at tt values the
direct solution still failed at ss. model/decks/current.sp, which had a copy of the old
nodesets with its blocks at the top level, now wraps its blocks in baivolt's two levels and
includes the same file; the model check's current step gave the same figures at tt, ss and ff
(bench runs model_check).

### The model's start level from a DC sweep
The model's start level came from a DC sweep of the supply down from the corner's level in 5 mV
steps. At ss most points of that sweep failed the direct solution and restarted from gmin or
source stepping, so the sweep jumped between the running, the zero-current and intermediate
solutions. On the power-down landing's netlist it first left the running solution at 1.09 V,
which set V_START at ss to 1.095 V, well above the supply at which the circuit lets go; with the
reset in place it left it at 0.975 V and then failed to converge at 0.65 V, which stopped the
characterisation. A larger iteration limit (itl2 200 and 1000) moved the first jump to 0.97 and
0.88 V, with the same restarts (scratch copies of the deck at ss). model/decks/floor.sp now
starts the circuit on the 100 us ramp, runs it for 10 ms and ramps the supply down to 0.6 V over
60 ms. A transient follows the stable state, so V_START is where the circuit lets go: 0.794 V
at ss, 0.720 V at tt and 0.686 V at ff (bench model_params at tt, ss and ff), against 1.095,
0.710 and 0.690 V from the sweep. The start-up time, counted from the crossing of V_START on
the 100 us ramp, moved with it (2823 us at ss instead of 2799 us).

### The datasheet stopped on the rows held open
make datasheet had not run since the peak rows and the least rejection joined the configuration.
Its runs judge those rows at their own corners, where they are not met, and scripts/datasheet.py
stopped on any miss at a row's own corner, so it could not finish (the corners run of make
datasheet on this netlist). It now lists a miss of a row that signoff/pending holds open, with
its figure, under "Rows not met", and still stops on any other; the Makefile lets the corners and
psrr runs end in status 1, as it already did for the mismatch and power-down runs.

### The model's start-up time after VR became a port
The first clean-clone run of this landing failed `[[rebuilt]]`: the committed parameter files
differed from the ones CI built only in the start-up time, by 0.7 us at tt, and by 1.7 us at
ff. Bringing VR out as a port of the drawn generator adds its pin to the extraction, which moves
the start-up bench's settling by that much. The parameters were characterised again and
committed (make model-params-update), and the second run passed `[[rebuilt]]`; the planted
fault buf_mirror_width, which had nothing to turn from pass to fail in the first run, was caught
again.

### VOUT under PD through the supply moves read as a lost prefix
With the new rows in the configuration, `signoff sim` took pd_supply's 0.17 mV at tt for a
figure that had lost its unit prefix and left the row unmeasured (bench run pd_supply at tt).
The figure was checked against its table, and the bench lists pd_supply_vout_mv in
`as_printed`, as bench pd does for pd_vout_mv.

### The generator's kick re-armed by supply steps
With its coupling capacitor moved from VREG to EN, the generator's start-up saw every supply
step: EN follows VDD, so a 0.7 V edge in 1 us lifted KICK to about 0.6 V, XMk pulled VBP down
and the generator overshot. VOUT moved by 156 mV at tt and was back within 1 % only after 1.5 to
1.9 ms (bench line_step at tt, ss and ff, schematic netlists), against the 1 ms of the row
step_recovery, which version 1 meets with 90 to 123 us. The pre-regulator's start-up met the
same fault in version 1 (below, "A supply step re-armed the pre-regulator's start-up"), and the
same cure serves: the capacitor now charges a node C, which reaches KICK only through XMg, a
long lvt PMOS whose gate is VBN, and C has a release of its own. The 0.7 V edge now moves VOUT by
about 10 mV and it is back within 1 % after 100 to 256 us (bench line_step, schematic netlists).

### A brown-out: four attempts
The brown-out bench takes VDD from its corner's level to 0.5 V for 1 ms and back, each edge in
10 us, and the row brownout wants VOUT back within 1 % in 5 ms. Version 1 takes 7.9 ms at tt
and 10.7 ms at ss. During the dip the generator does not stop: VREG follows VDD down to about
0.5 V, the mirror runs in triode and the current falls to about a quarter, and VBN, on several
picofarads of gates, sags only 20 to 40 mV. VR, the gate of Mr, sags with the current. When VDD
comes back the generator restarts from about 40 % of its current, and the loop takes it back
through VR's gate charge (about 700 um2 of Mr and Mrd gate), charged by the generator's own
current: about 10 ms at ss. A kick strong enough to shorten this fires just as well on a 0.7 V
supply step, because the two edges look alike (EN rises by 0.6 V in a brown-out at 1.1 V and by
0.7 V in the step, and VBN differs by about 40 mV). Each attempt was run as `signoff sim
signoff/baivolt.toml brownout line_step --corner tt,ss,ff --at vdd=1.1,1.8 --schematic --samples 0`
(schematic netlists of every block); attempts 3 and 4 ran at each corner's own supply.

| attempt | change | brownout (worst) | step_recovery (worst) |
|---|---|---|---|
| 1 | generator's capacitor on EN, kick nfet_01v8, no gate | 5745 us at ss 1.1 V | 1914 us at ss (missed) |
| 2 | the same with an lvt kick | 952 us at ss 1.1 V; at ff 1.1 V not back at all (VREG 0.52 V at the end) | 2106 us at ss (missed) |
| 3 | the kick gated by VBN through XMg (attempt 1 with the gate) | 9813 us at ss (missed) | 256 us at tt |
| 4 | attempt 3 and a 2.9 pF boost capacitor from VREG onto VR | 1953 us at ff | 169 us at ff |

Attempt 4 leaves the kicks as they are and mends the slow node instead: VREG comes back from
0.5 V to its level within about 0.3 ms, and the capacitor couples that rise onto VR, which
restores the generator's current at once. VREG does not move on a supply step (a few
millivolts), so the step is untouched. A capacitor of 1 pF gave 5886 us at ss and 3 pF 1025 us
(bench runs brownout at ss in a copy of the run's folder, not kept). The extracted figures are
in the README.

The boost costs phase margin in the pre-regulator's loop. Through it VREG's AC reaches VR, and
with it the generator's current and the bias sink I_b, the second path through Ms and Mp that
"Nested positive loop in the open-loop netlist" describes. With the two units taken out of the
schematic generator, pm_preg at ff reads 67.2 and 68.0 degrees at 1.8 and 1.1 V, against 56.2
and 56.8 with them (bench runs pm_preg at ff, schematic netlists, in a copy of the project); on
the extracted generator it is 59.6 to 62.5 degrees over the corners (the README's run), which
meets the row's 45 degrees and misses the plan's design target of 60 degrees by 0.4 degrees at
ff 1.8 V.

### Power-down benches: first cuts
- The wake-up windows were 10 ms at first. At ss the wake-up overshoots and VOUT creeps back
  over about 8 ms, so the start-up bench's rule (the last 5 ms flat within 0.2 %) refused the
  window (bench run pd at ss). Every window after a fall of PD or a return of the supply is now
  16 ms, and the brown-out's 31 ms.
- The supply current with PD high was first averaged up to the last point of PD's plateau,
  which lies on the falling edge: 1.09 nA at tt instead of 27.5 pA (bench run pd at tt). The
  window now ends 0.1 ms before PD falls.
- The brown-out's started-state check first read the point just before the supply crossed
  0.6 V, in the middle of the 10 us fall; it now reads the state 0.1 ms before the dip.
- With PD held high the pd bench reads VOUT at a few tenths of a microvolt, which signoff took
  for a figure that had lost its unit prefix. The bench lists pd_vout_mv in `as_printed`.
- A deck cannot take a parameter expression in the control section's `tran`; the wake bench's
  PD edges sit at fixed times and only the minimum PD time is a parameter.

### A steep start-up ramp counted as a supply edge
At ff 1.8 V the line_step bench found five fast edges where the deck has four: the start-up
ramp (1.8 V in 100 us) with the pin's ringing ran faster than the 20 V/ms that marks an edge
(bench run line_step at ff, schematic netlists). The bench now looks for its edges after the
first millisecond, and the tests of the measurement feed it a steep ramp.

### Fault patches against the old blocks
The patches of the faults su_preg_stuck and su_igen_removed no longer applied once the
start-ups changed (their context lines had moved), and signoff would have counted the faults as
broken. Both were written again against the present files.

### Operating points of mismatch samples in a kicked state
The sat bench took its listing from an operating point started from the nodesets. With the
power-down nets in the circuit, 7 or 8 of the 60 mismatch samples at ss and ff failed ngspice's
gmin and source stepping, and the transient fallback that followed settled with VREG at 1.06 V and VBN at
0.80 V, a kicked state that the started-state check refused (bench sat at ss and ff, 30
samples, extracted core). More Newton steps and finer gmin and source stepping moved the count
to 5 or to 17, by setting, without removing it. The bench now lists its devices at the
end of a 15 ms transient from a 100 us supply ramp, as bench op reads its figures, and every
sample of both corners passes (least 3.01 VT at ff; the README's run has the figures).

### A second operating point on the model grid
The model check's grid at tt first gave Vref 99 uV low, and 1.3 nA more supply current, at
0 C from 1.35 V up (run of the datasheet, and the first sign-off run of this netlist), while
bench op at 0 C and the same supplies read the model's value. ngspice reached that point only
through gmin stepping, which started from nodesets that left the new power-down nets (NB, PDV,
EN, both start-ups' C) to chance. With nodesets for them in benches/nodeset.inc the grid lands on
the started solution again: 0.301364 V at 1.35 V and 0 C against 0.301275 V before (the grid deck
of that sign-off run, run again with each nodeset file and signoff's own ngspice start-up file).
ngspice runs under signoff with `set ngbehavior=hsa` from a start-up file of its own, so a deck
run by hand must be given the same file (SPICE_USERINIT_DIR) to behave the same way. The next
sign-off run showed the same second solution at 15 C from 1.35 V up (66.9 uV; bench op there
reads 0.30115 V, the model's value). It is reached by continuation from the grid's point before,
so the grid now starts every point afresh from the nodesets (`reset` before each operating
point): the whole grid then agrees with the started circuit (0.301142 V at 15 C and 1.35 V, the
grid deck of that run with the change, run with signoff's start-up file).

### The datasheet's runs judged rows outside their corners
`signoff sim` judges every row of a bench at the corners and samples of its command line, in
place of the row's own, and exits with status 1 when one misses. The datasheet's mismatch run at
ss and ff and its power-down run judge rows kept to tt (igen_spread on 100 samples, idd_pd_tt)
at ss and ff, and the first `make datasheet` stopped there (igen_spread read 10.29 % on 30
samples at ss on the generator before the boost, idd_pd_tt 572 pA at ff). Those two runs now
accept status 1; `scripts/datasheet.py` lists every row missed in its runs in a table of the
datasheet and stops on a miss at a row's own corner or on a run that failed. `make crossings` meets the
same at the crossings (idd_pd_tt reads 539 pA at ff 70 C, 1.1 V) and accepts status 1 too, with
the table printed; the crossings' section below records it.

### Layout: the generator's start-up drawn twice, the boost over the generator
The start-up was first redrawn for EN and two clamps: the MIM's bottom plate, which was VREG, is
now EN on the same metal4 strip, and the two nfets sit in a second row under XMr1. When the kick
gained its PMOS gate XMg, C's release and clamp, it was drawn again: the 10 um MIM stays at one
end, and the devices sit in three rows beside it within its height (C's two releases above,
KICK's two in the middle, the kick nfet, XMg and the three clamps below). XMg's n-well keeps
0.55 to 0.6 um from the p-tap rings and is tied to EN through metal3 to the MIM's bottom plate.
Moving the kick nfet into the bottom row cut the block from 655 to 595 um2. The generator's two
boost MIM units sit in a column over the right half of its transistor array, where the block
has no metal3 or metal4, so its bounding box is unchanged; the upper unit keeps the 1.2 um from
its metal3 bottom plate to the metal3 straps that the kit's rule asks. The bottom plate over
VR's gate wiring adds about 140 fF from VREG to VR, in parallel with the boost. Each drawing
passed DRC, LVS and extraction on its first complete build.

### Model characterisation: first cuts
- The copy of the rail current that loads the pre-regulator in `model/decks/blocks.sp` had its
  sign reversed: it fed VREG instead of loading it, and VREG sat at 1.39 V with 1.1 V on the pin.
  ngspice's i(V) of a source that feeds its load is negative; the F source now has gain -1.
- Loop counters and the run's supply, kept as vectors, vanished after each `op` (a vector
  belongs to the plot that was current when it was made): the loops ran once. The deck now uses
  `repeat` and a shell variable (`set`) for the supply. ngspice still exits 0 after such errors,
  so the characteriser reads the log and fails on any line that starts with "Error".
- Icarus would not pass a string parameter from a bench's parameter to the model's; the model
  check and the line bench choose the corner with a compile-time define.

### Datasheet runs: first cuts
- `wrdata` of ngspice's integrated noise (`onoise_total`) writes its name twice, as the noise
  plot has no scale vector, and the table reader took it for a complex pair. The noise bench now
  prints the total to a file of its own, which `measure.py` reads by name.
- The line plot first showed only the 20 ms ramp and spanned 45 uV at ss, against the bench's
  76.7 uV: the bench's window also holds the 2 ms hold at 1.8 V, where VOUT still moves. The plot
  now covers the bench's window and `scripts/datasheet.py` checks its span against the figure.
- At full colour one plot was 61 kB; the plots are saved with a 64-colour palette (10 to 16 kB).

### A supply step re-armed the pre-regulator's start-up
A 0.7 V supply edge in 1 us, on a started circuit, coupled about 0.9 of itself through the
start-up's capacitor onto the kick gate. The half-unit release could not hold it, the kick
pulled G low, and VREG ran towards VDD. VOUT moved by 181 mV at ff and was back within 1 % only
after 1612 us (bench line_step at ff, schematic start-up, extracted core). The capacitor now
charges a node C, and C reaches the kick gate only through XMg, a long lvt PMOS whose gate is
VBN. Before start-up VBN sits at VSS and XMg passes C; once started, an edge lifts C only to
about 0.3 V above VBN, where XMg carries less than the release, and C has a release of its own.
The same edge now moves VOUT by 6.7 mV and it is back within 1 % after 89 us (bench line_step
at ff); the worst corner is ss with 119 us. The 10 ms ramp still starts in 10989 us at ss and
10953 us at ff (bench runs startup_slow). The generator's start-up and the follower's bias gate
were read in the same run: the generator's kick rose by at most 4.6 mV and VDD - PB stayed
between 0.250 and 0.279 V, so neither needed a change.

### The VREG window under mismatch: three attempts
VREG must sit 0.15 V under the VDD pin at ss (0 C, 1.1 V) and 0.15 V over the generator's
highest stack at ff (70 C, 1.8 V), in every one of 30 mismatch samples (rows dropout_margin_mc
and vreg_margin_mc). Each attempt was run as
`signoff sim signoff/baivolt.toml op --corner ss,ff --samples 30 --seed S`, extracted core. Seed
0 gives the same samples as the sign-off run; seed 1 is another set.

| attempt | change | seed | VREG sigma at ss | least vreg margin (ff) | least dropout margin (ss) |
|---|---|---|---|---|---|
| 0 | as landed: Mx, Mi 8 um2, Me nfet_01v8 W 1.25 | 1 | 13.2 mV | 0.1355 V (missed) | 0.1600 V |
| 1 | Mx, Mi 32 um2; Me W 1.0 | 1 | 11.1 mV | 0.1558 V | 0.1494 V (2 samples missed) |
| 2 | Mx, Mi 72 um2; Me W 1.1 | 1 | 10.4 mV | 0.1530 V | 0.1548 V |
| 2 | the same, in the clean-clone sign-off run | 0 | 11.4 mV | 0.1520 V | 0.1481 V (1 sample missed) |
| 3 | Me as eight lvt units of W 0.42, L 20 in series; Mdd W 6.4 | 1 | 9.9 mV | 0.1510 V | 0.1685 V |
| 3 | the same | 0 | 12.6 mV | 0.1548 V | 0.1520 V |

Of VREG's spread under mismatch, 10.5 of 11.4 mV at ss moves with the generator's current
(98 mV of VREG per e-fold of current, fitted over the 30 samples of the sign-off run of attempt
2): the current sets I_e, and VREG is two gate-source drops at I_e. The rest is the rail's
temperature coefficient, which puts VREG 155 mV higher at ss 0 C than at ff 70 C. Attempt 3
narrows that to about 140 mV: a long lvt Me runs at a higher current density than the wide
nfet_01v8, nearer moderate inversion, where its gate-source voltage falls less with
temperature. Variants tried in copies of the project on the way (bench runs op at ss, ff and tt,
not kept): Mdd as two series lvt units with Me at W 4, 6 and 8 widened the spread to 163 mV;
Me as 2, 3 and 4 lvt units gave 158, 150 and 145 mV; 6 and 8 units with Mdd at W 3 to 6 gave
sums of both nominal margins of 0.347 to 0.351 V, against 0.335 V for attempt 2. Attempt 3
meets both rows on both sample sets, with 1 to 5 mV to spare in the worst sample: the window
holds about 2.5 sigma on each side, not more. A lower spread needs a generator whose current
spreads less, which is a change to the drawn generator.

### A half-started circuit passed the started-state check
On the 10 ms ramp at ff the circuit sat for a while with both kicks off and VREG, VBN and VOUT in
their windows, with the generator at 46 % of its current and VOUT 2.5 % low. The check now also
holds the generator's current, as the follower's two bias sinks copy it, within 40 % of its
running value and VOUT within 3 %. The running values, against temperature at each process, are
in benches/running_values.json, written by scripts/running_values.py from the tc bench at tt, ss
and ff. Over 100 samples at tt VOUT spreads with a sigma of 0.71 % (its worst sample 2.2 % off the
mean) and the generator's current with 8.1 %, so neither band cuts into mismatch (the README's
run).

### Device names lost in the extraction
Magic renumbers the devices of a drawn block (X0, X1, ...), so the op and sat benches could no
longer read a device of the generator, its start-up or the core by name. The op bench now reads
the generator's current at the six unit sinks on VBN in the pre-regulator and the follower, and
the generator start-up's current through an ammeter in its ground, which baivolt_open brings
out as VSSU. The sat bench lists every device and measure.py picks the drawn blocks' saturated
devices from the simulated netlist by their nets.

### A stuck circuit counted as a broken run
measure.py exited non-zero for a circuit that failed its started-state check, which signoff
takes as a run that could not be judged. A planted fault that leaves the circuit stuck then
turned its row into an error rather than a failure, and the fault check did not count it. A
circuit that is not started now gives no figure and exit status 0, so its row fails; a missing
or garbled table still exits non-zero.

### Supply edges counted from the pin's ringing
The first line_step measurement found 24 supply edges where the deck has four (bench run
line_step at ff): the 10 ohm and 5 nH source rings with the chip's capacitance for a few
microseconds after each edge, and every swing was taken as an edge of its own. Fast points
within 20 us of each other now make one edge, and an edge must move the supply by more than
50 mV; the tests of the measurement feed it a ringing pin.

### Block benches refused for their fixed rail
The three block benches first failed to run: signoff refuses a deck that never uses {vdd}, and
the drawn blocks run on the internal rail, which each block bench holds at 0.85 V at every
corner. Each block's row now gives that reason, and the bench is unchanged.

### Layout scripts
Saving a cell under a path before `gds write` renamed the GDS top cell to that path; each script
writes the GDS first. A second run reloaded the previous run's .mag files and drew over them;
each script deletes its own .mag files first. The kit's device generators reset the box, so
every device is drawn in its own cell and placed with `getcell`. In bv_core the 20 um Mb units
were too long for one tap at an end (Magic's latch-up rule wants every n-diffusion within 15 um
of a p-tap), so tap rows run above and below the column. The MIM capacitors needed 1.2 um from
their bottom plate to other metal3. Magic returns 0 after a Tcl error in a script, so
scripts/layout.sh also looks for the error in Magic's log and for the GDS itself.

### Generator current not defined in weak inversion
The first bv_igen had Nd/Nr = 16/12 units for the diode Mrd and the resistor device Mr, both close
to weak inversion. A change of one unit in Nr doubled the current, and a 2 % mirror error moved it
by 12 % (bench run op at tt, with mirror offsets inserted in a copy of the netlist). This is the
second review's case 1 in practice. The fix was the full Oguey form with Mr and Mrd well out of
weak inversion, made of minimum-width lvt units of L = 80 um in all (Nd = 13, Nr = 8 of them),
and composite mirror units with four times the area. The current's spread under mismatch went
from 13 to 17 % to 7 % (24 samples), and was 8.5 % over 100 samples in the sign-off run of the
schematic. Read at the six unit sinks on VBN of the extracted core, it is 8.1 % (row
igen_spread, the README's run).

### Wrong body on the self-cascode device
In the first netlist XMN2's body was tied to its source node X. The current came out at 2.5 nA
with Vx = 87 mV instead of the 1.4 nA and 68 mV of the hand calculation (bench run op at tt). The
body belongs on VSS, as in the rest of the generator.

### A PMOS kick on VBN did not start the generator
The first bv_su_igen injected current into VBN from VREG. Mr stayed off, so the loop never
regenerated and the current decayed when the kick released (bench run startup at tt). The kick is
now an NMOS pulling VBP down, which turns the whole PMOS mirror on and starts every branch at once.

### MOS hold capacitor in depletion
The start-up's hold capacitor was first an NMOS gate. Its gate sits near VSS once started, where
the MOS capacitor is in depletion and worth a fraction of its oxide value, so the kick gate drifted
back up (bench run startup at tt). A MIM capacitor holds the kick gate instead.

### Transient runtime
The start-up transient took 68 to 100 s at tt because the simulator chased numerical noise on the
zero-current nodes of the off start-up stacks, with 20 ns steps over milliseconds. A node tolerance
of 10 uV (vntol=1e-5) and the KLU solver brought it to 22 s with the same figures to the printed
digits (bench runs op and startup at tt, before and after).

### Nested positive loop in the open-loop netlist
The generator's current rises with VREG (about 0.6 per volt in ln I, from a block bench of the
generator with VREG swept, not kept). With the generator on VREG
in baivolt_open, breaking VFB left a second, positive loop through Ms and Mp closed, and Tian's
method reported positive feedback (|T| of 24.5 at -180 degrees, bench run pm_preg at tt). In
baivolt_open the generator and its start-up now sit on VFB, the rail as the loads see it, so the
break at VFB opens both paths.

### Follower phase margin of 62 degrees
The follower's lvt input pair has 400 um2 gates a side, and its gate charge at VREF, a node of a
few gigohms, made a pole near the follower's unity-gain frequency (bench run pm_buf at tt). A 2 pF
MIM capacitor on VREF (XCref) moves that pole away and gives 72 degrees.

### Slow-ramp creep
On the 10 ms ramp at ss the circuit crept to its final value over 15.5 ms. While VREG was still
short of headroom, the loop through the generator was near unity gain and its start-up kept
releasing and retaking it. The release device of bv_su_igen now runs at about I_U/2 (two
L = 20 um units in series), and the slow ramp settles in 10.8 ms (bench run startup_slow at ss).

### Pre-regulator first cut
The pre-regulator was built as a block of its own, with a test bench standing in for its loads.
VREG spread beyond its window over corners until Me's body went onto its source and Mdd became an
lvt device. On the slow ramp its start-up stuck half on until the release was made weak, as in the
generator's start-up. The rejection at k = 3 is under "Where the design departs from the plan".

### Follower first cut
The follower was built as a block of its own. Single long pair and mirror devices gave only 38 dB
of loop gain, because in the kit's long bins a single device's gm/gds hardly grows with L (about
150 for nfet_01v8_lvt from L = 8 to 20 um), while a stack of n units gains n/2 to n (eight
L = 5 um nfet_01v8_lvt units give about 970). Stacks of eight L = 5 um units give 52 dB at tt
(46 dB at ff 70 C) against 37.6 dB for single L = 20 and L = 10 um devices, and cut the drift of
the systematic offset over 0 to 70 C from 940 to 165 uV at tt. In each stack only the unit at the
drain end is meant saturated; the others are the rest of one long channel. The bias is two unit
sinks on VBN (3 nA) into a PMOS diode on VDD, and the tail mirrors it four to one (12 nA, 6 nA a
side). Stack-internal nodes carry both neighbours' junctions, which errs high against shared
diffusion once drawn. The first mirror was oversized and its pole cost phase,
so it was made smaller. Its mismatch bench first reused one seed for every sample, which was fixed
before the offset figure (sigma 0.82 mV over 200 samples, a block bench of the follower alone at tt, not kept) was taken.

### Mb's drain-end unit under vdsat + 2 VT
With each Mb a stack of two L = 20 um units in series, the unit at the drain end had only
0.083 V across it, 1.6 VT over vdsat at tt and 1.15 VT at ff 70 C (bench run sat). Every core
device is now four parallel units, so the whole cell output is across each Mb unit.

### Measurement script in the wrong folder
signoff starts a bench's post step in the project's root, not in the run's folder, so
measure.py found no table and every bench failed (bench run line at tt). The script now moves to
$SIGNOFF_DIR, the run's folder that signoff sets, before it reads anything.

### Temperature coefficient that moved with the nodeset
After the core change, tc at tt gave 36.7 ppm/C with the old nodesets and 30.9 ppm/C with new
ones (bench runs tc at tt), although both runs passed the started-state check. The default relative
tolerance of 1e-3 lets each operating point stop up to 0.3 mV short on a 0.3 V node, which is the
size of the whole box. The tc deck now runs at reltol 1e-5, where the two nodesets agree within
0.3 ppm/C at every corner (bench runs tc at tt, ss and ff). The line figure, from a transient, moved
by 0.1 uV between reltol 1e-3 and 1e-4 and was left as it is.

## The model

`model/baivolt.sv` is a real-number SystemVerilog module (pins VDD, VSS and VOUT as reals, the
die temperature as a real input, the supply current as a real output; the corner's parameter
set by a string parameter). Its equations are in its header: Vref as V0 + A1 dT + A2 dT^2 +
S (VDD - 1.2 V) + C0 (T/T0) ln(I_core/I_char); IDD as I0 (1 + B1 dT + B2 dT^2)(1 + G (VDD -
1.2 V)); the supply's change through a first-order rejection (the DC value, the frequency from
which the rejection falls, and its floor); VOUT held at 0 V until VDD has stayed above its start
level for the start-up time.

**Characterisation.** `model/characterise.py` runs, at each corner, with the sign-off's models
and cells (the drawn blocks extracted):

- `model/decks/blocks.sp`: three block circuits in one deck. The generator, its start-up and the
  core sit on a bench rail with their own currents (ammeters between the generator's outputs
  and the core); the pre-regulator and its start-up sit on VDD, biased by a copy of the
  generator's VBN and loaded by a copy of the rail current; the follower sits on VDD, driven by
  the core's VREF. At each point the bench rail is set three times to the pre-regulator's VREG
  (the rail loop closed by relaxation; the characteriser requires the rail within 0.1 mV of VREG
after the third pass). Grid: 1.1,
  1.2, 1.45 and 1.8 V at 0 to 70 C in 10 C steps; and at each temperature, at the corner's
  supply, the core's current moved by -10 % and +10 % through F sources on the ammeters.
- `benches/psrr.sp` (the rejection), `model/decks/floor.sp` (the started circuit with its supply
  ramped down to 0.6 V over 60 ms: the start level is the lowest supply that holds VOUT within
  1 % of its 1.1 V value) and `benches/startup.sp` (the start-up time, from the crossing of the start
  level on the 100 us ramp to VOUT within 1 %).

The fits are least squares (numpy). Vref's residual is 21 to 36 uV, the ln I slope's PTAT fit
72 to 98 uV per e-fold (under 1 % of the slope), the supply current's 0.4 %, the rejection's
0.7 to 0.8 dB (make model-params, the committed files' header lines). The committed
`model/params/*.svh` are copied from `make model-params`; CI characterises again and the
sign-off's `[[rebuilt]]` entry compares the two.

**The check.** `model/check.py` (bench model_check) characterises at the corner, runs the whole
circuit (`baivolt`, extracted core) on a grid of 1.1, 1.35, 1.6 and 1.8 V at 0, 15, 35, 55 and
70 C, runs the model on the same points in Icarus (`model/tb_grid.sv`), and prints the largest
difference. The grid holds the range's four corners; sixteen of its twenty points lie off the
characterisation grid in supply or temperature, six of them in both. Bench run
`signoff sim signoff/baivolt.toml model_check --corner tt,ss,ff --samples 0` (extracted core),
on the netlist with the supply-loss reset:

| corner | vref_err_uv (at most 1000) | where | ln I: circuit / model, +10 % | supply current, largest difference |
|---|---|---|---|---|
| tt | 29.4 uV | 55 C, 1.1 V | 1224 / 1227 uV (0.22 %) | 0.44 % |
| ss | 31.0 uV | 55 C, 1.8 V | 1109 / 1112 uV (0.23 %) | 0.48 % |
| ff | 41.9 uV | 55 C, 1.1 V | 1416 / 1406 uV (0.73 %) | 0.53 % |

Most of the error is the fit's: Vref against temperature has a small cubic part that a
quadratic leaves at the ends and near 55 C. Before the supply-loss reset the whole circuit's
operating points matched the block runs' to about a microvolt (tt, 1.2 V, 0 C: 0.301372 V in the
tc bench behind benches/running_values.json and in the block runs of make model-params), and
the largest differences were 21.5, 22.6 and 36.2 uV. The reset's XMcv puts a drain junction on
the generator's VBN, which lowers the generator's current by 0.09 % and the whole circuit's Vref
by 7 to 13 uV over the tt grid, while the block runs give the pre-regulator's start-up a copy of
VBN, so the model does not carry it.

**The core's current.** With two stacked cells, Vref moves by about 12.9 mV per e-fold of the
core's current at tt (C0; 12.8 mV ss, 12.9 mV ff), about 1.2 mV for 10 %: twice the estimate for
one cell. The term is close to proportional to absolute temperature (11.7 mV per e-fold at 0 C,
14.8 mV at 70 C at tt, from the current runs of the tt characterisation in make model-params). The generator's 8.1 % current spread under mismatch therefore moves Vref
by about 1 mV sigma, against the 2.1 mV sigma (0.71 %) of the row spread.

**Line against the ramp.** The model's DC line over 1.1 to 1.8 V is about 10 uV at every corner;
the line bench measures 38 to 77 uV because its ramp (35 mV/ms) reaches the output through the
rejection above its pole (3 to 4 Hz). On the same ramp the model gives 36.4 uV at tt (bench
38.3), 31.5 uV at ff (39.8) and 44.6 uV at ss (76.7): at ss near 1.1 V the pass device works
near its dropout, where the rejection is weaker than the single figure that the model carries
(`scripts/corner_table.py`, as make corners runs it, on the log of the last `make corners` run,
whose transistor figures equal the sign-off run's).

## Crossings

The shortest bench of each block ran once outside CI at the crossings of the specification's
ranges, with `make crossings` (`signoff sim crossings/baivolt_crossings.toml op sat pm_preg pm_buf
startup line_step pd --corner ss_cold_low,ff_hot_low,ss_hot_high,ff_cold_high --samples 0`),
extracted core, PD at the crossing's own VDDD (1.6 V with ss, 1.95 V with ff). Every row held;
none needed a mend or a row of its own. signoff sim also judged idd_pd_tt, a row of tt alone, at
the crossings, where it reads 539 pA at ff 70 C against its 100 pA: that is the row idd_pd's case
(2000 pA), which holds. The phase margins and start-up times are the worse of 1.1 and 1.8 V;
the power-down figures are from the crossing's own supply.

| crossing | Vref (V) | vreg margin (V) | dropout margin (V) | least sat margin (VT) | Mb2 VDS margin (mV) | pm_preg (deg) | pm_buf (deg) | start-up (us) | step recovery (us) | PD current (pA) | wake-up (us) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 0 C, 1.1 V, passives low | 0.2946 | 0.270 | 0.182 | 4.44 | 37.7 | 58.9 | 72.2 | 2783 | 144 | 21.5 | 2783 |
| ff, 70 C, 1.1 V, passives high | 0.3076 | 0.167 | 0.323 | 3.35 | 18.3 | 62.0 | 72.5 | 2024 | 95 | 539 | 2075 |
| ss, 70 C, 1.8 V, passives high | 0.2944 | 0.193 | 0.954 | 3.35 | 10.9 | 62.2 | 72.5 | 2830 | 129 | 50.3 | 3098 |
| ff, 0 C, 1.8 V, passives low | 0.3080 | 0.242 | 0.956 | 4.76 | 45.0 | 57.9 | 72.0 | 2030 | 106 | 44.8 | 2123 |

The thinnest figure is still Mb2's drain-source margin at ss, 70 C (10.9 mV over 4 VT + 20 mV):
the slow core runs its cells lower while VT is at its highest. The pre-regulator's phase margin
is lowest cold at high supply (57.9 degrees), with the generator's boost.

The restart bench also ran once at tt 1.1 V 0 C (`signoff sim signoff/baivolt.toml restart
--corner tt --at vdd=1.1 --at temp=0 --samples 0`, extracted core): 2464 us, the slowest of its
three losses (2464, 2454 and 2422 us after 0.3, 1 and 5 ms at 0 V). On the power-down landing's
netlist the same run gave no figure: 5 ms after the ramp that followed the 0.3 ms loss VOUT was
0.102 V against its running 0.3016 V, and 0.124 V after 16 ms.

## Mismatch at the corners

30 fixed-seed samples at ss and at ff, extracted core, from the run
`signoff run signoff/baivolt.toml` whose table is in the README (the sign-off's own seeds; the
same samples as `signoff sim ... --samples 30 --seed 0`). Each is a project row of CI.

| row | ss | ff |
|---|---|---|
| vreg_margin_mc (least, at least 0.15 V) | 0.2609 V | 0.1574 V |
| dropout_margin_mc (least, at least 0.15 V) | 0.1642 V | 1.0050 V |
| sat_margin_mc (least, at least 2 VT) | 4.32 VT | 3.01 VT |
| startup_mc (slowest, at most 5000 us) | 3698 us | not run |
| wake_mc at 1.1 / 1.8 V (slowest, at most 5000 us) | 4428 / 4317 us | not run |

Every sample started and woke. The start-up and the wake-up under mismatch run at ss only, where
the start-ups are weakest. The seven power-down and boost devices shift every later device's
draw, so these are other samples than version 1's: the least dropout margin at ss moved from
0.152 to 0.164 V with no change to the pre-regulator, which shows how much a set of 30 samples
moves such a figure. The generator's spread (row igen_spread) reads 9.0 % over 100 samples at tt,
against 8.1 % in version 1. A sigma estimated from 100 samples carries about 7 % of itself as its
own one-sigma error (0.6 % here), so the change is within two of those; the generator itself
changed only by its boost capacitor, which bears on no DC figure.

## Saturation listing

VDS minus vdsat of every device meant saturated, at the end of a started 15 ms transient of the
whole circuit (bench sat, extracted core). In a series stack only the drain-end unit is listed.
The start-up and power-down devices, Mr (triode by design) and the stack units below the drain
end are not listed. The drawn blocks' devices carry Magic's numbers, with the nets at their
drain and source in brackets; the core's dummies are left out.

The run is `signoff sim signoff/baivolt.toml sat --corner ss,ff --samples 0`, the bench that `make
saturation` runs: ss is 0 C at 1.1 V, ff is 70 C at 1.8 V. The table was printed by
`scripts/sat_table.py` from the two sat_listing.txt files of that run. The margin is (VDS -
vdsat)/VT, and the rule is at least 2 VT. The least is 3.36 VT, for the mirror outputs that feed
the diode stack Mrd (xigen.x31 and x69, on VR) at ff, where VREG is lowest, followed by the PMOS
diode of the mirror (3.47 VT, on VBP) and Mb1 (3.54 VT, on V1). At ss the least is 4.44 VT, the
pre-regulator's sinks.

| device | ss VDS (V) | ss vdsat (V) | ss margin (VT = 23.54 mV) | ff VDS (V) | ff vdsat (V) | ff margin (VT = 29.57 mV) |
|---|---|---|---|---|---|---|
| xbuf.xm1a | 0.3904 | 0.0332 | 15.18 | 0.2031 | 0.0439 | 5.39 |
| xbuf.xm2a | 0.4399 | 0.0332 | 17.28 | 0.1578 | 0.0439 | 3.85 |
| xbuf.xm3a | 0.2941 | 0.0335 | 11.07 | 0.2013 | 0.0423 | 5.38 |
| xbuf.xm4a | 0.2448 | 0.0335 | 8.98 | 0.2467 | 0.0423 | 6.91 |
| xbuf.xmb1 | 0.5544 | 0.0378 | 21.95 | 1.5320 | 0.0486 | 50.16 |
| xbuf.xmb2 | 0.5544 | 0.0378 | 21.95 | 1.5320 | 0.0486 | 50.16 |
| xbuf.xmpd | 0.5456 | 0.0542 | 20.88 | 0.2680 | 0.0832 | 6.25 |
| xbuf.xmt1 | 0.2972 | 0.0542 | 10.32 | 1.2535 | 0.0832 | 39.58 |
| xbuf.xmt2 | 0.2972 | 0.0542 | 10.32 | 1.2535 | 0.0832 | 39.58 |
| xbuf.xmt3 | 0.2972 | 0.0542 | 10.32 | 1.2535 | 0.0832 | 39.58 |
| xbuf.xmt4 | 0.2972 | 0.0542 | 10.32 | 1.2535 | 0.0832 | 39.58 |
| xcore.x0[vref/ic2] | 0.3225 | 0.0331 | 12.30 | 0.2226 | 0.0421 | 6.11 |
| xcore.x10[v1/vref] | 0.1518 | 0.0365 | 4.90 | 0.1565 | 0.0461 | 3.73 |
| xcore.x11[vref/ic2] | 0.3225 | 0.0331 | 12.30 | 0.2226 | 0.0421 | 6.11 |
| xcore.x12[v1/ic1] | 0.3228 | 0.0331 | 12.31 | 0.2230 | 0.0421 | 6.12 |
| xcore.x13[v1/vref] | 0.1518 | 0.0365 | 4.90 | 0.1565 | 0.0461 | 3.73 |
| xcore.x15[v1] | 0.1427 | 0.0366 | 4.51 | 0.1512 | 0.0466 | 3.54 |
| xcore.x16[v1/ic1] | 0.3228 | 0.0331 | 12.31 | 0.2230 | 0.0421 | 6.12 |
| xcore.x18[v1/vref] | 0.1518 | 0.0365 | 4.90 | 0.1565 | 0.0461 | 3.73 |
| xcore.x1[v1/vref] | 0.1518 | 0.0365 | 4.90 | 0.1565 | 0.0461 | 3.73 |
| xcore.x22[v1] | 0.1427 | 0.0366 | 4.51 | 0.1512 | 0.0466 | 3.54 |
| xcore.x23[vref/ic2] | 0.3225 | 0.0331 | 12.30 | 0.2226 | 0.0421 | 6.11 |
| xcore.x24[v1] | 0.1427 | 0.0366 | 4.51 | 0.1512 | 0.0466 | 3.54 |
| xcore.x4[v1/ic1] | 0.3228 | 0.0331 | 12.31 | 0.2230 | 0.0421 | 6.12 |
| xcore.x7[v1/ic1] | 0.3228 | 0.0331 | 12.31 | 0.2230 | 0.0421 | 6.12 |
| xcore.x8[v1] | 0.1427 | 0.0366 | 4.51 | 0.1512 | 0.0466 | 3.54 |
| xcore.x9[vref/ic2] | 0.3225 | 0.0331 | 12.30 | 0.2226 | 0.0421 | 6.11 |
| xigen.x0[vbp] | 0.3801 | 0.0355 | 14.64 | 0.5074 | 0.0447 | 15.65 |
| xigen.x106[vbp] | 0.3801 | 0.0355 | 14.64 | 0.5074 | 0.0447 | 15.65 |
| xigen.x10[vbp] | 0.3801 | 0.0355 | 14.64 | 0.5074 | 0.0447 | 15.65 |
| xigen.x117[vbp] | 0.3801 | 0.0355 | 14.64 | 0.5074 | 0.0447 | 15.65 |
| xigen.x123[ic1] | 0.4310 | 0.0328 | 16.92 | 0.3786 | 0.0435 | 11.33 |
| xigen.x124[ic1] | 0.4310 | 0.0328 | 16.92 | 0.3786 | 0.0435 | 11.33 |
| xigen.x12[vbn] | 0.4684 | 0.0366 | 18.34 | 0.3786 | 0.0467 | 11.22 |
| xigen.x136[vbn] | 0.4095 | 0.0328 | 16.00 | 0.3519 | 0.0435 | 10.43 |
| xigen.x138[vbp] | 0.4369 | 0.0328 | 17.16 | 0.1462 | 0.0436 | 3.47 |
| xigen.x141[vr/xmd1_m1] | 0.4694 | 0.0415 | 18.18 | 0.3879 | 0.0542 | 11.29 |
| xigen.x15[vbp] | 0.3801 | 0.0355 | 14.64 | 0.5074 | 0.0447 | 15.65 |
| xigen.x19[vbp] | 0.3801 | 0.0355 | 14.64 | 0.5074 | 0.0447 | 15.65 |
| xigen.x24[vbp] | 0.3801 | 0.0355 | 14.64 | 0.5074 | 0.0447 | 15.65 |
| xigen.x29[vbn] | 0.4684 | 0.0366 | 18.34 | 0.3786 | 0.0467 | 11.22 |
| xigen.x31[vr] | 0.2488 | 0.0329 | 9.17 | 0.1430 | 0.0436 | 3.36 |
| xigen.x37[vbp] | 0.3801 | 0.0355 | 14.64 | 0.5074 | 0.0447 | 15.65 |
| xigen.x38[ic2] | 0.2797 | 0.0328 | 10.49 | 0.2227 | 0.0435 | 6.06 |
| xigen.x39[vbp] | 0.4369 | 0.0328 | 17.16 | 0.1462 | 0.0436 | 3.47 |
| xigen.x44[vbn] | 0.4095 | 0.0328 | 16.00 | 0.3519 | 0.0435 | 10.43 |
| xigen.x54[vbp] | 0.3801 | 0.0355 | 14.64 | 0.5074 | 0.0447 | 15.65 |
| xigen.x62[vbp] | 0.3801 | 0.0355 | 14.64 | 0.5074 | 0.0447 | 15.65 |
| xigen.x63[vbp] | 0.3801 | 0.0355 | 14.64 | 0.5074 | 0.0447 | 15.65 |
| xigen.x69[vr] | 0.2488 | 0.0329 | 9.17 | 0.1430 | 0.0436 | 3.36 |
| xigen.x70[vbp] | 0.3801 | 0.0355 | 14.64 | 0.5074 | 0.0447 | 15.65 |
| xigen.x81[vbp] | 0.3801 | 0.0355 | 14.64 | 0.5074 | 0.0447 | 15.65 |
| xigen.x87[vbp] | 0.3801 | 0.0355 | 14.64 | 0.5074 | 0.0447 | 15.65 |
| xigen.x95[vbp] | 0.3801 | 0.0355 | 14.64 | 0.5074 | 0.0447 | 15.65 |
| xigen.x96[ic2] | 0.2797 | 0.0328 | 10.49 | 0.2227 | 0.0435 | 6.06 |
| xigen.x9[vbp] | 0.3801 | 0.0355 | 14.64 | 0.5074 | 0.0447 | 15.65 |
| xpreg.xmc | 0.4974 | 0.0373 | 19.55 | 1.4681 | 0.0473 | 48.05 |
| xpreg.xmd | 0.4603 | 0.0383 | 17.93 | 0.1587 | 0.0520 | 3.61 |
| xpreg.xmdd | 0.3390 | 0.0340 | 12.96 | 0.2555 | 0.0435 | 7.17 |
| xpreg.xme1 | 0.2030 | 0.0504 | 6.48 | 1.2410 | 0.0645 | 39.79 |
| xpreg.xmi | 0.4603 | 0.0348 | 18.08 | 0.1587 | 0.0482 | 3.74 |
| xpreg.xmp1 | 0.1822 | 0.0383 | 6.11 | 1.0223 | 0.0520 | 32.81 |
| xpreg.xmp2 | 0.1822 | 0.0383 | 6.11 | 1.0223 | 0.0520 | 32.81 |
| xpreg.xmp3 | 0.1822 | 0.0383 | 6.11 | 1.0223 | 0.0520 | 32.81 |
| xpreg.xmp4 | 0.1822 | 0.0383 | 6.11 | 1.0223 | 0.0520 | 32.81 |
| xpreg.xmp5 | 0.1822 | 0.0383 | 6.11 | 1.0223 | 0.0520 | 32.81 |
| xpreg.xmp6 | 0.1822 | 0.0383 | 6.11 | 1.0223 | 0.0520 | 32.81 |
| xpreg.xms1 | 0.1422 | 0.0378 | 4.44 | 0.1732 | 0.0486 | 4.21 |
| xpreg.xms2 | 0.1422 | 0.0378 | 4.44 | 0.1732 | 0.0486 | 4.21 |
| xpreg.xms3 | 0.1422 | 0.0378 | 4.44 | 0.1732 | 0.0486 | 4.21 |
| xpreg.xms4 | 0.1422 | 0.0378 | 4.44 | 0.1732 | 0.0486 | 4.21 |
| xpreg.xmx | 0.4720 | 0.0348 | 18.57 | 0.1897 | 0.0482 | 4.79 |
