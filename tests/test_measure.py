"""Tests of the bench measurements: known answers, both orders of unequal values, bad input."""

import cmath
import math
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402
from measure import BenchError  # noqa: E402

CASES = os.path.join(HERE, "cases")


def grid(stop, count):
    return [stop * index / (count - 1) for index in range(count)]


# Settling time

def test_settle_rising_exponential():
    tau = 1e-3
    times = grid(25e-3, 5001)
    values = [0.3 * (1.0 - math.exp(-time / tau)) for time in times]
    assert measure.settle_time(times, values) == pytest.approx(tau * math.log(100.0), rel=2e-3)


def test_settle_falling_overshoot_and_negative_final():
    tau = 0.5e-3
    times = grid(25e-3, 5001)
    values = [-0.3 * (1.0 + 0.5 * math.exp(-time / tau)) for time in times]
    assert measure.settle_time(times, values) == pytest.approx(tau * math.log(50.0), rel=2e-3)


def test_settle_last_exit_counts_not_first_entry():
    times = grid(25e-3, 2501)
    # enters the band at 1 ms, leaves again at 3 ms, back for good at 6 ms
    values = [0.0 if time < 1e-3 else 0.3 if time < 3e-3 else 0.2 if time < 6e-3 else 0.3
              for time in times]
    assert measure.settle_time(times, values) == pytest.approx(6e-3, abs=2e-5)


def test_settle_rejects_a_tail_that_still_moves():
    times = grid(25e-3, 2501)
    values = [0.28 + 0.2 * time for time in times]  # 1 mV over the last 5 ms: 0.36 %
    with pytest.raises(BenchError, match="not flat"):
        measure.settle_time(times, values)


def test_settle_rejects_a_short_run():
    with pytest.raises(BenchError):
        measure.settle_time([0.0, 1e-3, 2e-3], [0.0, 0.1, 0.1])


# Temperature coefficient

def test_box_tc_known_value_and_order():
    temperatures = [5.0 * index for index in range(15)]
    # a bow: 1 mV above the ends in the middle, on 0.3 V
    values = [0.3 + 1e-3 * (1.0 - ((t - 35.0) / 35.0) ** 2) for t in temperatures]
    mean = sum(values) / len(values)
    expected = 1e-3 / (mean * 70.0) * 1e6
    assert measure.box_tc_ppm(temperatures, values) == pytest.approx(expected, rel=1e-9)
    assert measure.box_tc_ppm(temperatures[::-1], values[::-1]) == pytest.approx(expected, rel=1e-9)
    assert 40.0 < expected < 50.0


def test_box_tc_needs_a_span():
    with pytest.raises(BenchError):
        measure.box_tc_ppm([27.0, 27.0], [0.3, 0.31])


# Rejection

def test_rejection_interpolates_at_100_hz():
    frequencies = [50.0, 200.0]
    # 40 dB at 50 Hz, 34 dB at 200 Hz: 37 dB half way in log frequency
    pins = [complex(0.0, 1.0), complex(1.0, 0.0)]
    outputs = [pins[0] * 10 ** (-40 / 20), pins[1] * 10 ** (-34 / 20)]
    assert measure.rejection_db(frequencies, outputs, pins, 100.0) == pytest.approx(37.0, abs=1e-9)
    with pytest.raises(BenchError):
        measure.rejection_db(frequencies, outputs, pins, 1e3)


# Loop gain

def two_pole_gain(frequency, gain=1000.0, first=10.0, second=5e3):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def analytic_margin(gain=1000.0, first=10.0, second=5e3):
    low, high = first, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole_gain(middle, gain, first, second)) > 1.0:
            low = middle
        else:
            high = middle
    return 180.0 + math.degrees(cmath.phase(two_pole_gain(low, gain, first, second))), low


def injection_data(frequencies, out_impedance, in_impedance):
    """Tian's four quantities for a driver of gain -A and output impedance Zo into a load Zi."""
    rows = []
    for frequency in frequencies:
        gain = two_pole_gain(frequency)
        zo, zi = out_impedance(frequency), in_impedance(frequency)
        common = gain * zi + zi + zo
        rows.append((zi / common, 1.0 / common, zi * zo / common, -zi * (gain + 1.0) / common))
    return rows


def test_tian_recovers_loop_gain_with_finite_impedances():
    frequencies = [10 ** (exponent / 20.0) for exponent in range(0, 141)]
    rows = injection_data(frequencies, lambda f: 2e3 + 0j, lambda f: 1.0 / (2j * math.pi * f * 1e-9))
    for frequency, row in zip(frequencies, rows):
        zi = 1.0 / (2j * math.pi * frequency * 1e-9)
        expected = two_pole_gain(frequency) * zi / (zi + 2e3)
        assert measure.tian_loop_gain(*row) == pytest.approx(expected, rel=1e-9)


def test_phase_margin_of_two_pole_loop():
    frequencies = [10 ** (exponent / 50.0) for exponent in range(0, 351)]
    gains = [two_pole_gain(frequency) for frequency in frequencies]
    margin, crossing = measure.phase_margin(frequencies, gains)
    expected_margin, expected_crossing = analytic_margin()
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    assert 20.0 < margin < 40.0


def test_phase_margin_rejects_positive_feedback_and_no_loop():
    frequencies = [1.0, 10.0, 100.0]
    with pytest.raises(BenchError, match="positive"):
        measure.phase_margin(frequencies, [-100.0 + 0j, -10.0 + 0j, -0.1 + 0j])
    with pytest.raises(BenchError, match="no loop"):
        measure.phase_margin(frequencies, [0.5 + 0j, 0.1 + 0j, 0.01 + 0j])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is installed by .ci/run")
def test_tian_deck_form_on_a_known_loop(tmp_path):
    """The injection sources as the phase-margin decks write them, on a loop of known gain."""
    shutil.copy(os.path.join(CASES, "tian_two_pole.sp"), tmp_path)
    result = subprocess.run(["ngspice", "-b", "tian_two_pole.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    cwd = os.getcwd()
    os.chdir(tmp_path)
    try:
        frequencies, v1, i1 = measure.injection_run("pm_voltage.dat")
        _, v2, i2 = measure.injection_run("pm_current.dat")
    finally:
        os.chdir(cwd)
    gains = [measure.tian_loop_gain(*row) for row in zip(v1, i1, v2, i2)]
    margin, crossing = measure.phase_margin(frequencies, gains)
    expected_margin, expected_crossing = analytic_margin()
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert crossing == pytest.approx(expected_crossing, rel=0.02)


# Tables and started state

def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)


def test_read_table_complex_pairs(tmp_path):
    path = tmp_path / "ac.dat"
    write(path, " frequency v(out) v(out) i(vinj) i(vinj)\n 1 0.5 -0.1 1e-9 2e-9\n")
    table = measure.read_table(str(path))
    assert measure.complex_column(table, "v(out)", "ac.dat") == [complex(0.5, -0.1)]
    assert measure.complex_node(table, "out", "ac.dat") == [complex(0.5, -0.1)]


@pytest.mark.parametrize("text, message", [
    (" time v(vout)\n", "no data rows"),
    (" time v(vout)\n 0 0.1\n 1e-3\n", "fields"),
    (" time v(vout)\n 0 0.1\n 1e-3 abc\n", "not a number"),
    (" time v(vout)\n 0 nan\n", "nan"),
])
def test_read_table_rejects_garbled_input(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    write(path, text)
    with pytest.raises(BenchError, match=message):
        measure.read_table(str(path))


def test_read_table_missing_file(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        measure.read_table(str(tmp_path / "none.dat"))


RUNNING_CASE = os.path.join(CASES, "running_values.json")


@pytest.fixture(autouse=True)
def running_case(monkeypatch):
    """Every test reads the running values of the test input, at ff and 70 C unless it says."""
    monkeypatch.setattr(measure, "RUNNING_FILE", RUNNING_CASE)
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    monkeypatch.setenv("SIGNOFF_TEMP", "70")


FF70 = {"ibias": 1.9e-9, "vout": 0.308}
GOOD = {"vreg": 0.85, "vbn": 0.42, "vout": 0.308, "kick_igen": 0.002, "kick_preg": 0.001,
        "ibias": 1.9e-9}


def test_started_state_accepts_a_running_circuit():
    assert measure.check_started(dict(GOOD), FF70) == []


@pytest.mark.parametrize("change", [
    {"vout": 0.01},                       # generator never started
    {"vreg": 1.2},                        # pre-regulator kick never released: VREG at VDD
    {"vbn": 0.0},
    {"kick_igen": 0.3},                   # generator kick still on
    {"kick_preg": 0.6},                   # pre-regulator kick still on
    {"ibias": 0.46 * 1.9e-9, "vout": 0.975 * 0.308},   # half-started: 46 % of the current
    {"ibias": 1.5 * 1.9e-9},
    {"vout": 0.96 * 0.308},
    {"vout": 1.04 * 0.308},
])
def test_started_state_rejects_stuck_circuits(change):
    state = dict(GOOD, **change)
    assert measure.check_started(state, FF70) != []


def test_half_started_generator_fails_and_started_one_passes():
    """ff, 10 ms ramp, at 8.6 ms: every window met, both kicks off, the generator at 46 % of its
    current and VOUT 2.5 % low. The same state with the running current passes."""
    starved = dict(GOOD, vreg=0.706, ibias=0.46 * 1.9e-9, vout=0.975 * 0.308)
    with pytest.raises(BenchError, match="ibias"):
        measure.require_started(starved, "case")
    measure.require_started(dict(starved, ibias=1.9e-9), "case")


def test_running_values_interpolate_in_temperature():
    assert measure.running_values("tt", 35.0) == pytest.approx({"ibias": 1.4e-9, "vout": 0.301})
    assert measure.running_values("tt", 0.0) == pytest.approx({"ibias": 1.2e-9, "vout": 0.300})
    assert measure.running_values("tt", 70.0) == pytest.approx({"ibias": 1.6e-9, "vout": 0.302})


@pytest.mark.parametrize("process, temperature, message", [
    ("nokit", 27.0, "no running values"),
    ("tt", 80.0, "outside"),
    ("tt", -5.0, "outside"),
])
def test_running_values_refuse_what_they_do_not_hold(process, temperature, message):
    with pytest.raises(BenchError, match=message):
        measure.running_values(process, temperature)


def test_started_check_fails_without_its_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_PROCESS")
    with pytest.raises(BenchError, match="SIGNOFF_PROCESS"):
        measure.require_started(dict(GOOD), "case")


def test_started_check_fails_without_running_values(monkeypatch, tmp_path):
    monkeypatch.setattr(measure, "RUNNING_FILE", str(tmp_path / "none.json"))
    with pytest.raises(BenchError, match="missing"):
        measure.require_started(dict(GOOD), "case")


def test_node_column_needs_exactly_one_match():
    table = {"v(xdut.xo.vreg)": [0.8], "v(xdut.vreg)": [0.8]}
    with pytest.raises(BenchError, match="2 columns"):
        measure.node_column(table, "vreg", "t")
    with pytest.raises(BenchError, match="0 columns"):
        measure.node_column(table, "vbn", "t")


def test_bench_fails_without_its_table(tmp_path, capsys):
    cwd = os.getcwd()
    os.chdir(tmp_path)
    try:
        assert measure.main(["measure.py", "startup"]) == 1
    finally:
        os.chdir(cwd)
    assert "missing" in capsys.readouterr().err


def test_stuck_start_up_gives_no_figure(tmp_path, capsys):
    """A generator that never started: VOUT flat near 0 V, so no settling time is printed. The run
    itself is sound, so the script exits 0 and the row fails for want of its figure."""
    lines = [" time v(vout) v(vdd_pin) v(xdut.xo.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick)"
             " v(xdut.xo.xsup.kick) ibias"]
    for index in range(2501):
        time = index * 1e-5
        lines.append(f" {time:.6e} 0.002 1.2 0.85 0.001 0.0 0.0 1e-15")
    write(tmp_path / "startup.dat", "\n".join(lines) + "\n")
    cwd = os.getcwd()
    os.chdir(tmp_path)
    try:
        assert measure.main(["measure.py", "startup"]) == 0
    finally:
        os.chdir(cwd)
    captured = capsys.readouterr()
    assert "t_settle_us" not in captured.out
    assert "not a started circuit" in captured.err


# Saturation listing

SAT_CASE = os.path.join(os.path.dirname(__file__), "cases", "sat")


def sat_log():
    """The test input in the form of the deck's run.log: ngspice's `show` of two devices."""
    return open(os.path.join(SAT_CASE, "show_listing.txt")).read()


def run_sat(tmp_path, log_text=None, cells=None):
    write(tmp_path / "run.log", sat_log() if log_text is None else log_text)
    write(tmp_path / "cells.spice", open(os.path.join(SAT_CASE, "cells.spice")).read()
          if cells is None else cells)
    write(tmp_path / "sat_op.dat", open(os.path.join(SAT_CASE, "sat_op.dat")).read())
    cwd = os.getcwd()
    os.chdir(tmp_path)
    try:
        status = measure.main(["measure.py", "sat"])
    finally:
        os.chdir(cwd)
    return status


def test_sat_known_margins_and_worst_device(tmp_path, capsys):
    """At 70 C (VT 29.57 mV) the NMOS has 100 mV over vdsat, 3.38 VT, and the PMOS 240 mV;
    the worst is the NMOS though it comes first. Mb2: 150 mV - 4 VT - 20 mV = 11.7 mV."""
    assert run_sat(tmp_path) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.strip().splitlines())
    vt = measure.BOLTZMANN_OVER_Q * 343.15
    assert float(figures["sat_margin_vt"]) == pytest.approx(0.100 / vt, rel=1e-4)
    assert float(figures["mb2_vds_margin_mv"]) == pytest.approx((0.150 - 4 * vt - 0.020) * 1e3, rel=1e-4)
    listing = (tmp_path / "sat_listing.txt").read_text()
    assert "xbuf.xm1a 0.3000 0.0600 0.2400" in listing


def test_sat_worst_device_in_the_other_order(tmp_path, capsys):
    text, every = sat_log().split("all devices\n")
    first, second = text.split("\nsaturated ")[1:3]
    head = text.split("\nsaturated ")[0]
    swapped = head + "\nsaturated " + second + "\nsaturated " + first + "all devices\n" + every
    assert run_sat(tmp_path, swapped) == 0
    out = capsys.readouterr().out
    vt = measure.BOLTZMANN_OVER_Q * 343.15
    assert f"sat_margin_vt = {0.100 / vt:.6g}" in out


def test_sat_lists_the_drawn_devices_meant_saturated(tmp_path, capsys):
    """The pair's drain-end unit (on VBP) and the core device are listed; Mr's triode unit and
    the shorted dummy are not."""
    assert run_sat(tmp_path) == 0
    listing = (tmp_path / "sat_listing.txt").read_text()
    assert "xigen.x1[vbp] 0.4000 0.0450 0.3550" in listing
    assert "xcore.x0[v1] 0.2000 0.0450 0.1550" in listing
    assert "xigen.x2" not in listing and "xigen.x3" not in listing


def test_sat_worst_can_be_a_drawn_device(tmp_path, capsys):
    text = sat_log().replace("        vds              0.200000\n", "        vds              0.080000\n")
    assert run_sat(tmp_path, text) == 0
    vt = measure.BOLTZMANN_OVER_Q * 343.15
    assert f"sat_margin_vt = {0.035 / vt:.6g}" in capsys.readouterr().out


@pytest.mark.parametrize("cells, message", [
    ("* no drawn blocks\n", "no subcircuit"),
    (None, "no vds and vdsat of the drawn device"),
])
def test_sat_fails_when_drawn_devices_are_not_found(tmp_path, capsys, cells, message):
    text = sat_log()
    if cells is None:
        text = text.replace("m.xdut.xo.xcore.x0.ms", "m.xdut.xo.xcore.x9.ms")
    assert run_sat(tmp_path, text, cells) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("      vdsat             0.0500000\n", ""), "lacks vds or vdsat"),
    (lambda text: text.replace("all devices", "every device"), "no listing of all devices"),
    (lambda text: text.replace("m.xdut.xo.xigen.x3.", "m.xdut.xo.xigen.x3"), "cut short"),
    (lambda text: text.replace("0.0020000             0.0000000", "0.0020000"), "values of vds"),
    (lambda text: text.replace("0.150000", "0.15x"), "not a number"),
    (lambda text: text.replace("Doing analysis at TEMP", "Analysis"), "no analysis temperature"),
    (lambda text: text.replace("saturated ", "listed "), "no devices"),
])
def test_sat_rejects_a_garbled_log(tmp_path, capsys, change, message):
    assert run_sat(tmp_path, change(sat_log())) == 1
    captured = capsys.readouterr()
    assert "sat_margin_vt" not in captured.out
    assert message in captured.err


# Supply steps

def step_table(recoveries, before=0.308, ring=True):
    """A line_step table: started, then the four edges at 8, 12, 20 and 24 ms, each followed by
    VOUT off by 10 mV and decaying with the given time constant; the pin rings after each edge."""
    levels = [(0.0, 1.1), (8e-3, 1.8), (12e-3, 1.1), (20e-3, 1.2), (24e-3, 1.3), (28e-3, 1.2)]
    rows = [" time v(vout) v(vdd_pin) v(xdut.xo.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick)"
            " v(xdut.xo.xsup.kick) ibias"]
    # the supply, with 1 us edges; 1.1 V to 1.2 V moves slowly between 14 and 16 ms
    def supply(time):
        points = [(0.0, 1.1), (8e-3, 1.1), (8.001e-3, 1.8), (12e-3, 1.8), (12.001e-3, 1.1),
                  (14e-3, 1.1), (16e-3, 1.2), (20e-3, 1.2), (20.001e-3, 1.3), (24e-3, 1.3),
                  (24.001e-3, 1.2), (28e-3, 1.2)]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return points[-1][1]
    edges = [8e-3, 12e-3, 20e-3, 24e-3]
    times = sorted(set([round(index * 1e-5, 9) for index in range(2801)]
                       + [round(edge + step * 1e-7, 10) for edge in edges for step in range(1, 60)]))
    for time in times:
        pin = supply(time)
        if ring and any(1e-6 < time - edge < 5e-6 for edge in edges):
            pin += 0.01 * (1 if round(time * 1e7) % 2 else -1)
        value = before
        for edge, tau in zip(edges, recoveries):
            if time > edge:
                value = before + 0.010 * math.exp(-(time - edge) / tau)
        rows.append(f" {time:.9e} {value:.9e} {pin:.6f} 0.85 0.42 0.001 0.001 1.9e-9")
    return "\n".join(rows) + "\n"


def run_bench(tmp_path, bench, text):
    """Write BENCH.dat in tmp_path and run measure.py BENCH there; its exit status."""
    write(tmp_path / f"{bench}.dat", text)
    cwd = os.getcwd()
    os.chdir(tmp_path)
    try:
        return measure.main(["measure.py", bench])
    finally:
        os.chdir(cwd)


def run_step(tmp_path, text):
    return run_bench(tmp_path, "line_step", text)


def figures_of(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.strip().splitlines())}


@pytest.mark.parametrize("recoveries, slowest", [
    ((1e-4, 3e-4, 5e-5, 5e-5), 3e-4),
    ((5e-5, 5e-5, 5e-5, 3e-4), 3e-4),
])
def test_line_step_known_recovery_and_slowest_edge(tmp_path, capsys, recoveries, slowest):
    """10 mV decaying with tau leaves the 1 % band (3.08 mV) at tau * ln(10 / 3.08)."""
    assert run_step(tmp_path, step_table(recoveries)) == 0
    figures = figures_of(capsys.readouterr().out)
    band = 0.01 * 0.308
    assert figures["recovery_us"] == pytest.approx(slowest * math.log(0.010 / band) * 1e6, rel=2e-2)
    assert figures["recovery_up7_us"] == pytest.approx(recoveries[0] * math.log(0.010 / band) * 1e6, rel=2e-2)
    assert figures["peak_down1_mv"] == pytest.approx(10.0, rel=1e-2)


def test_step_response_below_the_value_before():
    times = [index * 1e-6 for index in range(4001)]
    values = [0.30 - 0.02 * math.exp(-time / 2e-4) for time in times]
    peak, recovery = measure.step_response(times, values, 0.0, 4e-3, 0.30)
    assert peak == pytest.approx(0.02, rel=1e-3)
    assert recovery == pytest.approx(2e-4 * math.log(0.02 / 0.003), rel=1e-2)


def test_step_response_not_back_by_the_end_fails():
    times = [index * 1e-6 for index in range(1001)]
    values = [0.30 + 0.02 for _ in times]
    with pytest.raises(BenchError, match="not back"):
        measure.step_response(times, values, 0.0, 1e-3, 0.30)


def test_supply_edges_merge_the_ringing():
    text = step_table((5e-5,) * 4)
    lines = text.splitlines()[1:]
    times = [float(line.split()[0]) for line in lines]
    supply = [float(line.split()[2]) for line in lines]
    edges = measure.supply_edges(times, supply)
    assert [round(times[start] * 1e3, 3) for start, _ in edges] == [8.0, 12.0, 20.0, 24.0]


def test_line_step_refuses_a_missing_edge(tmp_path, capsys):
    text = step_table((5e-5,) * 4).replace(" 1.300000 ", " 1.200000 ")
    assert run_step(tmp_path, text) == 1
    assert "supply edges" in capsys.readouterr().err


# Output noise

def decade_grid(low, high, per_decade=20):
    count = round(math.log10(high / low) * per_decade)
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


def test_flat_noise_integrates_to_density_times_root_bandwidth():
    frequencies = decade_grid(0.1, 1e6)
    density = [100e-9] * len(frequencies)
    expected = 100e-9 * math.sqrt(10.0 - 0.1)
    assert measure.integrated_noise(frequencies, density, 0.1, 10.0) == pytest.approx(expected, rel=1e-9)


def test_one_over_f_noise_integrates_to_its_logarithm():
    """Density squared K/f: the power over 0.1 to 10 Hz is K ln(100), whatever the grid."""
    k = (5e-6) ** 2
    for frequencies in (decade_grid(0.1, 1e6), decade_grid(0.05, 20.0, 7)):
        density = [math.sqrt(k / frequency) for frequency in frequencies]
        expected = math.sqrt(k * math.log(100.0))
        assert measure.integrated_noise(frequencies, density, 0.1, 10.0) == pytest.approx(expected, rel=1e-9)


def test_noise_density_between_points_follows_the_power_law():
    frequencies = [1.0, 100.0]
    density = [1e-6, 1e-7]   # 1/sqrt(f)
    assert measure.noise_density(frequencies, density, 10.0) == pytest.approx(1e-6 / math.sqrt(10.0), rel=1e-12)
    with pytest.raises(BenchError, match="outside"):
        measure.noise_density(frequencies, density, 1e3)


@pytest.mark.parametrize("frequencies, density, message", [
    ([1.0, 10.0, 100.0], [1e-7, 1e-7, 1e-7], "not inside"),       # starts above 0.1 Hz
    ([0.1, 1.0, 10.0], [1e-7, 0.0, 1e-7], "zero or negative"),
    ([0.1, 1.0, 10.0], [1e-7, -1e-7, 1e-7], "zero or negative"),
])
def test_integrated_noise_refuses_what_it_cannot_integrate(frequencies, density, message):
    with pytest.raises(BenchError, match=message):
        measure.integrated_noise(frequencies, density, 0.1, 10.0)


NOISE_CASE = os.path.join(CASES, "noise")
NOISE_K = (5e-6) ** 2          # 1/f corner of the written spectrum: 5 uV/sqrt(Hz) at 1 Hz ...
NOISE_FLOOR = (200e-9) ** 2    # ... over a flat 200 nV/sqrt(Hz)


def noise_spectrum_text():
    rows = [" frequency         onoise_spectrum"]
    for frequency in decade_grid(0.1, 1e6):
        rows.append(f" {frequency:.10e} {math.sqrt(NOISE_K / frequency + NOISE_FLOOR):.10e}")
    return "\n".join(rows) + "\n"


def run_noise(tmp_path, spectrum=None, total=None, state=None):
    """The noise bench's post step on its three files: None writes the good one, False none."""
    expected = math.sqrt(NOISE_K * math.log(100.0) + NOISE_FLOOR * 9.9)
    if spectrum is not False:
        write(tmp_path / "noise.dat", noise_spectrum_text() if spectrum is None else spectrum)
    if total is not False:
        write(tmp_path / "noise_total.txt", f"onoise_total = {expected:.6e}\n" if total is None else total)
    write(tmp_path / "noise_op.dat", open(os.path.join(NOISE_CASE, "noise_op.dat")).read()
          if state is None else state)
    cwd = os.getcwd()
    os.chdir(tmp_path)
    try:
        return measure.main(["measure.py", "noise"]), expected
    finally:
        os.chdir(cwd)


def test_noise_bench_known_figures(tmp_path, capsys):
    status, expected = run_noise(tmp_path)
    assert status == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["noise1_nv"] == pytest.approx(math.sqrt(NOISE_K + NOISE_FLOOR) * 1e9, rel=1e-4)
    assert figures["noise100_nv"] == pytest.approx(math.sqrt(NOISE_K / 100 + NOISE_FLOOR) * 1e9, rel=1e-4)
    assert figures["noise10k_nv"] == pytest.approx(math.sqrt(NOISE_K / 1e4 + NOISE_FLOOR) * 1e9, rel=1e-4)
    # the sum of a 1/f and a flat part is not a power law between points: 20 a decade is close
    assert figures["noise_01_10_uv"] == pytest.approx(expected * 1e6, rel=1e-3)


@pytest.mark.parametrize("kind, message", [
    ("no total", "noise_total.txt: missing"),
    ("garbled total", "not a number"),
    ("twice the total", "apart"),
    ("no spectrum", "noise.dat: missing"),
    ("garbled spectrum", "not a number"),
    ("short sweep", "not inside"),
])
def test_noise_bench_fails_on_missing_or_garbled_input(tmp_path, capsys, kind, message):
    spectrum, total = None, None
    if kind == "no total":
        total = False
    elif kind == "no spectrum":
        spectrum = False
    elif kind == "garbled total":
        total = "onoise_total = 1.2e-05x\n"
    elif kind == "twice the total":
        total = f"onoise_total = {2 * math.sqrt(NOISE_K * math.log(100.0) + NOISE_FLOOR * 9.9):.6e}\n"
    elif kind == "garbled spectrum":
        spectrum = noise_spectrum_text().replace("1.0000000000e+00 ", "1.0000000000e+00x ", 1)
    elif kind == "short sweep":
        spectrum = "\n".join(noise_spectrum_text().splitlines()[:1] + noise_spectrum_text().splitlines()[21:]) + "\n"
    status, _ = run_noise(tmp_path, spectrum, total)
    assert status == 1
    captured = capsys.readouterr()
    assert "noise_01_10_uv" not in captured.out
    assert message in captured.err


def test_noise_of_a_circuit_that_is_off_gives_no_figure(tmp_path, capsys):
    state = open(os.path.join(NOISE_CASE, "noise_op.dat")).read().replace("3.08000000e-01", "1.00000000e-02")
    status, _ = run_noise(tmp_path, state=state)
    assert status == 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not a started circuit" in captured.err


# Supply current by block

IDD_CASE = os.path.join(CASES, "idd_blocks", "idd_blocks.dat")
IDD_KNOWN = {"in": 0.003, "preg": 8.7, "su_preg": 0.0026, "igen": 4.2, "su_igen": 0.00026, "core": 2.8, "buf": 13.3}


def run_idd(tmp_path, text):
    return run_bench(tmp_path, "idd_blocks", text)


def test_idd_blocks_known_currents(tmp_path, capsys):
    assert run_idd(tmp_path, open(IDD_CASE).read()) == 0
    figures = figures_of(capsys.readouterr().out)
    for block, value in IDD_KNOWN.items():
        assert figures[f"idd_{block}_na"] == pytest.approx(value, rel=1e-6)
    assert figures["idd_total_na"] == pytest.approx(sum(IDD_KNOWN.values()), rel=1e-5)


@pytest.mark.parametrize("scale", [1.015, 0.985])
def test_idd_blocks_that_miss_the_total_fail(tmp_path, capsys, scale):
    """A supply current 1.5 % off the blocks' sum, either way: the run fails with no figure."""
    lines = open(IDD_CASE).read().splitlines()
    index = lines[0].split().index("idd")
    changed = [lines[0]] + [" " + " ".join(f"{float(field) * scale:.9e}" if column == index else field
                                           for column, field in enumerate(line.split()))
                            for line in lines[1:]]
    assert run_idd(tmp_path, "\n".join(changed) + "\n") == 1
    captured = capsys.readouterr()
    assert "idd_total_na" not in captured.out
    assert "apart" in captured.err


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(" i_core", " i_cores"), "no column i_core"),
    (lambda text: text.replace("2.800000000e-09", "2.8e-09x"), "not a number"),
    (lambda text: "\n".join(text.splitlines()[:1] + text.splitlines()[60:]) + "\n", "not covered"),
])
def test_idd_blocks_refuse_garbled_input(tmp_path, capsys, change, message):
    assert run_idd(tmp_path, change(open(IDD_CASE).read())) == 1
    assert message in capsys.readouterr().err


# Power-down benches

PD_COLUMNS = (" time v(vout) v(vdd_pin) v(pd) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick)"
              " v(xdut.xo.xsup.kick) ibias idd")


def pd_table(times, pd, vout, idd=lambda time: 30e-12, supply=lambda time: 1.8,
             started=lambda time: True, vreg_of=None, ibias_of=None):
    """A pd-style table on the ff 70 C running values: nodes at their started levels where
    started(time), else at their power-down levels; vout, pd, idd and supply are functions, and
    vreg_of and ibias_of, where given, set VREG and the bias current in place of those levels."""
    rows = [PD_COLUMNS]
    for time in times:
        if started(time):
            vreg, vbn, ibias = 0.85, 0.42, 1.9e-9
        else:
            vreg, vbn, ibias = 1e-4, 1e-4, 1e-15
        if vreg_of is not None:
            vreg = vreg_of(time)
        if ibias_of is not None:
            ibias = ibias_of(time)
        rows.append(f" {time:.9e} {vout(time):.9e} {supply(time):.6f} {pd(time):.6f} {vreg:.6f}"
                    f" {vbn:.6f} 0.001 0.001 {ibias:.4e} {idd(time):.6e}")
    return "\n".join(rows) + "\n"


def pulse(rise, fall, edge=1e-9, high=1.95):
    """PD up at rise (in 1 ns), starting down at fall over edge."""
    def level(time):
        if time < rise:
            return 0.0
        if time < fall:
            return high
        return max(0.0, high * (1.0 - (time - fall) / edge))
    return level


def wake_vout(fall, tau, low=(0.0,)):
    """VOUT at 0.308 V, held at VSS from the pulse's rise, back with tau after fall."""
    def value(time):
        if time < fall:
            return 0.308 if time < low[0] else 0.0
        return 0.308 * (1.0 - math.exp(-(time - fall) / tau))
    return value


def pd_grid(stop, step=5e-6, extra=()):
    points = {round(index * step, 12) for index in range(int(stop / step) + 1)}
    points.update(round(time, 12) for time in extra)
    return sorted(points)


def test_pd_pulses_known_edges_and_a_slow_fall():
    times = pd_grid(30e-3, extra=[8e-3 + 1e-9, 12e-3 + 1e-9, 20e-3, 21e-3])
    one = pulse(8e-3, 12e-3)
    two = pulse(16e-3, 20e-3, edge=1e-3)
    pulses = measure.pd_pulses(times, [max(one(t), two(t)) for t in times])
    assert len(pulses) == 2
    assert pulses[0][0] == pytest.approx(8e-3, abs=1e-8)
    assert pulses[0][1] == pytest.approx(12e-3, abs=1e-8)
    # a 1 ms fall starts at the plateau's end, not at its half-way point
    assert pulses[1][1] == pytest.approx(20e-3, abs=2e-5)
    assert pulses[1][2] == pytest.approx(20.5e-3, abs=1e-5)


@pytest.mark.parametrize("pd, message", [
    (lambda time: 0.0, "never rises"),
    (lambda time: 1.8 if time > 5e-3 else 0.0, "still high"),
])
def test_pd_pulses_refuse_a_missing_or_open_pulse(pd, message):
    times = pd_grid(10e-3)
    with pytest.raises(BenchError, match=message):
        measure.pd_pulses(times, [pd(time) for time in times])


def test_pd_bench_known_figures(tmp_path, capsys):
    """PD up at 8 ms, down at 12 ms; VREG under 1 % by 5 us; 30 pA while down; VOUT at 20 uV
    after 1 ms; back with tau 0.5 ms, which leaves the 1 % band at tau ln 100."""
    rise, fall, tau = 8e-3, 12e-3, 0.5e-3
    times = pd_grid(28e-3, extra=[rise + 1e-9, fall + 1e-9])
    def vout(time):
        if rise <= time < fall:
            return 2e-5 if time >= rise + 1e-3 else 0.1
        return wake_vout(fall, tau)(time) if time >= fall else 0.308
    def vreg_started(time):
        return not (rise + 5e-6 <= time < fall + 1e-4)
    text = pd_table(times, pulse(rise, fall), vout,
                    idd=lambda time: 30e-12 if rise < time < fall else 30e-9,
                    started=vreg_started)
    assert run_bench(tmp_path, "pd", text) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["idd_pd_pa"] == pytest.approx(30.0, rel=1e-6)
    assert figures["pd_vout_mv"] == pytest.approx(0.02, rel=1e-6)
    assert figures["vreg_discharge_us"] == pytest.approx(5.0, abs=0.01)
    assert figures["wake_us"] == pytest.approx(tau * math.log(100.0) * 1e6, rel=2e-2)


def test_pd_bench_that_never_wakes_gives_no_figure(tmp_path, capsys):
    rise, fall = 8e-3, 12e-3
    times = pd_grid(28e-3, extra=[rise + 1e-9, fall + 1e-9])
    text = pd_table(times, pulse(rise, fall), lambda time: 0.308 if time < rise else 0.0,
                    started=lambda time: time < rise)
    assert run_bench(tmp_path, "pd", text) == 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not a started circuit" in captured.err


@pytest.mark.parametrize("taus, slowest", [
    ((0.4e-3, 0.6e-3, 0.3e-3, 0.3e-3), 0.6e-3),
    ((0.3e-3, 0.3e-3, 0.3e-3, 0.6e-3), 0.6e-3),
])
def test_wake_bench_known_wake_times_and_the_slowest(tmp_path, capsys, taus, slowest):
    pulses = [(8e-3, 8.1e-3, 1e-9), (25e-3, 25.1e-3, 1e-3), (43e-3, 53e-3, 1e-9), (70e-3, 80e-3, 1e-3)]
    times = pd_grid(97e-3, step=10e-6, extra=[p[0] + 1e-9 for p in pulses] + [p[1] + 1e-9 for p in pulses])
    levels = [pulse(*p) for p in pulses]
    def vout(time):
        value = 0.308
        for (rise, fall, _), tau in zip(pulses, taus):
            if time >= rise:
                value = 0.0 if time < fall else 0.308 * (1.0 - math.exp(-(time - fall) / tau))
        return value
    text = pd_table(times, lambda time: max(level(time) for level in levels), vout)
    assert run_bench(tmp_path, "wake", text) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["wake_us"] == pytest.approx(slowest * math.log(100.0) * 1e6, rel=2e-2)
    assert figures["wake_min_1ns_us"] == pytest.approx(taus[0] * math.log(100.0) * 1e6, rel=2e-2)
    assert figures["pd_10ms_1ns_high_us"] == pytest.approx(10000.0, rel=1e-6)


def test_brownout_known_recovery(tmp_path, capsys):
    """The supply down to 0.5 V from 8.01 to 9.01 ms, back by 9.02 ms; VOUT back with tau 0.8 ms
    from 9.01 ms, the last point of the dip's floor."""
    tau = 0.8e-3
    text = brownout_table(lambda time: 0.85, lambda time: 1.9e-9)
    assert run_bench(tmp_path, "brownout", text) == 0
    figures = figures_of(capsys.readouterr().out)
    band = 0.01 * 0.308
    assert figures["brownout_us"] == pytest.approx(tau * math.log(0.108 / band) * 1e6, rel=2e-2)
    assert figures["brownout_floor_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["brownout_low_us"] == pytest.approx(1000.0, abs=10.0)


@pytest.mark.parametrize("currents", [(40e-12, 900e-12, 60e-12), (900e-12, 40e-12, 60e-12)])
def test_pd_supply_takes_the_largest_current_after_each_edge(tmp_path, capsys, currents):
    """PD high throughout; ramp from 0.1 to 0.2 ms, edges at 5 and 8 ms: the current 1 ms after
    each of the three moves, in both orders of the two largest."""
    def supply(time):
        points = [(0.0, 0.0), (1e-4, 0.0), (2e-4, 1.1), (5e-3, 1.1), (5.001e-3, 1.8), (8e-3, 1.8),
                  (8.001e-3, 1.1), (11e-3, 1.1)]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return 1.1
    def idd(time):
        if time < 5e-3:
            return currents[0]
        return currents[1] if time < 8e-3 else currents[2]
    rows = [" time v(vout) v(vdd_pin) v(pd) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.g)"
            " v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) idd"]
    for time in pd_grid(11e-3, step=1e-6):
        vout = 3e-4 if 5e-3 < time < 5.1e-3 else 1e-4
        rows.append(f" {time:.9e} {vout:.6e} {supply(time):.6f} 1.95 1e-4 1e-4 1.1 0 0 {idd(time):.6e}")
    assert run_bench(tmp_path, "pd_supply", "\n".join(rows) + "\n") == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["pd_supply_idd_pa"] == pytest.approx(900.0, rel=1e-6)
    assert figures["pd_supply_vout_mv"] == pytest.approx(0.3, rel=1e-6)


def test_pd_supply_refuses_a_missing_edge(tmp_path, capsys):
    rows = [" time v(vout) v(vdd_pin) v(pd) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.g)"
            " v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) idd"]
    for time in pd_grid(11e-3, step=1e-5):
        supply = min(1.1, max(0.0, (time - 1e-4) / 1e-4 * 1.1))
        rows.append(f" {time:.9e} 1e-4 {supply:.6f} 1.95 1e-4 1e-4 1.1 0 0 4e-11")
    assert run_bench(tmp_path, "pd_supply", "\n".join(rows) + "\n") == 1
    assert "fast supply edges" in capsys.readouterr().err


def test_line_step_ignores_the_start_up_ramp(tmp_path, capsys):
    """A steep start-up ramp from 0 V (1.1 V in 30 us) is a fast edge, but not one of the bench's
    four: the bench still finds its own and gives its figures."""
    text = step_table((5e-5,) * 4)
    lines = text.splitlines()
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        time = float(fields[0])
        if time < 3e-5:
            fields[2] = f"{1.1 * time / 3e-5:.6f}"
        rows.append(" " + " ".join(fields))
    times = [float(row.split()[0]) for row in rows[1:]]
    supply = [float(row.split()[2]) for row in rows[1:]]
    assert len(measure.supply_edges(times, supply)) == 5
    assert run_step(tmp_path, "\n".join(rows) + "\n") == 0
    assert figures_of(capsys.readouterr().out)["recovery_us"] > 0.0


def test_sat_leaves_out_a_schematic_device_cut_at_the_column(tmp_path, capsys):
    """A schematic block's device whose name the listing cuts right before its model (here the
    pre-regulator's XMdis, 21 characters) is left out of the listing of every device: it is read
    by name from its own listing. The figures are those of the test input."""
    text = sat_log().replace(
        "     device m.xdut.xo.xcore.x0.ms\n      model xdut.xo.xcore.x0:n\n        vds              0.200000\n      vdsat             0.0450000\n",
        "     device m.xdut.xo.xcore.x0.ms m.xdut.xo.xpreg.xmdis\n      model xdut.xo.xcore.x0:n xdut.xo.xpreg.xmdis:n\n"
        "        vds              0.200000             0.8000000\n      vdsat             0.0450000             0.0400000\n")
    assert "xpreg.xmdis" in text
    assert run_sat(tmp_path, text) == 0
    vt = measure.BOLTZMANN_OVER_Q * 343.15
    assert f"sat_margin_vt = {0.100 / vt:.6g}" in capsys.readouterr().out


# Peaks after an event: the generator's current, VREG and VOUT against their final values

def bump(time, at, width=50e-6):
    """1 at time = at, falling off as a Gaussian of the given width."""
    return math.exp(-((time - at) / width) ** 2)


def test_peaks_known_values():
    """A bump of 3 times the final current, 0.3 V over VREG and 20 % over VOUT, at 2 ms: the
    figures are 4, 0.3 V and 20 %, not their halves, doubles, inverses or the window's edges."""
    times = grid(20e-3, 2001)
    ibias = [1.9e-9 * (1.0 + 3.0 * bump(time, 2e-3)) for time in times]
    vreg = [0.85 + 0.3 * bump(time, 2e-3) for time in times]
    vout = [0.3 * (1.0 + 0.2 * bump(time, 2e-3)) for time in times]
    assert measure.peak_ratio(times, ibias, 0.0, 20e-3) == pytest.approx(4.0, rel=1e-9)
    assert measure.peak_above(times, vreg, 0.0, 20e-3) == pytest.approx(0.3, rel=1e-9)
    assert measure.overshoot_pct(times, vout, 0.0, 20e-3) == pytest.approx(20.0, rel=1e-9)
    # a window that ends before the bump sees none of it
    assert measure.peak_ratio(times, ibias, 0.0, 1.5e-3) == pytest.approx(1.0, abs=1e-6)


def test_peaks_final_is_the_mean_of_the_last_millisecond():
    """A tail that steps from 0.30 to 0.31 V half-way through the last 1 ms has the final value
    0.305 V: the peak of 0.33 V is 0.025 V over it."""
    times = grid(10e-3, 1001)
    vout = [0.33 if abs(time - 2e-3) < 1e-9 else 0.31 if time > 9.5e-3 else 0.30 for time in times]
    assert measure.peak_above(times, vout, 0.0, 10e-3) == pytest.approx(0.025, abs=1e-4)


def test_peak_at_the_window_start_counts_and_one_before_it_does_not():
    """VREG at 1.2 V just before the window, 1.0 V at its first point, then down to 0.85 V."""
    times = grid(20e-3, 2001)
    start = 5e-3
    vreg = [1.2 if time < start else 0.85 + 0.15 * math.exp(-(time - start) / 0.2e-3) for time in times]
    assert measure.peak_above(times, vreg, start, 20e-3) == pytest.approx(0.15, rel=1e-9)
    assert measure.peak_above(times, vreg, 0.0, 20e-3) == pytest.approx(0.35, rel=1e-9)


@pytest.mark.parametrize("times, values, start, stop, message", [
    ([0.0, 1e-3, 2e-3], [1.0, 1.0], 0.0, 2e-3, "times for"),
    (grid(2e-3, 21), [1.0] * 21, 0.0, 0.5e-3, "shorter"),
    ([0.0, 1e-3, 2e-3], [1.0, 1.0, 1.0], 3e-3, 5e-3, "no points"),
    ([0.0, 1e-3, 2e-3], [1.0, -1e-15, -1e-15], 0.0, 2e-3, "not positive"),
])
def test_peaks_refuse_what_they_cannot_judge(times, values, start, stop, message):
    with pytest.raises(BenchError, match=message):
        measure.peak_ratio(times, values, start, stop)


def startup_table(vout, ibias, vreg, stop=25e-3, step=10e-6):
    """A start-up table on the ff 70 C running values; vout, ibias and vreg are functions."""
    rows = [" time v(vout) v(vdd_pin) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick)"
            " v(xdut.xo.xsup.kick) ibias"]
    for time in grid(stop, round(stop / step) + 1):
        supply = min(1.8, 1.8 * time / 100e-6)
        rows.append(f" {time:.9e} {vout(time):.9e} {supply:.6f} {vreg(time):.9e} 0.42 0.001 0.001"
                    f" {ibias(time):.9e}")
    return "\n".join(rows) + "\n"


@pytest.mark.parametrize("early, late", [(3.0, 0.5), (0.5, 3.0)])
def test_startup_peaks_before_and_after_the_settling_point(tmp_path, capsys, early, late):
    """VOUT 20 % over its final value at 1 ms leaves the 1 % band for good near 1.09 ms, and
    bumps by 0.5 % at 12 ms, after the settling point: its overshoot is the early 20 %. The
    current and VREG bump at both times, each order of the two sizes: the larger counts."""
    def vout(time):
        return 0.308 * (1.0 + 0.2 * bump(time, 1e-3) + 0.005 * bump(time, 12e-3))
    def ibias(time):
        return 1.9e-9 * (1.0 + early * bump(time, 1e-3) + late * bump(time, 12e-3))
    def vreg(time):
        return 0.85 + 0.1 * (early * bump(time, 1e-3) + late * bump(time, 12e-3))
    assert run_bench(tmp_path, "startup", startup_table(vout, ibias, vreg)) == 0
    figures = figures_of(capsys.readouterr().out)
    settled = 1e-3 + 50e-6 * math.sqrt(math.log(20.0))
    assert figures["t_settle_us"] == pytest.approx(settled * 1e6, abs=2.0)
    assert figures["igen_peak"] == pytest.approx(4.0, rel=1e-6)
    assert figures["vreg_peak_v"] == pytest.approx(0.3, rel=1e-6)
    assert figures["overshoot_pct"] == pytest.approx(20.0, rel=1e-6)


@pytest.mark.parametrize("drop, message", [("ibias", "no column ibias"), ("v(xdut.vreg)", "node vreg")])
def test_startup_peaks_fail_without_their_column(tmp_path, capsys, drop, message):
    text = startup_table(lambda time: 0.308 * (1.0 - math.exp(-time / 0.5e-3)),
                         lambda time: 1.9e-9, lambda time: 0.85)
    lines = [line.split() for line in text.splitlines()]
    index = lines[0].index(drop)
    text = "\n".join(" " + " ".join(fields[:index] + fields[index + 1:]) for fields in lines) + "\n"
    assert run_bench(tmp_path, "startup", text) == 1
    assert message in capsys.readouterr().err


def test_startup_peaks_fail_on_a_garbled_row(tmp_path, capsys):
    text = startup_table(lambda time: 0.308 * (1.0 - math.exp(-time / 0.5e-3)),
                         lambda time: 1.9e-9, lambda time: 0.85)
    lines = text.splitlines()
    lines[100] = lines[100].replace("e-09", "e-0x", 1)
    assert run_bench(tmp_path, "startup", "\n".join(lines) + "\n") == 1
    assert "not a number" in capsys.readouterr().err


WAKE_PULSES = [(8e-3, 8.1e-3, 1e-9), (25e-3, 25.1e-3, 1e-3), (43e-3, 53e-3, 1e-9), (70e-3, 80e-3, 1e-3)]


def wake_peak_table(heights):
    """The wake bench's four pulses; VOUT back with tau 20 us after each fall, and 0.5 ms later the
    current bumps to 1 + h times its final value, VREG by 0.1 h V and VOUT by 2 h %, for the
    case's h in heights."""
    times = pd_grid(97e-3, step=10e-6, extra=[p[0] + 1e-9 for p in WAKE_PULSES] + [p[1] + 1e-9 for p in WAKE_PULSES])
    levels = [pulse(*p) for p in WAKE_PULSES]
    def rise_of(time):
        return sum(height * bump(time, fall + 0.5e-3) for (_, fall, _), height in zip(WAKE_PULSES, heights))
    def vout(time):
        value = 0.308
        for rise, fall, _ in WAKE_PULSES:
            if time >= rise:
                value = 0.0 if time < fall else 0.308 * (1.0 - math.exp(-(time - fall) / 20e-6))
        return value * (1.0 + 0.02 * rise_of(time))
    return pd_table(times, lambda time: max(level(time) for level in levels), vout,
                    vreg_of=lambda time: 0.85 + 0.1 * rise_of(time),
                    ibias_of=lambda time: 1.9e-9 * (1.0 + rise_of(time)))


@pytest.mark.parametrize("heights", [(1.0, 2.0, 5.0, 3.0), (5.0, 3.0, 1.0, 2.0)])
def test_wake_bench_peaks_of_each_case_and_the_largest(tmp_path, capsys, heights):
    assert run_bench(tmp_path, "wake", wake_peak_table(heights)) == 0
    figures = figures_of(capsys.readouterr().out)
    for name, height in zip(measure.WAKE_CASES, heights):
        assert figures[f"igen_peak_{name}"] == pytest.approx(1.0 + height, rel=1e-4)
        assert figures[f"vreg_peak_{name}_v"] == pytest.approx(0.1 * height, rel=1e-4)
        assert figures[f"overshoot_{name}_pct"] == pytest.approx(2.0 * height, rel=1e-3)
    assert figures["igen_peak"] == pytest.approx(6.0, rel=1e-4)
    assert figures["vreg_peak_v"] == pytest.approx(0.5, rel=1e-4)
    assert figures["overshoot_pct"] == pytest.approx(10.0, rel=1e-3)


def test_short_wake_bench_one_case(tmp_path, capsys):
    """PD up at 8 ms for 100 us, down over 1 ms; VOUT back with tau 0.6 ms from the fall's start,
    the current bumping to 3 times its final value 0.5 ms after it."""
    rise, fall, tau = 8e-3, 8.1e-3, 0.6e-3
    times = pd_grid(26e-3, step=10e-6, extra=[rise + 1e-9])
    def vout(time):
        return wake_vout(fall, tau, low=(rise,))(time)
    text = pd_table(times, pulse(rise, fall, edge=1e-3), vout,
                    ibias_of=lambda time: 1.9e-9 * (1.0 + 2.0 * bump(time, fall + 0.5e-3)))
    assert run_bench(tmp_path, "wake_min_1ms", text) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["wake_us"] == pytest.approx(tau * math.log(100.0) * 1e6, rel=2e-2)
    # the fall starts where PD leaves 98 % of its level, 20 us into the 1 ms edge
    assert figures["pd_high_us"] == pytest.approx(120.0, abs=10.0)
    assert figures["igen_peak"] == pytest.approx(3.0, rel=1e-4)
    assert figures["vreg_peak_v"] == pytest.approx(0.0, abs=1e-9)


def test_short_wake_bench_refuses_two_pulses(tmp_path, capsys):
    times = pd_grid(26e-3, step=10e-6)
    one, two = pulse(8e-3, 8.1e-3), pulse(12e-3, 12.1e-3)
    text = pd_table(times, lambda time: max(one(time), two(time)), lambda time: 0.308)
    assert run_bench(tmp_path, "wake_min_1ms", text) == 1
    assert "2 PD pulses, expected 1" in capsys.readouterr().err


def brownout_table(vreg, ibias):
    """The brown-out of test_brownout_known_recovery, with VREG and the current as functions."""
    def supply(time):
        points = [(0.0, 1.8), (8e-3, 1.8), (8.01e-3, 0.5), (9.01e-3, 0.5), (9.02e-3, 1.8), (40e-3, 1.8)]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return 1.8
    def vout(time):
        if time < 8e-3:
            return 0.308
        if time < 9.01e-3:
            return 0.2
        return 0.308 - 0.108 * math.exp(-(time - 9.01e-3) / 0.8e-3)
    rows = [" time v(vout) v(vdd_pin) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) ibias"]
    for time in pd_grid(40e-3, step=5e-6):
        rows.append(f" {time:.9e} {vout(time):.9e} {supply(time):.6f} {vreg(time):.9e} 0.42 0.001 0.001"
                    f" {ibias(time):.9e}")
    return "\n".join(rows) + "\n"


def test_brownout_peaks_from_the_return(tmp_path, capsys):
    """VREG at 1.3 V and the current at 8 times its level during the dip are not counted; at the
    return (9.01 ms, the window's first point) VREG stands 0.2 V high and the current 2.5 times,
    both decaying from there: the peaks sit at the window's very start."""
    back = 9.01e-3
    def vreg(time):
        if 8e-3 < time < back - 1e-9:
            return 1.3
        return 0.85 + (0.2 * math.exp(-(time - back) / 0.3e-3) if time >= back - 1e-9 else 0.0)
    def ibias(time):
        if 8e-3 < time < back - 1e-9:
            return 8.0 * 1.9e-9
        return 1.9e-9 * (1.0 + (1.5 * math.exp(-(time - back) / 0.3e-3) if time >= back - 1e-9 else 0.0))
    assert run_bench(tmp_path, "brownout", brownout_table(vreg, ibias)) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["vreg_peak_v"] == pytest.approx(0.2, rel=1e-3)
    assert figures["igen_peak"] == pytest.approx(2.5, rel=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=1e-3)


# The least rejection over the sweep

def sweep(decades=6, per_decade=20):
    return [10 ** (index / per_decade) for index in range(decades * per_decade + 1)]


def rejection_phasors(frequencies, rejection):
    """Supply-pin phasors of 1 V at varied phase and outputs at the given rejection (dB)."""
    pins = [cmath.exp(1j * 0.1 * index) for index in range(len(frequencies))]
    outputs = [pin * 10 ** (-rejection(frequency) / 20.0) for pin, frequency in zip(pins, frequencies)]
    return outputs, pins


def valley(frequency, at=5e3, depth=32.0):
    """A rejection curve with its least value, depth dB, at the frequency at."""
    return depth + 6.0 * math.log10(frequency / at) ** 2


def test_least_rejection_known_minimum():
    frequencies = sweep()
    outputs, pins = rejection_phasors(frequencies, lambda frequency: valley(frequency, 10 ** (74 / 20)))
    least, where = measure.least_rejection(frequencies, outputs, pins)
    assert least == pytest.approx(32.0, abs=1e-9)
    assert where == pytest.approx(10 ** (74 / 20), rel=1e-9)


@pytest.mark.parametrize("end", [0, -1])
def test_least_rejection_at_either_end_of_the_sweep(end):
    """Rejection rising (or falling) across the whole sweep: the least is at its first (or last)
    point, taken there and not extrapolated beyond it."""
    frequencies = sweep()
    slope = 5.0 if end == 0 else -5.0
    outputs, pins = rejection_phasors(frequencies, lambda frequency: 60.0 + slope * math.log10(frequency))
    least, where = measure.least_rejection(frequencies, outputs, pins)
    assert where == frequencies[end]
    assert least == pytest.approx(60.0 + slope * math.log10(frequencies[end]), abs=1e-9)


@pytest.mark.parametrize("frequencies, outputs, pins, message", [
    ([1.0, 10.0, 100.0], [0.01, 0.01, 0.01], [1.0, 0.0, 1.0], "phasor is zero"),
    ([1.0, 10.0, 10.0], [0.01, 0.01, 0.01], [1.0, 1.0, 1.0], "not increasing"),
    ([1.0, 10.0], [0.01, 0.01, 0.01], [1.0, 1.0, 1.0], "frequencies for"),
    ([1.0, 10.0, 100.0], [0.01, 0.01], [1.0, 1.0, 1.0], "phasors for"),
])
def test_least_rejection_refuses_garbled_input(frequencies, outputs, pins, message):
    with pytest.raises(BenchError, match=message):
        measure.least_rejection(frequencies, outputs, pins)


def psrr_files(tmp_path, frequencies, outputs, pins):
    write(tmp_path / "psrr_op.dat", " v(vout) v(vdd_pin) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick)"
          " v(xdut.xo.xsup.kick) ibias\n 0.308 1.1 0.85 0.42 0.001 0.001 1.9e-9\n")
    rows = [" frequency v(vout) v(vout) v(vdd_pin) v(vdd_pin)"]
    for frequency, out, pin in zip(frequencies, outputs, pins):
        rows.append(f" {frequency:.9e} {out.real:.12e} {out.imag:.12e} {pin.real:.12e} {pin.imag:.12e}")
    return "\n".join(rows) + "\n"


def test_psrr_bench_prints_the_least_rejection(tmp_path, capsys):
    frequencies = sweep()
    outputs, pins = rejection_phasors(frequencies, valley)
    assert run_bench(tmp_path, "psrr", psrr_files(tmp_path, frequencies, outputs, pins)) == 0
    figures = figures_of(capsys.readouterr().out)
    nearest = min(frequencies, key=lambda frequency: abs(math.log(frequency / 5e3)))
    assert figures["psrr_worst_hz"] == pytest.approx(nearest, rel=1e-5)
    assert figures["psrr_worst_db"] == pytest.approx(valley(nearest), abs=1e-5)
    assert figures["psrr100_db"] == pytest.approx(valley(100.0), abs=0.05)


def test_psrr_bench_fails_on_a_garbled_sweep(tmp_path, capsys):
    frequencies = sweep()
    outputs, pins = rejection_phasors(frequencies, valley)
    text = psrr_files(tmp_path, frequencies, outputs, pins).splitlines()
    text[50] = " ".join(text[50].split()[:-1])
    assert run_bench(tmp_path, "psrr", "\n".join(text) + "\n") == 1
    assert "fields" in capsys.readouterr().err


@pytest.mark.parametrize("bench", ["startup_100ms", "wake_min_1ms", "psrr", "restart"])
def test_new_benches_fail_without_their_tables(tmp_path, capsys, bench):
    cwd = os.getcwd()
    os.chdir(tmp_path)
    try:
        assert measure.main(["measure.py", bench]) == 1
    finally:
        os.chdir(cwd)
    assert "missing" in capsys.readouterr().err


# Restarts after a loss of the supply

RESTART_LOSSES = ((8e-3, 0.3e-3), (24.5e-3, 1e-3), (41.7e-3, 5e-3))   # (fall starts, time at 0 V)
RESTART_EDGE_S = 100e-6


def restart_supply(losses=RESTART_LOSSES, level=1.8):
    """The restart bench's supply: up in 100 us, then each loss falls in 100 us, stays at 0 V and
    comes back in 100 us."""
    points = [(0.0, 0.0), (RESTART_EDGE_S, level)]
    for fall, off in losses:
        points += [(fall, level), (fall + RESTART_EDGE_S, 0.0), (fall + RESTART_EDGE_S + off, 0.0),
                   (fall + 2 * RESTART_EDGE_S + off, level)]
    def supply(time):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1
        return level
    return supply


def restart_table(taus, losses=RESTART_LOSSES, stop=63e-3, stuck=None):
    """A restart table on the ff 70 C running values: VOUT at 0.308 V, at 0 V from half-way down
    each loss's fall and back with tau from the start of its return ramp; the case numbered stuck (from 0)
    never comes back."""
    supply = restart_supply(losses)
    returns = [fall + RESTART_EDGE_S + off for fall, off in losses]
    rows = [" time v(vout) v(vdd_pin) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick)"
            " v(xdut.xo.xsup.kick) ibias"]
    for time in pd_grid(stop, step=10e-6):
        vout, state = 0.308, "0.85 0.42 0.001 0.001 1.9e-9"
        for number, ((fall, _), back, tau) in enumerate(zip(losses, returns, taus)):
            if time >= fall + RESTART_EDGE_S / 2:
                if time < back or number == stuck:
                    vout, state = 0.0, "0.0 0.0 0.0 0.0 1e-15"
                else:
                    vout, state = 0.308 * (1.0 - math.exp(-(time - back) / tau)), "0.85 0.42 0.001 0.001 1.9e-9"
        rows.append(f" {time:.9e} {vout:.9e} {supply(time):.6f} {state}")
    return "\n".join(rows) + "\n"


@pytest.mark.parametrize("taus, slowest", [
    ((0.6e-3, 0.4e-3, 0.3e-3), 0),
    ((0.3e-3, 0.4e-3, 0.6e-3), 2),
])
def test_restart_known_times_and_the_slowest(tmp_path, capsys, taus, slowest):
    """VOUT back from 0 V with tau leaves the 1 % band at tau ln 100 after the ramp's start; the
    pin stands under 10 mV for the time at 0 V and 2 x 0.56 us of the 1.8 V edges."""
    assert run_bench(tmp_path, "restart", restart_table(taus)) == 0
    figures = figures_of(capsys.readouterr().out)
    for name, tau, (_, off) in zip(("0p3ms", "1ms", "5ms"), taus, RESTART_LOSSES):
        assert figures[f"restart_{name}_us"] == pytest.approx(tau * math.log(100.0) * 1e6, rel=2e-2)
        assert figures[f"off_{name}_us"] == pytest.approx(off * 1e6, abs=12.0)
    assert figures["restart_us"] == pytest.approx(taus[slowest] * math.log(100.0) * 1e6, rel=2e-2)


def test_restart_that_does_not_come_back_gives_no_figure(tmp_path, capsys):
    assert run_bench(tmp_path, "restart", restart_table((0.3e-3, 0.3e-3, 0.3e-3), stuck=1)) == 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "after loss 2 (1ms): not a started circuit" in captured.err


@pytest.mark.parametrize("losses, stop, message", [
    (RESTART_LOSSES[:2], 63e-3, "2 losses of the supply, expected 3"),
    (RESTART_LOSSES, 46e-3, "still lost at the end"),
])
def test_restart_refuses_a_missing_or_open_loss(tmp_path, capsys, losses, stop, message):
    assert run_bench(tmp_path, "restart", restart_table((0.3e-3,) * 3, losses=losses, stop=stop)) == 1
    assert message in capsys.readouterr().err


def test_restart_fails_on_a_garbled_row(tmp_path, capsys):
    text = restart_table((0.3e-3,) * 3).splitlines()
    text[100] = text[100].rsplit(" ", 1)[0]
    assert run_bench(tmp_path, "restart", "\n".join(text) + "\n") == 1
    assert capsys.readouterr().err != ""
