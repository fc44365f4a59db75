# Baivolt design notes

These notes keep what went wrong while the first cut was built, why, and what was changed. Each
figure names the run that gave it. Runs marked "bench run" were single benches run with
`signoff sim signoff/baivolt.toml BENCH --corner C` on the netlist of that time, on the schematic;
their folders were not kept. Figures of the present netlist that name no other run are from the
run `signoff run signoff/baivolt.toml` whose table is in the README. The last section holds the
saturation listing of the present netlist.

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
  limit. At k = 6 the phase margin is still 74 to 77 degrees (row pm_preg), because Md and Mx
  keep small gates.
- **Me's body is on its source**, which needs a deep n-well as well. With its body on VSS, VREG
  spread over corners beyond the window the core and generator can use.
- **The pre-regulator draws about 10 nA** (block bench of bv_preg, not kept), against 9 nA in the plan's budget; the total at tt is
  29 nA, well inside the limit of 60 nA.

## Failures and fixes

### Generator current not defined in weak inversion
The first bv_igen had Nd/Nr = 16/12 units for the diode Mrd and the resistor device Mr, both close
to weak inversion. A change of one unit in Nr doubled the current, and a 2 % mirror error moved it
by 12 % (bench run op at tt, with mirror offsets inserted in a copy of the netlist). This is the
second review's case 1 in practice. The fix was the full Oguey form with Mr and Mrd well out of
weak inversion, made of minimum-width lvt units of L = 80 um in all (Nd = 13, Nr = 8 of them),
and composite mirror units with four times the area. The current's spread under mismatch went
from 13 to 17 % to 7 % (24 samples) and is now 8.5 % over 100 samples (row igen_spread,
the sign-off run at tt).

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
of loop gain, because in the kit's long bins a single device's gm/gds hardly grows with L. Stacks
of eight L = 5 um units give 52 dB at tt. The first mirror was oversized and its pole cost phase,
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

## Saturation listing

VDS minus vdsat of every device meant saturated, from the started operating point of the whole
circuit (bench sat, schematic). In a series stack only the drain-end unit is listed. The start-up
devices, Mr (triode by design) and the stack units below the drain end are not listed.

The run is `make saturation` (`signoff sim signoff/baivolt.toml sat --corner ss,ff`): ss is
0 C at 1.1 V, ff is 70 C at 1.8 V. The table was printed by `scripts/sat_table.py` from the two
sat_listing.txt files of that run. The margin is (VDS - vdsat)/VT, and the rule is at least 2 VT.
The least is 2.96 VT, for the mirror output that feeds the diode stack Mrd (xigen.xmpc) at ff,
where VREG is lowest, followed by the PMOS diode of the mirror (3.47 VT) and Mb1 (3.54 VT).

| device | ss VDS (V) | ss vdsat (V) | ss margin (VT = 23.54 mV) | ff VDS (V) | ff vdsat (V) | ff margin (VT = 29.57 mV) |
|---|---|---|---|---|---|---|
| xbuf.xm1a | 0.3904 | 0.0332 | 15.18 | 0.2031 | 0.0439 | 5.38 |
| xbuf.xm2a | 0.4399 | 0.0332 | 17.28 | 0.1578 | 0.0439 | 3.85 |
| xbuf.xm3a | 0.2942 | 0.0335 | 11.08 | 0.2013 | 0.0423 | 5.38 |
| xbuf.xm4a | 0.2448 | 0.0335 | 8.98 | 0.2467 | 0.0423 | 6.91 |
| xbuf.xmb1 | 0.5543 | 0.0378 | 21.95 | 1.5320 | 0.0486 | 50.17 |
| xbuf.xmb2 | 0.5543 | 0.0378 | 21.95 | 1.5320 | 0.0486 | 50.17 |
| xbuf.xmpd | 0.5457 | 0.0542 | 20.88 | 0.2680 | 0.0832 | 6.25 |
| xbuf.xmt1 | 0.2972 | 0.0542 | 10.32 | 1.2536 | 0.0832 | 39.58 |
| xbuf.xmt2 | 0.2972 | 0.0542 | 10.32 | 1.2536 | 0.0832 | 39.58 |
| xbuf.xmt3 | 0.2972 | 0.0542 | 10.32 | 1.2536 | 0.0832 | 39.58 |
| xbuf.xmt4 | 0.2972 | 0.0542 | 10.32 | 1.2536 | 0.0832 | 39.58 |
| xcore.xmb1a | 0.1427 | 0.0366 | 4.51 | 0.1512 | 0.0466 | 3.54 |
| xcore.xmb1b | 0.1427 | 0.0366 | 4.51 | 0.1512 | 0.0466 | 3.54 |
| xcore.xmb1c | 0.1427 | 0.0366 | 4.51 | 0.1512 | 0.0466 | 3.54 |
| xcore.xmb1d | 0.1427 | 0.0366 | 4.51 | 0.1512 | 0.0466 | 3.54 |
| xcore.xmb2a | 0.1518 | 0.0365 | 4.90 | 0.1565 | 0.0461 | 3.73 |
| xcore.xmb2b | 0.1518 | 0.0365 | 4.90 | 0.1565 | 0.0461 | 3.73 |
| xcore.xmb2c | 0.1518 | 0.0365 | 4.90 | 0.1565 | 0.0461 | 3.73 |
| xcore.xmb2d | 0.1518 | 0.0365 | 4.90 | 0.1565 | 0.0461 | 3.73 |
| xcore.xmt1a | 0.3228 | 0.0331 | 12.31 | 0.2229 | 0.0421 | 6.12 |
| xcore.xmt1b | 0.3228 | 0.0331 | 12.31 | 0.2229 | 0.0421 | 6.12 |
| xcore.xmt1c | 0.3228 | 0.0331 | 12.31 | 0.2229 | 0.0421 | 6.12 |
| xcore.xmt1d | 0.3228 | 0.0331 | 12.31 | 0.2229 | 0.0421 | 6.12 |
| xcore.xmt2a | 0.3225 | 0.0331 | 12.30 | 0.2226 | 0.0421 | 6.10 |
| xcore.xmt2b | 0.3225 | 0.0331 | 12.30 | 0.2226 | 0.0421 | 6.10 |
| xcore.xmt2c | 0.3225 | 0.0331 | 12.30 | 0.2226 | 0.0421 | 6.10 |
| xcore.xmt2d | 0.3225 | 0.0331 | 12.30 | 0.2226 | 0.0421 | 6.10 |
| xigen.xmd1.xm1 | 0.4694 | 0.0415 | 18.18 | 0.3877 | 0.0541 | 11.28 |
| xigen.xmn1.xm11 | 0.4684 | 0.0366 | 18.34 | 0.3786 | 0.0467 | 11.22 |
| xigen.xmn1.xm21 | 0.4684 | 0.0366 | 18.34 | 0.3786 | 0.0467 | 11.22 |
| xigen.xmn2a.xm11 | 0.3825 | 0.0355 | 14.74 | 0.4950 | 0.0447 | 15.23 |
| xigen.xmn2a.xm21 | 0.3825 | 0.0355 | 14.74 | 0.4950 | 0.0447 | 15.23 |
| xigen.xmn2b.xm11 | 0.3825 | 0.0355 | 14.74 | 0.4950 | 0.0447 | 15.23 |
| xigen.xmn2b.xm21 | 0.3825 | 0.0355 | 14.74 | 0.4950 | 0.0447 | 15.23 |
| xigen.xmn2c.xm11 | 0.3825 | 0.0355 | 14.74 | 0.4950 | 0.0447 | 15.23 |
| xigen.xmn2c.xm21 | 0.3825 | 0.0355 | 14.74 | 0.4950 | 0.0447 | 15.23 |
| xigen.xmn2d.xm11 | 0.3825 | 0.0355 | 14.74 | 0.4950 | 0.0447 | 15.23 |
| xigen.xmn2d.xm21 | 0.3825 | 0.0355 | 14.74 | 0.4950 | 0.0447 | 15.23 |
| xigen.xmn2e.xm11 | 0.3825 | 0.0355 | 14.74 | 0.4950 | 0.0447 | 15.23 |
| xigen.xmn2e.xm21 | 0.3825 | 0.0355 | 14.74 | 0.4950 | 0.0447 | 15.23 |
| xigen.xmn2f.xm11 | 0.3825 | 0.0355 | 14.74 | 0.4950 | 0.0447 | 15.23 |
| xigen.xmn2f.xm21 | 0.3825 | 0.0355 | 14.74 | 0.4950 | 0.0447 | 15.23 |
| xigen.xmn2g.xm11 | 0.3825 | 0.0355 | 14.74 | 0.4950 | 0.0447 | 15.23 |
| xigen.xmn2g.xm21 | 0.3825 | 0.0355 | 14.74 | 0.4950 | 0.0447 | 15.23 |
| xigen.xmn2h.xm11 | 0.3825 | 0.0355 | 14.74 | 0.4950 | 0.0447 | 15.23 |
| xigen.xmn2h.xm21 | 0.3825 | 0.0355 | 14.74 | 0.4950 | 0.0447 | 15.23 |
| xigen.xmpa.xm11 | 0.4119 | 0.0328 | 16.10 | 0.3395 | 0.0435 | 10.01 |
| xigen.xmpa.xm21 | 0.4119 | 0.0328 | 16.10 | 0.3395 | 0.0435 | 10.01 |
| xigen.xmpb.xm11 | 0.4369 | 0.0328 | 17.16 | 0.1461 | 0.0436 | 3.47 |
| xigen.xmpb.xm21 | 0.4369 | 0.0328 | 17.16 | 0.1461 | 0.0436 | 3.47 |
| xigen.xmpc.xm11 | 0.2512 | 0.0329 | 9.28 | 0.1312 | 0.0436 | 2.96 |
| xigen.xmpc.xm21 | 0.2512 | 0.0329 | 9.28 | 0.1312 | 0.0436 | 2.96 |
| xigen.xmpo1.xm11 | 0.4334 | 0.0328 | 17.02 | 0.3662 | 0.0435 | 10.91 |
| xigen.xmpo1.xm21 | 0.4334 | 0.0328 | 17.02 | 0.3662 | 0.0435 | 10.91 |
| xigen.xmpo2.xm11 | 0.2820 | 0.0328 | 10.59 | 0.2103 | 0.0435 | 5.64 |
| xigen.xmpo2.xm21 | 0.2820 | 0.0328 | 10.59 | 0.2103 | 0.0435 | 5.64 |
| xpreg.xmc | 0.4974 | 0.0373 | 19.55 | 1.4683 | 0.0473 | 48.05 |
| xpreg.xmd | 0.4603 | 0.0383 | 17.93 | 0.1585 | 0.0519 | 3.60 |
| xpreg.xmdd | 0.4025 | 0.0380 | 15.49 | 0.3266 | 0.0505 | 9.34 |
| xpreg.xme | 0.2544 | 0.0406 | 9.08 | 1.3174 | 0.0533 | 42.75 |
| xpreg.xmi | 0.4603 | 0.0354 | 18.06 | 0.1585 | 0.0488 | 3.71 |
| xpreg.xmp1 | 0.1798 | 0.0383 | 6.01 | 1.0348 | 0.0519 | 33.24 |
| xpreg.xmp2 | 0.1798 | 0.0383 | 6.01 | 1.0348 | 0.0519 | 33.24 |
| xpreg.xmp3 | 0.1798 | 0.0383 | 6.01 | 1.0348 | 0.0519 | 33.24 |
| xpreg.xmp4 | 0.1798 | 0.0383 | 6.01 | 1.0348 | 0.0519 | 33.24 |
| xpreg.xmp5 | 0.1798 | 0.0383 | 6.01 | 1.0348 | 0.0519 | 33.24 |
| xpreg.xmp6 | 0.1798 | 0.0383 | 6.01 | 1.0348 | 0.0519 | 33.24 |
| xpreg.xms1 | 0.1422 | 0.0378 | 4.44 | 0.1732 | 0.0486 | 4.21 |
| xpreg.xms2 | 0.1422 | 0.0378 | 4.44 | 0.1732 | 0.0486 | 4.21 |
| xpreg.xms3 | 0.1422 | 0.0378 | 4.44 | 0.1732 | 0.0486 | 4.21 |
| xpreg.xms4 | 0.1422 | 0.0378 | 4.44 | 0.1732 | 0.0486 | 4.21 |
| xpreg.xmx | 0.4431 | 0.0354 | 17.32 | 0.1560 | 0.0488 | 3.63 |
