import subprocess
import sys

import numpy as np
import pytest

from measure import core
from measure.waveform import MeasureError
from records import ROOT, write_record

PERIOD = 1 / 150e6


def record(mean=2.75, ripple=0.02, end=1.2e-6, droop=0.0):
    """VBOOT as a mean plus a sawtooth of ten packets a period; droop adds a linear fall over the record."""
    time = np.arange(0.0, end, 10e-12)
    phase = np.mod(time, PERIOD / 10) / (PERIOD / 10)
    return time, mean + ripple * (phase - 0.5) - droop * time / end


def test_mean_and_error_against_each_target():
    time, vboot = record(mean=2.75)
    result = core.measure(time, vboot, 2.7, 0.2e-6)
    assert result["vboot_v"] == pytest.approx(2.75, abs=2e-4)
    assert result["vboot_err_pct"] == pytest.approx((2.75 / 2.7 - 1) * 100, abs=0.01)
    time, vboot = record(mean=2.09)
    assert core.measure(time, vboot, 2.2, 0.2e-6)["vboot_err_pct"] == pytest.approx(-5.0, abs=0.01)


def test_only_the_last_window_counts():
    time, vboot = record(mean=2.7, ripple=0.0)
    vboot = np.where(time < 0.9e-6, 1.0, vboot)
    assert core.measure(time, vboot, 2.7, 0.2e-6)["vboot_err_pct"] == pytest.approx(0.0, abs=1e-6)


def test_window_outside_the_record_fails():
    time, vboot = record(end=0.1e-6)
    with pytest.raises(MeasureError):
        core.measure(time, vboot, 2.7, 0.2e-6)
    with pytest.raises(MeasureError):
        core.measure(time, vboot, 2.7, 0.0)


def post(folder, sel):
    """Run the measurement as signoff runs a post script, with the run folder, supply and range set."""
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.08", "PATH": "/usr/bin:/bin"}
    if sel is not None:
        environment["SIGNOFF_SEL"] = sel
    return subprocess.run([sys.executable, "-m", "measure.core"], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_end_to_end_and_garbled(tmp_path):
    time, vboot = record(mean=2.31)
    write_record(tmp_path / "core.txt", {"time": time, "vboot": vboot}, ["time", "vboot"], every=10)
    done = post(tmp_path, "0")
    assert done.returncode == 0, done.stderr
    assert "vboot_err_pct = 5" in done.stdout
    assert post(tmp_path, None).returncode != 0
    assert post(tmp_path, "0.5").returncode != 0
    (tmp_path / "core.txt").write_text("time vboot\n0 1\n")
    assert post(tmp_path, "1").returncode != 0
