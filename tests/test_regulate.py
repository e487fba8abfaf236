import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import regulate
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
EDGE_US = 0.001


def sample(knots_by_wave, end_us):
    """Piecewise-linear waves on a grid that holds every knot, times in us."""
    knots = [t for points in knots_by_wave.values() for t, _ in points]
    time_us = np.union1d(np.linspace(0, end_us, int(round(end_us * 1000)) + 1), [t for t in knots if t <= end_us])
    waves = {name: np.interp(time_us, *zip(*points)) for name, points in knots_by_wave.items()}
    waves["time"] = time_us * 1e-6
    return waves


def pulses(edges, high, low, start_high):
    """Levels switching at each edge time, with edges centred on it."""
    level = high if start_high else low
    points = [(0.0, level)]
    for time in edges:
        other = low if level == high else high
        points += [(time - EDGE_US / 2, level), (time + EDGE_US / 2, other)]
        level = other
    return points


# under load


def loaded(spikes=()):
    """Start-up transient to 1 us, then a 2.68 to 2.76 V sawtooth of period 0.1 us and a pulsed supply current."""
    rail = [(0.0, 2.4), (1.0, 2.68)]
    current = [(0.0, 3e-3), (0.999, 3e-3), (1.0, 0.1e-3)]
    for period in range(40):
        start = 1.0 + 0.1 * period
        rail += [(start + 0.08, 2.76), (start + 0.1, 2.68)]
        current += pulses([start + 0.01, start + 0.06], 0.9e-3, 0.1e-3, False)[1:] + [(start + 0.1, 0.1e-3)]
    for time, size in spikes:
        rail = [point for point in rail if not time - 0.01 < point[0] < time + 0.01]
        rail += [(time - 0.005, 2.70), (time, 2.70 + size), (time + 0.005, 2.70)]
    rail.sort()
    return sample({"vboot": rail, "idd": current, "run": [(0.0, VDD), (5.0, VDD)]}, 5.0)


def test_mean_ripple_and_current_under_load():
    waves = loaded()
    figures = regulate.measure(waves["time"], waves["vboot"], waves["idd"], waves["run"], VDD, 2.7, 2e-4, 1e-6)
    assert figures["vboot_err_pct"] == pytest.approx((2.72 / 2.7 - 1) * 100, abs=1e-6)
    assert figures["ripple_mv"] == pytest.approx(80.0, abs=1e-6)
    assert figures["idd_ua"] == pytest.approx(500.0, rel=1e-6)
    assert figures["idd_peak_ma"] == pytest.approx(0.9, rel=1e-6)
    assert figures["p_supply_mw"] == pytest.approx(0.6, rel=1e-6)
    assert figures["efficiency_pct"] == pytest.approx(100 * 2.72 * 2e-4 / (1.2 * 5e-4), rel=1e-6)


def test_mean_error_against_low_target():
    waves = loaded()
    figures = regulate.measure(waves["time"], waves["vboot"], waves["idd"], waves["run"], VDD, 2.2, 2e-4, 1e-6)
    assert figures["vboot_err_pct"] == pytest.approx((2.72 / 2.2 - 1) * 100, abs=1e-6)


@pytest.mark.parametrize("spikes", [((2.003, 0.09), (4.003, -0.06)), ((2.003, -0.06), (4.003, 0.09))])
def test_ripple_takes_highest_and_lowest(spikes):
    waves = loaded(spikes)
    figures = regulate.measure(waves["time"], waves["vboot"], waves["idd"], waves["run"], VDD, 2.7, 2e-4, 1e-6)
    assert figures["ripple_mv"] == pytest.approx(150.0, abs=1e-6)


def test_window_under_load_starts_at_settle():
    waves = loaded()
    late = regulate.measure(waves["time"], waves["vboot"], waves["idd"], waves["run"], VDD, 2.7, 2e-4, 3e-6)
    assert late["idd_ua"] == pytest.approx(500.0, rel=1e-6)
    early = regulate.measure(waves["time"], waves["vboot"], waves["idd"], waves["run"], VDD, 2.7, 2e-4, 0.5e-6)
    assert early["ripple_mv"] > 200.0
    assert early["idd_ua"] > 700.0


# without load


def idle(troughs=(2.66, 2.65), falls=3):
    """A start-up burst to 0.5 us, two whole cycles with unequal bursts, then a burst that does not end."""
    run_edges = [0.5, 2.5, 2.7, 4.7, 4.8, 5.5][: 2 * falls]
    run = pulses(run_edges, VDD, 0.0, True)
    # the current edges lead RUN by 1 ns so that the window ends see only the idle current
    current = pulses([time - 0.001 for time in run_edges], 200e-6, 10e-6, True)
    current[:2] = [(0.0, 1e-3), (current[1][0], 1e-3)]
    rail = [(0.0, 2.5), (0.5, 2.70), (2.5, troughs[0]), (2.7, 2.70), (4.7, troughs[1]), (4.8, 2.70), (6.0, 2.6)]
    return sample({"vboot": rail, "idd": current, "run": run}, 6.0)


def test_current_over_the_last_whole_cycle_without_load():
    waves = idle()
    figures = regulate.measure(waves["time"], waves["vboot"], waves["idd"], waves["run"], VDD, 2.7, 0.0, 0.4e-6)
    # from the end of the second burst to the end of the third: 10 uA for 2 us, then 200 uA for 0.1 us
    mean = (10 * 2.0 + 200 * 0.1) / 2.1
    assert figures["idd_ua"] == pytest.approx(mean, rel=1e-6)
    assert figures["p_supply_mw"] == pytest.approx(1.2 * mean * 1e-3, rel=1e-6)
    assert figures["efficiency_pct"] == 0.0
    assert figures["vboot_err_pct"] == pytest.approx(((2.70 + 2.65) / 2 / 2.7 - 1) * 100, abs=1e-6)
    assert figures["run_duty_pct"] == pytest.approx(100 * 0.1 / 2.1, abs=0.1)


def test_first_cycle_without_load_when_only_two_bursts_end():
    waves = idle(falls=2)
    figures = regulate.measure(waves["time"], waves["vboot"], waves["idd"], waves["run"], VDD, 2.7, 0.0, 0.4e-6)
    # from the end of the start-up burst to the end of the second: 10 uA for 2 us, then 200 uA for 0.2 us
    assert figures["idd_ua"] == pytest.approx((10 * 2.0 + 200 * 0.2) / 2.2, rel=1e-6)
    assert figures["vboot_err_pct"] == pytest.approx(((2.70 + 2.66) / 2 / 2.7 - 1) * 100, abs=1e-6)


@pytest.mark.parametrize("troughs", [(2.66, 2.65), (2.65, 2.66)])
def test_ripple_without_load_takes_the_trough_of_its_cycle(troughs):
    waves = idle(troughs)
    figures = regulate.measure(waves["time"], waves["vboot"], waves["idd"], waves["run"], VDD, 2.7, 0.0, 0.4e-6)
    assert figures["ripple_mv"] == pytest.approx((2.70 - troughs[1]) * 1e3, abs=1e-6)


def test_too_few_bursts_fail():
    waves = idle(falls=1)
    with pytest.raises(MeasureError):
        regulate.measure(waves["time"], waves["vboot"], waves["idd"], waves["run"], VDD, 2.7, 0.0, 0.4e-6)


def test_chatter_at_the_end_of_a_burst_is_one_end():
    # RUN high 0 to 0.5, chatters low for 20 ns at 0.45 us, then bursts at 2.5 and 4.7 us
    edges = [0.45, 0.47, 0.5, 2.5, 2.7, 4.7, 4.8, 5.5]
    waves = idle()
    chattering = sample({"run": pulses(edges, VDD, 0.0, True)}, 6.0)
    run = np.interp(waves["time"], chattering["time"], chattering["run"])
    ends = regulate.burst_ends(waves["time"], run, VDD)
    assert ends == pytest.approx([0.5e-6, 2.7e-6, 4.8e-6], abs=2e-9)
    figures = regulate.measure(waves["time"], waves["vboot"], waves["idd"], run, VDD, 2.7, 0.0, 0.4e-6)
    assert figures["run_duty_pct"] == pytest.approx(100 * 0.1 / 2.1, abs=0.1)


def test_duty_of_run_under_load():
    waves = loaded()
    figures = regulate.measure(waves["time"], waves["vboot"], waves["idd"], waves["run"], VDD, 2.7, 2e-4, 1e-6)
    assert figures["run_duty_pct"] == pytest.approx(100.0, abs=1e-6)


def test_negative_load_and_settle_outside_record_fail():
    waves = loaded()
    with pytest.raises(MeasureError):
        regulate.measure(waves["time"], waves["vboot"], waves["idd"], waves["run"], VDD, 2.7, -2e-4, 1e-6)
    with pytest.raises(MeasureError):
        regulate.measure(waves["time"], waves["vboot"], waves["idd"], waves["run"], VDD, 2.7, 2e-4, 6e-6)


def test_current_that_is_not_positive_fails():
    waves = loaded()
    with pytest.raises(MeasureError):
        regulate.measure(waves["time"], waves["vboot"], -waves["idd"], waves["run"], VDD, 2.7, 2e-4, 1e-6)


# script


def write(folder, waves, columns=("time", "vboot", "idd", "run")):
    rows = np.column_stack([waves[name] for name in columns])
    text = " ".join(columns) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n"
    (folder / "regulate.txt").write_text(text)


def script(folder, arguments=("--settle", "1e-6"), **settings):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "SIGNOFF_SEL": "1.0", "SIGNOFF_ILOAD": "0.0002"})
    environment.update(settings)
    environment = {key: value for key, value in environment.items() if value is not None}
    return subprocess.run(
        [sys.executable, "-m", "measure.regulate", *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(number) for name, number in (line.split(" = ") for line in result.stdout.splitlines())}


def test_script_under_load(tmp_path):
    write(tmp_path, loaded())
    figures = figures_of(script(tmp_path))
    assert list(figures) == ["vboot_err_pct", "ripple_mv", "idd_ua", "idd_peak_ma", "p_supply_mw", "efficiency_pct", "run_duty_pct"]
    assert figures["vboot_err_pct"] == pytest.approx((2.72 / 2.7 - 1) * 100, rel=1e-5)
    assert figures["ripple_mv"] == pytest.approx(80.0, rel=1e-5)
    assert figures["idd_ua"] == pytest.approx(500.0, rel=1e-5)
    assert figures["p_supply_mw"] == pytest.approx(0.6, rel=1e-5)
    assert figures["efficiency_pct"] == pytest.approx(100 * 2.72 * 2e-4 / (1.2 * 5e-4), rel=1e-5)


def test_script_without_load(tmp_path):
    write(tmp_path, idle())
    figures = figures_of(script(tmp_path, ("--settle", "0.4e-6"), SIGNOFF_ILOAD="0.0", SIGNOFF_SEL="0.0", SIGNOFF_VDD="1.08"))
    mean = (10 * 2.0 + 200 * 0.1) / 2.1
    vboot = (2.70 + 2.65) / 2
    assert figures["vboot_err_pct"] == pytest.approx((vboot / 2.2 - 1) * 100, rel=1e-5)
    assert figures["idd_ua"] == pytest.approx(mean, rel=1e-5)
    assert figures["p_supply_mw"] == pytest.approx(1.08 * mean * 1e-3, rel=1e-5)
    assert figures["efficiency_pct"] == 0.0


def garble(folder):
    write(folder, loaded())
    path = folder / "regulate.txt"
    lines = path.read_text().splitlines()
    lines[7] = lines[7] + " 1.0"
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize(
    "prepare, arguments, settings",
    [
        ("none", ("--settle", "1e-6"), {}),
        ("garbled", ("--settle", "1e-6"), {}),
        ("no run", ("--settle", "1e-6"), {}),
        ("good", ("--settle", "1e-6"), {"SIGNOFF_ILOAD": None}),
        ("good", ("--settle", "1e-6"), {"SIGNOFF_SEL": None}),
        ("good", ("--settle", "1e-6"), {"SIGNOFF_VDD": None}),
        ("good", ("--settle", "1e-6"), {"SIGNOFF_ILOAD": "-2e-4"}),
        ("good", (), {}),
        ("good", ("--settle", "soon"), {}),
        ("one burst", ("--settle", "1e-6"), {"SIGNOFF_ILOAD": "0.0"}),
    ],
)
def test_script_fails_with_one_line(tmp_path, prepare, arguments, settings):
    if prepare == "garbled":
        garble(tmp_path)
    elif prepare == "no run":
        write(tmp_path, loaded(), ("time", "vboot", "idd"))
    elif prepare == "good":
        write(tmp_path, loaded())
    elif prepare == "one burst":
        write(tmp_path, idle(falls=1))
    result = script(tmp_path, arguments, **settings)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
