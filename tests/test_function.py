import pytest

from junction_records import NODES, QUIET_DIP_MV, QUIET_STRESS_PCT, record as junction_record
from measure import bands, function
from measure.waveform import MeasureError
from records import figures_of, run_script, write_record

VDD = 1.2
ENABLE_US = 1.005
SETTLED = [(0, 1.1), (1, 1.1), (3, 2.7)]


def record(rail, end_us=9.0, en=((0, 0.0), (1.0, 0.0), (1.01, VDD)), nodes=None):
    return junction_record(rail, en, nodes, end_us)


def measure(waves, target=2.7, step_us=6.0):
    return function.measure(waves, VDD, target, step_us * 1e-6)


def dip(start, depth, level=2.7):
    """A dip to level - depth 0.2 us after start, back at level 1 us after start."""
    return [(start, level), (start + 0.2, level - depth), (start + 1.0, level)]


# start-up


def test_start_from_linear_rise():
    figures = measure(record(SETTLED + [(9, 2.7)]))
    # the rail crosses 2.565 V at 1 + 2 * 1.465 / 1.6 us
    assert figures["t_start_us"] == pytest.approx(2.83125 - ENABLE_US, abs=1e-6)
    assert figures["droop_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["recover_us"] == 0.0
    assert figures["vboot_pre_v"] == pytest.approx(2.7)
    assert figures["vboot_post_v"] == pytest.approx(2.7)
    assert figures["works"] == 1.0


def test_start_counts_last_entry_after_overshoot():
    rail = [(0, 1.1), (1, 1.1), (2.5, 2.9), (3.5, 2.7), (9, 2.7)]
    figures = measure(record(rail))
    # back under 2.835 V at 2.5 + 0.065 / 0.2 us
    assert figures["t_start_us"] == pytest.approx(2.825 - ENABLE_US, abs=1e-6)
    assert figures["vboot_peak_pct"] == pytest.approx((2.9 / 2.7 - 1) * 100, abs=1e-6)
    assert figures["works"] == 1.0


def test_peak_counts_only_after_enable():
    # 3 V before EN, a 2.75 V start-up peak after it, and a 2.8 V peak after the load step
    rail = [(0, 3.0), (0.9, 3.0), (1.0, 1.1), (2.5, 2.75), (3.0, 2.7), (6.3, 2.7), (6.4, 2.8), (6.5, 2.7), (9, 2.7)]
    figures = measure(record(rail))
    assert figures["vboot_peak_pct"] == pytest.approx((2.8 / 2.7 - 1) * 100, abs=1e-6)
    rail = [(0, 3.0), (0.9, 3.0), (1.0, 1.1), (2.5, 2.75), (3.0, 2.7), (9, 2.7)]
    figures = measure(record(rail))
    assert figures["vboot_peak_pct"] == pytest.approx((2.75 / 2.7 - 1) * 100, abs=1e-6)


def test_start_against_low_target():
    rail = [(0, 1.1), (1, 1.1), (3, 2.2), (9, 2.2)]
    figures = measure(record(rail), target=2.2)
    # the rail crosses 2.09 V at 1 + 2 * 0.99 / 1.1 us
    assert figures["t_start_us"] == pytest.approx(2.8 - ENABLE_US, abs=1e-6)
    assert figures["works"] == 1.0
    high = measure(record(SETTLED + [(9, 2.7)]), target=2.2)
    assert "t_start_us" not in high
    assert high["works"] == 0.0


def test_rail_that_never_settles():
    rail = [(0, 1.1), (1, 1.1), (3, 2.5), (9, 2.5)]
    figures = measure(record(rail))
    # no start-up time at all, rather than the time to the step, which would read as within the limit
    assert "t_start_us" not in figures
    assert figures["works"] == 0.0


def test_rail_outside_at_step_fails_although_start_is_in_time():
    # in the band from 2.83 us, out of it only over the last 50 ns before the step
    rail = SETTLED + [(5.95, 2.7), (6.0, 2.5), (6.5, 2.7), (9, 2.7)]
    figures = measure(record(rail))
    assert "t_start_us" not in figures
    assert bands.inside(figures["vboot_pre_v"], 2.7)
    assert figures["recover_us"] == pytest.approx(0.1625, abs=1e-6)
    assert figures["works"] == 0.0


def test_slow_start_fails():
    rail = [(0, 1.1), (1, 1.1), (6.5, 2.65), (11, 2.65)]
    figures = measure(record(rail, end_us=11.0), step_us=8.0)
    # the rail crosses 2.565 V at 1 + 5.5 * 1.465 / 1.55 us
    assert figures["t_start_us"] == pytest.approx(1 + 5.5 * 1.465 / 1.55 - ENABLE_US, abs=1e-6)
    assert figures["recover_us"] == 0.0
    assert figures["works"] == 0.0


def test_late_entry_fails_on_mean_before_step():
    rail = [(0, 1.1), (1, 1.1), (3, 2.4), (5.9, 2.4), (6.0, 2.7), (9, 2.7)]
    figures = measure(record(rail))
    # in the band from 5.9 + 0.1 * 0.165 / 0.3 us, in time, but the mean over 5.5 to 6 us is below it
    assert figures["t_start_us"] == pytest.approx(5.955 - ENABLE_US, abs=1e-6)
    assert figures["vboot_pre_v"] == pytest.approx(2.43, abs=1e-9)
    assert figures["works"] == 0.0


def test_rail_already_in_band_at_enable():
    figures = measure(record([(0, 2.6), (1, 2.6), (3, 2.7), (9, 2.7)]))
    assert figures["t_start_us"] == 0.0
    assert figures["works"] == 1.0


def test_start_from_enable_rise_not_its_earlier_fall():
    en = ((0, VDD), (0.3, VDD), (0.31, 0.0), (1.0, 0.0), (1.01, VDD))
    figures = measure(record(SETTLED + [(9, 2.7)], en=en))
    assert figures["t_start_us"] == pytest.approx(2.83125 - ENABLE_US, abs=1e-6)


# load step


def test_dip_inside_band():
    figures = measure(record(SETTLED + dip(6.0, 0.08) + [(9, 2.7)]))
    assert figures["droop_mv"] == pytest.approx(80.0, abs=1e-4)
    assert figures["recover_us"] == 0.0
    assert figures["works"] == 1.0


def test_dip_out_of_band():
    figures = measure(record(SETTLED + dip(6.0, 0.3) + [(9, 2.7)]))
    assert figures["droop_mv"] == pytest.approx(300.0, abs=1e-4)
    # back over 2.565 V at 6.2 + 0.8 * 0.165 / 0.3 us
    assert figures["recover_us"] == pytest.approx(0.64, abs=1e-6)
    assert figures["works"] == 1.0


@pytest.mark.parametrize(
    "first, second, droop, recover",
    [(0.05, 0.3, 300.0, 1.64), (0.3, 0.05, 300.0, 0.64), (0.2, 0.4, 400.0, 1.73), (0.4, 0.2, 400.0, 1.46)],
)
def test_two_dips_either_order(first, second, droop, recover):
    rail = SETTLED + dip(6.0, first) + dip(7.0, second)[1:] + [(9, 2.7)]
    figures = measure(record(rail))
    assert figures["droop_mv"] == pytest.approx(droop, abs=1e-4)
    assert figures["recover_us"] == pytest.approx(recover, abs=1e-6)
    assert figures["works"] == 1.0


def test_overshoot_after_step():
    rail = SETTLED + [(6.0, 2.7), (6.3, 2.9), (7.0, 2.7), (9, 2.7)]
    figures = measure(record(rail))
    assert figures["droop_mv"] == pytest.approx(0.0, abs=1e-4)
    # back under 2.835 V at 6.3 + 0.7 * 0.065 / 0.2 us
    assert figures["recover_us"] == pytest.approx(0.5275, abs=1e-6)


def test_means_before_step_and_at_end():
    rail = [(0, 1.1), (1, 1.1), (3, 2.6), (5.5, 2.6), (6, 2.8), (6.5, 2.64), (9, 2.64)]
    figures = measure(record(rail))
    assert figures["vboot_pre_v"] == pytest.approx(2.7, abs=1e-9)
    assert figures["vboot_post_v"] == pytest.approx(2.64, abs=1e-9)
    assert figures["droop_mv"] == pytest.approx(60.0, abs=1e-4)
    assert figures["t_start_us"] == pytest.approx(1 + 2 * 1.465 / 1.5 - ENABLE_US, abs=1e-6)
    assert figures["works"] == 1.0


def test_rail_that_does_not_recover():
    rail = SETTLED + [(8.0, 2.7), (8.5, 2.4), (9, 2.4)]
    figures = measure(record(rail))
    assert figures["recover_us"] == pytest.approx(3.0, abs=1e-6)
    assert figures["vboot_post_v"] == pytest.approx(2.4, abs=1e-9)
    assert figures["works"] == 0.0


def test_rail_outside_at_end_fails_although_recovery_is_short():
    rail = SETTLED + [(7.4, 2.7), (7.5, 2.5)]
    figures = measure(record(rail, end_us=7.5))
    assert figures["recover_us"] == pytest.approx(1.5, abs=1e-6)
    assert bands.inside(figures["vboot_post_v"], 2.7)
    assert figures["works"] == 0.0


def test_late_return_fails_on_recovery():
    rail = SETTLED + [(6.0, 2.7), (6.2, 2.4), (8.2, 2.4), (8.3, 2.7), (9, 2.7)]
    figures = measure(record(rail))
    assert figures["recover_us"] == pytest.approx(2.255, abs=1e-6)
    assert bands.inside(figures["vboot_post_v"], 2.7)
    assert figures["works"] == 0.0


def test_short_record_fails_on_mean_at_end():
    rail = SETTLED + [(6.4, 2.7), (6.5, 2.45), (7.4, 2.45), (7.45, 2.6), (7.5, 2.6)]
    figures = measure(record(rail, end_us=7.5))
    # back over 2.565 V at 7.4 + 0.05 * 0.115 / 0.15 us
    assert figures["recover_us"] == pytest.approx(1.4 + 0.05 * 0.115 / 0.15, abs=1e-6)
    assert not bands.inside(figures["vboot_post_v"], 2.7)
    assert figures["works"] == 0.0


# devices


def test_device_figures_at_rest():
    figures = measure(record(SETTLED + [(9, 2.7)]))
    assert figures["stress_pct"] == pytest.approx(QUIET_STRESS_PCT)
    assert figures["well_forward_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["pwell_dip_mv"] == pytest.approx(QUIET_DIP_MV)
    assert figures["works"] == 1.0


def test_stress_from_junctions():
    # the well of stage 2 of slice 3 at 3.5 V for a moment at 6.5 us
    nodes = {"n2_3": [(0, 3.0), (6.4, 3.0), (6.5, 3.5), (6.6, 3.0)]}
    figures = measure(record(SETTLED + [(9, 2.7)], nodes=nodes))
    assert figures["stress_pct"] == pytest.approx(100 * 3.5 / 3.3)
    assert figures["works"] == 1.0


@pytest.mark.parametrize("peaks, works", [((0.25, 0.12), 1.0), ((0.12, 0.25), 1.0), ((0.12, 0.35), 0.0), ((0.35, 0.12), 0.0)])
def test_well_forward_takes_largest(peaks, works):
    # A1 of slice 0 over its well at 2 us, PARK under ground at 6.5 us
    nodes = {
        "a1_0": [(0, 1.5), (1.9, 1.5), (2, 2.0 + peaks[0]), (3, 1.5)],
        "park": [(0, 0.0), (6.4, 0.0), (6.5, -peaks[1]), (7, 0.0)],
    }
    figures = measure(record(SETTLED + [(9, 2.7)], nodes=nodes))
    assert figures["well_forward_mv"] == pytest.approx(max(peaks) * 1e3)
    assert figures["works"] == works


def test_pwell_dip_is_reported_but_not_judged():
    # B1 of slice 4 0.4 V under VDD, its p-well, at 4 us
    nodes = {"b1_4": [(0, 1.5), (3.9, 1.5), (4, 0.8), (4.1, 1.5)]}
    figures = measure(record(SETTLED + [(9, 2.7)], nodes=nodes))
    assert figures["pwell_dip_mv"] == pytest.approx(400.0)
    assert figures["well_forward_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["works"] == 1.0


# missing events


def test_enable_that_never_rises():
    with pytest.raises(MeasureError):
        measure(record(SETTLED + [(9, 2.7)], en=((0, 0.0), (9, 0.0))))


@pytest.mark.parametrize("step_us", [0.5, 9.5, 0.9])
def test_step_outside_record(step_us):
    with pytest.raises(MeasureError):
        measure(record(SETTLED + [(9, 2.7)]), step_us=step_us)


# script


COLUMNS = ("time", "vboot", "en", *NODES)


def write_function(folder, waves, columns=COLUMNS):
    write_record(folder / "function.txt", waves, columns)


def script(folder, arguments=("--step", "6e-6"), **settings):
    return run_script("measure.function", folder, arguments, **settings)


def test_script_prints_figures(tmp_path):
    nodes = {"park": [(0, 0.0), (4, -0.2), (9, 0.0)], "a2_2": [(0, 2.0), (5, 1.85), (5.5, 2.0)]}
    write_function(tmp_path, record(SETTLED + dip(6.0, 0.3) + [(9, 2.7)], nodes=nodes))
    figures = figures_of(script(tmp_path))
    assert list(figures) == [
        "t_start_us", "droop_mv", "recover_us", "stress_pct", "well_forward_mv", "pwell_dip_mv",
        "vboot_pre_v", "vboot_post_v", "vboot_peak_pct", "works",
    ]
    assert figures["t_start_us"] == pytest.approx(2.83125 - ENABLE_US, abs=1e-5)
    assert figures["droop_mv"] == pytest.approx(300.0, rel=1e-5)
    assert figures["recover_us"] == pytest.approx(0.64, abs=1e-5)
    # PARK at -0.2 V lies 3.2 V under the wells of stage 2
    assert figures["stress_pct"] == pytest.approx(100 * 3.2 / 3.3, rel=1e-5)
    assert figures["well_forward_mv"] == pytest.approx(200.0, rel=1e-5)
    assert figures["pwell_dip_mv"] == pytest.approx(50.0, rel=1e-5)
    assert figures["vboot_pre_v"] == pytest.approx(2.7)
    assert figures["works"] == 1.0


def test_script_reads_sel_low(tmp_path):
    write_function(tmp_path, record(SETTLED + [(9, 2.7)]))
    result = script(tmp_path, SIGNOFF_SEL="0.0")
    assert result.returncode == 0, result.stderr
    assert "works = 0\n" in result.stdout


def garble(folder):
    write_function(folder, record(SETTLED + [(9, 2.7)]))
    path = folder / "function.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize(
    "prepare, arguments, settings",
    [
        ("none", ("--step", "6e-6"), {}),
        ("garbled", ("--step", "6e-6"), {}),
        ("no junction", ("--step", "6e-6"), {}),
        ("good", ("--step", "6e-6"), {"SIGNOFF_SEL": None}),
        ("good", ("--step", "6e-6"), {"SIGNOFF_VDD": None}),
        ("good", ("--step", "6e-6"), {"SIGNOFF_DIR": None}),
        ("good", ("--step", "6e-6"), {"SIGNOFF_SEL": "0.5"}),
        ("good", ("--step", "6e-6"), {"SIGNOFF_VDD": "high"}),
        ("good", (), {}),
        ("good", ("--step", "12e-6"), {}),
        ("no enable", ("--step", "6e-6"), {}),
    ],
)
def test_script_fails_with_one_line(tmp_path, prepare, arguments, settings):
    if prepare == "garbled":
        garble(tmp_path)
    elif prepare == "no junction":
        write_function(tmp_path, record(SETTLED + [(9, 2.7)]), [column for column in COLUMNS if column != "n2_4"])
    elif prepare == "good":
        write_function(tmp_path, record(SETTLED + [(9, 2.7)]))
    elif prepare == "no enable":
        write_function(tmp_path, record(SETTLED + [(9, 2.7)], en=((0, 0.0), (9, 0.0))))
    result = script(tmp_path, arguments, **settings)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
