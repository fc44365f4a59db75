#!/usr/bin/env python3
"""Corner table of Baivolt: Vref, TC, line change and supply current at each corner.

Reads the log of `signoff sim ... op line tc --corner tt,ss,ff` (the lines "BENCH CORNER: name=value,
...") and prints one row a corner, each marked with the netlists it ran on: the blocks that
signoff/baivolt.toml gives a layout are extracted, the rest schematic. Then the drawn blocks'
areas, from build/layout/summary.txt (written by make layout). Exits non-zero when a corner
lacks one of the four figures.
Under each corner's transistor row, the model's row: model/baivolt.sv with the committed
parameters (model/params/CORNER.svh) run in Icarus at the corner's supply and temperature, its
TC by the box method over 0 to 70 C in 5 C steps (as the tc bench) and its line change on the
line bench's ramp (1.1 to 1.8 V in 20 ms, model/tb_line.sv) at the corner's temperature.
"""

import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import check  # noqa: E402  (runs the model in Icarus on a list of points)
from characterise import CharacteriseError  # noqa: E402

LINE = re.compile(r"^(\w+) (\w+)(?: [^:]*)?: (.*)$")
COLUMNS = (
    ("Vref", "op", "vref_v", "V", "{:.4f}"),
    ("TC", "tc", "tc_ppm", "ppm/C", "{:.1f}"),
    ("line", "line", "dvref_uv", "uV", "{:.1f}"),
    ("current", "op", "idd_na", "nA", "{:.2f}"),
)


def read_figures(path):
    figures = {}
    with open(path) as handle:
        for text in handle:
            match = LINE.match(text.strip())
            if not match:
                continue
            bench, corner, rest = match.groups()
            for pair in rest.split(","):
                name, _, value = pair.strip().partition("=")
                try:
                    figures[(corner, bench, name)] = float(value)
                except ValueError:
                    pass
    return figures


def netlist_mark(config=os.path.join(ROOT, "signoff", "baivolt.toml")):
    with open(config, "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    drawn = [cell["name"] for cell in cells if cell.get("layout")]
    return "extracted " + ", ".join(drawn) + "; rest schematic" if drawn else "schematic"


def corner_conditions(path=os.path.join(ROOT, "signoff", "baivolt.limits.toml")):
    with open(path, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def model_figures(corner, vdd, temp, work):
    """Vref, TC (box, ppm/C), line change (uV) and supply current (nA) of the model."""
    temps = [5.0 * step for step in range(15)]
    supplies = [round(1.1 + 0.05 * step, 3) for step in range(15)]
    params = os.path.join(ROOT, "model", "params")
    points = [(vdd, temp)] + [(vdd, t) for t in temps]
    values = check.model_grid(work, params, {"corner": corner}, points)
    own = values[(vdd, temp)]
    tc_values = [values[(vdd, t)]["vout"] for t in temps]
    mean = sum(tc_values) / len(tc_values)
    return {"vref_v": own["vout"],
            "tc_ppm": (max(tc_values) - min(tc_values)) / (mean * 70.0) * 1e6,
            "dvref_uv": check.model_line(work, params, corner, temp) * 1e6,
            "idd_na": own["idd"] * 1e9}


def main(argv):
    if len(argv) != 2:
        print("usage: corner_table.py LOG", file=sys.stderr)
        return 2
    figures = read_figures(argv[1])
    corners = sorted({corner for corner, _, _ in figures}, key=lambda c: ("tt", "ss", "ff").index(c) if c in ("tt", "ss", "ff") else 9)
    if not corners:
        print(f"corner_table.py: no figures in {argv[1]}", file=sys.stderr)
        return 1
    mark = netlist_mark()
    print(f"Run: the log {argv[1]}")
    print("| corner | " + " | ".join(f"{title} ({unit})" for title, _, _, unit, _ in COLUMNS) + " | netlist |")
    print("|---" * (len(COLUMNS) + 2) + "|")
    missing = []
    for corner in corners:
        cells = []
        for title, bench, name, _, form in COLUMNS:
            value = figures.get((corner, bench, name))
            if value is None:
                missing.append(f"{corner} {bench}.{name}")
                cells.append("missing")
            else:
                cells.append(form.format(value))
        print(f"| {corner} | " + " | ".join(cells) + f" | {mark} |")
        conditions = corner_conditions().get(corner)
        if conditions is None:
            missing.append(f"{corner}: no corner in signoff/baivolt.limits.toml")
            continue
        try:
            model = model_figures(corner, conditions["vdd"], conditions["temp"],
                                  os.path.join(ROOT, "build", "corners_model", corner))
        except CharacteriseError as error:
            missing.append(f"{corner} model: {error}")
            continue
        cells = [form.format(model[name]) for _, _, name, _, form in COLUMNS]
        print(f"| {corner} | " + " | ".join(cells) + f" | model (model/params/{corner}.svh) |")
    if missing:
        print("corner_table.py: missing " + ", ".join(missing), file=sys.stderr)
        return 1
    summary = os.path.join(ROOT, "build", "layout", "summary.txt")
    if not os.path.exists(summary):
        print(f"corner_table.py: {summary} missing: run make layout for the areas", file=sys.stderr)
        return 1
    print()
    print("Area of the drawn blocks (reported, gates nothing), from make layout:")
    with open(summary) as handle:
        for line in handle:
            if " area " in line:
                print("  " + " ".join(line.split()[:4]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
