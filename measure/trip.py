import numpy as np

from measure import bands
from measure.waveform import MeasureError, crossings


def trip_points(time, vboot, run, vdd):
    """VBOOT at the first fall of RUN and at the first rise after it."""
    falls = crossings(time, run, vdd / 2, "fall")
    if len(falls) == 0:
        raise MeasureError("RUN never falls through VDD/2")
    rises = crossings(time, run, vdd / 2, "rise")
    rises = rises[rises > falls[0]]
    if len(rises) == 0:
        raise MeasureError("RUN never rises through VDD/2 after its first fall")
    return float(np.interp(falls[0], time, vboot)), float(np.interp(rises[0], time, vboot))


def measure(time, vboot, run, vdd, target):
    upper, lower = trip_points(time, vboot, run, vdd)
    if upper <= lower:
        raise MeasureError(f"VBOOT at the fall ({upper:.4f} V) is not above VBOOT at the rise ({lower:.4f} V)")
    return {
        "offset_pct": ((upper + lower) / 2 / target - 1) * 100,
        "hysteresis_mv": (upper - lower) * 1e3,
    }


def main():
    bands.Arguments(prog="measure.trip").parse_args()
    waves = bands.waveforms("trip.txt", ["vboot", "run"])
    return measure(waves["time"], waves["vboot"], waves["run"], bands.supply(), bands.selected_target())


if __name__ == "__main__":
    bands.run("trip", main)
