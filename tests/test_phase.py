
import numpy as np
import pytest

from measure import phase
from measure.waveform import MeasureError
from records import run_measurement, write_record

VDD = 1.2
CYCLE = 1 / 150e6
RUNS = ((20e-9, 100e-9), (200e-9, 253e-9), (300e-9, 352e-9))
SELECT_FALL = 270e-9
END = 372e-9


def ramps(time, start_high, events):
    """A wave from a rail through each (time, ramp) event in turn, each ramp centred on its time."""
    points_t, points_v = [time[0]], [VDD if start_high else 0.0]
    level = start_high
    for moment, ramp in sorted(events):
        points_t += [moment - ramp / 2, moment + ramp / 2]
        points_v += [VDD if level else 0.0, 0.0 if level else VDD]
        level = not level
    points_t.append(time[-1])
    points_v.append(VDD if level else 0.0)
    return np.interp(time, points_t, points_v)


def pulses(time, spans):
    points_t, points_v = [time[0]], [0.0]
    for rise, fall in spans:
        points_t += [rise - 0.1e-9, rise + 0.1e-9, fall - 0.1e-9, fall + 0.1e-9]
        points_v += [0.0, VDD, VDD, 0.0]
    points_t.append(time[-1])
    points_v.append(0.0)
    return np.interp(time, points_t, points_v)


def phase_waves(firsts=None, late=None, ramp=1e-9, slow=None, skew_rise=0.0, skew_fall=0.0, shift=None,
                leaks=(0.5e-6,) * 5, ring_leak=2e-6, parked_edge=None, closes=None):
    """Five slices toggling every half cycle while RUN is high.

    firsts[run][slice] is a slice's first edge after RUN rises (None: parked), late[run] = (slice, delay) adds one
    edge after RUN falls, slow = (slice, ramp) slows every edge of one slice, skew_rise and skew_fall delay PB after P
    rises and falls, shift = (slice, delay) moves one slice in the first run, parked_edge adds an edge to slice 3.
    """
    time = np.arange(0.0, END, 10e-12)
    step = CYCLE / 10
    firsts = firsts or [[3e-9 + k * step for k in range(5)],
                        [3.5e-9, 4.0e-9, 4.6e-9, 5.3e-9, 6.0e-9],
                        [2.0e-9, 2.9e-9, 3.3e-9, None, None]]
    late = late or [None, None, None]
    waves = {"time": time, "v(run)": pulses(time, RUNS),
             "v(select)": np.interp(time, [0, SELECT_FALL - 0.1e-9, SELECT_FALL + 0.1e-9, END], [VDD, VDD, 0, 0])}
    waves["v(t0)"] = ramps(time, True, [(RUNS[0][0] + 0.5e-9 + n * CYCLE / 2, 0.4e-9) for n in range(int(80e-9 / (CYCLE / 2)))])
    for k in range(5):
        p_events, pb_events, rising = [], [], True
        own_ramp = slow[1] if slow and slow[0] == k else ramp
        moments = []
        for index, (rise, fall) in enumerate(RUNS):
            if firsts[index][k] is None:
                continue
            moment = rise + firsts[index][k] + (shift[1] if shift and shift[0] == k and index == 0 else 0.0)
            while moment < fall - 1e-9:
                moments.append(moment)
                moment += CYCLE / 2
            if late[index] and late[index][0] == k:
                moments.append(fall + late[index][1])
        if parked_edge is not None and k == 3:
            moments.append(parked_edge)
        for moment in sorted(moments):
            p_events.append((moment, own_ramp))
            pb_events.append((moment + (skew_rise if rising else skew_fall), own_ramp))
            rising = not rising
        waves[f"v(p{k})"] = ramps(time, False, p_events)
        waves[f"v(pb{k})"] = ramps(time, True, pb_events)
        running = np.zeros_like(time, dtype=bool)
        for rise, fall in RUNS:
            running |= (time > rise) & (time < fall + 10e-9)
        waves[f"i(vphase_supply{k})"] = np.where(running, 1.8e-3, leaks[k])
        clock_t, clock_v = [time[0]], [VDD]
        for index, (rise, fall) in enumerate(RUNS):
            if firsts[index][k] is None:
                continue
            close = closes[index][k] if closes else 0.1e-9
            clock_t += [rise + 0.1e-9, rise + 0.15e-9, fall + close - 0.02e-9, fall + close + 0.02e-9]
            clock_v += [VDD, 0.0, 0.0, VDD]
        clock_t.append(time[-1])
        clock_v.append(VDD)
        waves[f"v(xslice{k}.gate_bar)"] = np.interp(time, clock_t, clock_v)
    waves["i(vring_supply)"] = np.where(waves["i(vphase_supply0)"] > 1e-3, 20e-6, ring_leak)
    return waves


def test_baseline_figures():
    figures = phase.figures(phase_waves(), VDD)
    assert figures["freq_mhz"] == pytest.approx(150.0, rel=1e-3)
    assert figures["edge_ns"] == pytest.approx(0.8, rel=1e-3)
    assert figures["cross_pct"] == pytest.approx(50.0, abs=0.05)
    assert figures["packet_spacing_error_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["ens_low_edges"] == 0
    assert figures["ens_high_edges"] > 10


@pytest.mark.parametrize("late, expected", [([(2, 0.8e-9), (0, 0.3e-9), None], 0.8e-9),
                                            ([(1, 0.3e-9), (4, 0.6e-9), (2, 0.2e-9)], 0.6e-9)])
def test_freeze_is_the_latest_edge_after_run_falls(late, expected):
    assert phase.figures(phase_waves(late=late), VDD)["freeze_ns"] == pytest.approx(expected * 1e9, abs=2e-3)


def test_freeze_counts_the_pb_edge_too():
    figures = phase.figures(phase_waves(late=[(2, 0.5e-9), None, None], skew_rise=0.1e-9, skew_fall=0.1e-9), VDD)
    assert figures["freeze_ns"] == pytest.approx(0.6, abs=2e-3)


@pytest.mark.parametrize("closes, expected", [
    ([[0.1e-9, 0.12e-9, 0.1e-9, 0.1e-9, 0.1e-9], [0.1e-9, 0.1e-9, 0.1e-9, 0.1e-9, 0.25e-9], [0.1e-9] * 5], 0.25),
    ([[0.1e-9, 0.3e-9, 0.1e-9, 0.1e-9, 0.1e-9], [0.1e-9, 0.1e-9, 0.2e-9, 0.1e-9, 0.1e-9], [0.15e-9] * 5], 0.3),
])
def test_latch_close_is_the_slowest_slice(closes, expected):
    assert phase.figures(phase_waves(closes=closes), VDD)["latch_close_ns"] == pytest.approx(expected, abs=2e-3)


def test_latch_that_never_closes_fails():
    waves = phase_waves()
    waves["v(xslice2.gate_bar)"] = np.where(waves["time"] > 25e-9, 0.0, VDD)
    with pytest.raises(MeasureError):
        phase.figures(waves, VDD)


def test_freeze_is_zero_without_edges_after_run_falls():
    assert phase.figures(phase_waves(), VDD)["freeze_ns"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("second, third, spacing, first", [
    ([3.5e-9, 4.0e-9, 4.6e-9, 5.3e-9, 6.0e-9], [2.0e-9, 2.9e-9, 3.3e-9, None, None], 0.4, 2.0),
    ([3.5e-9, 3.8e-9, 4.6e-9, 5.3e-9, 6.0e-9], [2.5e-9, 2.9e-9, 3.6e-9, None, None], 0.3, 2.5),
])
def test_restart_spacing_is_the_smallest_gap(second, third, spacing, first):
    firsts = [[3e-9 + k * CYCLE / 10 for k in range(5)], second, third]
    figures = phase.figures(phase_waves(firsts=firsts), VDD)
    assert figures["restart_spacing_ns"] == pytest.approx(spacing, abs=2e-3)
    assert figures["restart_first_ns"] == pytest.approx(first, abs=2e-3)


def test_restart_spacing_ignores_slice_order():
    firsts = [[3e-9 + k * CYCLE / 10 for k in range(5)], [6.0e-9, 4.6e-9, 3.5e-9, 5.3e-9, 4.0e-9], [3.3e-9, 2.0e-9, 2.9e-9, None, None]]
    assert phase.figures(phase_waves(firsts=firsts), VDD)["restart_spacing_ns"] == pytest.approx(0.4, abs=2e-3)


def test_two_slices_restarting_together_give_zero_spacing():
    firsts = [[3e-9 + k * CYCLE / 10 for k in range(5)], [3.5e-9, 3.5e-9, 4.6e-9, 5.3e-9, 6.0e-9], [2.0e-9, 2.9e-9, 3.3e-9, None, None]]
    assert phase.figures(phase_waves(firsts=firsts), VDD)["restart_spacing_ns"] == pytest.approx(0.0, abs=2e-3)


@pytest.mark.parametrize("slow, expected", [((1, 1.5e-9), 1.2), ((4, 2.0e-9), 1.6)])
def test_edge_is_the_slowest(slow, expected):
    assert phase.figures(phase_waves(slow=slow), VDD)["edge_ns"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("skew_rise, skew_fall, low, high, worst", [
    (0.1e-9, -0.04e-9, 52.0, 55.0, 55.0),
    (0.04e-9, 0.16e-9, 42.0, 52.0, 42.0),
])
def test_cross_levels(skew_rise, skew_fall, low, high, worst):
    # PB lagging P by s across a 1 ns ramp crosses at 50 + 50 s / 1 ns when P rises and 50 - 50 s / 1 ns when it falls.
    figures = phase.figures(phase_waves(skew_rise=skew_rise, skew_fall=skew_fall), VDD)
    assert figures["cross_low_pct"] == pytest.approx(low, abs=0.05)
    assert figures["cross_high_pct"] == pytest.approx(high, abs=0.05)
    assert figures["cross_pct"] == pytest.approx(worst, abs=0.05)


@pytest.mark.parametrize("leaks, worst, block", [((0.5e-6, 0.5e-6, 0.5e-6, 0.8e-6, 0.5e-6), 0.8, 4.8),
                                                 ((1.1e-6, 0.5e-6, 0.5e-6, 0.5e-6, 0.7e-6), 1.1, 5.3)])
def test_leakage(leaks, worst, block):
    figures = phase.figures(phase_waves(leaks=leaks), VDD)
    assert figures["leak_ua"] == pytest.approx(worst, rel=1e-3)
    assert figures["leak_block_ua"] == pytest.approx(block, rel=1e-3)


def test_packet_spacing_error():
    figures = phase.figures(phase_waves(shift=(1, 0.2e-9)), VDD)
    assert figures["packet_spacing_error_pct"] == pytest.approx(0.2e-9 / CYCLE * 100, rel=0.01)


def test_selected_slice_that_runs_is_counted():
    figures = phase.figures(phase_waves(parked_edge=320e-9), VDD)
    assert figures["ens_low_edges"] == 2


def test_sequence_without_third_run_fails():
    waves = phase_waves()
    waves["v(run)"] = pulses(waves["time"], RUNS[:2])
    with pytest.raises(MeasureError):
        phase.figures(waves, VDD)


def test_slices_that_never_restart_fail():
    firsts = [[3e-9 + k * CYCLE / 10 for k in range(5)], [None] * 5, [2.0e-9, 2.9e-9, 3.3e-9, None, None]]
    with pytest.raises(MeasureError):
        phase.figures(phase_waves(firsts=firsts), VDD)


def write(folder, waves, columns=phase.COLUMNS):
    write_record(folder / "phase.txt", waves, ["time", *columns], every=4)


def run_script(folder, vdd="1.2"):
    return run_measurement("measure.phase", folder, vdd)


def test_script_end_to_end(tmp_path):
    write(tmp_path, phase_waves(late=[(2, 0.8e-9), None, None]))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.strip().split("\n"))}
    assert printed["freeze_ns"] == pytest.approx(0.8, abs=0.02)
    assert printed["restart_spacing_ns"] == pytest.approx(0.4, abs=0.02)
    assert printed["leak_ua"] == pytest.approx(0.5, rel=1e-3)
    assert printed["ens_low_edges"] == 0


def test_script_fails_without_file_or_variable(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0 and "phase.txt" in done.stderr and done.stdout == ""
    write(tmp_path, phase_waves())
    done = run_script(tmp_path, vdd=None)
    assert done.returncode != 0 and "SIGNOFF_VDD" in done.stderr


def test_script_fails_on_garbled_file_or_missing_column(tmp_path):
    (tmp_path / "phase.txt").write_text("time v(run)\n0 0\n1e-9 nan\n")
    done = run_script(tmp_path)
    assert done.returncode != 0 and done.stderr.strip()
    write(tmp_path, phase_waves(), [name for name in phase.COLUMNS if name != "v(pb3)"])
    done = run_script(tmp_path)
    assert done.returncode != 0 and "v(pb3)" in done.stderr
