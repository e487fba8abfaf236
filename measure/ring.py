
import numpy as np

from measure import bands, waveform
from measure.waveform import MeasureError

TAPS = ("v(t0)", "v(t1)", "v(t2)", "v(t3)", "v(t4)")
PARKED_HIGH = (True, False, True, False, True)
SETTLE = 30e-9
PARK_SETTLE = 50e-9


def run_window(time, run, vdd):
    """The first RUN rise through mid-supply and the first fall after it."""
    rises = waveform.crossings(time, run, vdd / 2, "rise")
    if len(rises) == 0:
        raise MeasureError("RUN never rises")
    falls = waveform.crossings(time, run, vdd / 2, "fall")
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise MeasureError("RUN never falls after it rises")
    return float(rises[0]), float(falls[0])


def edges(time, value, vdd, start, stop):
    """Mid-supply crossings of either direction inside [start, stop]."""
    found = waveform.crossings(time, value, vdd / 2)
    return found[(found >= start) & (found <= stop)]


def period(time, tap, vdd, start, stop):
    rises = waveform.crossings(time, tap, vdd / 2, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 3:
        raise MeasureError(f"only {len(rises)} rising edges of T0 while RUN is high")
    return float(np.mean(np.diff(rises)))


def tap_spacing_error(time, taps, vdd, start, stop, cycle):
    """Worst deviation of the spacing from each tap's edge to the next tap's edge from a tenth of the period, in % of it."""
    found = [edges(time, tap, vdd, start, stop) for tap in taps]
    worst = None
    for index, own in enumerate(found):
        following = found[(index + 1) % len(taps)]
        for moment in own:
            later = following[following > moment]
            if len(later) == 0:
                continue
            error = abs(later[0] - moment - cycle / 10) / cycle * 100
            worst = error if worst is None else max(worst, error)
    if worst is None:
        raise MeasureError("no tap edge is followed by an edge of the next tap")
    return worst


def parked_rail_error(time, taps, vdd, start, stop):
    """Largest distance of a parked tap from its rail, in volts."""
    worst = 0.0
    for tap, high in zip(taps, PARKED_HIGH):
        level = waveform.time_mean(time, tap, start, stop)
        worst = max(worst, abs(level - (vdd if high else 0.0)))
    return worst


def figures(waves, vdd):
    time = waves["time"]
    taps = [waves[name] for name in TAPS]
    rise, fall = run_window(time, waves["v(run)"], vdd)
    start, stop = rise + SETTLE, fall
    if start >= stop:
        raise MeasureError("RUN is high for less than the settling time")
    parked = fall + PARK_SETTLE
    if parked >= time[-1]:
        raise MeasureError("the record ends before the ring has parked")
    cycle = period(time, taps[0], vdd, start, stop)
    first = waveform.crossings(time, taps[0], vdd / 2, "fall")
    first = first[first > rise]
    if len(first) == 0:
        raise MeasureError("T0 never falls after RUN rises")
    current = waves["i(vring_supply)"]
    return {
        "freq_mhz": 1e-6 / cycle,
        "tap_spacing_error_pct": tap_spacing_error(time, taps, vdd, start, stop, cycle),
        "start_ns": (first[0] - rise) * 1e9,
        "run_ua": waveform.time_mean(time, current, start, stop) * 1e6,
        "parked_ua": waveform.time_mean(time, current, parked, time[-1]) * 1e6,
        "parked_rail_mv": parked_rail_error(time, taps, vdd, parked, time[-1]) * 1e3,
    }


def main():
    waves = bands.waveforms("ring.txt", ["v(run)", *TAPS, "i(vring_supply)"])
    return figures(waves, bands.supply())


if __name__ == "__main__":
    bands.run("ring", main)
