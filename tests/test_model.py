import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import regulate
from measure.waveform import crossings, load

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
RECORDS = ROOT / "build" / "model" / "cases"

# code steps of the model
VBOOT_STEP = 3.2e-3
VDD_STEP = 2e-3
PUMP_STEP = 5e-6
SUPPLY_STEP = 0.5e-6
CODE_TOP = 1023

# d_cosim's output delay in the subcircuit, and the decks' maximum step
LAG = 0.1e-9
MAX_STEP = 0.1e-9

# the decks' circuit: 100 pF load, 50 pF in the model, 3.4 MOhm divider, 1.2 V supply
CAPACITANCE = 150e-12
DIVIDER = 3.4e6
VDD = 1.2


@pytest.fixture(scope="module")
def model():
    result = subprocess.run(["make", "--no-print-directory", "model"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (ROOT / "build" / "model" / "wlpump.so").is_file()


def parameters(name):
    values = {}
    for line in (CASES / name).read_text().splitlines():
        if line.strip():
            key, value = line.split()
            values[key] = float(value)
    return values


def run(deck, parameter_file):
    """Run a case deck from the project folder with the given parameter file; return ngspice's result and log."""
    RECORDS.mkdir(parents=True, exist_ok=True)
    (RECORDS / f"{deck}.txt").unlink(missing_ok=True)
    environment = dict(os.environ, WLPUMP_PARAMETERS=str(parameter_file))
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / f"{deck}.cir")], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    return result, result.stdout + result.stderr


def simulate(deck, parameter_name):
    result, log = run(deck, CASES / parameter_name)
    assert result.returncode == 0, log
    # ngspice only warns of a late output, an input event in the past or a port count that does not match the model
    assert "warning" not in log.lower(), log
    return load(RECORDS / f"{deck}.txt"), log


def code(value, step):
    return min(max(math.floor(value / step + 0.5), 0), CODE_TOP)


def pump(values, sel):
    """Source and resistance of one range's band line at the decks' supply, where the case files put all three points on it."""
    low_v, low_a = values[f"pump_low_v_sel{sel}"], values[f"pump_low_a_sel{sel}"]
    resistance = (values[f"pump_high_v_sel{sel}"] - low_v) / (low_a - values[f"pump_high_a_sel{sel}"])
    return (low_v + low_a * resistance) * VDD / values["supply_v"], resistance


def pump_current(values, sel, vboot, vdd):
    """The pump's current, piecewise linear through its band levels and its open-circuit voltage."""
    scale = vdd / values["supply_v"]
    level = vboot / scale
    low_v, low_a = values[f"pump_low_v_sel{sel}"], values[f"pump_low_a_sel{sel}"]
    high_v, high_a = values[f"pump_high_v_sel{sel}"], values[f"pump_high_a_sel{sel}"]
    open_v = values[f"pump_open_v_sel{sel}"]
    if level < high_v:
        current = low_a + (level - low_v) * (high_a - low_a) / (high_v - low_v)
    else:
        current = high_a * (open_v - level) / (open_v - high_v)
    return max(0.0, current * scale)


def floating_code(value):
    """The supply code: three exponent bits over seven mantissa bits."""
    count = value / SUPPLY_STEP
    if count <= 0:
        return 0
    exponent = 0
    while exponent < 7 and math.floor(count / 2 ** exponent + 0.5) > 127:
        exponent += 1
    return exponent * 128 + min(math.floor(count / 2 ** exponent + 0.5), 127)


def supply_of(codes):
    """The supply current that codes stand for."""
    codes = np.round(codes).astype(int)
    return (codes % 128) * 2.0 ** (codes // 128) * SUPPLY_STEP


def packet(values, sel):
    return 1 / (2 * values[f"slices_sel{sel}"] * values["ring_frequency_hz"])


def whole(codes):
    """Samples at which a code is settled, not inside the output bridge's 10 ps ramp."""
    return np.abs(codes - np.round(codes)) < 1e-6


# settling with the comparator out of reach


def test_settling_follows_the_exponential(model):
    values = parameters("settle.par")
    waves, _ = simulate("settle", "settle.par")
    time, vboot = waves["time"], waves["vboot"]
    load_current, start_v = 200e-6, 1.2
    open_v, resistance = pump(values, 1)

    # RUN rises after the comparator's delay and stays high
    rises = crossings(time, waves["run"], VDD / 2, "rise")
    assert len(rises) == 1 and len(crossings(time, waves["run"], VDD / 2, "fall")) == 0
    assert rises[0] == pytest.approx(values["delay_rise_s_sel1"] + LAG, abs=MAX_STEP)

    # before the pump starts, the load and the divider drain the reservoir
    start = values["delay_rise_s_sel1"] + values["ring_start_s_sel1"] + LAG
    drain_tau = DIVIDER * CAPACITANCE
    initial_v = -load_current * DIVIDER + (start_v + load_current * DIVIDER) * math.exp(-start / drain_tau)
    assert waves["pump_code"][time < start - MAX_STEP].max() == 0

    # then a source of open_v behind its resistance charges it
    conductance = 1 / resistance + 1 / DIVIDER
    final_v = (open_v / resistance - load_current) / conductance
    tau = CAPACITANCE / conductance
    after = time > start
    elapsed = time[after] - start
    expected = final_v + (initial_v - final_v) * np.exp(-elapsed / tau)

    # Holding each packet's current from its start, 0.1 ns of output delay and one step of input delay act as a lag
    # of half a packet and those delays; in a first-order loop a lag moves V by at most the lag times |dV/dt| times
    # t/tau. Rounding the current to 5 uA and VBOOT to 3.2 mV moves the source by at most 2.5 uA and 1.6 mV, which
    # the loop turns into at most that current times the parallel resistance.
    lag = packet(values, 1) / 2 + LAG + MAX_STEP
    slope = abs(initial_v - final_v) / tau * np.exp(-elapsed / tau)
    rounding = (PUMP_STEP / 2 + VBOOT_STEP / 2 / resistance) / conductance
    tolerance = lag * slope * elapsed / tau + rounding
    error = vboot[after] - expected
    assert np.all(np.abs(error) <= tolerance), f"worst error {np.abs(error).max() * 1e3:.2f} mV"
    assert vboot[-1] == pytest.approx(final_v, abs=rounding)

    # supply current: idle before the pump starts, then running plus the gain times the pump current
    codes = whole(waves["pump_code"]) & whole(waves["supply_code"])
    idle = codes & (time > LAG + MAX_STEP) & (time < start - MAX_STEP)
    assert np.all(waves["supply_code"][idle] == floating_code(values["supply_idle_a"]))
    # the idle current reads within a tenth
    assert supply_of(waves["supply_code"][idle]) == pytest.approx(values["supply_idle_a"], rel=0.1)
    running = codes & after
    supply = (values["supply_idle_a"] + values["supply_running_a_sel1"]
              + values["supply_gain_sel1"] * waves["pump_code"][running] * PUMP_STEP)
    # the pump code's rounding, and half a step of the supply code, whose mantissa is at least 64 above 127 steps
    bound = values["supply_gain_sel1"] * PUMP_STEP / 2 + np.maximum(SUPPLY_STEP / 2, supply / 128)
    assert np.all(np.abs(supply_of(waves["supply_code"][running]) - supply) <= bound + 1e-12)

    # packets of the five slices, two each ring period
    changes = time[1:][np.diff(waves["pump_code"]) != 0]
    gaps = np.diff(changes)
    gaps = gaps[gaps > 0.1 * packet(values, 1)]
    assert np.median(gaps[:200]) == pytest.approx(packet(values, 1), rel=1e-3)


# trip points with a strong pump and a slow load


@pytest.mark.parametrize("sel, start, stop", [(0, 0.5e-6, 3e-6), (1, 3.5e-6, 6e-6)])
def test_band_matches_trip_points(model, sel, start, stop):
    values = parameters("trip.par")
    waves, _ = simulate("trip", "trip.par")
    time, vboot = waves["time"], waves["vboot"]
    load_current = 20e-6
    open_v, resistance = pump(values, sel)
    ratio = values[f"divider_ratio_sel{sel}"]
    top_v, bottom_v = values["trip_up_v"] / ratio, values["trip_down_v"] / ratio

    # VBOOT keeps rising from the tap's crossing until the pump freezes, and keeps falling until it starts again
    up_slope = ((open_v - top_v) / resistance - load_current - top_v / DIVIDER) / CAPACITANCE
    down_slope = (load_current + bottom_v / DIVIDER) / CAPACITANCE
    overshoot = up_slope * (values["delay_fall_s_sel1"] + values["freeze_s_sel1"] + LAG)
    undershoot = down_slope * (values["delay_rise_s_sel1"] + values["ring_start_s_sel1"] + LAG)

    rises = crossings(time, waves["run"], VDD / 2, "rise")
    rises = rises[(rises > start) & (rises < stop)]
    assert len(rises) >= 4, f"{len(rises)} bursts in the window"
    for first, last in zip(rises[:-1], rises[1:]):
        cycle = (time >= first) & (time < last)
        # within a code of VBOOT, where the tap crosses, and the slope over one step, where RUN sees it
        assert vboot[cycle].max() == pytest.approx(top_v + overshoot, abs=VBOOT_STEP + up_slope * MAX_STEP)
        assert vboot[cycle].min() == pytest.approx(bottom_v - undershoot, abs=VBOOT_STEP + down_slope * MAX_STEP)


# codes at both ends of their range


# VBOOT, SEL and VDD of each 200 ns phase of the deck
PHASES = [(0.0, 0, 1.2), (3.4, 0, 1.2), (3.4, 1, 1.2), (0.0, 1, 1.2), (-0.2, 0, 1.2), (1.0, 0, 2.2)]


def test_codes_clamp_at_both_ends(model):
    values = parameters("ends.par")
    waves, _ = simulate("ends", "ends.par")
    time = waves["time"]
    assert np.all(waves["run"][time > 10e-9] > VDD / 2)
    for index, (vboot, sel, vdd) in enumerate(PHASES):
        at = np.searchsorted(time, (200 * index + 190) * 1e-9)
        vboot_code, vdd_code = code(vboot, VBOOT_STEP), code(vdd, VDD_STEP)
        current = pump_current(values, sel, vboot_code * VBOOT_STEP, vdd_code * VDD_STEP)
        supply = values["supply_idle_a"] + values[f"supply_running_a_sel{sel}"] + values[f"supply_gain_sel{sel}"] * current
        assert waves["vboot_code"][at] == vboot_code, f"phase {index}"
        assert waves["vdd_code"][at] == vdd_code, f"phase {index}"
        assert waves["pump_code"][at] == code(current, PUMP_STEP), f"phase {index}"
        assert waves["supply_code"][at] == floating_code(supply), f"phase {index}"

    # above full scale VBOOT reads 1023 and, below the open-circuit voltage, gets no current
    at = np.searchsorted(time, 390e-9)
    assert waves["vboot_code"][at] == CODE_TOP and waves["pump_code"][at] == 0
    # at and below 0 V VBOOT reads 0; the pump current and the supply current clamp at 1023
    at = np.searchsorted(time, 790e-9)
    assert waves["vboot_code"][at] == 0
    assert waves["pump_code"][at] == CODE_TOP and waves["supply_code"][at] == CODE_TOP
    assert waves["vboot_code"][np.searchsorted(time, 990e-9)] == 0


# parameter files that must stop the run


def garble(text, kind):
    lines = text.splitlines()
    if kind == "missing":
        lines = [line for line in lines if not line.startswith("freeze_s_sel1 ")]
    elif kind == "unknown":
        lines.append("freeze_time_s 0.7e-9")
    elif kind == "repeated":
        lines.append("trip_up_v 10")
    elif kind == "unparsable":
        lines = [line.replace("150e6", "150MHz") for line in lines]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kind, message", [
    ("missing", "freeze_s_sel1 missing"),
    ("unknown", "unknown parameter freeze_time_s"),
    ("repeated", "trip_up_v given twice"),
    ("unparsable", "not a line of a name and a number"),
])
def test_faulty_parameter_file_stops_the_run(model, tmp_path, kind, message):
    path = tmp_path / f"{kind}.par"
    path.write_text(garble((CASES / "settle.par").read_text(), kind))
    result, log = run("settle", path)
    assert result.returncode != 0, log
    assert message in log, log
    assert not (RECORDS / "settle.txt").exists()


@pytest.mark.parametrize("path, message", [
    (CASES / "garbled.par", "not a line of a name and a number"),
    (CASES / "absent.par", "cannot open"),
    ("", "WLPUMP_PARAMETERS names no parameter file"),
])
def test_unreadable_parameter_file_stops_the_run(model, path, message):
    result, log = run("settle", path)
    assert result.returncode != 0, log
    assert message in log, log
    assert not (RECORDS / "settle.txt").exists()


# regulation at 200 uA with the first-cut figures


def test_regulation_at_200_ua(model):
    values = parameters("typical.par")
    waves, log = simulate("regulate", "typical.par")
    time, vboot = waves["time"], waves["vboot"]
    figures = regulate.measure(time, vboot, waves["idd"], waves["run"], VDD, 2.7, 200e-6, 1e-6)
    points = int(log.split("Accepted timepoints =")[1].split()[0])
    seconds = float(log.split("Transient analysis time =")[1].split()[0])
    print(f"accepted time points {points}, transient analysis time {seconds:.2f} s")
    print(", ".join(f"{name} {number:.4g}" for name, number in figures.items()))

    # inside the band that the trip points, delays and slopes give, a code either side
    open_v, resistance = pump(values, 1)
    ratio = values["divider_ratio_sel1"]
    top_v, bottom_v = values["trip_up_v"] / ratio, values["trip_down_v"] / ratio
    up_slope = ((open_v - top_v) / resistance - 200e-6 - top_v / DIVIDER) / CAPACITANCE
    down_slope = (200e-6 + bottom_v / DIVIDER) / CAPACITANCE
    overshoot = up_slope * (values["delay_fall_s_sel1"] + values["freeze_s_sel1"] + LAG)
    undershoot = down_slope * (values["delay_rise_s_sel1"] + values["ring_start_s_sel1"] + LAG)
    settled = vboot[time > 1e-6]
    assert settled.max() <= top_v + overshoot + VBOOT_STEP + up_slope * MAX_STEP
    assert settled.min() >= bottom_v - undershoot - VBOOT_STEP - down_slope * MAX_STEP
    assert abs(figures["vboot_err_pct"]) < 5
