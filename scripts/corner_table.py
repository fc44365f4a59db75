#!/usr/bin/env python3
"""Corner table of Baivolt: Vref, TC, line change and supply current at each corner.

Reads the log of `signoff sim ... op line tc --corner tt,ss,ff` (the lines "BENCH CORNER: name=value,
...") and prints one row a corner, each marked with the netlists it ran on: the blocks that
signoff/baivolt.toml gives a layout are extracted, the rest schematic. Then the drawn blocks'
areas, from build/layout/summary.txt (written by make layout). Exits non-zero when a corner
lacks one of the four figures.
"""

import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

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
