import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))

import run as records  # noqa: E402


def test_known_sawtooth_after_settling():
    time = np.linspace(0, 120e-6, 1200001)
    # a wild start, then a 60 mV sawtooth about 2.72 V with 10 us period
    phase = (time % 10e-6) / 10e-6
    vboot = np.where(time < records.SETTLE, 1.0, 2.69 + 0.06 * phase)
    supply = np.where(time < records.SETTLE, -5e-3, -500e-6)
    figures = records.figures({"time": time, "v(vboot)": vboot, "i(vsupply)": supply})
    assert figures["mean_pct"] == pytest.approx((2.72 / 2.7 - 1) * 100, abs=2e-3)
    assert figures["ripple_mv"] == pytest.approx(60, abs=0.01)
    assert figures["droop_mv"] == pytest.approx(30, abs=0.05)
    assert figures["lowest_pct"] == pytest.approx((2.69 / 2.7 - 1) * 100, abs=1e-3)
    assert figures["supply_ua"] == pytest.approx(500, rel=1e-6)


def test_document_says_when_the_band_is_left():
    inside = {"mean_pct": 0.5, "ripple_mv": 70, "droop_mv": 40, "lowest_pct": -1.2, "highest_pct": 1.5, "supply_ua": 60, "analysis_s": 300}
    outside = dict(inside, lowest_pct=-5.5)
    assert "within the 5 % band" in records.document({"refresh": inside}, "abc1234")
    assert "leaves the 5 % band" in records.document({"refresh": outside}, "abc1234")
    assert "revision abc1234" in records.document({"refresh": inside}, "abc1234")
