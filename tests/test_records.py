import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))

import run as records  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402


def sawtooth(time):
    """A wild start, then a 60 mV sawtooth about 2.72 V with a 10 us period, RUN high while it rises for 2 us."""
    phase = (time % 10e-6) / 10e-6
    rising = phase < 0.2
    vboot = np.where(rising, 2.69 + 0.06 * phase / 0.2, 2.75 - 0.06 * (phase - 0.2) / 0.8)
    vboot = np.where(time < records.SETTLE, 1.0, vboot)
    run = np.where(rising, 1.2, 0.0)
    supply = np.where(time < records.SETTLE, -5e-3, np.where(rising, -2.3e-3, -50e-6))
    return {"time": time, "v(vboot)": vboot, "v(xdut.run)": run, "i(vsupply)": supply}


def test_known_sawtooth_over_whole_cycles():
    time = np.linspace(0, 125e-6, 1250001)
    figures = records.figures(sawtooth(time), 1.2, 2.7)
    assert figures["mean_pct"] == pytest.approx((2.72 / 2.7 - 1) * 100, abs=2e-3)
    assert figures["ripple_mv"] == pytest.approx(60, abs=0.01)
    assert figures["lowest_pct"] == pytest.approx((2.69 / 2.7 - 1) * 100, abs=1e-3)
    assert figures["highest_pct"] == pytest.approx((2.75 / 2.7 - 1) * 100, abs=1e-3)
    # a fifth of each cycle at 2.3 mA and the rest at 50 uA, over whole cycles only
    assert figures["supply_ua"] == pytest.approx(0.2 * 2300 + 0.8 * 50, rel=1e-3)


def test_figures_need_two_burst_ends():
    time = np.linspace(0, 30e-6, 300001)
    with pytest.raises(MeasureError):
        records.figures(sawtooth(time), 1.2, 2.7)


def test_agreement_from_the_model_bench(tmp_path):
    (tmp_path / "figures.txt").write_text(
        "model_sel1_mean_v 2.714\ntransistors_sel1_mean_v 2.7067\nmodel_sel1_ripple_mv 74.4\ntransistors_sel1_ripple_mv 63.2\n"
        "model_sel1_droop_mv 38.1\ntransistors_sel1_droop_mv 41.5\nmodel_sel1_duty_pct 18.2\ntransistors_sel1_duty_pct 18.4\n"
        "model_sel1_supply_ua 812\ntransistors_sel1_supply_ua 796\n")
    agreement = records.agreement(tmp_path, 1)
    assert agreement["mean_v"] == pytest.approx(7.3, abs=1e-6)
    assert agreement["ripple_mv"] == pytest.approx(11.2, abs=1e-6)
    assert agreement["droop_mv"] == pytest.approx(-3.4, abs=1e-6)
    assert agreement["duty_pct"] == pytest.approx(-0.2, abs=1e-6)
    assert agreement["supply_ua"] == pytest.approx((812 / 796 - 1) * 100, rel=1e-9)


def test_fitted_folder_without_the_model_bench_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "wlpump.params").write_text("supply_v 1.2\n")
    with pytest.raises(MeasureError, match="instance.params is missing"):
        records.fitted_folder(tmp_path, "tt")


def test_document_says_when_the_band_is_left():
    inside = {"mean_pct": 0.5, "ripple_mv": 70, "lowest_pct": -1.2, "highest_pct": 1.5, "supply_ua": 60, "analysis_s": 300}
    outside = dict(inside, lowest_pct=-5.5)
    agreements = {("tt", 1): {"mean_v": 7.3, "ripple_mv": 11.2, "droop_mv": -3.4, "duty_pct": -0.2, "supply_ua": 2.0}}
    assert "within the 5 % band" in records.document({("refresh", "tt", 1): inside}, agreements, "abc1234", "the run")
    assert "leaves the 5 % band" in records.document({("refresh", "tt", 1): outside}, agreements, "abc1234", "the run")
    assert "revision abc1234" in records.document({("refresh", "tt", 1): inside}, agreements, "abc1234", "the run")
