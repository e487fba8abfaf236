import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import divider
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
VREF = 0.8


def ramp(target, errors):
    """VBOOT from 0.6 V to 5 % over target in 1 us, then held 2 us; the tap off its ratio by errors(t_us) in %."""
    time_us = np.linspace(0, 3, 3001)
    vboot = np.interp(time_us, [0, 1, 3], [0.6, 1.05 * target, 1.05 * target])
    tap = VREF / target * vboot * (1 + errors(time_us) / 100)
    return time_us * 1e-6, vboot, tap


def test_exact_ratio_reads_zero():
    time, vboot, tap = ramp(2.7, lambda t: 0 * t)
    figures = divider.measure(time, vboot, tap, VREF, 2.7)
    assert figures["tap_low_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["tap_high_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["tap_end_pct"] == pytest.approx(0, abs=1e-9)


def test_lag_before_ninety_percent_is_left_out():
    # -10 % until 0.5 us, where VBOOT is still under 90 % of the target, then +2 % decaying to +0.5 %
    errors = lambda t: np.where(t < 0.5, -10.0, 0.5 + 1.5 * np.exp(-(t - 0.5)))
    time, vboot, tap = ramp(2.2, errors)
    figures = divider.measure(time, vboot, tap, VREF, 2.2)
    assert figures["tap_low_pct"] == pytest.approx(0.5 + 1.5 * np.exp(-2.5), abs=1e-6)
    start = (0.9 * 2.2 - 0.6) / (1.05 * 2.2 - 0.6)
    assert figures["tap_high_pct"] == pytest.approx(0.5 + 1.5 * np.exp(-(start - 0.5)), abs=2e-3)
    assert figures["tap_end_pct"] == pytest.approx(0.5 + 1.5 * np.exp(-2.5), abs=1e-6)


def test_low_reading_after_the_ramp_is_found():
    # ratio exact during the ramp, 0.4 % low from 2 us
    time, vboot, tap = ramp(2.7, lambda t: np.where(t >= 2.0, -0.4, 0.0))
    figures = divider.measure(time, vboot, tap, VREF, 2.7)
    assert figures["tap_low_pct"] == pytest.approx(-0.4, abs=1e-9)
    assert figures["tap_high_pct"] == pytest.approx(0.0, abs=1e-9)


def test_ramp_that_never_arrives_fails():
    time, vboot, tap = ramp(2.7, lambda t: 0 * t)
    with pytest.raises(MeasureError):
        divider.measure(time, 0.5 * vboot, tap, VREF, 2.7)
    with pytest.raises(MeasureError):
        divider.measure(time, vboot, tap, 0.0, 2.7)


def test_script(tmp_path):
    time, vboot, tap = ramp(2.7, lambda t: np.where(t >= 2.0, -0.4, 0.0))
    rows = np.column_stack([time, vboot, tap])
    (tmp_path / "divider.txt").write_text("time vboot tap\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_SEL": "1.0", "SIGNOFF_VREF": "0.8"})
    result = subprocess.run([sys.executable, "-m", "measure.divider"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = {name: float(number) for name, number in (line.split(" = ") for line in result.stdout.splitlines())}
    assert list(figures) == ["tap_low_pct", "tap_high_pct", "tap_end_pct"]
    assert figures["tap_low_pct"] == pytest.approx(-0.4, abs=1e-5)
    missing = subprocess.run([sys.executable, "-m", "measure.divider"], cwd=ROOT, env={**environment, "SIGNOFF_VREF": ""},
                             capture_output=True, text=True)
    assert missing.returncode != 0
