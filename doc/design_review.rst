Baivolt design review
=====================

This table keeps the findings of the reviews of Baivolt: R1 to R6 from the review of the plan,
S1 and S2 from the second review of the plan, L1 to L5 from the review of the first whole
circuit, D1 to D5 from the review of the drawn core, the model and the datasheet, V1 to V13
from the reviews of the plan of version 2, and P1 to P3 and W1 to W5 from the review of the
power-down landing and of the start-up plan, and E1 and E2, found later in runs of the circuit.
Each line gives the failing case, its severity, the
fix (or the reason for none) and the row, bench check, fault or run that covers it. V5 and V7
to V13 belong to the curvature correction and the trims, which are not built yet; their lines
say so. Rows are those of ``signoff/baivolt.toml``
and its included limits; faults are its ``[[fault]]`` entries.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - one threshold-difference cell gives about 0.14 V at zero TC, not 0.3 V
     - high
     - two stacked cells, each Mt in an isolated p-well with its body on its source (about
       0.15 V a cell, VREF about 0.30 V); spread budget taken on the real VREF; follower input
       floor budgeted
     - rows tc, spread and vref at every stated corner; the follower pair's drain units in the
       row sat_margin and in the saturation listing of the design notes
   * - R2
     - VREG of one gate-source drop starves every block
     - high
     - a diode-connected NMOS in the error device's source, VREG about 2 Vgs
     - op prints vreg_v; rows vreg_margin and dropout_margin at every corner, and
       vreg_margin_mc and dropout_margin_mc on 30 mismatch samples at ss and ff
   * - R3
     - a long pfet_01v8 cannot run on the internal rail
     - high
     - pfet_01v8_lvt throughout; saturation read as VDS - vdsat against 2 VT
     - bench sat, rows sat_margin (every corner) and sat_margin_mc (30 samples at ss and ff);
       the listing at ss 0 C 1.1 V and ff 70 C 1.8 V in the design notes (make saturation);
       rows line and psrr at ss
   * - R4
     - pass-gate pole near the pre-regulator's unity-gain frequency
     - high
     - small Md gates, VREG decoupling of 6 pF (floor 5 pF); k = 6 for rejection at ss 1.1 V,
       with the G pole about four times above the unity-gain frequency
     - row pm_preg at 1.1 and 1.8 V at every corner
   * - R5
     - benches would pass a circuit that is stuck or never started
     - high
     - every bench checks its started state and prints no figure otherwise; flat last 5 ms;
       slow-ramp case; start-up off-current
     - the started-state check in ``benches/measure.py`` with its tests; rows su_igen_off,
       su_preg_off and startup_slow; faults su_preg_stuck and su_igen_removed
   * - R6
     - the core depends on its current, so block runs alone mislead the model
     - medium
     - generator and core characterised together with their real currents
       (``model/decks/blocks.sp``); the model carries a term C0 (T/T0) ln(I/I_char) fitted on
       runs at -10 % and +10 % core current at each characterisation temperature; the
       parameters are characterised again in CI and compared with the committed ones. This
       core's term is about 1.2 mV for 10 % (two stacked cells, 12.9 mV per e-fold at tt),
       not the 0.5 mV of one cell
     - row model at every corner; project row model_lni (the whole circuit with the core's
       current 10 % higher, ``model/decks/current.sp``: the model's ln I term within 10 % of
       the circuit's change) at every corner; the ``[[rebuilt]]`` entry on
       ``model/params/*.svh``; fault buf_mirror_width (fails rebuilt); known-answer test
       ``current_27c`` and ``current_70c`` in ``tests/test_model.py``
   * - S1
     - a self-cascode generator with every NMOS in weak inversion has no defined current
     - high
     - the full Oguey form, with Mr and its own diode stack Mrd out of weak inversion
     - row igen_spread (100 samples at tt); rows spread and tc
   * - S2
     - a model check that leaves out the characterisation points misses the ends of the
       supply and temperature range
     - medium
     - the model check's grid always holds the four corners of the range and interior points
       that were not characterisation points: 1.1, 1.35, 1.6 and 1.8 V at 0, 15, 35, 55 and
       70 C, against characterisation at 1.1, 1.2, 1.45 and 1.8 V and 0 to 70 C in 10 C steps
     - row model (``model_check.vref_err_uv``, the largest difference over that grid) at every
       corner; ``check_grid_plan`` in ``model/check.py`` refuses a grid without the range's
       corners or without interior points off the characterisation, with its test in
       ``tests/test_model.py``
   * - L1
     - a fast upward supply step re-arms the pre-regulator's start-up: VOUT 0.18 V off and
       back within 1 % only after 1.6 ms at ff
     - high
     - the kick's gate is fed through a PMOS whose gate is VBN, so a started loop shuts the
       path from the coupling capacitor to the kick; the generator's start-up and the
       follower's bias gate were looked at in the same bench (kick under 5 mV, bias gate
       within 30 mV of its level) and need no change
     - bench line_step (0.7 V and 0.1 V edges, up and down, in 1 us) and row step_recovery
       at every corner; the generator's start-up, driven from EN in version 2, has the same
       VBN-gated path
   * - L2
     - the VREG window holds the corners or the mismatch, not both
     - high
     - larger Mx and Mi (72 um2 each); Me as a long lvt stack, whose gate-source voltage falls
       less with temperature, narrows VREG's range over the corners; VREG re-centred with Mdd's
       width. Three attempts are recorded in the design notes; the worst of 30 samples keeps
       2 to 5 mV over the floors
     - rows vreg_margin_mc, dropout_margin_mc and sat_margin_mc on 30 fixed-seed samples at ss
       and ff; row startup_mc on 30 samples at ss
   * - L3
     - the started-state check passes a half-started circuit (generator at 46 % of its
       current, VOUT 2.5 % low)
     - high
     - the check also holds the generator's current (as the follower's bias sinks copy it)
       within 40 % and VOUT within 3 % of the running values of the run's process and
       temperature
     - tests of the check (a starved generator fails, a started one passes); row vref
       (0.285 to 0.315 V) at every corner
   * - L4
     - the core's isolated p-wells couple their deep n-well into V1 and VREF
     - medium
     - the deep n-well has its own port, tied to the rail; the well junctions (Mt1, Mt2, and
       Me in the pre-regulator) are in the netlists as junction-capacitance estimates
     - rows psrr and psrr_typ at every corner, on the extracted core
   * - L5
     - the review table was not where the specification puts it
     - low
     - this file; the documents moved to ``doc/``
     - this file
   * - D1
     - two MIM capacitors larger than one kit MIM can be drawn (bv_preg's 55 um, bv_core's 32 um)
     - medium
     - bv_preg's 6 pF is four units of 27.5 x 27.5 um; bv_core's 2 pF is redrawn as units with the
       trims, which redraw the core
     - rows pm_preg and psrr at every corner on the four units; bv_core's drc (its 32 um unit
       stays until the core is redrawn, the next part of version 2)
   * - D2
     - row su_preg_off read only the kick device, not the start-up's whole ground current
     - medium
     - bv_su_preg's ground comes out of the top level as its own port (VSSP) through an ammeter in
       bench op
     - row su_preg_off on that ground current, every corner
   * - D3
     - the datasheet's Vref minimum and maximum left out mismatch
     - medium
     - the nominal row is labelled so, and a second row adds 3 sigma of fixed-seed mismatch
       samples at tt, ss and ff
     - the datasheet's generated table (``make datasheet``)
   * - D4
     - the drawn blocks' own rows could not fail on a gross slip (a factor of 8 on the current)
     - medium
     - one row a corner, about +-30 % on the generator's unit current and +-15 mV on the core's
       VREF around that corner's value
     - rows igen_iu_tt, igen_iu_ss, igen_iu_ff (``signoff/bv_igen.toml``) and core_vref_tt,
       core_vref_ss, core_vref_ff (``signoff/bv_core.toml``); no layout fault on the generator
       yet
   * - D5
     - a brown-out (0.5 V for 1 ms) takes 8 to 11 ms to recover
     - medium
     - a kick strong enough for it also fires on a 0.7 V supply step, so the kicks stay gated by
       VBN; instead a 2.9 pF boost capacitor from VREG onto VR, the generator's slow node, lifts
       VR as the rail comes back (four attempts in the design notes)
     - bench brownout and row brownout at every corner; row step_recovery
   * - V1
     - a supply edge while PD = 1 fires the pre-regulator's kick against PD
     - high
     - both coupling capacitors driven from EN, which stays at VSS while PD = 1; C and KICK of
       both start-ups clamped to VSS by PDV; VREG discharged
     - bench pd_supply, rows pd_supply and pd_supply_idd at every corner
   * - V2
     - PD falling with VDD steady never restarts the reference
     - high
     - PD falling is a fast edge on EN, one inverter after the clamps let go
     - bench wake, rows wake (every corner, 1.1 and 1.8 V) and wake_mc (30 samples at ss);
       the started-state check at the end of each wake-up
   * - V3
     - a short PD pulse leaves VREG charged, so the generator is never kicked
     - high
     - VREG discharged while PD = 1 (XMdis, about 1.5 us at ss 0 C); the generator's start-up
       driven from EN too; a minimum PD time of 100 us for bv_ctrl to enforce
     - bench wake (PD high for the minimum time and for 10 ms, edges of 1 ns and 1 ms); bench
       pd_toggle and row pd_toggle (200 us pulses, shorter than any the control block gives)
   * - V4
     - a level shifter on VDD cannot be reset from PD alone
     - high
     - bv_in: a regular-threshold input inverter on VDD, PDV and EN after it, and a keeper that
       holds PD low while its driver is unpowered
     - rows idd_pd_vddd_low, wake_vddd_low (VDDD 1.6 V, VDD 1.8 V), idd_pd_vddd_high,
       wake_vddd_high (VDDD 1.95 V, VDD 1.1 V) and wake_vddd_off (PD falling with VDDD);
       a VDD ramp with VDDD at 0 is the startup bench, whose PD sits at 0 V; fault
       pd_input_lvt
   * - V5
     - the curvature mechanism of the plan cannot reach its budget
     - medium
     - in the next part of version 2 (curvature correction)
     - rows tc_v2_tt and tc_v2, not built yet
   * - V6
     - version 2's extra load on VREG breaks the VREG window at ff
     - high
     - the power-down adds no DC load on VREG: its devices there are off-state leakage only
       (picoamps, under a thousandth of a unit sink), so I_b is unchanged
     - rows vreg_margin_mc and dropout_margin_mc, unchanged, on 30 samples at ss and ff
   * - V7
     - five bits of value trim neither reach the range nor the trimmed spread
     - medium
     - in the trims part of version 2
     - rows trim_v_step, trim_v_range and the trim search, not built yet
   * - V8
     - every MOS knob in this core is PTAT
     - high
     - in the trims part of version 2 (a flat TRIM_V and a PTAT TRIM_TC, trimmed at two
       temperatures)
     - the trim search, not built yet
   * - V9
     - sizing centres the untrimmed slope at one corner only
     - medium
     - in the curvature part of version 2
     - row tc_v2 at ss and ff, not built yet
   * - V10
     - a TRIM_V step nearly but not exactly flat does not converge
     - medium
     - in the trims part of version 2
     - row trim_v_flat, not built yet
   * - V11
     - trimming the 27-to-70 C chord to zero leaves a convex bend twice its centred size
     - medium
     - in the trims part of version 2
     - row trimmed_tc, not built yet
   * - V12
     - one-LSB test codes make the two-temperature solve ill-conditioned
     - low
     - in the trims part of version 2
     - the trim search, not built yet
   * - V13
     - TRIM_V's range forgets TRIM_TC's value shift
     - medium
     - in the trims part of version 2
     - rows trim_v_step and trim_v_range, not built yet
   * - P1
     - every start-up and wake-up overshoots (generator current near 1000 times I_U, VREG to the supply, VOUT 0.45 to 0.87 V) and the overshoot's tail sets the start-up time
     - high
     - kicks bounded by their release: the generator's on VR, the pre-regulator's before VREG passes its level by 0.1 V; three attempts recorded in the design notes, none holds every corner yet, so the start-ups are unchanged
     - rows igen_peak, vreg_peak and overshoot after the ramp, each wake-up and the brown-out at every corner and both supplies (pending, with their figures); rows startup, wake, startup_slow and startup_100ms; the planted fault comes with the bounded kick (pending)
   * - P2
     - the 2.9 pF boost from VREG onto VR costs 3 to 5 dB of rejection and 10 degrees of the pre-regulator's phase margin
     - high
     - a detector of VREG's sag switching a boost onto VR; not built: without the boost the brown-out takes 7.7 to 11.1 ms, so the boost stays
     - rows brownout and step_recovery (met); row psrr_worst (pending, 29.8 to 30.5 dB); row pm_preg (59.6 degrees or more); the detector's cell and off-current row pending
   * - P3
     - CI's time goes to 66 wake runs of 97 ms on 30 mismatch samples
     - medium
     - wake_mc on a deck that holds only the slowest wake-up (24 ms instead of 97 ms); the saturation bench's step ceiling lowered to 10 us, the same listing in 40 % of the time
     - the clean-clone CI run, with its time in the README
   * - W1
     - a kick released at a fraction of VBN's level leaves Mr off, and an approach from below is the slow side
     - high
     - the release on VR; worked by hand in the design notes and tried in attempts 1 and 3
     - rows startup, wake, startup_slow and igen_peak (pending)
   * - W2
     - a detector of the generator's current cannot see a brown-out
     - medium
     - the detector is to watch VREG's sag; not built yet
     - rows brownout (met with the boost) and psrr_worst (pending); the detector's cell pending
   * - W3
     - a kick limited by its size cannot cover the 0.55 to 1.62 V of gate drive that EN's edge gives it
     - high
     - the same devices proven on the 1 ns wake-up at ff 1.8 V and on the 10 ms and 100 ms ramps at ss; attempt 1 failed the slow ramps, attempt 2 passed them
     - rows wake, startup_slow and the new row startup_100ms (a 100 ms ramp at ss, met with the present start-ups)
   * - W4
     - the least rejection over 1 Hz to 1 MHz has no margin over 35 dB
     - medium
     - measured first on the boost-free netlist: 31.0 dB at ss, caused by the start-ups' C nodes following EN into VBN (the rail and the follower give 41.8 dB without the start-ups)
     - row psrr_worst at every corner (pending)
   * - W5
     - a 10 % limit on VOUT alone does not check the overshoot
     - medium
     - rows on the generator's peak current and on VREG's peak beside the VOUT row
     - rows igen_peak, vreg_peak and overshoot with their _wake and _brownout rows (pending), with known-answer tests of the peak measurement in tests/test_measure.py
   * - E1
     - a 100 us ramp after 0.3 to 5 ms at 0 V: VBN and EN keep charge, neither kick fires (ss 1.1 V)
     - high
     - a supply-loss reset in bv_su_preg clears VBN and EN
     - row restart, every corner, 1.1 and 1.8 V
   * - E2
     - the model's start level at ss, 1.095 V, was a DC sweep's jump to another solution, not the circuit's floor
     - low
     - the start level read on a 60 ms ramp down: 0.794 V at ss
     - ``[[rebuilt]]``; the datasheet's model table
   * - E3
     - README and datasheet said any supply loss restarts as from rest; a 0.3 V sag does not trip the reset
     - low
     - words name a loss to 0 V and the sag
     - row restart, to 0 V; sag: no bench
   * - smaller
     - Mb2's drain-source voltage is one cell's output, to be kept at 4 VT + 20 mV or more
     - medium
     - each Mt in an isolated p-well; every core device four parallel units
     - bench sat and row mb2_vds at every corner
   * - smaller
     - the supply-rejection budget adds in phase; the lvt pair's n-well goes on the tail node
     - low
     - the follower's pair has its n-well on the tail node
     - row psrr at every corner
