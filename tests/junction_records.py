import numpy as np

from measure import junctions

# node levels of a pump at rest: no junction forward-biased, and N2 the highest node while VBOOT stays under 3 V
LEVELS = {
    "vdd": 1.2, "v1": 1.9, "park": 0.0,
    "a1": 1.5, "b1": 1.5, "a2": 2.0, "b2": 2.0, "n1": 2.0, "n2": 3.0, "p": 0.6, "pb": 0.6,
}

# their figures: N2 against ground, PARK at ground, and V1 0.1 V under A2 and B2
QUIET_STRESS_PCT = 100 * 3.0 / 3.3
QUIET_FORWARD_MV = 0.0
QUIET_DIP_MV = -100.0

# every column of a record but time and vboot, which the benches' own columns hold
NODES = tuple(column for column in junctions.COLUMNS if column != "vboot")


def quiet(time):
    """The junction columns but VBOOT at their levels of rest."""
    return {column: np.full(len(time), LEVELS[column.split("_")[0]]) for column in NODES}


def record(rail, en, nodes=None, end_us=9.0):
    """Piecewise-linear VBOOT and EN on a grid that holds every knot, times in us; junction nodes at rest but those given."""
    nodes = nodes or {}
    knots = [t for wave in (rail, en, *nodes.values()) for t, _ in wave]
    time_us = np.union1d(np.linspace(0, end_us, int(round(end_us * 1000)) + 1), [t for t in knots if t <= end_us])

    def wave(points):
        t, v = zip(*points)
        return np.interp(time_us, t, v)

    waves = quiet(time_us)
    waves.update({name: wave(points) for name, points in nodes.items()})
    waves.update({"time": time_us * 1e-6, "vboot": wave(rail), "en": wave(en)})
    return waves
