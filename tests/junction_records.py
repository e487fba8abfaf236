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


def write(path, waves, columns):
    """An ngspice wrdata file of the named columns, time first."""
    rows = np.column_stack([waves[name] for name in columns])
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")
