# Design review coverage

This table follows the findings of "Baivolt design review" (R1 to R6) and the cases of the second
review of the plan (S1, S2). Each line names the bench check, row or listing that covers the
finding in this project today, or says plainly what is not built yet.

| finding | case, in short | severity | fix in the design | covered by |
|---|---|---|---|---|
| R1 | one threshold-difference cell gives about 0.14 V at zero TC, not 0.3 V | high | bv_core is two stacked cells, each Mt in an isolated p-well with its body on its source (about 0.15 V a cell, VREF about 0.30 V); spread budget taken on the real VREF; follower input floor budgeted | rows tc and spread (op.vref_v) at every stated corner, op prints vref_v; the follower pair's drain units (xbuf.xm1a, xm2a) in the row sat_margin and in the saturation listing of "Baivolt design notes" (ff 70 C 1.8 V) |
| R2 | VREG of one gate-source drop starves every block | high | a diode-connected NMOS in the error device's source, VREG about 2 Vgs | op prints vreg_v; project rows vreg_margin and dropout_margin at every corner |
| R3 | a long pfet_01v8 cannot run on the internal rail | high | pfet_01v8_lvt throughout (no pfet_01v8 is used); saturation read as VDS - vdsat + 2 VT | bench sat and the project row sat_margin (least VDS - vdsat of the devices meant saturated, at least 2 VT) at every corner; the listing at ss 0 C 1.1 V and ff 70 C 1.8 V in "Baivolt design notes" (make saturation); rows line and psrr at ss |
| R4 | pass-gate pole near the pre-regulator's unity-gain frequency | high | small Md and Mx gates; VREG decoupling of 6 pF (floor 5 pF). k is 6, not 3, for rejection at ss 1.1 V; the G pole stays about 4 times above the unity-gain frequency | row pm_preg at 1.1 and 1.8 V at every corner |
| R5 | benches would pass a circuit that is stuck or never started | high | every bench checks its started state and prints no figure otherwise; flat last 5 ms; slow-ramp case; start-up off-current | the started-state check in benches/measure.py, used by every bench, with its tests in tests/test_measure.py (a stuck start-up gives no figure); project rows su_igen_off, su_preg_off and startup_slow. The planted faults (a start-up that never releases, a generator start-up removed) are not built yet: they come with the model and the layout, and stand in the pending list |
| R6 | the core depends on its current, so block runs alone mislead the model | medium | generator and core characterised together with their real currents; the model carries a term in ln I | not built yet: the model and its test (about 0.5 mV for a 10 % change of core current) stand in the pending list as the row model and the item model |
| S1 | a self-cascode generator with every NMOS in weak inversion has no defined current | high | the full Oguey form: the lower device of the self-cascode in moderate inversion, its gate on a diode branch of its own outside weak inversion, so the current is set by ratios, mobility and VT | project row igen_spread (generator current under mismatch at tt); rows spread and tc |
| S2 | a model check that leaves out the characterisation points misses the ends of the supply and temperature range | medium | the model check's grid always holds the four corners of the VDD and temperature range, plus interior points that were not characterisation points | not built yet: the rule stands in the model's description in the README and in the pending list with the item model |
| smaller | Mb2's drain-source voltage is one cell's output, to be kept at 4 VT + 20 mV or more at 70 C | medium | each Mt in an isolated p-well lifts a cell's output to about 0.15 V; every core device is four parallel units, so the whole cell output is across each Mb unit | bench sat and the project row mb2_vds at every corner |
| smaller | the PSRR budget adds in phase; the lvt pair's n-well goes on the tail node | low | the follower's pair has its n-well on the tail node T | row psrr at every corner |
