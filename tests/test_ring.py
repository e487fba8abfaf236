
import numpy as np
import pytest

from measure import ring
from measure.waveform import MeasureError
from records import run_measurement, write_record

VDD = 1.2
RISE, FALL, END = 20e-9, 240e-9, 340e-9
RAMP = 0.4e-9


def trapezoid(time, start_high, events):
    """A wave that starts at a rail and ramps through mid-supply at each event time, alternating direction."""
    points_t, points_v = [time[0]], [VDD if start_high else 0.0]
    level = start_high
    for moment in sorted(events):
        points_t += [moment - RAMP / 2, moment + RAMP / 2]
        points_v += [VDD if level else 0.0, 0.0 if level else VDD]
        level = not level
    points_t.append(time[-1])
    points_v.append(VDD if level else 0.0)
    return np.interp(time, points_t, points_v)


def ring_waves(cycle=1 / 150e6, offsets=None, parked=(1, 0, 1, 0, 1), parked_offset=0.0, tap3_park=0.0,
               run_current=20e-6, parked_current=2e-6):
    """Five taps stepping a tenth of the cycle apart while RUN is high, then parked at the given rails."""
    time = np.arange(0.0, END, 10e-12)
    step = cycle / 10
    offsets = offsets if offsets is not None else [k * step for k in range(5)]
    first = RISE + 0.5e-9
    waves = {"time": time, "v(run)": np.interp(time, [0, RISE - 0.1e-9, RISE + 0.1e-9, FALL - 0.1e-9, FALL + 0.1e-9, END],
                                               [0, 0, VDD, VDD, 0, 0])}
    for k in range(5):
        events = []
        moment = first + offsets[k]
        while moment < FALL:
            events.append(moment)
            moment += cycle / 2
        high = bool(k % 2 == 0)
        level = high if len(events) % 2 == 0 else not high
        if level != bool(parked[k]):
            events.append(FALL + 1e-9 + k * step)
        wave = trapezoid(time, high, events)
        if k == 3:
            wave = np.where(time > FALL + 20e-9, wave + tap3_park, wave)
        waves[f"v(t{k})"] = wave + parked_offset * (time > FALL + 20e-9)
    waves["i(vring_supply)"] = np.where((time > RISE) & (time < FALL), run_current, parked_current)
    return waves


def test_frequency_and_start():
    figures = ring.figures(ring_waves(), VDD)
    assert figures["freq_mhz"] == pytest.approx(150.0, rel=1e-3)
    assert figures["start_ns"] == pytest.approx(0.5, abs=0.02)
    assert ring.figures(ring_waves(cycle=1 / 75e6), VDD)["freq_mhz"] == pytest.approx(75.0, rel=1e-3)


def test_even_taps_have_no_spacing_error():
    assert ring.figures(ring_waves(), VDD)["tap_spacing_error_pct"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("late, early, expected", [(0.2e-9, -0.1e-9, 0.3e-9), (0.1e-9, -0.3e-9, 0.4e-9)])
def test_spacing_error_is_the_worst_step(late, early, expected):
    cycle = 1 / 150e6
    step = cycle / 10
    offsets = [0.0, step, 2 * step + late, 3 * step + early, 4 * step]
    figures = ring.figures(ring_waves(cycle=cycle, offsets=offsets), VDD)
    # T2 late and T3 early make the step from T2 to T3 short by late - early.
    assert figures["tap_spacing_error_pct"] == pytest.approx(expected / cycle * 100, rel=0.02)


def test_spacing_error_sees_the_wrap_from_t4_to_t0():
    cycle = 1 / 150e6
    step = cycle / 10
    offsets = [0.0, step, 2 * step, 3 * step, 4 * step + 0.25e-9]
    figures = ring.figures(ring_waves(cycle=cycle, offsets=offsets), VDD)
    assert figures["tap_spacing_error_pct"] == pytest.approx(0.25e-9 / cycle * 100, rel=0.02)


def test_currents():
    figures = ring.figures(ring_waves(run_current=25e-6, parked_current=1.5e-6), VDD)
    assert figures["run_ua"] == pytest.approx(25.0, rel=1e-3)
    assert figures["parked_ua"] == pytest.approx(1.5, rel=1e-3)


def test_parked_rails():
    assert ring.figures(ring_waves(), VDD)["parked_rail_mv"] == pytest.approx(0.0, abs=0.01)
    assert ring.figures(ring_waves(tap3_park=0.03), VDD)["parked_rail_mv"] == pytest.approx(30.0, rel=1e-3)
    assert ring.figures(ring_waves(tap3_park=-0.01, parked_offset=-0.02), VDD)["parked_rail_mv"] == pytest.approx(30.0, rel=1e-3)


def test_wrong_parked_pattern_is_a_full_rail_off():
    figures = ring.figures(ring_waves(parked=(0, 1, 0, 1, 0)), VDD)
    assert figures["parked_rail_mv"] == pytest.approx(1200.0, rel=1e-3)


def test_stopped_ring_fails():
    waves = ring_waves()
    for k in range(5):
        waves[f"v(t{k})"] = np.full_like(waves["time"], VDD if k % 2 == 0 else 0.0)
    with pytest.raises(MeasureError):
        ring.figures(waves, VDD)


def test_run_that_never_falls_fails():
    waves = ring_waves()
    waves["v(run)"] = np.where(waves["time"] > RISE, VDD, 0.0)
    with pytest.raises(MeasureError):
        ring.figures(waves, VDD)


def write(folder, waves):
    write_record(folder / "ring.txt", waves, ["time", "v(run)", "v(t0)", "v(t1)", "v(t2)", "v(t3)", "v(t4)", "i(vring_supply)"], every=5)


def run_script(folder, vdd="1.2"):
    return run_measurement("measure.ring", folder, vdd)


def test_script_end_to_end(tmp_path):
    write(tmp_path, ring_waves())
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(printed["freq_mhz"]) == pytest.approx(150.0, rel=2e-3)
    assert float(printed["parked_ua"]) == pytest.approx(2.0, rel=1e-3)
    assert set(printed) == {"freq_mhz", "tap_spacing_error_pct", "start_ns", "run_ua", "parked_ua", "parked_rail_mv"}


def test_script_fails_without_file_or_variable(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0 and "ring.txt" in done.stderr and done.stdout == ""
    write(tmp_path, ring_waves())
    done = run_script(tmp_path, vdd=None)
    assert done.returncode != 0 and "SIGNOFF_VDD" in done.stderr


def test_script_fails_on_garbled_file(tmp_path):
    (tmp_path / "ring.txt").write_text("time v(run) v(t0)\n0 0 1.2\n1e-9 x 1.2\n")
    done = run_script(tmp_path)
    assert done.returncode != 0 and done.stderr.strip()


def test_script_fails_on_missing_column(tmp_path):
    waves = ring_waves()
    names = ["time", "v(run)", "v(t0)", "v(t1)", "v(t2)", "v(t3)", "v(t4)"]
    rows = np.column_stack([waves[name] for name in names])[::50]
    (tmp_path / "ring.txt").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")
    done = run_script(tmp_path)
    assert done.returncode != 0 and "i(vring_supply)" in done.stderr
