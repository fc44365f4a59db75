#!/usr/bin/env python3
"""Markdown table of two saturation listings side by side (ss and ff), for the design notes.

Usage: sat_table.py SS_LISTING FF_LISTING. Each listing is the sat bench's sat_listing.txt.
Exits non-zero when the two listings do not hold the same devices.
"""

import sys


def read_listing(path):
    rows = {}
    vt = None
    with open(path) as handle:
        for line in handle:
            if line.startswith("#"):
                vt = line.split("VT = ")[1].split()[0]
                continue
            fields = line.split()
            if fields[0] == "device":
                continue
            rows[fields[0]] = fields[1:]
    return vt, rows


def main(argv):
    if len(argv) != 3:
        print("usage: sat_table.py SS_LISTING FF_LISTING", file=sys.stderr)
        return 2
    vt_ss, ss = read_listing(argv[1])
    vt_ff, ff = read_listing(argv[2])
    if set(ss) != set(ff):
        print("sat_table.py: the listings hold different devices", file=sys.stderr)
        return 1
    print(f"| device | ss VDS (V) | ss vdsat (V) | ss margin (VT = {vt_ss} mV) | ff VDS (V) | ff vdsat (V) | ff margin (VT = {vt_ff} mV) |")
    print("|---|---|---|---|---|---|---|")
    for name in sorted(ss):
        a, b = ss[name], ff[name]
        print(f"| {name} | {a[0]} | {a[1]} | {a[3]} | {b[0]} | {b[1]} | {b[3]} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
