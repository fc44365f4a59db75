#!/usr/bin/env python3
"""Write benches/running_values.json: the started circuit's bias-sink current and VOUT against
temperature at each process, from the tc bench at tt, ss and ff.

    python3 scripts/running_values.py [RUN_FOLDER]

With no folder it runs `signoff sim signoff/baivolt.toml tc --corner tt,ss,ff --samples 0` into
build/running first. The tc bench's own post step checks against the file being rebuilt, so its
result is not used here; the tables are read directly and held to the fixed windows alone.
"""

import json
import os
import subprocess
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def corner_processes():
    with open(os.path.join(ROOT, "signoff", "baivolt.limits.toml"), "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: corner["process"] for corner in limits["corner"]}


def main(argv):
    run = argv[1] if len(argv) > 1 else os.path.join("build", "running")
    if len(argv) == 1:
        subprocess.run(["signoff", "sim", "signoff/baivolt.toml", "tc", "--corner", ",".join(CORNERS),
                        "--samples", "0", "--out", run], cwd=ROOT, check=False)
    processes = {}
    for corner, process in corner_processes().items():
        path = os.path.join(ROOT, run, "spec", "tc", corner, "tc.dat")
        table = measure.read_table(path)
        temperatures = measure.column(table, "temp-sweep", path)
        for temperature, state in zip(temperatures, measure.rows_as_states(table, path)):
            faults = [fault for fault in measure.check_started(state, {"ibias": state["ibias"], "vout": state["vout"]})]
            if faults:
                raise measure.BenchError(f"{path} at {temperature:g} C: " + "; ".join(faults))
        processes[process] = {
            "temp": temperatures,
            "ibias": measure.column(table, "ibias", path),
            "vout": measure.node_column(table, "vout", path),
        }
    data = {
        "generated_by": "scripts/running_values.py, from the tc bench of the run in " + run,
        "processes": processes,
    }
    with open(os.path.join(ROOT, "benches", "running_values.json"), "w") as handle:
        json.dump(data, handle, indent=1)
        handle.write("\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except measure.BenchError as error:
        print(f"running_values.py: {error}", file=sys.stderr)
        sys.exit(1)
