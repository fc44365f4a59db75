#!/usr/bin/env python3
"""Figures of the Baivolt benches, computed from the tables that each deck writes with wrdata.

Run as the post step of a bench: `python3 benches/measure.py BENCH`. It reads the tables in
$SIGNOFF_DIR, the run's folder that signoff sets, or else in the current folder.
It prints `name = number` lines only for a circuit that passed its started-state check. A
circuit that is off, stuck or still starting gets no figure and its reason on stderr, with exit
status 0 (the run is sound; the row fails for want of its figure). A missing or garbled table
exits non-zero.
"""

import cmath
import json
import math
import os
import sys

# Started-state windows, shared by every bench.  A circuit outside any of them is off, stuck or
# still starting, and gives no figure.
WINDOWS = {
    "vreg": (0.70, 1.05),
    "vbn": (0.25, 0.65),
    "vout": (0.20, 0.40),
}

# A start-up kick is at its off level when its gate sits within this of VSS: both kicks are
# NMOS devices whose gate is cleared to VSS once VBN is up.
KICK_OFF_V = 0.05

LINE_SWEEP_START_S = 12e-3  # line: the 1.1 to 1.8 V ramp starts here, after the start-up
SETTLE_BAND = 0.01    # start-up: within 1 % of the final value
FLAT_WINDOW_S = 5e-3  # start-up: the last 5 ms must be flat ...
FLAT_BAND = 0.002     # ... within 0.2 % of the final value


class BenchError(Exception):
    """A table that is missing or garbled, or a circuit in a wrong state."""


class NotStarted(BenchError):
    """A circuit that is off, stuck or still starting: no figure, and no broken run."""


# Tables

def read_table(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames into {name: [floats]}."""
    if not os.path.exists(path):
        raise BenchError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path}: no data rows")
    names = complex_names(lines[0], path)
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise BenchError(f"{path}:{number}: {len(row)} fields, header has {len(names)}")
        for name, field in zip(names, row):
            try:
                value = float(field)
            except ValueError:
                raise BenchError(f"{path}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{path}:{number}: {name} is {field}")
            columns[name].append(value)
    return columns


def complex_names(header, path):
    """Column names; wrdata writes a complex vector as two columns of one name (real, imaginary)."""
    names = []
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            names += [name + "_re", name + "_im"]
            index += 2
        else:
            names.append(name)
            index += 1
    if len(set(names)) != len(names):
        raise BenchError(f"{path}: repeated column names {header}")
    return names


def column(table, name, path="table"):
    if name not in table:
        raise BenchError(f"{path}: no column {name}")
    return table[name]


# Started state

# Running values: the follower's bias-sink current (a copy of the generator's unit current) and
# VOUT of the started circuit against temperature, for each process, from the file that
# scripts/running_values.py writes. A circuit off them by more than these shares is still
# starting or stuck half-way, even with every window above met.
RUNNING_FILE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "running_values.json")
RUNNING_BANDS = {"ibias": 0.40, "vout": 0.03}


def load_running(path=None):
    path = RUNNING_FILE if path is None else path
    if not os.path.exists(path):
        raise BenchError(f"{path}: missing")
    with open(path) as handle:
        try:
            data = json.load(handle)
        except ValueError as error:
            raise BenchError(f"{path}: {error}") from None
    return data["processes"]


def running_values(process, temperature, table=None):
    """Running ibias (A) and vout (V) at a process and temperature, linear between the points."""
    processes = load_running() if table is None else table
    if process not in processes:
        raise BenchError(f"no running values for process '{process}'")
    points = processes[process]
    temperatures = points["temp"]
    if not temperatures[0] - 1e-9 <= temperature <= temperatures[-1] + 1e-9:
        raise BenchError(f"{temperature:g} C outside the running values' "
                         f"{temperatures[0]:g} to {temperatures[-1]:g} C")
    result = {}
    for name in RUNNING_BANDS:
        values = points[name]
        for index in range(1, len(temperatures)):
            if temperature <= temperatures[index] + 1e-9:
                low, high = temperatures[index - 1], temperatures[index]
                fraction = (temperature - low) / (high - low)
                result[name] = values[index - 1] + fraction * (values[index] - values[index - 1])
                break
    return result


def corner_conditions():
    """Process and temperature of this run, from the variables that signoff sets."""
    process = os.environ.get("SIGNOFF_PROCESS")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not process or temperature is None:
        raise BenchError("SIGNOFF_PROCESS or SIGNOFF_TEMP not set: no running values to check against")
    try:
        return process, float(temperature)
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP '{temperature}' is not a number") from None


def check_started(state, running):
    """Return the list of reasons why a state (a dict of node voltages and the bias current) is
    not a started one, against the running values of its process and temperature."""
    faults = []
    for name, (low, high) in WINDOWS.items():
        if name not in state:
            faults.append(f"{name} not recorded")
        elif not low <= state[name] <= high:
            faults.append(f"{name} = {state[name]:.4f} V outside {low} to {high} V")
    for role, name in (("kick_igen", "generator"), ("kick_preg", "pre-regulator")):
        if role not in state:
            faults.append(f"{name} kick not recorded")
        elif state[role] > KICK_OFF_V:
            faults.append(f"{name} kick on: gate {state[role]:.4f} V")
    for name, band in RUNNING_BANDS.items():
        if name not in state:
            faults.append(f"{name} not recorded")
        elif abs(state[name] - running[name]) > band * abs(running[name]):
            faults.append(f"{name} = {state[name]:.4g}, more than {band:.0%} off its running "
                          f"value {running[name]:.4g}")
    return faults


def require_started(state, where, temperature=None):
    process, corner_temperature = corner_conditions()
    running = running_values(process, corner_temperature if temperature is None else temperature)
    faults = check_started(state, running)
    if faults:
        raise NotStarted(f"{where}: not a started circuit: " + "; ".join(faults))


# Started-state nodes, by the end of their hierarchical name: the same table serves the
# closed circuit (xdut.xo.vreg) and the open one (vreg, a port there).
STATE_NODES = {
    "vreg": "vreg",
    "vbn": "vbn",
    "vout": "vout",
    "kick_igen": "xsui.kick",
    "kick_preg": "xsup.kick",
}


def node_column(table, tail, path):
    """The one column v(...) whose node path is tail or ends in .tail."""
    matches = []
    for name in table:
        if name.startswith("v(") and name.endswith(")"):
            node = name[2:-1]
            if node == tail or node.endswith("." + tail):
                matches.append(name)
    if len(matches) != 1:
        raise BenchError(f"{path}: {len(matches)} columns for node {tail}, expected one")
    return table[matches[0]]


def rows_as_states(table, path):
    """Each row of a table as a state dict, for benches that check every point."""
    columns = {role: node_column(table, tail, path) for role, tail in STATE_NODES.items()}
    columns["ibias"] = column(table, "ibias", path)
    count = len(columns["vreg"])
    return [{role: values[index] for role, values in columns.items()} for index in range(count)]


def last_state(table, path):
    return rows_as_states(table, path)[-1]


# Measurements

def window_mean(times, values, start, stop):
    """Trapezoidal mean of values over start..stop (a transient's non-uniform steps)."""
    area = 0.0
    span = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        width = times[index] - times[index - 1]
        low = values[index - 1] + (values[index] - values[index - 1]) * (left - times[index - 1]) / width
        high = values[index - 1] + (values[index] - values[index - 1]) * (right - times[index - 1]) / width
        area += 0.5 * (low + high) * (right - left)
        span += right - left
    if span <= 0.0 or span < 0.999 * (stop - start):
        raise BenchError(f"window {start:g} to {stop:g} s not covered by the table")
    return area / span


def settle_time(times, values, band=SETTLE_BAND, flat_window=FLAT_WINDOW_S, flat_band=FLAT_BAND):
    """Last exit from +-band of the final value; the last flat_window must be flat."""
    if len(times) < 3 or times[-1] - times[0] <= flat_window:
        raise BenchError("run too short for a settling time")
    final = values[-1]
    if final == 0.0:
        raise BenchError("final value is zero")
    tail = [value for time, value in zip(times, values) if time >= times[-1] - flat_window]
    spread = max(tail) - min(tail)
    if spread > flat_band * abs(final):
        raise BenchError(f"last {flat_window * 1e3:g} ms not flat: {spread * 1e3:.3f} mV of change")
    limit = band * abs(final)
    settled = times[0]
    for index in range(1, len(times)):
        if abs(values[index - 1] - final) > limit >= abs(values[index] - final):
            # crossing into the band: interpolate the exit of the earlier point
            before, after = abs(values[index - 1] - final), abs(values[index] - final)
            fraction = (before - limit) / (before - after)
            settled = times[index - 1] + fraction * (times[index] - times[index - 1])
    return settled


PEAK_FINAL_S = 1e-3   # peaks: the final value is the mean over the window's last 1 ms


def window_final(times, values, start, stop):
    """Final value of a window: the mean over its last PEAK_FINAL_S, as the op bench reads a
    running value; a single last point could sit on a step's numerical wiggle or an edge."""
    if stop - start < PEAK_FINAL_S:
        raise BenchError(f"window {start * 1e3:g} to {stop * 1e3:g} ms shorter than "
                         f"{PEAK_FINAL_S * 1e3:g} ms: no final value")
    return window_mean(times, values, stop - PEAK_FINAL_S, stop)


def window_peak(times, values, start, stop):
    """(largest value over start..stop, both ends included, and the final value)."""
    if len(times) != len(values):
        raise BenchError(f"{len(times)} times for {len(values)} values")
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    if len(inside) < 3:
        raise BenchError(f"no points from {start * 1e3:g} to {stop * 1e3:g} ms")
    return max(inside), window_final(times, values, start, stop)


def peak_ratio(times, values, start, stop):
    """Largest value over the window divided by its final value (the generator's current)."""
    peak, final = window_peak(times, values, start, stop)
    if final <= 0.0:
        raise BenchError(f"final value {final:.4g} is not positive: no peak ratio")
    return peak / final


def peak_above(times, values, start, stop):
    """Largest value over the window minus its final value (VREG), in the values' unit."""
    peak, final = window_peak(times, values, start, stop)
    return peak - final


def overshoot_pct(times, values, start, stop):
    """Largest value over the window above its final value, in percent of the final value (VOUT)."""
    peak, final = window_peak(times, values, start, stop)
    if final <= 0.0:
        raise BenchError(f"final value {final:.4g} is not positive: no overshoot")
    return (peak - final) / final * 100.0


PEAK_NAMES = ("igen_peak", "vreg_peak_v", "overshoot_pct")


def peak_figures(table, times, start, stop, path):
    """The generator's current, VREG and VOUT over a window after an event, each against its
    final value: {figure name: value}."""
    return {
        "igen_peak": peak_ratio(times, column(table, "ibias", path), start, stop),
        "vreg_peak_v": peak_above(times, node_column(table, "vreg", path), start, stop),
        "overshoot_pct": overshoot_pct(times, node_column(table, "vout", path), start, stop),
    }


def case_name(name, case):
    """A figure's name for one case: the case before the unit (vreg_peak_v -> vreg_peak_min_1ns_v)."""
    for unit in ("_v", "_pct"):
        if name.endswith(unit):
            return f"{name[:-len(unit)]}_{case}{unit}"
    return f"{name}_{case}"


def box_tc_ppm(temperatures, values):
    """Box-method temperature coefficient in ppm/C: (max - min) / (mean * temperature span)."""
    if len(temperatures) != len(values) or len(values) < 2:
        raise BenchError("temperature sweep needs two points or more")
    span = max(temperatures) - min(temperatures)
    if span <= 0.0:
        raise BenchError("temperature sweep has no span")
    mean = sum(values) / len(values)
    return (max(values) - min(values)) / (abs(mean) * span) * 1e6


def interpolate_log(frequencies, values, frequency):
    """Value at a frequency, linear in log(frequency); values may be complex."""
    for index in range(1, len(frequencies)):
        low, high = frequencies[index - 1], frequencies[index]
        if low <= frequency <= high:
            if high == low:
                return values[index]
            fraction = (math.log(frequency) - math.log(low)) / (math.log(high) - math.log(low))
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    raise BenchError(f"{frequency:g} Hz outside the sweep")


def rejections_db(output, supply):
    """Supply rejection in dB at each point, from complex output and supply-pin phasors."""
    if len(output) != len(supply):
        raise BenchError(f"{len(output)} output phasors for {len(supply)} supply phasors")
    rejections = []
    for out, pin in zip(output, supply):
        if abs(pin) == 0.0:
            raise BenchError("supply pin phasor is zero")
        rejections.append(-20.0 * math.log10(max(abs(out / pin), 1e-30)))
    return rejections


def rejection_db(frequencies, output, supply, frequency):
    """Supply rejection in dB at a frequency, linear in log(frequency) between points."""
    return interpolate_log(frequencies, rejections_db(output, supply), frequency)


def least_rejection(frequencies, output, supply):
    """(least rejection in dB, its frequency) over the sweep's own points, not interpolated: at
    20 points a decade a smooth minimum lies within a few hundredths of a dB of its nearest point."""
    rejections = rejections_db(output, supply)
    if len(frequencies) != len(rejections) or len(frequencies) < 2:
        raise BenchError(f"{len(frequencies)} frequencies for {len(rejections)} rejections")
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise BenchError("sweep frequencies not increasing")
    index = min(range(len(rejections)), key=lambda number: rejections[number])
    return rejections[index], frequencies[index]


def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain from Tian's double injection at a break from driver D to sense node S.

    Run 1 injects a series unit voltage (V(S) = V(D) + 1), run 2 a unit current into S.
    v is V(S) and i the current from D towards S through the series source, in each run.
    The result is T with the characteristic 1 + T: positive at low frequency for negative feedback.
    """
    denominator = 2.0 * (v1 * i2 - i1 * v2) + v1 - i2
    if denominator == 0:
        raise BenchError("degenerate injection data")
    return -1.0 / (1.0 - 1.0 / denominator)


def phase_margin(frequencies, gains):
    """Phase margin (deg) and unity-gain frequency (Hz) of a loop gain T(f).

    The first crossing of |T| = 1 from above is taken; a loop whose gain never crosses unity
    in the sweep, or whose low-frequency gain is below one, gives an error.
    """
    magnitudes = [abs(gain) for gain in gains]
    if magnitudes[0] <= 1.0:
        raise BenchError(f"loop gain {magnitudes[0]:.3g} at {frequencies[0]:g} Hz: no loop")
    if gains[0].real <= 0.0:
        raise BenchError("loop gain is negative at low frequency: positive feedback")
    # unwrap the phase from the low-frequency end
    phases = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        step -= 360.0 * round(step / 360.0)
        phases.append(phases[-1] + step)
    for index in range(1, len(gains)):
        if magnitudes[index - 1] > 1.0 >= magnitudes[index]:
            low, high = math.log(magnitudes[index - 1]), math.log(magnitudes[index])
            fraction = low / (low - high)
            log_f = math.log(frequencies[index - 1]) + fraction * (
                math.log(frequencies[index]) - math.log(frequencies[index - 1]))
            phase = phases[index - 1] + fraction * (phases[index] - phases[index - 1])
            return 180.0 + phase, math.exp(log_f)
    raise BenchError("loop gain does not cross unity in the sweep")


# Benches

def figure(name, value):
    print(f"{name} = {value:.6g}")


def complex_column(table, name, path):
    return [complex(re, im) for re, im in zip(column(table, f"{name}_re", path),
                                               column(table, f"{name}_im", path))]


def complex_node(table, tail, path):
    """A complex node voltage v(...) found by the end of its node path, as for node_column."""
    matches = [name[:-3] for name in table if name.endswith(")_re") and name.startswith("v(")
               and (name[2:-4] == tail or name[2:-4].endswith("." + tail))]
    if len(matches) != 1:
        raise BenchError(f"{path}: {len(matches)} complex columns for node {tail}, expected one")
    return complex_column(table, matches[0], path)


def bench_op():
    path = "op.dat"
    table = read_table(path)
    state = last_state(table, path)
    require_started(state, path)
    times = column(table, "time", path)
    stop = times[-1]
    start = stop - 1e-3

    def mean(values):
        return window_mean(times, values, start, stop)

    vreg = mean(node_column(table, "vreg", path))
    figure("vref_v", mean(node_column(table, "vout", path)))
    figure("idd_na", mean(column(table, "idd", path)) * 1e9)
    figure("vreg_v", vreg)
    figure("vreg_margin_v", vreg - max(mean(node_column(table, "ic2", path)),
                                        mean(column(table, "gen_top", path))))
    figure("dropout_margin_v", mean(node_column(table, "vdd_pin", path)) - vreg)
    figure("su_igen_pa", abs(mean(column(table, "i_su_igen", path))) * 1e12)
    figure("su_preg_pa", abs(mean(column(table, "i_su_preg", path))) * 1e12)
    figure("igen_na", mean(column(table, "igen", path)) * 1e9)


def supply_run(path):
    """A transient table with the supply moved: its states, times, supply pin and VOUT."""
    table = read_table(path)
    return (rows_as_states(table, path), column(table, "time", path),
            node_column(table, "vdd_pin", path), node_column(table, "vout", path))


def bench_line():
    path = "line.dat"
    states, times, supply, vout = supply_run(path)
    sweep = [index for index, time in enumerate(times) if time >= LINE_SWEEP_START_S]
    if (not sweep or min(supply[i] for i in sweep) > 1.1 + 1e-3
            or max(supply[i] for i in sweep) < 1.8 - 1e-3):
        raise BenchError(f"{path}: supply does not cover 1.1 to 1.8 V")
    for index in sweep:
        require_started(states[index], f"{path} at {supply[index]:.3f} V")
    values = [vout[index] for index in sweep]
    figure("dvref_uv", (max(values) - min(values)) * 1e6)


def bench_tc():
    path = "tc.dat"
    table = read_table(path)
    temperatures = column(table, "temp-sweep", path)
    if min(temperatures) > 0.0 + 1e-9 or max(temperatures) < 70.0 - 1e-9:
        raise BenchError(f"{path}: sweep does not reach 0 and 70 C")
    for temperature, state in zip(temperatures, rows_as_states(table, path)):
        require_started(state, f"{path} at {temperature:g} C", temperature)
    vout = node_column(table, "vout", path)
    figure("tc_ppm", box_tc_ppm(temperatures, vout))
    figure("vref_min_v", min(vout))
    figure("vref_max_v", max(vout))


def read_state(path):
    table = read_table(path)
    state = last_state(table, path)
    require_started(state, path)
    return table


def bench_psrr():
    read_state("psrr_op.dat")
    path = "psrr.dat"
    table = read_table(path)
    frequencies = column(table, "frequency", path)
    output = complex_node(table, "vout", path)
    supply = complex_node(table, "vdd_pin", path)
    figure("psrr100_db", rejection_db(frequencies, output, supply, 100.0))
    for name, frequency in (("psrr1k_db", 1e3), ("psrr10k_db", 1e4), ("psrr100k_db", 1e5)):
        figure(name, rejection_db(frequencies, output, supply, frequency))
    least, where = least_rejection(frequencies, output, supply)
    figure("psrr_worst_db", least)
    figure("psrr_worst_hz", where)


def bench_psrr_sweep():
    """Rejection at each decade, for the make target."""
    read_state("psrr_op.dat")
    path = "psrr.dat"
    table = read_table(path)
    frequencies = column(table, "frequency", path)
    output = complex_node(table, "vout", path)
    supply = complex_node(table, "vdd_pin", path)
    for exponent in range(7):
        frequency = 10.0 ** exponent
        print(f"psrr at {frequency:9.0f} Hz: {rejection_db(frequencies, output, supply, frequency):6.1f} dB")
    least, where = least_rejection(frequencies, output, supply)
    print(f"least psrr {least:.1f} dB at {where:.0f} Hz")


def bench_startup(path="startup.dat"):
    table = read_table(path)
    state = last_state(table, path)
    require_started(state, path)
    times = column(table, "time", path)
    figure("t_settle_us", settle_time(times, node_column(table, "vout", path)) * 1e6)
    # peaks over the whole run, from the ramp's start at 0 V
    for name, value in peak_figures(table, times, times[0], times[-1], path).items():
        figure(name, value)


def injection_run(path):
    """Frequency, sense-node voltage and the current from driver to sense node, of one run.

    The series source is written `vinj SENSE DRIVER`, so ngspice's i(vinj), which flows from
    SENSE through the source to DRIVER, is minus the current from driver to sense node.
    """
    table = read_table(path)
    frequencies = column(table, "frequency", path)
    senses = [name[:-3] for name in table if name.startswith("v(") and name.endswith(")_re")]
    if len(senses) != 1:
        raise BenchError(f"{path}: {len(senses)} sense voltages, expected one")
    voltage = complex_column(table, senses[0], path)
    current = [-value for value in complex_column(table, "i(vinj)", path)]
    return frequencies, voltage, current


def bench_pm():
    read_state("pm_op.dat")
    frequencies, v1, i1 = injection_run("pm_voltage.dat")
    check, v2, i2 = injection_run("pm_current.dat")
    if check != frequencies:
        raise BenchError("the two injection runs have different frequencies")
    gains = [tian_loop_gain(*point) for point in zip(v1, i1, v2, i2)]
    margin, crossing = phase_margin(frequencies, gains)
    figure("pm_deg", margin)
    figure("ugf_hz", crossing)
    figure("loop_gain_db", 20.0 * math.log10(abs(gains[0])))


BOLTZMANN_OVER_Q = 8.617333e-5   # V/K
MB2_VDS_OFFSET_V = 0.020         # Mb2's VDS is kept at 4 VT + 20 mV or more


def read_show(path):
    """VDS and vdsat of each device the sat deck lists: an echoed 'saturated NAME' line, then
    ngspice's `show` of that device. Returns {name: {"vds": v, "vdsat": v}}."""
    if not os.path.exists(path):
        raise BenchError(f"{path}: missing")
    devices = {}
    name = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields == ["all", "devices"]:
                break
            if len(fields) == 2 and fields[0] == "saturated":
                name = fields[1].split(".msky130")[0]
                if name in devices:
                    raise BenchError(f"{path}: {name} listed twice")
                devices[name] = {}
            elif name is not None and len(fields) == 2 and fields[0] in ("vds", "vdsat"):
                try:
                    devices[name][fields[0]] = float(fields[1])
                except ValueError:
                    raise BenchError(f"{path}: '{fields[1]}' is not a number") from None
    if not devices:
        raise BenchError(f"{path}: no devices")
    for name, values in devices.items():
        if set(values) != {"vds", "vdsat"}:
            raise BenchError(f"{path}: {name} lacks vds or vdsat")
    return devices


# Drawn blocks: their extracted devices are renumbered (X0, X1, ...), so the ones meant saturated
# are picked from the simulated netlist by their nets. In the generator: the drain-end unit of
# each mirror branch and of the self-cascode pair (a terminal on a branch net) and the diode
# stack's top unit (drain and gate on VR); Mr's units work in triode. In the core: every device
# but the shorted dummies.
DRAWN_INSTANCES = {"bv_igen": "xigen", "bv_core": "xcore"}
IGEN_BRANCH_NETS = {"vbn", "vbp", "vr", "ic1", "ic2"}


def drawn_saturated(path):
    """{instance path: label} of the drawn blocks' devices meant saturated, from cells.spice."""
    if not os.path.exists(path):
        raise BenchError(f"{path}: missing")
    chosen = {}
    block = None
    found = set()
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt" and len(fields) > 1:
                block = fields[1] if fields[1] in DRAWN_INSTANCES else None
                if block:
                    found.add(block)
                continue
            if fields[0].lower() == ".ends":
                block = None
                continue
            if block is None or not fields[0].upper().startswith("X") or len(fields) < 6:
                continue
            drain, gate, source, model = (fields[1].lower(), fields[2].lower(), fields[3].lower(),
                                          fields[5])
            if "fet" not in model:
                continue
            if block == "bv_core":
                meant = not (drain == source or drain == gate == source)
            elif "lvt" in model and model.startswith("sky130_fd_pr__nfet"):
                meant = gate == "vr" and "vr" in (drain, source)
            else:
                meant = bool({drain, source} & IGEN_BRANCH_NETS)
            if meant:
                nets = [net for net in (drain, source) if net not in ("vss", "vreg")
                        and not net.startswith("net_")]
                chosen[f"{DRAWN_INSTANCES[block]}.{fields[0].lower()}"] = "/".join(nets) or drain
    missing = set(DRAWN_INSTANCES) - found
    if missing:
        raise BenchError(f"{path}: no subcircuit {', '.join(sorted(missing))}")
    return chosen


def read_show_all(path):
    """{instance path: {"vds", "vdsat"}} from ngspice's `show all : vds vdsat` after the line
    'all devices' of a run.log. Names are cut to the column's width: the instance path is what
    stands before the last dot."""
    if not os.path.exists(path):
        raise BenchError(f"{path}: missing")
    devices = {}
    names = []
    inside = False
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields == ["all", "devices"]:
                inside = True
                continue
            if not inside or not fields:
                continue
            if fields[0] == "device":
                names = []
                if not fields[1].startswith("m."):
                    continue  # capacitors and sources: no vds
                for name in fields[1:]:
                    parts = name.split(".")
                    if len(parts) >= 4 and parts[0] == "m" and (parts[-1] == "" or parts[-1].startswith("m")):
                        names.append(".".join(parts[1:-1]))
                    elif any(name.startswith(f"m.xdut.xo.{instance}.") for instance in DRAWN_INSTANCES.values()):
                        raise BenchError(f"{path}: device name '{name}' not understood (cut short?)")
                    else:
                        # a schematic block's device, cut at the column's width: those are read by
                        # name from their own listing above, so this one is left out
                        names.append(None)
            elif fields[0] in ("vds", "vdsat") and names:
                if len(fields) != len(names) + 1:
                    raise BenchError(f"{path}: {len(fields) - 1} values of {fields[0]} for {len(names)} devices")
                for name, field in zip(names, fields[1:]):
                    if name is None:
                        continue
                    try:
                        devices.setdefault(name, {})[fields[0]] = float(field)
                    except ValueError:
                        raise BenchError(f"{path}: '{field}' is not a number") from None
    if not inside:
        raise BenchError(f"{path}: no listing of all devices")
    return devices


def read_temperature(log="run.log"):
    """The analysis temperature from ngspice's 'Doing analysis at TEMP = T and TNOM = ...' line."""
    if not os.path.exists(log):
        raise BenchError(f"{log}: missing")
    with open(log) as handle:
        for line in handle:
            fields = line.split()
            if fields[:5] == ["Doing", "analysis", "at", "TEMP", "="]:
                return float(fields[5])
    raise BenchError(f"{log}: no analysis temperature line")


def bench_sat():
    table = read_state("sat_op.dat")
    devices = read_show("run.log")
    every = read_show_all("run.log")
    for instance, label in drawn_saturated("cells.spice").items():
        values = every.get("xdut.xo." + instance)
        if values is None or set(values) != {"vds", "vdsat"}:
            raise BenchError(f"run.log: no vds and vdsat of the drawn device {instance}")
        devices[f"{instance}[{label}]"] = values
    vt = BOLTZMANN_OVER_Q * (read_temperature() + 273.15)
    rows = sorted((abs(values["vds"]) - abs(values["vdsat"]), name, values) for name, values in devices.items())
    with open("sat_listing.txt", "w") as handle:
        handle.write(f"# VDS - vdsat of the {len(rows)} devices meant saturated; VT = {vt * 1e3:.2f} mV\n")
        handle.write("device VDS_V vdsat_V margin_V margin_VT\n")
        for margin, name, values in sorted(rows, key=lambda row: row[1]):
            handle.write(f"{name} {abs(values['vds']):.4f} {abs(values['vdsat']):.4f} {margin:.4f} {margin / vt:.2f}\n")
    figure("sat_margin_vt", rows[0][0] / vt)
    vref = last_state_column(table, "vref")
    v1 = last_state_column(table, "v1")
    figure("mb2_vds_margin_mv", (vref - v1 - 4.0 * vt - MB2_VDS_OFFSET_V) * 1e3)


def last_state_column(table, tail):
    return node_column(table, tail, "sat_op.dat")[-1]


STEP_SLEW_V_PER_S = 20e3   # line_step: a supply edge moves faster than 20 V/ms
STEP_MIN_V = 0.05          # line_step: an edge moves the supply by more than this
STEP_MERGE_S = 20e-6      # line_step: fast points this close are one edge
STEP_BEFORE_S = 0.5e-3     # line_step: the value before an edge is the mean over this window
STEP_BAND = 0.01           # line_step: back within 1 % of the value before the edge
STEP_EDGES = ((1.1, 1.8), (1.8, 1.1), (1.2, 1.3), (1.3, 1.2))
STEP_FIRST_S = 1e-3        # line_step: edges are looked for after the start-up ramp


def supply_edges(times, supply):
    """(start, stop) index pairs of the fast supply edges, in time order. Fast points closer than
    STEP_MERGE_S belong to one edge: the pin rings for a few microseconds after an edge."""
    fast = [index for index in range(1, len(times))
            if abs((supply[index] - supply[index - 1]) / (times[index] - times[index - 1]))
            > STEP_SLEW_V_PER_S]
    edges = []
    for index in fast:
        if edges and times[index - 1] - times[edges[-1][1]] < STEP_MERGE_S:
            edges[-1][1] = index
        else:
            edges.append([index - 1, index])
    return [tuple(edge) for edge in edges if abs(supply[edge[1]] - supply[edge[0]]) > STEP_MIN_V]


def step_response(times, values, edge_time, end_time, before):
    """Peak deviation from before, and the time after edge_time of the last exit from the band.

    Returns (peak, recovery); recovery is 0 when the value never leaves the band. A value still
    outside the band at end_time gives an error: it did not come back within the hold.
    """
    limit = STEP_BAND * abs(before)
    window = [(time, value) for time, value in zip(times, values) if edge_time <= time <= end_time]
    if len(window) < 3:
        raise BenchError(f"no points after the edge at {edge_time * 1e3:g} ms")
    if abs(window[-1][1] - before) > limit:
        raise BenchError(f"not back within {STEP_BAND:.0%} by {(end_time - edge_time) * 1e3:g} ms "
                         f"after the edge at {edge_time * 1e3:g} ms")
    peak = max(abs(value - before) for _, value in window)
    recovery = 0.0
    for (time_a, value_a), (time_b, value_b) in zip(window, window[1:]):
        outside_a, outside_b = abs(value_a - before), abs(value_b - before)
        if outside_a > limit >= outside_b:
            fraction = (outside_a - limit) / (outside_a - outside_b)
            recovery = time_a + fraction * (time_b - time_a) - edge_time
    return peak, recovery


def bench_line_step():
    path = "line_step.dat"
    states, times, supply, vout = supply_run(path)
    # the start-up ramp from 0 V (and the pin's ringing on it) is not one of the bench's edges
    edges = [edge for edge in supply_edges(times, supply) if times[edge[0]] >= STEP_FIRST_S]
    if len(edges) != len(STEP_EDGES):
        raise BenchError(f"{path}: {len(edges)} supply edges, expected {len(STEP_EDGES)}")
    worst = 0.0
    for number, ((start, stop), (low, high)) in enumerate(zip(edges, STEP_EDGES), start=1):
        if abs(supply[start] - low) > 0.02 or abs(supply[stop] - high) > 0.02:
            raise BenchError(f"{path}: edge {number} runs {supply[start]:.3f} to {supply[stop]:.3f} V,"
                             f" expected {low} to {high} V")
        edge_time = times[start]
        end_index = edges[number][0] if number < len(edges) else len(times) - 1
        require_started(states[start], f"{path} before edge {number}")
        require_started(states[end_index], f"{path} at the end of edge {number}'s hold")
        before = window_mean(times, vout, edge_time - STEP_BEFORE_S, edge_time)
        peak, recovery = step_response(times, vout, edge_time, times[end_index], before)
        name = f"{'up' if high > low else 'down'}{round(abs(high - low) * 10)}"
        figure(f"peak_{name}_mv", peak * 1e3)
        figure(f"recovery_{name}_us", recovery * 1e6)
        worst = max(worst, recovery)
    figure("recovery_us", worst * 1e6)


# Power-down: PD edges found on the PD pin, the figures after each

PD_HIGH_SHARE = 0.5       # PD is up where it stands above half its highest level
PD_FALL_SHARE = 0.98      # a fall starts where PD leaves 98 % of its high level
PD_VREG_SHARE = 0.01      # pd: VREG is discharged under 1 % of its running level
PD_VOUT_AFTER_S = 1e-3    # pd: VOUT is judged from 1 ms after PD rises ...
PD_IDD_WINDOW_S = 1e-3    # ... and the supply current over 1 ms ...
PD_IDD_GUARD_S = 0.1e-3   # ... that ends 0.1 ms before PD falls
SUPPLY_IDD_AFTER_S = 1e-3     # pd_supply: the current 1 ms after each edge ...
SUPPLY_IDD_WINDOW_S = 0.2e-3  # ... averaged over 0.2 ms
BROWNOUT_LOW_V = 0.6      # brownout: the dip is where the supply pin is under this
BROWNOUT_BEFORE_S = 0.1e-3    # brownout: the started state is read this long before the dip
RESTART_OFF_V = 0.01      # restart: the supply is lost where the pin is under this
RESTART_FALL_SHARE = 0.98 # restart: a loss starts where the pin leaves 98 % of its level
RESTART_CASES = ("0p3ms", "1ms", "5ms")


def pd_pulses(times, pd):
    """(rise, fall_start, fall_end) times of each PD pulse, in time order.

    rise is the first point above half the high level; fall_start is the last point at or
    above 98 % of the high level before PD drops under half of it again; fall_end is the first
    point under half. A pulse still high at the end of the table has no fall and is refused."""
    high = max(pd)
    if high <= 0.5:
        raise BenchError(f"PD never rises (highest {high:.3f} V)")
    pulses = []
    index = 0
    count = len(times)
    while index < count:
        if pd[index] > PD_HIGH_SHARE * high:
            rise = times[index]
            last_high = index
            while index < count and pd[index] > PD_HIGH_SHARE * high:
                if pd[index] >= PD_FALL_SHARE * high:
                    last_high = index
                index += 1
            if index == count:
                raise BenchError(f"PD still high at the end of the table (risen at {rise * 1e3:g} ms)")
            pulses.append((rise, times[last_high], times[index]))
        index += 1
    return pulses


def index_at(times, time):
    """Index of the last point at or before time."""
    if time < times[0] or time > times[-1]:
        raise BenchError(f"{time * 1e3:g} ms outside the table")
    found = 0
    for index, value in enumerate(times):
        if value <= time:
            found = index
        else:
            break
    return found


def wake_time(times, vout, start, stop):
    """Settling of VOUT within 1 % of its value at stop, counted from start (a fall of PD or
    the supply's return); the last 5 ms before stop must be flat, as in the start-up bench."""
    window = [(time, value) for time, value in zip(times, vout) if start <= time <= stop]
    if len(window) < 3:
        raise BenchError(f"no points from {start * 1e3:g} to {stop * 1e3:g} ms")
    settled = settle_time([time for time, _ in window], [value for _, value in window])
    return settled - start


def state_run(path):
    """A transient table with its rows as started-state dicts and its times."""
    table = read_table(path)
    return table, rows_as_states(table, path), column(table, "time", path)


def bench_pd():
    path = "pd.dat"
    table, states, times = state_run(path)
    pd = node_column(table, "pd", path)
    vout = node_column(table, "vout", path)
    pulses = pd_pulses(times, pd)
    if len(pulses) != 1:
        raise BenchError(f"{path}: {len(pulses)} PD pulses, expected one")
    rise, fall, _ = pulses[0]
    require_started(states[index_at(times, rise) - 1], f"{path} before PD rises")
    require_started(states[-1], f"{path} at the end, after PD falls")
    if fall - rise <= max(PD_VOUT_AFTER_S, PD_IDD_WINDOW_S + PD_IDD_GUARD_S):
        raise BenchError(f"{path}: PD high for only {(fall - rise) * 1e3:g} ms")
    held = [value for time, value in zip(times, vout) if rise + PD_VOUT_AFTER_S <= time <= fall]
    figure("pd_vout_mv", max(abs(value) for value in held) * 1e3)
    vreg = node_column(table, "vreg", path)
    before = vreg[index_at(times, rise) - 1]
    low = [time for time, value in zip(times, vreg) if rise <= time <= fall and value < PD_VREG_SHARE * before]
    if not low:
        raise BenchError(f"{path}: VREG never under {PD_VREG_SHARE:.0%} of its level while PD is high")
    figure("vreg_discharge_us", (low[0] - rise) * 1e6)
    idd = window_mean(times, column(table, "idd", path), fall - PD_IDD_GUARD_S - PD_IDD_WINDOW_S,
                      fall - PD_IDD_GUARD_S)
    figure("idd_pd_pa", idd * 1e12)
    figure("wake_us", wake_time(times, vout, fall, times[-1]) * 1e6)


WAKE_CASES = ("min_1ns", "min_1ms", "10ms_1ns", "10ms_1ms")


def wake_windows(path, table, states, times, names):
    """(rise, fall, end index) of the PD pulse of each case in names: the window after each runs
    from the start of PD's fall to the point before the next rise, or to the table's end. The
    state is checked before the first rise and at each window's end."""
    pulses = pd_pulses(times, node_column(table, "pd", path))
    if len(pulses) != len(names):
        raise BenchError(f"{path}: {len(pulses)} PD pulses, expected {len(names)}")
    require_started(states[index_at(times, pulses[0][0]) - 1], f"{path} before the first PD pulse")
    windows = []
    for number, (rise, fall, _) in enumerate(pulses):
        if number + 1 < len(pulses):
            end = index_at(times, pulses[number + 1][0]) - 1
        else:
            end = len(times) - 1
        require_started(states[end], f"{path} after PD pulse {number + 1} ({names[number]})")
        windows.append((rise, fall, end))
    return windows


def wake_case(table, times, rise, fall, end, path):
    """The wake time, PD's high time and the peaks of one wake-up: {figure name: value}."""
    figures = {"wake_us": wake_time(times, node_column(table, "vout", path), fall, times[end]) * 1e6,
               "pd_high_us": (fall - rise) * 1e6}
    figures.update(peak_figures(table, times, fall, times[end], path))
    return figures


def bench_wake():
    """Four wake-ups: each case's figures, then the slowest wake-up and the largest of each peak."""
    path = "wake.dat"
    table, states, times = state_run(path)
    worst = {}
    for name, window in zip(WAKE_CASES, wake_windows(path, table, states, times, WAKE_CASES)):
        figures = wake_case(table, times, *window, path)
        figure(f"wake_{name}_us", figures["wake_us"])
        figure(f"pd_{name}_high_us", figures["pd_high_us"])
        for key in PEAK_NAMES:
            figure(case_name(key, name), figures[key])
        for key in ("wake_us",) + PEAK_NAMES:
            worst[key] = max(worst.get(key, figures[key]), figures[key])
    for key in ("wake_us",) + PEAK_NAMES:
        figure(key, worst[key])


def bench_wake_min_1ms():
    """One wake-up, the wake bench's slowest case (PD high 100 us, falling over 1 ms)."""
    path = "wake_min_1ms.dat"
    table, states, times = state_run(path)
    (window,) = wake_windows(path, table, states, times, ("min_1ms",))
    for key, value in wake_case(table, times, *window, path).items():
        figure(key, value)


def bench_pd_toggle():
    path = "pd_toggle.dat"
    table, states, times = state_run(path)
    pulses = pd_pulses(times, node_column(table, "pd", path))
    if len(pulses) != 5:
        raise BenchError(f"{path}: {len(pulses)} PD pulses, expected 5")
    require_started(states[index_at(times, pulses[0][0]) - 1], f"{path} before the first PD pulse")
    require_started(states[-1], f"{path} at the end")
    figure("toggle_wake_us", wake_time(times, node_column(table, "vout", path),
                                       pulses[-1][1], times[-1]) * 1e6)


def bench_brownout():
    path = "brownout.dat"
    table, states, times = state_run(path)
    supply = node_column(table, "vdd_pin", path)
    dips = [index for index in range(len(times)) if times[index] > 1e-3 and supply[index] < BROWNOUT_LOW_V]
    if not dips:
        raise BenchError(f"{path}: the supply never dips under {BROWNOUT_LOW_V} V")
    first, last = dips[0], dips[-1]
    if any(supply[index] >= BROWNOUT_LOW_V for index in range(first, last + 1)):
        raise BenchError(f"{path}: more than one dip under {BROWNOUT_LOW_V} V")
    lowest = min(supply[first:last + 1])
    require_started(states[index_at(times, times[first] - BROWNOUT_BEFORE_S)], f"{path} before the dip")
    require_started(states[-1], f"{path} at the end")
    # the return starts at the dip's last point near its floor
    floor_points = [index for index in range(first, last + 1) if supply[index] <= lowest + 0.02]
    back = times[floor_points[-1]]
    figure("brownout_floor_v", lowest)
    figure("brownout_low_us", (back - times[first]) * 1e6)
    figure("brownout_us", wake_time(times, node_column(table, "vout", path), back, times[-1]) * 1e6)
    # peaks from the supply's return to the end
    for name, value in peak_figures(table, times, back, times[-1], path).items():
        figure(name, value)


def supply_losses(times, supply):
    """(fall, off, back) times of each loss of the supply after the first ramp, in time order:
    fall is the last point at or above 98 % of the level before the pin drops under
    RESTART_OFF_V, off the first point under it and back the last one, where the return ramp
    starts. A supply still lost at the end of the table is refused."""
    level = max(supply)
    if level <= 0.5:
        raise BenchError(f"the supply never rises (highest {level:.3f} V)")
    ramp = [index for index, value in enumerate(supply) if value >= RESTART_FALL_SHARE * level]
    if not ramp:
        raise BenchError("the supply never reaches its level")
    losses = []
    index = ramp[0]
    count = len(times)
    while index < count:
        if supply[index] < RESTART_OFF_V:
            off = index
            while index < count and supply[index] < RESTART_OFF_V:
                index += 1
            if index == count:
                raise BenchError(f"the supply is still lost at the end of the table (from {times[off] * 1e3:g} ms)")
            fall = off
            while fall > 0 and supply[fall] < RESTART_FALL_SHARE * level:
                fall -= 1
            losses.append((times[fall], times[off], times[index - 1]))
        index += 1
    return losses


def bench_restart():
    """Three losses of the supply, each followed by its return: the restart time of each, from the
    return ramp's start, and the slowest. Each window runs from the ramp's start to the point before
    the next loss starts, or to the table's end."""
    path = "restart.dat"
    table, states, times = state_run(path)
    losses = supply_losses(times, node_column(table, "vdd_pin", path))
    if len(losses) != len(RESTART_CASES):
        raise BenchError(f"{path}: {len(losses)} losses of the supply, expected {len(RESTART_CASES)}")
    require_started(states[index_at(times, losses[0][0])], f"{path} before the first loss")
    windows = []
    for number, (name, (_, off, back)) in enumerate(zip(RESTART_CASES, losses)):
        if number + 1 < len(losses):
            end = index_at(times, losses[number + 1][0])
        else:
            end = len(times) - 1
        require_started(states[end], f"{path} after loss {number + 1} ({name})")
        windows.append((name, off, back, end))
    vout = node_column(table, "vout", path)
    slowest = 0.0
    for name, off, back, end in windows:
        restart = wake_time(times, vout, back, times[end])
        figure(f"off_{name}_us", (back - off) * 1e6)
        figure(f"restart_{name}_us", restart * 1e6)
        slowest = max(slowest, restart)
    figure("restart_us", slowest * 1e6)


def supply_moves(times, supply):
    """Times at which the supply starts or ends a move: the end of the first ramp from 0 V, then
    the end of each fast edge (supply_edges)."""
    top = max(supply)
    ramp_end = None
    for time, value in zip(times, supply):
        if value >= 0.99 * supply[index_at(times, min(times[-1], time + 1e-3))] and value > 0.5:
            ramp_end = time
            break
    if ramp_end is None:
        raise BenchError(f"the supply never rises (highest {top:.3f} V)")
    return ramp_end, [times[stop] for start, stop in supply_edges(times, supply)
                      if times[start] > ramp_end + SUPPLY_IDD_AFTER_S]


def bench_pd_supply():
    path = "pd_supply.dat"
    table = read_table(path)
    times = column(table, "time", path)
    supply = node_column(table, "vdd_pin", path)
    pd = node_column(table, "pd", path)
    vout = node_column(table, "vout", path)
    idd = column(table, "idd", path)
    ramp_end, edges = supply_moves(times, supply)
    if len(edges) != 2:
        raise BenchError(f"{path}: {len(edges)} fast supply edges, expected 2")
    if min(pd[index_at(times, ramp_end):]) < PD_HIGH_SHARE * max(pd):
        raise BenchError(f"{path}: PD not high throughout")
    currents = []
    for moment in [ramp_end] + edges:
        start = moment + SUPPLY_IDD_AFTER_S
        currents.append(window_mean(times, idd, start, start + SUPPLY_IDD_WINDOW_S))
    figure("pd_supply_vout_mv", max(abs(value) for value in vout) * 1e3)
    figure("pd_supply_idd_pa", max(currents) * 1e12)
    figure("pd_supply_vreg_mv", max(abs(value) for value, time in zip(node_column(table, "vreg", path), times)
                                    if time >= ramp_end + SUPPLY_IDD_AFTER_S) * 1e3)


# Output noise (.noise) and supply current by block: benches of the datasheet

NOISE_BAND_HZ = (0.1, 10.0)     # noise: the integrated band, 0.1 to 10 Hz
NOISE_SPOTS_HZ = (("noise1_nv", 1.0), ("noise100_nv", 100.0), ("noise10k_nv", 1e4))
NOISE_TOTAL_AGREE = 0.02        # noise: own integral and ngspice's within 2 %
BLOCKS = ("in", "preg", "su_preg", "igen", "su_igen", "core", "buf")
BLOCKS_SUM_BAND = 0.01          # idd_blocks: the blocks' ground currents sum to the supply's within 1 %


def noise_density(frequencies, density, frequency):
    """Spectral density at a frequency, linear in log(density) against log(frequency)."""
    if min(density) <= 0.0:
        raise BenchError("spectral density is zero or negative")
    return math.exp(interpolate_log(frequencies, [math.log(value) for value in density], frequency))


def integrated_noise(frequencies, density, low, high):
    """RMS noise over low..high from a spectral density (unit/sqrt(Hz)): the square root of the
    integral of density squared, each interval taken as a power law (exact for flat and 1/f)."""
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise BenchError("noise spectrum needs two points or more")
    if min(density) <= 0.0:
        raise BenchError("spectral density is zero or negative")
    if not (frequencies[0] <= low * (1 + 1e-9) and frequencies[-1] >= high * (1 - 1e-9)) or low >= high:
        raise BenchError(f"{low:g} to {high:g} Hz not inside the sweep "
                         f"{frequencies[0]:g} to {frequencies[-1]:g} Hz")
    total = 0.0
    for index in range(1, len(frequencies)):
        f1, f2 = frequencies[index - 1], frequencies[index]
        if f2 <= f1:
            raise BenchError("noise frequencies not increasing")
        left, right = max(f1, low), min(f2, high)
        if right <= left:
            continue
        p1, p2 = density[index - 1] ** 2, density[index] ** 2
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        start = p1 * (left / f1) ** slope
        if abs(slope + 1.0) < 1e-9:
            total += start * left * math.log(right / left)
        else:
            total += start * left / (slope + 1.0) * ((right / left) ** (slope + 1.0) - 1.0)
    return math.sqrt(total)


def read_printed(path, name):
    """The value of one ngspice `print NAME > file` line, 'NAME = number'."""
    if not os.path.exists(path):
        raise BenchError(f"{path}: missing")
    values = []
    with open(path) as handle:
        for line in handle:
            fields = line.split("=")
            if len(fields) == 2 and fields[0].strip() == name:
                try:
                    values.append(float(fields[1]))
                except ValueError:
                    raise BenchError(f"{path}: '{fields[1].strip()}' is not a number") from None
    if len(values) != 1 or not math.isfinite(values[0]):
        raise BenchError(f"{path}: {len(values)} finite values of {name}, expected one")
    return values[0]


def bench_noise():
    """Output noise from .noise at the started operating point: density at three frequencies,
    and the integral over 0.1 to 10 Hz, checked against ngspice's own integral of that band."""
    read_state("noise_op.dat")
    path = "noise.dat"
    table = read_table(path)
    frequencies = column(table, "frequency", path)
    density = column(table, "onoise_spectrum", path)
    spots = [(name, noise_density(frequencies, density, frequency)) for name, frequency in NOISE_SPOTS_HZ]
    rms = integrated_noise(frequencies, density, *NOISE_BAND_HZ)
    reference = read_printed("noise_total.txt", "onoise_total")
    if abs(rms - reference) > NOISE_TOTAL_AGREE * abs(reference):
        raise BenchError(f"integrated noise {rms * 1e6:.4g} uV against ngspice's {reference * 1e6:.4g} uV: "
                         f"more than {NOISE_TOTAL_AGREE:.0%} apart")
    for name, value in spots:
        figure(name, value * 1e9)
    figure("noise_01_10_uv", rms * 1e6)


def bench_idd_blocks():
    """Supply current by block from the ground ammeters, the last 1 ms of a started transient;
    the blocks must sum to the supply's current within 1 %."""
    path = "idd_blocks.dat"
    table = read_state(path)
    times = column(table, "time", path)
    stop = times[-1]
    currents = {block: window_mean(times, column(table, f"i_{block}", path), stop - 1e-3, stop)
                for block in BLOCKS}
    total = window_mean(times, column(table, "idd", path), stop - 1e-3, stop)
    if total <= 0.0:
        raise BenchError(f"{path}: supply current {total:.4g} A is not positive")
    blocks = sum(currents.values())
    if abs(blocks - total) > BLOCKS_SUM_BAND * total:
        raise BenchError(f"{path}: the blocks sum to {blocks * 1e9:.4g} nA, the supply gives "
                         f"{total * 1e9:.4g} nA: more than {BLOCKS_SUM_BAND:.0%} apart")
    for block in BLOCKS:
        figure(f"idd_{block}_na", currents[block] * 1e9)
    figure("idd_total_na", total * 1e9)
    figure("idd_balance_pct", (blocks - total) / total * 100.0)


BENCHES = {
    "op": bench_op,
    "line": bench_line,
    "line_step": bench_line_step,
    "tc": bench_tc,
    "psrr": bench_psrr,
    "psrr_sweep": bench_psrr_sweep,
    "startup": bench_startup,
    "startup_slow": bench_startup,
    "startup_100ms": bench_startup,
    "pm_buf": bench_pm,
    "pm_preg": bench_pm,
    "sat": bench_sat,
    "pd": bench_pd,
    "wake": bench_wake,
    "wake_min_1ms": bench_wake_min_1ms,
    "pd_toggle": bench_pd_toggle,
    "brownout": bench_brownout,
    "restart": bench_restart,
    "pd_supply": bench_pd_supply,
    "noise": bench_noise,
    "idd_blocks": bench_idd_blocks,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        os.chdir(os.environ.get("SIGNOFF_DIR", "."))
        BENCHES[argv[1]]()
    except NotStarted as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 0
    except BenchError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
