import numpy as np
import pytest

from measure import comparator
from measure.waveform import MeasureError

VDD = 1.2
VREF = 0.8


def write(path, header, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")
    return path


def sweep(upward, trip):
    tap = np.arange(VREF - 0.01, VREF + 0.01 + 1e-9, 0.05e-3)
    if not upward:
        tap = tap[::-1]
    run = VDD / (1 + np.exp(np.clip((tap - trip) / 0.01e-3, -50, 50)))
    return {"v-sweep": tap, "v(tap)": tap, "v(run)": run, "v(ref)": np.full_like(tap, VREF)}


def steps(time, start, events, edge=0.2e-9):
    """A level that moves linearly to each (time, level) of events over edge."""
    level = np.full_like(time, start)
    for at, value in events:
        before = np.interp(at, time, level)
        ramp = np.clip((time - at) / edge, 0.0, 1.0)
        level = np.where(time >= at, before + (value - before) * ramp, level)
    return level


def record(upper=2.5e-3, lower=-1.5e-3, slow_delay=12e-9, fast_delay=20e-9, rise_delay=3e-9):
    time = np.arange(0.0, 1500e-9 + 1e-13, 0.1e-9)
    above, below = VREF + 0.01, VREF - 0.01
    corners = [0, 300e-9, 380e-9, 600e-9, 615.4e-9, 800e-9, 810e-9, 1500e-9]
    levels = [above, above, below, below, above, above, below, below]
    tap = np.interp(time, corners, levels)
    slow_cross = 300e-9 + (0.01 - lower) / 0.25e6
    rise_cross = 600e-9 + (0.01 + upper) / (0.02 / 15.4e-9)
    fast_cross = 800e-9 + (0.01 - lower) / 2e6
    run = steps(time, 0.0, [(slow_cross + slow_delay, VDD), (rise_cross + rise_delay, 0.0),
                            (fast_cross + fast_delay, VDD), (1001e-9, 0.0), (1410e-9, VDD)])
    en = steps(time, VDD, [(1000e-9, 0.0), (1400e-9, VDD)], edge=1e-9)
    disabled = (time > 1001e-9) & (time < 1401e-9)
    supply = np.where(disabled, 0.01e-6, np.where(run > VDD / 2, 20e-6, 5e-6))
    nbias = np.where(disabled, 0.2705, 0.27)
    return {"time": time, "v(tap)": tap, "v(run)": run, "v(en)": en, "v(nbias)": nbias, "i(vdd)": -supply}


def figures(**changes):
    upper = changes.pop("upper", 2.5e-3)
    lower = changes.pop("lower", -1.5e-3)
    return comparator.measure(sweep(True, VREF + upper), sweep(False, VREF + lower),
                              record(upper=upper, lower=lower, **changes), VDD)


def test_known_figures():
    result = figures()
    assert result["trip_up_mv"] == pytest.approx(2.5, abs=0.01)
    assert result["trip_down_mv"] == pytest.approx(-1.5, abs=0.01)
    assert result["hysteresis_mv"] == pytest.approx(4.0, abs=0.01)
    assert result["centre_mv"] == pytest.approx(0.5, abs=0.01)
    assert result["delay_fall_ns"] == pytest.approx(12.1, abs=0.05)
    assert result["delay_rise_ns"] == pytest.approx(3.1, abs=0.05)
    assert result["slope_fall_mv_ns"] == pytest.approx(0.25, rel=1e-3)
    assert result["slope_rise_mv_ns"] == pytest.approx(20 / 15.4, rel=1e-3)
    assert result["idle_ua"] == pytest.approx(5.0, rel=1e-6)
    assert result["run_ua"] == pytest.approx(20.0, rel=1e-6)
    assert result["disabled_ua"] == pytest.approx(0.01, rel=1e-6)
    assert result["run_en_low_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["nbias_mv"] == pytest.approx(270.0, rel=1e-6)
    assert result["nbias_en_low_mv"] == pytest.approx(0.5, rel=1e-6)


def test_centre_sign_follows_the_trip_points():
    result = figures(upper=1.5e-3, lower=-2.5e-3)
    assert result["centre_mv"] == pytest.approx(-0.5, abs=0.01)
    assert result["hysteresis_mv"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("slow, fast", [(12e-9, 20e-9), (20e-9, 12e-9)])
def test_fall_delay_is_taken_on_the_slow_ramp(slow, fast):
    assert figures(slow_delay=slow, fast_delay=fast)["delay_fall_ns"] == pytest.approx(slow * 1e9 + 0.1, abs=0.05)


def test_rise_delay_scales():
    assert figures(rise_delay=6e-9)["delay_rise_ns"] == pytest.approx(6.1, abs=0.05)


def test_inverted_run_is_refused():
    waves = record()
    waves["v(run)"] = VDD - waves["v(run)"]
    with pytest.raises(MeasureError):
        comparator.measure(sweep(True, VREF + 2.5e-3), sweep(False, VREF - 1.5e-3), waves, VDD)


def test_run_high_with_en_low_is_reported():
    waves = record()
    inside = (waves["time"] > 1300e-9) & (waves["time"] < 1350e-9)
    waves["v(run)"] = np.where(inside, 0.3, waves["v(run)"])
    result = comparator.measure(sweep(True, VREF + 2.5e-3), sweep(False, VREF - 1.5e-3), waves, VDD)
    assert result["run_en_low_mv"] == pytest.approx(300.0, rel=1e-3)


def test_sweeps_swapped_are_refused():
    with pytest.raises(MeasureError):
        comparator.measure(sweep(False, VREF - 1.5e-3), sweep(True, VREF + 2.5e-3), record(), VDD)


def test_sweep_without_trip_is_refused():
    flat = sweep(True, VREF + 2.5e-3)
    flat["v(run)"] = np.full_like(flat["v(tap)"], VDD)
    with pytest.raises(MeasureError):
        comparator.measure(flat, sweep(False, VREF - 1.5e-3), record(), VDD)


def write_run(folder, waves=None):
    for name, data in (("sweep_up.txt", sweep(True, VREF + 2.5e-3)), ("sweep_down.txt", sweep(False, VREF - 1.5e-3))):
        write(folder / name, ["v-sweep", "v(tap)", "v(run)", "v(ref)"], [data[key] for key in ("v-sweep", "v(tap)", "v(run)", "v(ref)")])
    waves = waves or record()
    names = ["time", "v(tap)", "v(run)", "v(en)", "v(nbias)", "i(vdd)"]
    write(folder / "comparator.txt", names, [waves[name] for name in names])


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    comparator.main()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["hysteresis_mv"]) == pytest.approx(4.0, abs=0.01)
    assert float(lines["idle_ua"]) == pytest.approx(5.0, rel=1e-4)


def test_main_needs_vdd(tmp_path, monkeypatch):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError):
        comparator.main()


@pytest.mark.parametrize("name", ["sweep_up.txt", "sweep_down.txt", "comparator.txt"])
def test_missing_file_is_refused(tmp_path, monkeypatch, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError):
        comparator.main()


@pytest.mark.parametrize("text", ["", "v-sweep v(tap) v(run) v(ref)\n", "v-sweep v(tap) v(run) v(ref)\n0.79 0.79 1.2 0.8\n0.8 x 1.2 0.8\n",
                                  "v-sweep v(tap) v(run)\n0.79 0.79 1.2\n0.8 0.8 0\n", "v-sweep v(tap) v(run) v(ref)\n0.79 0.79 1.2\n0.8 0.8 0 0.8\n",
                                  "v-sweep v(tap) v(run) v(ref)\n0.79 0.79 nan 0.8\n0.8 0.8 0 0.8\n"])
def test_garbled_sweep_is_refused(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        comparator.load_sweep(path)


def test_garbled_record_is_refused(tmp_path, monkeypatch):
    write_run(tmp_path)
    (tmp_path / "comparator.txt").write_text("time v(tap)\n0 0.8\n1e-9 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError):
        comparator.main()
