import numpy as np
import pytest

from junction_records import LEVELS, QUIET_DIP_MV, QUIET_FORWARD_MV, QUIET_STRESS_PCT, quiet
from measure import junctions
from measure.waveform import MeasureError

END_US = 1.0


def record(**excursions):
    """Junctions at rest and VBOOT at 2.7 V for 1 us, with each named node taken to a level at moments in us.

    A node leaves its rest 10 ns before each moment and is back 10 ns after it.
    """
    time_us = np.linspace(0, END_US, 1001)
    waves = quiet(time_us)
    waves["time"] = time_us * 1e-6
    waves["vboot"] = np.full(len(time_us), 2.7)
    for node, moments in excursions.items():
        rest = waves[node][0]
        points = [(0.0, rest)]
        for moment, value in moments:
            points += [(moment - 0.01, rest), (moment, value), (moment + 0.01, rest)]
        points.append((END_US, rest))
        waves[node] = np.interp(time_us, *zip(*points))
    return waves


def check(worst, value, pair, time_us):
    assert worst[0] == pytest.approx(value, abs=1e-6)
    assert worst[1] == pair
    assert worst[2] == pytest.approx(time_us * 1e-6, abs=1e-12)


def test_record_at_rest():
    figures = junctions.figures(record())
    assert figures["stress_pct"] == pytest.approx(QUIET_STRESS_PCT)
    # PARK at ground is the one junction at zero bias; every other is reverse-biased
    assert figures["well_forward_mv"] == pytest.approx(QUIET_FORWARD_MV, abs=1e-9)
    assert figures["pwell_dip_mv"] == pytest.approx(QUIET_DIP_MV, abs=1e-6)


# stress


@pytest.mark.parametrize("b2, p, expected", [
    # B2 of slice 4 3.4 V under its well at 0.3 us against P of slice 1 1.69 V under VDD at 0.6 us
    (-0.4, -0.49, (100 * 3.4 / 3.3, "b2_4-n2_4", 0.3)),
    (-0.35, -0.52, (100 * 1.72 / 1.65, "p_1-vdd", 0.6)),
])
def test_stress_takes_largest_over_both_ratings(b2, p, expected):
    worst = junctions.worst(record(b2_4=[(0.3, b2)], p_1=[(0.6, p)]))
    check(worst["stress_pct"], *expected)


# forward bias into the substrate


@pytest.mark.parametrize("a1, park, expected", [
    (2.25, -0.18, (250.0, "a1_2-n1_2", 0.3)),
    (2.18, -0.25, (250.0, "0-park", 0.6)),
])
def test_well_forward_takes_largest(a1, park, expected):
    # A1 of slice 2 over its well at 0.3 us, PARK under ground at 0.6 us
    worst = junctions.worst(record(a1_2=[(0.3, a1)], park=[(0.6, park)]))
    check(worst["well_forward_mv"], *expected)


def test_p_drain_under_its_well_is_reverse_bias():
    # A1 of slice 2 400 mV under its well, V1 100 mV over the well of slice 3
    worst = junctions.worst(record(a1_2=[(0.3, 1.6)], n1_3=[(0.6, 1.8)]))
    check(worst["well_forward_mv"], 100.0, "v1-n1_3", 0.6)


@pytest.mark.parametrize("number", junctions.SLICES)
def test_every_slice_is_judged(number):
    worst = junctions.worst(record(**{f"n2_{number}": [(0.5, 2.55)]}))
    check(worst["well_forward_mv"], 150.0, f"vboot-n2_{number}", 0.5)


@pytest.mark.parametrize("node, level, pair", [
    # the pull-up's drain against its well on VDD, and n+ diffusions in the substrate
    ("park", 1.32, "park-vdd"),
    ("vboot", -0.12, "0-vboot"),
    ("v1", -0.12, "0-v1"),
    ("b2_1", -0.12, "0-b2_1"),
])
def test_substrate_junctions(node, level, pair):
    worst = junctions.worst(record(**{node: [(0.5, level)]}))
    check(worst["well_forward_mv"], 120.0, pair, 0.5)


# input NMOS drains against their p-wells


@pytest.mark.parametrize("b1, a2, expected", [
    (1.0, 1.75, (200.0, "vdd-b1_1", 0.3)),
    (1.05, 1.7, (200.0, "v1-a2_4", 0.6)),
])
def test_pwell_dip_takes_largest(b1, a2, expected):
    worst = junctions.worst(record(b1_1=[(0.3, b1)], a2_4=[(0.6, a2)]))
    check(worst["pwell_dip_mv"], *expected)


def test_plate_over_its_pwell_is_no_dip():
    # A1 of slice 0 1 V over VDD is reverse bias; A2 of slice 0 50 mV under V1 sets the figure
    worst = junctions.worst(record(a1_0=[(0.3, 2.2)], a2_0=[(0.6, 1.85)]))
    check(worst["pwell_dip_mv"], 50.0, "v1-a2_0", 0.6)


# record


@pytest.mark.parametrize("column", ["pb_4", "n1_0", "park", "vboot", "time"])
def test_missing_column_fails(column):
    waves = record()
    del waves[column]
    with pytest.raises(MeasureError, match=f"no column {column}"):
        junctions.figures(waves)


def test_pairs_name_only_recorded_nodes():
    nodes = set(junctions.COLUMNS) | {"0"}
    groups = [
        junctions.every(junctions.HV_CORE, junctions.HV_SLICE),
        junctions.every(junctions.LV_CORE, junctions.LV_SLICE),
        junctions.every(junctions.WELL_CORE, junctions.WELL_SLICE),
        junctions.every((), junctions.PWELL_SLICE),
    ]
    for pairs in groups:
        assert len(set(pairs)) == len(pairs)
        for pair in pairs:
            assert set(pair.split("-")) <= nodes, pair
    assert set(LEVELS) == set(junctions.SLICE_NODES) | {"vdd", "v1", "park"}
