Baivolt design review
=====================

This table keeps the findings of the reviews of Baivolt: R1 to R6 from the review of the plan,
S1 and S2 from the second review of the plan, and L1 to L5 from the review of the first whole
circuit. Each line gives the failing case, its severity, the fix (or the reason for none) and
the row, bench check, fault or run that covers it. Rows are those of ``signoff/baivolt.toml``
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
       at every corner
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
