import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import pump_core
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.08
PERIOD = 6.0e-9


def record(drive_end=(0.9, 0.7), vboot=2.75, v1=1.9, idd=200e-6):
    """Square phase of 6 ns; the plate difference decays in each half period to drive_end, alternating."""
    time = np.arange(0, 60e-9, 1e-12)
    into = np.mod(time, PERIOD)
    phase = np.where(into < PERIOD / 2, VDD, 0.0)
    half = np.floor(time / (PERIOD / 2)).astype(int)
    end = np.where(half % 2 == 0, drive_end[0], drive_end[1])
    sign = np.where(half % 2 == 0, 1.0, -1.0)
    fraction = np.mod(time, PERIOD / 2) / (PERIOD / 2)
    drive = sign * (2.0 - (2.0 - end) * fraction)
    return time, vboot + 0 * time, v1 + 0 * time, phase, drive, 0.5 * drive, idd + 0 * time


def figures(**settings):
    return pump_core.measure(*record(**settings), VDD, 30e-9, 0.2e-9)


def test_means_and_current():
    result = figures(vboot=2.61, v1=1.84, idd=350e-6)
    assert result["vboot_v"] == pytest.approx(2.61)
    assert result["v1_v"] == pytest.approx(1.84)
    assert result["idd_ua"] == pytest.approx(350.0)


@pytest.mark.parametrize("ends", [(0.9, 0.6), (0.6, 0.9)])
def test_gate_drive_is_the_smaller_end_of_transfer(ends):
    result = figures(drive_end=ends)
    slope = (2.0 - 0.6) / (PERIOD / 2) * 0.2e-9
    assert result["gate_drive1_v"] == pytest.approx(0.6 + slope, abs=2e-3)
    assert result["gate_drive2_v"] == pytest.approx(0.5 * (0.6 + slope), abs=2e-3)


def test_no_edges_fails():
    time, vboot, v1, phase, drive1, drive2, idd = record()
    with pytest.raises(MeasureError):
        pump_core.measure(time, vboot, v1, 0 * phase, drive1, drive2, idd, VDD, 30e-9, 0.2e-9)


def test_end_to_end_and_garbled(tmp_path):
    time, vboot, v1, phase, drive1, drive2, idd = record()
    rows = np.column_stack([time, vboot, v1, phase, drive1, drive2, idd])[::20]
    path = tmp_path / "pump_core.txt"
    path.write_text("time vboot v1 p0 drive1 drive2 idd\n" + "\n".join(" ".join(f"{x:.7e}" for x in row) for row in rows))
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.08", "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, "-m", "measure.pump_core", "--window", "30e-9", "--lead", "0.2e-9"],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "vboot_v = 2.75" in done.stdout
    path.write_text("time vboot\n0 1\n")
    done = subprocess.run([sys.executable, "-m", "measure.pump_core"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0
