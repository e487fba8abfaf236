import numpy as np
import pytest

from junction_records import NODES, QUIET_DIP_MV, QUIET_STRESS_PCT, quiet
from measure import regulate
from measure.waveform import MeasureError
from records import figures_of, run_script, write_record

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


def loaded(spikes=(), end_us=4.2):
    """Start-up to 1 us and a first burst to 1.4 us, then cycles of 1 us that end 0.2 us into a burst.

    In each cycle VBOOT falls from 2.76 to 2.68 V over 0.6 us with RUN low and 0.1 mA drawn, then rises back over a
    0.4 us burst with RUN high and 0.9 mA drawn. A spike is (time, size) on top of that sawtooth.
    """
    rail = [(0.0, 2.4), (1.0, 2.60), (1.4, 2.76)]
    for cycle in range(4):
        rail += [(2.0 + cycle, 2.68), (2.4 + cycle, 2.76)]
    for time, size in spikes:
        base = np.interp([time - 0.005, time, time + 0.005], *zip(*rail))
        rail = [point for point in rail if not time - 0.01 < point[0] < time + 0.01]
        rail = sorted(rail + [(time - 0.005, base[0]), (time, base[1] + size), (time + 0.005, base[2])])
    run_edges = [1.4, 2.0, 2.4, 3.0, 3.4, 4.0]
    run = pulses(run_edges, VDD, 0.0, True)
    # the current edges lead RUN by 1 ns so that the window ends see only the current between bursts
    current = pulses([time - 0.001 for time in run_edges], 0.9e-3, 0.1e-3, True)
    return sample({"vboot": rail, "idd": current, "run": run}, end_us)


# the whole cycles from 1.4 to 3.4 us: two sawteeth, and 0.9 mA for 0.8 us of 2 us
WHOLE_VBOOT = 2.72
WHOLE_IDD_UA = (900 * 0.8 + 100 * 1.2) / 2.0
# the cut window from 1.1 us to the end: 2.64 to 2.76 V in the first burst, two whole cycles, then a fall and
# 0.2 us of the last burst
CUT_VBOOT = (2.70 * 0.3 + 2.72 * 2.0 + 2.72 * 0.6 + 2.70 * 0.2) / 3.1
CUT_RIPPLE_MV = 120.0


def measure_loaded(waves, settle_us=1.1, target=2.7):
    return regulate.measure(waves["time"], waves["vboot"], waves["idd"], waves["run"], VDD, target, 2e-4, settle_us * 1e-6)


def test_mean_ripple_and_current_over_whole_cycles_under_load():
    figures = measure_loaded(loaded())
    assert figures["vboot_err_pct"] == pytest.approx((WHOLE_VBOOT / 2.7 - 1) * 100, abs=1e-6)
    assert figures["ripple_mv"] == pytest.approx(80.0, abs=1e-6)
    assert figures["idd_ua"] == pytest.approx(WHOLE_IDD_UA, rel=1e-6)
    assert figures["idd_peak_ma"] == pytest.approx(0.9, rel=1e-6)
    assert figures["p_supply_mw"] == pytest.approx(1.2 * WHOLE_IDD_UA * 1e-3, rel=1e-6)
    assert figures["efficiency_pct"] == pytest.approx(100 * 2.72 * 2e-4 / (1.2 * WHOLE_IDD_UA * 1e-6), rel=1e-6)
    assert figures["run_duty_pct"] == pytest.approx(40.0, abs=0.1)
    # a window from the settle time to the end would cut the first and the last burst
    assert abs(figures["vboot_err_pct"] - (CUT_VBOOT / 2.7 - 1) * 100) > 0.1
    assert abs(figures["ripple_mv"] - CUT_RIPPLE_MV) > 30


def test_mean_error_against_low_target():
    figures = measure_loaded(loaded(), target=2.2)
    assert figures["vboot_err_pct"] == pytest.approx((WHOLE_VBOOT / 2.2 - 1) * 100, abs=1e-6)


@pytest.mark.parametrize("spikes", [((2.7, 0.09), (3.2, -0.06)), ((2.7, -0.06), (3.2, 0.09))])
def test_ripple_takes_highest_and_lowest(spikes):
    # both spikes sit on 2.72 V
    figures = measure_loaded(loaded(spikes))
    assert figures["ripple_mv"] == pytest.approx(150.0, abs=1e-6)


@pytest.mark.parametrize("settle_us, window_us", [(1.1, (1.4, 3.4)), (0.3, (1.4, 3.4)), (1.5, (2.4, 3.4))])
def test_window_under_load_runs_from_first_end_after_settle_to_last_end(settle_us, window_us):
    waves = loaded()
    start, stop = regulate.loaded_window(waves["time"], waves["run"], VDD, settle_us * 1e-6)
    assert (start, stop) == pytest.approx((window_us[0] * 1e-6, window_us[1] * 1e-6), abs=1e-12)


def test_short_gaps_under_load_end_bursts_and_chatter_does_not():
    # bursts of 15 ns every 65 ns from 1 us, as the model gives at 200 uA; the third, from 1.13 to 1.145 us,
    # chatters low from 1.139 to 1.143 us
    edges = [edge for burst in range(20) for edge in (1.0 + 0.065 * burst, 1.015 + 0.065 * burst)]
    edges = sorted(edges + [1.139, 1.143])
    waves = sample({"run": pulses(edges, VDD, 0.0, False)}, 2.4)
    start, stop = regulate.loaded_window(waves["time"], waves["run"], VDD, 1.1e-6)
    assert (start, stop) == pytest.approx((1.145e-6, (1.015 + 0.065 * 19) * 1e-6), abs=1e-12)
    ends = regulate.burst_ends(waves["time"], waves["run"], VDD, regulate.LOADED_QUIET)
    assert len(ends) == 20


def test_spike_before_window_under_load_is_left_out():
    figures = measure_loaded(loaded(((1.3, 0.2),)))
    assert figures["ripple_mv"] == pytest.approx(80.0, abs=1e-6)


@pytest.mark.parametrize("settle_us", [2.5, 3.5])
def test_fewer_than_two_ends_after_settle_fail_under_load(settle_us):
    with pytest.raises(MeasureError):
        measure_loaded(loaded(), settle_us)


def test_run_that_never_ends_a_burst_under_load_fails():
    waves = loaded()
    with pytest.raises(MeasureError):
        regulate.measure(waves["time"], waves["vboot"], waves["idd"], np.full(len(waves["time"]), VDD), VDD, 2.7, 2e-4, 1.1e-6)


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


def test_negative_load_and_settle_outside_record_fail():
    waves = loaded()
    with pytest.raises(MeasureError):
        regulate.measure(waves["time"], waves["vboot"], waves["idd"], waves["run"], VDD, 2.7, -2e-4, 1.1e-6)
    with pytest.raises(MeasureError):
        regulate.measure(waves["time"], waves["vboot"], waves["idd"], waves["run"], VDD, 2.7, 2e-4, 6e-6)


def test_current_that_is_not_positive_fails():
    waves = loaded()
    with pytest.raises(MeasureError):
        regulate.measure(waves["time"], waves["vboot"], -waves["idd"], waves["run"], VDD, 2.7, 2e-4, 1.1e-6)


# script


COLUMNS = ("time", "vboot", "idd", "run", *NODES)


def write_regulate(folder, waves, columns=COLUMNS, nodes=None):
    """The record with the junction nodes at rest but those given as knots in us."""
    waves = {**quiet(waves["time"]), **waves}
    for name, points in (nodes or {}).items():
        waves[name] = np.interp(waves["time"] * 1e6, *zip(*points))
    write_record(folder / "regulate.txt", waves, columns)


def script(folder, arguments=("--settle", "1.1e-6"), **settings):
    return run_script("measure.regulate", folder, arguments, **{"SIGNOFF_ILOAD": "0.0002", **settings})


def test_script_under_load(tmp_path):
    # PARK 0.15 V under ground at 1.3 us, after the settle time but before the window: the junction figures cover
    # the record from the settle time on
    write_regulate(tmp_path, loaded(), nodes={"park": [(0, 0.0), (1.2, 0.0), (1.3, -0.15), (1.4, 0.0)]})
    figures = figures_of(script(tmp_path))
    assert list(figures) == [
        "vboot_err_pct", "ripple_mv", "idd_ua", "idd_peak_ma", "p_supply_mw", "efficiency_pct", "run_duty_pct",
        "stress_pct", "well_forward_mv", "pwell_dip_mv",
    ]
    assert figures["vboot_err_pct"] == pytest.approx((WHOLE_VBOOT / 2.7 - 1) * 100, rel=1e-5)
    assert figures["ripple_mv"] == pytest.approx(80.0, rel=1e-5)
    assert figures["idd_ua"] == pytest.approx(WHOLE_IDD_UA, rel=1e-5)
    assert figures["p_supply_mw"] == pytest.approx(1.2 * WHOLE_IDD_UA * 1e-3, rel=1e-5)
    assert figures["efficiency_pct"] == pytest.approx(100 * 2.72 * 2e-4 / (1.2 * WHOLE_IDD_UA * 1e-6), rel=1e-5)
    # PARK then lies 3.15 V under the wells of stage 2
    assert figures["stress_pct"] == pytest.approx(100 * 3.15 / 3.3, rel=1e-5)
    assert figures["well_forward_mv"] == pytest.approx(150.0, rel=1e-5)
    assert figures["pwell_dip_mv"] == pytest.approx(QUIET_DIP_MV, rel=1e-5)


def test_junctions_before_the_settle_time_are_not_judged(tmp_path):
    # PARK 0.15 V under ground at 0.5 us, while the deck's initial condition settles
    write_regulate(tmp_path, loaded(), nodes={"park": [(0, 0.0), (0.4, 0.0), (0.5, -0.15), (0.6, 0.0)]})
    figures = figures_of(script(tmp_path))
    assert figures["well_forward_mv"] < 150.0 - 1
    assert figures["stress_pct"] < 100 * 3.15 / 3.3 - 1


def test_script_without_load(tmp_path):
    write_regulate(tmp_path, idle())
    figures = figures_of(script(tmp_path, ("--settle", "0.4e-6"), SIGNOFF_ILOAD="0.0", SIGNOFF_SEL="0.0", SIGNOFF_VDD="1.08"))
    mean = (10 * 2.0 + 200 * 0.1) / 2.1
    vboot = (2.70 + 2.65) / 2
    assert figures["vboot_err_pct"] == pytest.approx((vboot / 2.2 - 1) * 100, rel=1e-5)
    assert figures["idd_ua"] == pytest.approx(mean, rel=1e-5)
    assert figures["p_supply_mw"] == pytest.approx(1.08 * mean * 1e-3, rel=1e-5)
    assert figures["efficiency_pct"] == 0.0
    assert figures["stress_pct"] == pytest.approx(QUIET_STRESS_PCT, rel=1e-5)


def garble(folder):
    write_regulate(folder, loaded())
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
        ("no junction", ("--settle", "1e-6"), {}),
        ("good", ("--settle", "2.5e-6"), {}),
    ],
)
def test_script_fails_with_one_line(tmp_path, prepare, arguments, settings):
    if prepare == "garbled":
        garble(tmp_path)
    elif prepare == "no run":
        write_regulate(tmp_path, loaded(), [column for column in COLUMNS if column != "run"])
    elif prepare == "good":
        write_regulate(tmp_path, loaded())
    elif prepare == "one burst":
        write_regulate(tmp_path, idle(falls=1))
    elif prepare == "no junction":
        write_regulate(tmp_path, loaded(), [column for column in COLUMNS if column != "a2_3"])
    result = script(tmp_path, arguments, **settings)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
