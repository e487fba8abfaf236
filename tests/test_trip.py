import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import trip
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
EDGE_US = 0.01


def ramps(run_edges, start_high=True, bottom=2.5, top=2.9):
    """VBOOT up from bottom to top over 40 us and back over 40 us; RUN switching at each edge time, in us."""
    level = VDD if start_high else 0.0
    run = [(0.0, level)]
    for time in run_edges:
        other = VDD - level
        run += [(time - EDGE_US / 2, level), (time + EDGE_US / 2, other)]
        level = other
    rail = [(0.0, bottom), (40.0, top), (80.0, bottom)]
    knots = [t for t, _ in run + rail]
    time_us = np.union1d(np.linspace(0, 80, 8001), knots)
    return {
        "time": time_us * 1e-6,
        "vboot": np.interp(time_us, *zip(*rail)),
        "run": np.interp(time_us, *zip(*run)),
    }


def measure(waves, target=2.7):
    return trip.measure(waves["time"], waves["vboot"], waves["run"], VDD, target)


# RUN falls at 26 us (2.76 V on the way up) and rises at 58 us (2.72 V on the way down)


def test_trip_points():
    figures = measure(ramps([26.0, 58.0]))
    assert figures["offset_pct"] == pytest.approx((2.74 / 2.7 - 1) * 100, abs=1e-6)
    assert figures["hysteresis_mv"] == pytest.approx(40.0, abs=1e-6)


def test_trip_points_against_low_target():
    figures = measure(ramps([26.0, 58.0], bottom=2.0, top=2.4), target=2.2)
    # 2.26 V at the fall, 2.22 V at the rise
    assert figures["offset_pct"] == pytest.approx((2.24 / 2.2 - 1) * 100, abs=1e-6)
    assert figures["hysteresis_mv"] == pytest.approx(40.0, abs=1e-6)


def test_trip_points_below_target():
    figures = measure(ramps([17.0, 67.0]))
    # 2.67 V at the fall, 2.63 V at the rise
    assert figures["offset_pct"] == pytest.approx((2.65 / 2.7 - 1) * 100, abs=1e-6)
    assert figures["hysteresis_mv"] == pytest.approx(40.0, abs=1e-6)


def test_rise_before_first_fall_is_ignored():
    figures = measure(ramps([2.0, 26.0, 58.0], start_high=False))
    assert figures["offset_pct"] == pytest.approx((2.74 / 2.7 - 1) * 100, abs=1e-6)
    assert figures["hysteresis_mv"] == pytest.approx(40.0, abs=1e-6)


@pytest.mark.parametrize("edges, upper, lower", [([26.0, 58.0, 70.0, 74.0], 2.76, 2.72), ([22.0, 62.0, 70.0, 74.0], 2.72, 2.68)])
def test_first_cycle_is_used(edges, upper, lower):
    figures = measure(ramps(edges))
    assert figures["offset_pct"] == pytest.approx(((upper + lower) / 2 / 2.7 - 1) * 100, abs=1e-6)
    assert figures["hysteresis_mv"] == pytest.approx((upper - lower) * 1e3, abs=1e-6)


def test_swapped_edges_fail():
    # RUN falls at 2.70 V and rises at 2.80 V, both on the way up
    with pytest.raises(MeasureError):
        measure(ramps([20.0, 30.0]))


@pytest.mark.parametrize("edges", [[], [26.0], [2.0]])
def test_missing_edge_fails(edges):
    with pytest.raises(MeasureError):
        measure(ramps(edges, start_high=edges != [2.0]))


# script


def write(folder, waves, columns=("time", "vboot", "run")):
    rows = np.column_stack([waves[name] for name in columns])
    text = " ".join(columns) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n"
    (folder / "trip.txt").write_text(text)


def script(folder, **settings):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "SIGNOFF_SEL": "1.0"})
    environment.update(settings)
    environment = {key: value for key, value in environment.items() if value is not None}
    return subprocess.run([sys.executable, "-m", "measure.trip"], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write(tmp_path, ramps([26.0, 58.0]))
    result = script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {name: float(number) for name, number in (line.split(" = ") for line in result.stdout.splitlines())}
    assert list(figures) == ["offset_pct", "hysteresis_mv"]
    assert figures["offset_pct"] == pytest.approx((2.74 / 2.7 - 1) * 100, rel=1e-5)
    assert figures["hysteresis_mv"] == pytest.approx(40.0, rel=1e-5)


def test_script_reads_sel_low(tmp_path):
    write(tmp_path, ramps([26.0, 58.0]))
    result = script(tmp_path, SIGNOFF_SEL="0")
    assert result.returncode == 0, result.stderr
    assert f"offset_pct = {(2.74 / 2.2 - 1) * 100:.6g}\n" in result.stdout


@pytest.mark.parametrize(
    "prepare, settings",
    [
        ("none", {}),
        ("garbled", {}),
        ("no run", {}),
        ("good", {"SIGNOFF_SEL": None}),
        ("good", {"SIGNOFF_VDD": None}),
        ("good", {"SIGNOFF_DIR": None}),
        ("good", {"SIGNOFF_SEL": "2.0"}),
        ("no rise", {}),
        ("swapped", {}),
    ],
)
def test_script_fails_with_one_line(tmp_path, prepare, settings):
    if prepare == "garbled":
        write(tmp_path, ramps([26.0, 58.0]))
        path = tmp_path / "trip.txt"
        lines = path.read_text().splitlines()
        lines[-1] = " ".join(lines[-1].split()[:2])
        path.write_text("\n".join(lines) + "\n")
    elif prepare == "no run":
        write(tmp_path, ramps([26.0, 58.0]), ("time", "vboot"))
    elif prepare == "good":
        write(tmp_path, ramps([26.0, 58.0]))
    elif prepare == "no rise":
        write(tmp_path, ramps([26.0]))
    elif prepare == "swapped":
        write(tmp_path, ramps([20.0, 30.0]))
    result = script(tmp_path, **settings)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
