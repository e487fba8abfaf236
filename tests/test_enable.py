import numpy as np
import pytest

from junction_records import NODES, QUIET_DIP_MV, QUIET_STRESS_PCT, record as junction_record
from measure import enable
from measure.waveform import MeasureError
from records import figures_of, run_script, write_record

VDD = 1.2
# EN falls at 1 us and rises again at 3 us, each edge centred on its time
EN = ((0, VDD), (0.9995, VDD), (1.0005, 0.0), (2.9995, 0.0), (3.0005, VDD))
# from the target to 1.5 V while disabled, then up to a 2.9 V peak at 3.5 us and back to the target at 4 us
RESTART = [(0, 2.7), (1.0, 2.7), (3.0, 1.5), (3.5, 2.9), (4.0, 2.7), (5.0, 2.7)]
# back under 2.835 V at 3.5 + 0.5 * 0.065 / 0.2 us
BACK_US = 0.6625


def record(rail=RESTART, en=EN, nodes=None, end_us=5.0):
    return junction_record(rail, en, nodes, end_us)


def measure(waves, target=2.7):
    return enable.measure(waves, VDD, target)


# restart


def test_restart():
    figures = measure(record())
    assert list(figures) == ["droop_pct", "t_back_us", "vboot_peak_pct", "stress_pct", "well_forward_mv", "pwell_dip_mv"]
    assert figures["droop_pct"] == pytest.approx((1 - 1.5 / 2.7) * 100, abs=1e-6)
    assert figures["t_back_us"] == pytest.approx(BACK_US, abs=1e-6)
    assert figures["vboot_peak_pct"] == pytest.approx((2.9 / 2.7 - 1) * 100, abs=1e-6)


def test_restart_against_low_target():
    rail = [(0, 2.2), (1.0, 2.2), (3.0, 1.2), (3.5, 2.2), (5.0, 2.2)]
    figures = measure(record(rail), target=2.2)
    assert figures["droop_pct"] == pytest.approx((1 - 1.2 / 2.2) * 100, abs=1e-6)
    # over 2.09 V at 3 + 0.5 * 0.89 / 1.0 us
    assert figures["t_back_us"] == pytest.approx(0.445, abs=1e-6)
    assert figures["vboot_peak_pct"] == pytest.approx(0.0, abs=1e-6)


def test_droop_is_taken_at_the_rise_of_en():
    # lowest at 2.8 us, and 1.6 V at EN's rise
    rail = [(0, 2.7), (1.0, 2.7), (2.8, 1.4), (3.0, 1.6), (3.5, 2.9), (4.0, 2.7), (5.0, 2.7)]
    figures = measure(record(rail))
    assert figures["droop_pct"] == pytest.approx((1 - 1.6 / 2.7) * 100, abs=1e-6)


@pytest.mark.parametrize("peaks, back_us", [((2.9, 2.8), BACK_US), ((2.8, 2.9), 1.3975)])
def test_peak_and_return_after_the_rise(peaks, back_us):
    # a 2.95 V peak before EN falls, then two after it rises; the return counts the last exit from the band,
    # under 2.835 V at 4.3 + 0.3 * 0.065 / 0.2 us when the later peak leaves it
    rail = [(0, 2.7), (0.4, 2.7), (0.5, 2.95), (0.6, 2.7), (1.0, 2.7), (3.0, 1.5),
            (3.5, peaks[0]), (4.0, 2.7), (4.3, peaks[1]), (4.6, 2.7), (5.0, 2.7)]
    figures = measure(record(rail))
    assert figures["vboot_peak_pct"] == pytest.approx((2.9 / 2.7 - 1) * 100, abs=1e-6)
    assert figures["t_back_us"] == pytest.approx(back_us, abs=1e-6)


def test_rail_outside_band_at_end_has_no_return_time():
    rail = [(0, 2.7), (1.0, 2.7), (3.0, 1.5), (3.5, 2.5), (5.0, 2.5)]
    figures = measure(record(rail))
    assert "t_back_us" not in figures
    assert figures["vboot_peak_pct"] == pytest.approx((2.5 / 2.7 - 1) * 100, abs=1e-6)


@pytest.mark.parametrize("level, fails", [(1.9, True), (1.75, False)])
def test_droop_of_less_than_a_third_fails(level, fails):
    # 1.9 V is 29.6 % under the target, 1.75 V 35.2 %
    rail = [(0, 2.7), (1.0, 2.7), (3.0, level), (3.5, 2.7), (5.0, 2.7)]
    if fails:
        with pytest.raises(MeasureError, match="restart"):
            measure(record(rail))
    else:
        assert measure(record(rail))["droop_pct"] == pytest.approx((1 - level / 2.7) * 100, abs=1e-6)


def test_rise_is_the_first_after_the_fall():
    # EN rises at 0.5 us, before its fall at 1 us
    en = ((0, 0.0), (0.4995, 0.0), (0.5005, VDD)) + EN[1:]
    figures = measure(record(en=en))
    assert figures["t_back_us"] == pytest.approx(BACK_US, abs=1e-6)


@pytest.mark.parametrize("en", [EN[:3] + ((5.0, 0.0),), ((0, VDD), (5.0, VDD)), ((0, 0.0), (5.0, 0.0))])
def test_enable_that_does_not_fall_and_rise_again_fails(en):
    with pytest.raises(MeasureError):
        measure(record(en=en))


# devices


def test_junction_figures_over_the_whole_record():
    figures = measure(record())
    assert figures["stress_pct"] == pytest.approx(QUIET_STRESS_PCT)
    assert figures["well_forward_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["pwell_dip_mv"] == pytest.approx(QUIET_DIP_MV)
    # A2 of slice 1 120 mV under V1 while disabled, and 80 mV after the rise
    nodes = {"a2_1": [(0, 2.0), (1.9, 2.0), (2.0, 1.78), (2.1, 2.0), (3.9, 2.0), (4.0, 1.82), (4.1, 2.0)]}
    assert measure(record(nodes=nodes))["pwell_dip_mv"] == pytest.approx(120.0, abs=1e-6)


def test_missing_junction_column_fails():
    waves = record()
    del waves["n1_2"]
    with pytest.raises(MeasureError):
        measure(waves)


# script

COLUMNS = ("time", "vboot", "en", "run", *NODES)


def write_enable(folder, waves, columns=COLUMNS):
    waves = {**waves, "run": np.zeros(len(waves["time"]))}
    write_record(folder / "enable.txt", waves, columns)


def script(folder, arguments=(), **settings):
    return run_script("measure.enable", folder, arguments, **settings)


def test_script_prints_figures(tmp_path):
    write_enable(tmp_path, record(nodes={"park": [(0, 0.0), (3.9, 0.0), (4.0, -0.1), (4.1, 0.0)]}))
    figures = figures_of(script(tmp_path))
    assert list(figures) == ["droop_pct", "t_back_us", "vboot_peak_pct", "stress_pct", "well_forward_mv", "pwell_dip_mv"]
    assert figures["droop_pct"] == pytest.approx((1 - 1.5 / 2.7) * 100, rel=1e-5)
    assert figures["t_back_us"] == pytest.approx(BACK_US, rel=1e-5)
    assert figures["vboot_peak_pct"] == pytest.approx((2.9 / 2.7 - 1) * 100, rel=1e-5)
    assert figures["well_forward_mv"] == pytest.approx(100.0, rel=1e-5)


def test_script_reads_sel_and_vdd(tmp_path):
    rail = [(0, 2.2), (1.0, 2.2), (3.0, 1.2), (3.5, 2.2), (5.0, 2.2)]
    # EN rises over 1 us, through 0.54 V at 3 us and through 0.6 V 56 ns later
    en = ((0, 1.08), (0.9995, 1.08), (1.0005, 0.0), (2.5, 0.0), (3.5, 1.08))
    write_enable(tmp_path, record(rail, en))
    figures = figures_of(script(tmp_path, SIGNOFF_SEL="0.0", SIGNOFF_VDD="1.08"))
    assert figures["droop_pct"] == pytest.approx((1 - 1.2 / 2.2) * 100, rel=1e-5)
    assert figures["t_back_us"] == pytest.approx(0.445, rel=1e-5)


def test_script_leaves_out_a_return_that_did_not_happen(tmp_path):
    write_enable(tmp_path, record([(0, 2.7), (1.0, 2.7), (3.0, 1.5), (3.5, 2.5), (5.0, 2.5)]))
    figures = figures_of(script(tmp_path))
    assert "t_back_us" not in figures
    assert "droop_pct" in figures


def garble(folder):
    write_enable(folder, record())
    path = folder / "enable.txt"
    lines = path.read_text().splitlines()
    lines[9] = lines[9].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize(
    "prepare, arguments, settings",
    [
        ("none", (), {}),
        ("garbled", (), {}),
        ("no en", (), {}),
        ("no junction", (), {}),
        ("shallow", (), {}),
        ("no rise", (), {}),
        ("good", (), {"SIGNOFF_SEL": None}),
        ("good", (), {"SIGNOFF_VDD": None}),
        ("good", (), {"SIGNOFF_DIR": None}),
        ("good", (), {"SIGNOFF_SEL": "0.5"}),
        ("good", ("--step", "1e-6"), {}),
    ],
)
def test_script_fails_with_one_line(tmp_path, prepare, arguments, settings):
    if prepare == "garbled":
        garble(tmp_path)
    elif prepare == "no en":
        write_enable(tmp_path, record(), [column for column in COLUMNS if column != "en"])
    elif prepare == "no junction":
        write_enable(tmp_path, record(), [column for column in COLUMNS if column != "pb_0"])
    elif prepare == "shallow":
        write_enable(tmp_path, record([(0, 2.7), (1.0, 2.7), (3.0, 2.0), (3.5, 2.7), (5.0, 2.7)]))
    elif prepare == "no rise":
        write_enable(tmp_path, record(en=EN[:3] + ((5.0, 0.0),)))
    elif prepare == "good":
        write_enable(tmp_path, record())
    result = script(tmp_path, arguments, **settings)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
