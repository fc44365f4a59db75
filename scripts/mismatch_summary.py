#!/usr/bin/env python3
"""Summary of a mismatch run of the op bench: sigma/mean and 3 sigma of Vref, the worst sample,
and every sample that gave no figure (not started, or a failed run).

    python3 scripts/mismatch_summary.py RUN_FOLDER [CORNER]

RUN_FOLDER is the --out folder of `signoff sim ... op --samples N`; the samples are its
spec/op/CORNER_sample_*/ folders, each with the post step's output in post.log.
"""

import glob
import math
import os
import sys


class SummaryError(Exception):
    pass


def read_figure(path, name):
    """The value printed as 'name = number' in a post.log, or None when it is not there."""
    if not os.path.exists(path):
        return None
    with open(path) as handle:
        for line in handle:
            fields = line.split(" = ")
            if len(fields) == 2 and fields[0].strip() == name:
                try:
                    return float(fields[1])
                except ValueError:
                    raise SummaryError(f"{path}: '{fields[1].strip()}' is not a number") from None
    return None


def summarise(run, corner="tt", name="vref_v"):
    folders = sorted(glob.glob(os.path.join(run, "spec", "op", f"{corner}_sample_*")))
    if not folders:
        raise SummaryError(f"no samples under {run}/spec/op/{corner}_sample_*")
    values, missing = [], []
    for folder in folders:
        value = read_figure(os.path.join(folder, "post.log"), name)
        if value is None:
            missing.append(os.path.basename(folder))
        else:
            values.append((value, os.path.basename(folder)))
    if len(values) < 2:
        raise SummaryError(f"{len(values)} samples gave {name}: no spread")
    mean = sum(value for value, _ in values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value, _ in values) / (len(values) - 1))
    worst = max(values, key=lambda item: abs(item[0] - mean))
    return {"count": len(values), "mean": mean, "sigma": sigma, "worst": worst, "missing": missing}


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[3].strip(), file=sys.stderr)
        return 2
    try:
        result = summarise(argv[1], argv[2] if len(argv) == 3 else "tt")
    except SummaryError as error:
        print(f"mismatch_summary.py: {error}", file=sys.stderr)
        return 1
    mean, sigma = result["mean"], result["sigma"]
    print(f"samples with a figure: {result['count']}")
    print(f"Vref mean {mean:.5f} V, sigma {sigma * 1e3:.3f} mV")
    print(f"sigma/mean {sigma / mean * 100:.3f} %, 3 sigma {3 * sigma * 1e3:.2f} mV ({3 * sigma / mean * 100:.2f} % of the mean)")
    value, folder = result["worst"]
    print(f"worst sample {folder}: {value:.5f} V, {(value - mean) / sigma:+.2f} sigma")
    if result["missing"]:
        print(f"samples that gave no Vref (not started or failed): {' '.join(result['missing'])}")
        return 1
    print("every sample started")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
