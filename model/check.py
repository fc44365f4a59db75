#!/usr/bin/env python3
"""Baivolt model check at one corner: characterise, run the model in Icarus, run the whole
circuit on the grid, and print the largest difference of Vref.

    python3 model/check.py

The command of the sign-off bench model_check: it starts in the project's root, with
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and the corner's SIGNOFF_* variables set.
  1. model/characterise.py's runs at this corner write SIGNOFF_DIR/params/CORNER.svh.
  2. The whole circuit (model/decks/grid.sp) runs on the grid: the four corners of the range
     (1.1 and 1.8 V at 0 and 70 C) and points that were not characterisation points.
  3. The model (model/baivolt.sv with those parameters) runs on the same grid in Icarus
     (model/tb_grid.sv), beside a copy with the core's current 10 % higher.
  4. The whole circuit with the core's current 10 % higher (model/decks/current.sp), against
     the model's ln I term.
Prints vref_err_uv (the grid's largest |model - circuit|), the ln I figures, the supply
current's largest relative difference, and writes the grid with both values to grid.txt.
Exits non-zero when any simulation fails, a point is missing or a circuit is not started.
"""

import math
import os
import subprocess
import sys

import characterise
from characterise import CharacteriseError, measure

ROOT = characterise.ROOT
GRID_TEMPS = (0.0, 15.0, 35.0, 55.0, 70.0)      # as model/decks/grid.sp
GRID_SUPPLIES = (1.1, 1.35, 1.6, 1.8)          # as model/decks/grid.sp
RANGE_CORNERS = ((1.1, 0.0), (1.8, 0.0), (1.1, 70.0), (1.8, 70.0))
CURRENT_STEP = 0.1
GRID_FIELDS = ("temp", "vdd", "vout", "vreg", "vbn", "kick_igen", "kick_preg", "ibias", "idd")


def check_grid_plan():
    """The grid holds the range's four corners and interior points off the characterisation."""
    points = [(s, t) for t in GRID_TEMPS for s in GRID_SUPPLIES]
    missing = [corner for corner in RANGE_CORNERS if corner not in points]
    if missing:
        raise CharacteriseError(f"grid lacks the range's corners {missing}")
    interior = [(s, t) for s, t in points
                if s not in characterise.CHAR_SUPPLIES and t not in characterise.CHAR_TEMPS]
    if not interior:
        raise CharacteriseError("grid has no point off the characterisation grid")
    return points


def state_faults(point, process):
    state = {name: point[name] for name in ("vreg", "vbn", "vout", "kick_igen", "kick_preg",
                                            "ibias")}
    return measure.check_started(state, measure.running_values(process, point["temp"]))


def circuit_grid(work, cond):
    deck = "model/decks/grid.sp"
    _, log = characterise.run_deck(deck, work, cond)
    points = [dict(zip(GRID_FIELDS, row))
              for row in characterise.parse_lines(log, "grid", len(GRID_FIELDS), deck)]
    found = [(p["vdd"], p["temp"]) for p in points]
    if found != check_grid_plan():
        raise CharacteriseError(f"{deck}: points {found}, expected {check_grid_plan()}")
    for point in points:
        faults = state_faults(point, cond["process"])
        if faults:
            raise CharacteriseError(f"{deck} at {point['vdd']:g} V {point['temp']:g} C: not a "
                                    "started circuit: " + "; ".join(faults))
    return points


def circuit_current_step(work, cond):
    deck = "model/decks/current.sp"
    _, log = characterise.run_deck(deck, work, cond)
    names = ("step", "vout", "vreg", "vbn", "kick_igen", "kick_preg", "ibias", "icore")
    runs = [dict(zip(names, row)) for row in characterise.parse_lines(log, "current", len(names), deck)]
    if [run["step"] for run in runs] != [0.0, CURRENT_STEP]:
        raise CharacteriseError(f"{deck}: runs {[run['step'] for run in runs]}, expected 0 and "
                                f"{CURRENT_STEP}")
    for run in runs:
        run["temp"] = cond["temp"]
        faults = state_faults(run, cond["process"])
        if faults:
            raise CharacteriseError(f"{deck} at step {run['step']:g}: not a started circuit: "
                                    + "; ".join(faults))
    return runs


def model_grid(work, params_dir, cond, points):
    """VOUT, VOUT with the core's current moved, and IDD of the model at each (vdd, temp)."""
    os.makedirs(work, exist_ok=True)
    grid = os.path.join(work, "grid_points.txt")
    with open(grid, "w") as handle:
        for vdd, temp in points:
            handle.write(f"{vdd:.6f} {temp:.6f}\n")
    binary = os.path.join(work, "tb_grid.vvp")
    compile_command = ["iverilog", "-g2012", "-o", binary, f"-DBAIVOLT_CORNER=\"{cond['corner']}\"",
                       f"-Ptb_grid.CURRENT_STEP={CURRENT_STEP}",
                       "-I", params_dir, "-I", os.path.join(ROOT, "model", "params"),
                       os.path.join(ROOT, "model", "baivolt.sv"),
                       os.path.join(ROOT, "model", "tb_grid.sv")]
    # compiled in the work folder, which holds no parameter file: Icarus looks for an include
    # in the current folder before the -I folders
    result = subprocess.run(compile_command, capture_output=True, text=True, cwd=work)
    if result.returncode != 0:
        raise CharacteriseError("iverilog failed: " + (result.stdout + result.stderr).strip())
    result = subprocess.run(["vvp", "-n", binary, f"+grid={grid}"], capture_output=True,
                            text=True, cwd=work)
    output = result.stdout + result.stderr
    with open(os.path.join(work, "tb_grid.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or "FATAL" in output:
        raise CharacteriseError("model run failed: " + output.strip()[-500:])
    rows = characterise.parse_lines(output, "grid", 5, "model/tb_grid.sv")
    if [(round(r[0], 6), round(r[1], 6)) for r in rows] != [(round(v, 6), round(t, 6))
                                                            for v, t in points]:
        raise CharacteriseError("model run: points differ from the grid")
    return {(v, t): {"vout": row[2], "vout_moved": row[3], "idd": row[4]}
            for (v, t), row in zip(points, rows)}


def model_line(work, params_dir, corner, temp):
    """The model's change of VOUT over the line bench's 20 ms ramp from 1.1 to 1.8 V."""
    os.makedirs(work, exist_ok=True)
    binary = os.path.join(work, "tb_line.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", binary, f"-DBAIVOLT_CORNER=\"{corner}\"",
                             "-I", params_dir, "-I", os.path.join(ROOT, "model", "params"),
                             os.path.join(ROOT, "model", "baivolt.sv"),
                             os.path.join(ROOT, "model", "tb_line.sv")],
                            capture_output=True, text=True, cwd=work)
    if result.returncode != 0:
        raise CharacteriseError("iverilog failed: " + (result.stdout + result.stderr).strip())
    result = subprocess.run(["vvp", "-n", binary, f"+temp={temp}"], capture_output=True,
                            text=True, cwd=work)
    output = result.stdout + result.stderr
    rows = characterise.parse_lines(output, "line", 1, "model/tb_line.sv")
    if result.returncode != 0 or "FATAL" in output or len(rows) != 1:
        raise CharacteriseError("model line run failed: " + output.strip()[-500:])
    return rows[0][0]


def main():
    try:
        cond = characterise.conditions()
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise CharacteriseError("SIGNOFF_DIR not set")
        params_dir = os.path.join(folder, "params")
        work = os.path.join(folder, "check")
        path, params, residuals = characterise.characterise(params_dir, os.path.join(folder, "char"))
        circuit = circuit_grid(work, cond)
        points = [(p["vdd"], p["temp"]) for p in circuit]
        model = model_grid(os.path.join(work, "model"), params_dir, cond, points)
        steps = circuit_current_step(work, cond)
        # the model at the corner's own supply and temperature, for the ln I check
        own = model_grid(os.path.join(work, "model_own"), params_dir, cond,
                         [(cond["vdd"], cond["temp"])])[(cond["vdd"], cond["temp"])]
    except (CharacteriseError, measure.BenchError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        return 1

    lines = [f"# model_check at {cond['corner']} (process {cond['process']}): whole circuit "
             "(transistors, drawn blocks extracted) against the model",
             "#   vdd_v   temp_c   circuit_v     model_v       diff_uv  idd_circuit_na  idd_model_na"]
    worst, worst_idd = 0.0, 0.0
    for point in circuit:
        key = (point["vdd"], point["temp"])
        diff = model[key]["vout"] - point["vout"]
        worst = max(worst, abs(diff))
        worst_idd = max(worst_idd, abs(model[key]["idd"] / point["idd"] - 1.0))
        lines.append(f"{point['vdd']:8.3f} {point['temp']:7.1f} {point['vout']:11.6f} "
                     f"{model[key]['vout']:11.6f} {diff * 1e6:10.1f} {point['idd'] * 1e9:14.3f} "
                     f"{model[key]['idd'] * 1e9:13.3f}")
    circuit_change = steps[1]["vout"] - steps[0]["vout"]
    # the model's ln I term, taken at the ratio of core currents that the circuit run reached
    current_ratio = steps[1]["icore"] / steps[0]["icore"]
    model_change = ((own["vout_moved"] - own["vout"]) * math.log(current_ratio)
                    / math.log(1.0 + CURRENT_STEP))
    lines.append(f"# core current x{current_ratio:.4f} at {cond['vdd']:g} V {cond['temp']:g} C: "
                 f"circuit {circuit_change * 1e6:.1f} uV, model ln I term {model_change * 1e6:.1f} uV")
    with open(os.path.join(folder, "grid.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines), file=sys.stderr)

    measure.figure("vref_err_uv", worst * 1e6)
    measure.figure("lni_circuit_uv", circuit_change * 1e6)
    measure.figure("lni_model_uv", model_change * 1e6)
    measure.figure("lni_err_pct", abs(model_change / circuit_change - 1.0) * 100)
    measure.figure("idd_err_pct", worst_idd * 100)
    measure.figure("fit_vref_uv", residuals["vref"] * 1e6)
    measure.figure("t_start_us", params["T_START"] * 1e6)
    measure.figure("v_start_v", params["V_START"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
