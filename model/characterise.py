#!/usr/bin/env python3
"""Characterise Baivolt's real-number model at one corner and write its parameter file.

Runs, with the corner's models ($SIGNOFF_HEADER) and the very cells that the sign-off simulates
($SIGNOFF_NETLIST, the drawn blocks extracted):
  model/decks/blocks.sp  the generator and core together with their own currents, the
                         pre-regulator and the follower, each on bench sources, on the
                         characterisation grid; the core's current moved by -10 % and +10 %
  benches/psrr.sp        supply rejection of the whole circuit at the corner's supply
  model/decks/floor.sp   the lowest supply that holds Vref within 1 % on a slow ramp down (the
                         start level)
  benches/startup.sp     the whole circuit on the 100 us ramp (the start-up time)
then fits the model's equations (model/baivolt.sv) and writes params/CORNER.svh.

    python3 model/characterise.py --out DIR [--work DIR]

Run from the project's root by a command bench of the sign-off (which sets SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_PROCESS, SIGNOFF_VDD and SIGNOFF_TEMP). Any failed
simulation, missing line or circuit not in its started state exits non-zero.
"""

import argparse
import math
import os
import subprocess
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402  (the benches' readers and started-state check)

T0_C = 27.0          # the model's reference temperature
VDD0 = 1.2           # the model's reference supply
KELVIN = 273.15
CHAR_TEMPS = (0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0)   # as model/decks/blocks.sp
CHAR_SUPPLIES = (1.1, 1.2, 1.45, 1.8)                           # as model/decks/blocks.sp
CURRENT_STEPS = (-0.1, 0.0, 0.1)                                # as model/decks/blocks.sp
RAIL_TOLERANCE_V = 1e-4   # A's bench rail within this of B's VREG after the relaxation
FLOOR_BAND = 0.01         # the start level holds VOUT within 1 % of its value at 1.1 V
FLOOR_RAMP_START_S = 10e-3   # model/decks/floor.sp: the supply starts down here
RAMP_S = 100e-6           # benches/startup.sp: 0 V to the corner's supply in 100 us
REJECTION_FIT_TOP_HZ = 1e3   # the rejection's pole is fitted below this frequency


class CharacteriseError(Exception):
    """A simulation that failed, or a result that can't be read or is not a started circuit."""


# Simulations

def conditions():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_PROCESS",
             "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacteriseError("not set: " + ", ".join(missing)
                                + " (run through a command bench of the sign-off)")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.exists(os.environ[name]):
            raise CharacteriseError(f"{name}: {os.environ[name]} missing")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "corner": os.environ["SIGNOFF_CORNER"],
        "process": os.environ["SIGNOFF_PROCESS"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


def run_deck(deck, work, cond):
    """Run one deck (project path) in its own folder under work; return the folder and log."""
    name = os.path.splitext(os.path.basename(deck))[0]
    folder = os.path.join(work, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(ROOT, deck)) as handle:
        lines = handle.read().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", ROOT)
    text = (f"{lines[0]}\n.include {cond['header']}\n.include {cond['netlist']}\n{body}\n")
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines()
              if line.lstrip().lower().startswith("error") or "no such variable" in line]
    if result.returncode != 0 or errors:
        raise CharacteriseError(f"{deck}: ngspice failed (exit {result.returncode}): "
                                + "; ".join(errors[:3]) + f" (log in {folder})")
    return folder, log


def parse_lines(log, tag, fields, deck):
    """The lines of a log that start with tag, as tuples of floats with fields values each."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 1:
            raise CharacteriseError(f"{deck}: '{line}': {len(words) - 1} fields, expected {fields}")
        try:
            rows.append(tuple(float(word) for word in words[1:]))
        except ValueError:
            raise CharacteriseError(f"{deck}: '{line}': not numbers") from None
    return rows


# The block runs

POINT_FIELDS = ("temp", "vdd", "vout", "vref", "vreg", "rail", "vbn", "kick_igen", "kick_preg",
                "ibias", "idd", "icore", "v1", "floor")


def block_runs(work, cond):
    deck = "model/decks/blocks.sp"
    _, log = run_deck(deck, work, cond)
    points = [dict(zip(POINT_FIELDS, row))
              for row in parse_lines(log, "point", len(POINT_FIELDS), deck)]
    expected = [(t, s) for t in CHAR_TEMPS for s in CHAR_SUPPLIES]
    found = [(p["temp"], p["vdd"]) for p in points]
    if found != expected:
        raise CharacteriseError(f"{deck}: points {found}, expected {expected}")
    for point in points:
        where = f"{deck} at {point['temp']:g} C {point['vdd']:g} V"
        if abs(point["rail"] - point["vreg"]) > RAIL_TOLERANCE_V:
            raise CharacteriseError(f"{where}: bench rail {point['rail']:.5f} V not at VREG "
                                    f"{point['vreg']:.5f} V")
        if point["v1"] <= point["floor"] or point["vref"] - point["v1"] <= point["floor"]:
            raise CharacteriseError(f"{where}: core not in its state")
        state = {"vreg": point["vreg"], "vbn": point["vbn"], "vout": point["vout"],
                 "kick_igen": point["kick_igen"], "kick_preg": point["kick_preg"],
                 "ibias": point["ibias"]}
        faults = measure.check_started(state, measure.running_values(cond["process"],
                                                                     point["temp"]))
        if faults:
            raise CharacteriseError(f"{where}: not a started circuit: " + "; ".join(faults))
    currents = [dict(zip(("temp", "step", "vout", "vref", "icore"), row))
                for row in parse_lines(log, "current", 5, deck)]
    expected = [(t, k) for t in CHAR_TEMPS for k in CURRENT_STEPS]
    found = [(c["temp"], c["step"]) for c in currents]
    if found != expected:
        raise CharacteriseError(f"{deck}: current runs {found}, expected {expected}")
    return points, currents


def rejection_run(work, cond):
    folder, _ = run_deck("benches/psrr.sp", work, cond)
    state = measure.last_state(measure.read_table(os.path.join(folder, "psrr_op.dat")), "psrr_op.dat")
    faults = measure.check_started(state, measure.running_values(cond["process"], cond["temp"]))
    if faults:
        raise CharacteriseError("benches/psrr.sp: not a started circuit: " + "; ".join(faults))
    path = os.path.join(folder, "psrr.dat")
    table = measure.read_table(path)
    frequencies = measure.column(table, "frequency", path)
    output = measure.complex_node(table, "vout", path)
    supply = measure.complex_node(table, "vdd_pin", path)
    return frequencies, [abs(o / s) for o, s in zip(output, supply)]


def floor_run(work, cond):
    """The lowest supply at which the started circuit holds VOUT within 1 % of its 1.1 V value,
    on the supply's slow ramp down."""
    folder, _ = run_deck("model/decks/floor.sp", work, cond)
    path = os.path.join(folder, "floor.dat")
    table = measure.read_table(path)
    states = measure.rows_as_states(table, path)
    times = measure.column(table, "time", path)
    start = measure.index_at(times, FLOOR_RAMP_START_S)
    faults = measure.check_started(states[start], measure.running_values(cond["process"], cond["temp"]))
    if faults:
        raise CharacteriseError("model/decks/floor.sp: not started when the ramp down starts: "
                                + "; ".join(faults))
    supply = measure.node_column(table, "vdd_pin", path)[start:]
    vout = measure.node_column(table, "vout", path)[start:]
    return supply_floor(supply, vout)


def supply_floor(supply, vout, band=FLOOR_BAND):
    """From a falling supply (a slow ramp's points): the last supply before VOUT leaves band of its
    1.1 V value."""
    if len(supply) < 3 or any(b >= a for a, b in zip(supply, supply[1:])):
        raise CharacteriseError("supply sweep not falling")
    if supply[0] < 1.1 - 1e-3 or supply[-1] > 1.1:
        raise CharacteriseError("supply sweep does not pass 1.1 V")
    reference = numpy.interp(1.1, supply[::-1], vout[::-1])
    for index, (volts, value) in enumerate(zip(supply, vout)):
        if volts < 1.1 and abs(value - reference) > band * abs(reference):
            if index == 0:
                raise CharacteriseError("VOUT off its value from the sweep's start")
            return supply[index - 1]
    raise CharacteriseError(f"VOUT held within {band:.0%} down to {supply[-1]:.3f} V: "
                            "the sweep found no floor")


def startup_run(work, cond, start_level):
    folder, _ = run_deck("benches/startup.sp", work, cond)
    path = os.path.join(folder, "startup.dat")
    table = measure.read_table(path)
    state = measure.last_state(table, path)
    faults = measure.check_started(state, measure.running_values(cond["process"], cond["temp"]))
    if faults:
        raise CharacteriseError("benches/startup.sp: not started: " + "; ".join(faults))
    times = measure.column(table, "time", path)
    settled = measure.settle_time(times, measure.node_column(table, "vout", path))
    crossing = RAMP_S * start_level / cond["vdd"]
    if settled <= crossing:
        raise CharacteriseError(f"settled at {settled:g} s, before the supply crossed "
                                f"{start_level:g} V")
    return settled - crossing


# Fits

def fit_static(points):
    """Vref = V0 + A1 dT + A2 dT^2 + S (VDD - 1.2): least squares over the grid."""
    dt = numpy.array([p["temp"] - T0_C for p in points])
    dv = numpy.array([p["vdd"] - VDD0 for p in points])
    vout = numpy.array([p["vout"] for p in points])
    basis = numpy.column_stack([numpy.ones_like(dt), dt, dt ** 2, dv])
    coefficients, *_ = numpy.linalg.lstsq(basis, vout, rcond=None)
    residual = float(numpy.max(numpy.abs(basis @ coefficients - vout)))
    return dict(zip(("V0", "A1", "A2", "S"), (float(c) for c in coefficients))), residual


def fit_current_term(currents):
    """dVref/dln I from the -10 % and +10 % runs at each temperature, as C0 * T / T0 (kelvin)."""
    slopes, ratios = [], []
    for temp in CHAR_TEMPS:
        runs = {c["step"]: c for c in currents if c["temp"] == temp}
        low, high = runs[-0.1], runs[0.1]
        slopes.append((high["vout"] - low["vout"]) / math.log(high["icore"] / low["icore"]))
        ratios.append((temp + KELVIN) / (T0_C + KELVIN))
    slopes, ratios = numpy.array(slopes), numpy.array(ratios)
    c0 = float(numpy.dot(slopes, ratios) / numpy.dot(ratios, ratios))
    residual = float(numpy.max(numpy.abs(c0 * ratios - slopes)))
    return c0, residual


def fit_supply_current(points):
    """IDD = I0 (1 + B1 dT + B2 dT^2)(1 + G (VDD - 1.2)).

    G is the mean over the temperatures of the relative slope against supply (a straight line
    at each temperature); I0, B1 and B2 then fit IDD / (1 + G (VDD - 1.2)) by least squares.
    """
    if any(p["idd"] <= 0 for p in points):
        raise CharacteriseError("supply current not positive")
    slopes = []
    for temp in CHAR_TEMPS:
        row = [p for p in points if p["temp"] == temp]
        slope, intercept = numpy.polyfit([p["vdd"] - VDD0 for p in row], [p["idd"] for p in row], 1)
        slopes.append(slope / intercept)
    g = float(numpy.mean(slopes))
    dt = numpy.array([p["temp"] - T0_C for p in points])
    dv = numpy.array([p["vdd"] - VDD0 for p in points])
    idd = numpy.array([p["idd"] for p in points])
    basis = numpy.column_stack([numpy.ones_like(dt), dt, dt ** 2])
    (i0, i1, i2), *_ = numpy.linalg.lstsq(basis, idd / (1 + g * dv), rcond=None)
    b1, b2 = i1 / i0, i2 / i0
    model = i0 * (1 + b1 * dt + b2 * dt ** 2) * (1 + g * dv)
    residual = float(numpy.max(numpy.abs(model / idd - 1.0)))
    return {"I0": float(i0), "B1": float(b1), "B2": float(b2), "G": g}, residual


def fit_rejection(frequencies, gains):
    """Supply-to-output gain H(f) = H0 (1 + jf/fz) / (1 + jf/fh), the peak as its ceiling Hhf.

    H0 and fz are fitted on log |H| below REJECTION_FIT_TOP_HZ; the rejection is 1/H: its DC
    value 1/H0 falls from fz on, and stops at 1/Hhf (fh = fz Hhf / H0).
    """
    peak = max(gains)
    points = [(f, g) for f, g in zip(frequencies, gains) if f <= REJECTION_FIT_TOP_HZ]
    if len(points) < 10:
        raise CharacteriseError("too few rejection points below 1 kHz")
    f = numpy.array([p[0] for p in points])
    log_gain = numpy.log(numpy.array([p[1] for p in points]))

    def predicted(ln_h0, ln_fz):
        h0, fz = math.exp(ln_h0), math.exp(ln_fz)
        fh = fz * peak / h0
        return (ln_h0 + 0.5 * numpy.log1p((f / fz) ** 2) - 0.5 * numpy.log1p((f / fh) ** 2))

    # Gauss-Newton from the lowest point and the 20 dB/decade line through the fit's top
    params = numpy.array([log_gain[0], math.log(f[-1] * math.exp(log_gain[0] - log_gain[-1]))])
    for _ in range(50):
        base = predicted(*params)
        jacobian = numpy.column_stack([(predicted(*(params + step)) - base) / 1e-6
                                       for step in numpy.eye(2) * 1e-6])
        update, *_ = numpy.linalg.lstsq(jacobian, log_gain - base, rcond=None)
        params = params + update
        if numpy.max(numpy.abs(update)) < 1e-10:
            break
    else:
        raise CharacteriseError("rejection fit did not converge")
    h0, fz = math.exp(params[0]), math.exp(params[1])
    residual_db = float(numpy.max(numpy.abs(predicted(*params) - log_gain)) * 20 / math.log(10))
    return {"PSRR_DC_DB": -20 * math.log10(h0), "PSRR_POLE_HZ": fz,
            "PSRR_HF_DB": -20 * math.log10(peak)}, residual_db


# The parameter file

PARAMETERS = (
    ("V0", "V", "Vref at 27 C and 1.2 V"),
    ("A1", "V/C", "first-order temperature coefficient"),
    ("A2", "V/C^2", "second-order temperature coefficient"),
    ("S", "V/V", "supply sensitivity (DC line)"),
    ("C0", "V", "dVref/dln(I_core) at 27 C, proportional to absolute temperature"),
    ("I0", "A", "supply current at 27 C and 1.2 V"),
    ("B1", "1/C", "supply current, first-order in temperature"),
    ("B2", "1/C^2", "supply current, second-order in temperature"),
    ("G", "1/V", "supply current, relative change per volt of supply"),
    ("PSRR_DC_DB", "dB", "supply rejection at DC"),
    ("PSRR_POLE_HZ", "Hz", "frequency from which the rejection falls at 20 dB/decade"),
    ("PSRR_HF_DB", "dB", "rejection floor above the pole (the worst over frequency)"),
    ("V_START", "V", "start level: lowest supply that holds Vref within 1 %"),
    ("T_START", "s", "start-up time after the supply crosses V_START (100 us ramp)"),
)


def write_params(path, cond, params, residuals):
    prefix = cond["corner"].upper()
    lines = [
        f"// Generated by model/characterise.py (make model-params); do not edit. Corner "
        f"{cond['corner']}: process {cond['process']}, {cond['vdd']:g} V, {cond['temp']:g} C.",
        "// From model/decks/blocks.sp (generator and core with their own currents, "
        "pre-regulator, follower),",
        "// benches/psrr.sp, model/decks/floor.sp and benches/startup.sp, on the cells of the "
        "sign-off netlist.",
        f"// Fit residuals: Vref {residuals['vref'] * 1e6:.1f} uV, dVref/dlnI "
        f"{residuals['lni'] * 1e6:.1f} uV, supply current {residuals['idd'] * 100:.2f} %, "
        f"rejection {residuals['psrr']:.2f} dB.",
    ]
    for name, unit, about in PARAMETERS:
        lines.append(f"localparam real {prefix}_{name} = {params[name]:.6e};  // {unit}: {about}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def characterise(out, work):
    cond = conditions()
    os.makedirs(out, exist_ok=True)
    os.makedirs(work, exist_ok=True)
    points, currents = block_runs(work, cond)
    params, residuals = {}, {}
    static, residuals["vref"] = fit_static(points)
    params.update(static)
    params["C0"], residuals["lni"] = fit_current_term(currents)
    supply_current, residuals["idd"] = fit_supply_current(points)
    params.update(supply_current)
    frequencies, gains = rejection_run(work, cond)
    rejection, residuals["psrr"] = fit_rejection(frequencies, gains)
    params.update(rejection)
    params["V_START"] = floor_run(work, cond)
    params["T_START"] = startup_run(work, cond, params["V_START"])
    path = os.path.join(out, f"{cond['corner']}.svh")
    write_params(path, cond, params, residuals)
    return path, params, residuals


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=None,
                        help="folder for CORNER.svh (default: $SIGNOFF_DIR/params)")
    parser.add_argument("--work", default=None, help="folder for the runs (default: OUT/../char)")
    args = parser.parse_args(argv[1:])
    try:
        out = args.out
        if out is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise CharacteriseError("no --out and SIGNOFF_DIR not set")
            out = os.path.join(os.environ["SIGNOFF_DIR"], "params")
        work = args.work or os.path.join(os.path.dirname(os.path.abspath(out)), "char")
        path, params, residuals = characterise(out, work)
    except (CharacteriseError, measure.BenchError) as error:
        print(f"characterise.py: {error}", file=sys.stderr)
        return 1
    print(f"characterise.py: wrote {path}", file=sys.stderr)
    measure.figure("v0_v", params["V0"])
    measure.figure("c0_mv", params["C0"] * 1e3)
    measure.figure("fit_vref_uv", residuals["vref"] * 1e6)
    measure.figure("t_start_us", params["T_START"] * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
