#!/usr/bin/env python3
"""Corner table of Baivolt: Vref, TC, line change and supply current at each corner.

Reads the log of `signoff sim ... op line tc --corner tt,ss,ff` (the lines "BENCH CORNER: name=value,
...") and prints one row a corner. Every figure is from the schematic netlists, and is marked so.
Exits non-zero when a corner lacks one of the four figures.
"""

import re
import sys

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


def main(argv):
    if len(argv) != 2:
        print("usage: corner_table.py LOG", file=sys.stderr)
        return 2
    figures = read_figures(argv[1])
    corners = sorted({corner for corner, _, _ in figures}, key=lambda c: ("tt", "ss", "ff").index(c) if c in ("tt", "ss", "ff") else 9)
    if not corners:
        print(f"corner_table.py: no figures in {argv[1]}", file=sys.stderr)
        return 1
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
        print(f"| {corner} | " + " | ".join(cells) + " | schematic |")
    if missing:
        print("corner_table.py: missing " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
