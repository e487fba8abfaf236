import os
from pathlib import Path

import numpy as np

from measure import waveform
from measure.waveform import MeasureError

# windows of the comparator bench's sequence, in seconds
IDLE = (200e-9, 300e-9)
RUNNING = (500e-9, 600e-9)
ENABLED = (900e-9, 1000e-9)
DISABLED = (1300e-9, 1400e-9)


def load_sweep(path):
    """Read a dc sweep written by wrdata, whose first column is the swept source."""
    return waveform.load(path, ["v(tap)", "v(run)", "v(ref)"], scale="v-sweep")


def trip_point(sweep, vdd, direction):
    """TAP voltage at which RUN crosses half supply in a sweep of the given direction."""
    tap, run = sweep["v(tap)"], sweep["v(run)"]
    step = np.diff(tap)
    if direction == "up" and not np.all(step > 0) or direction == "down" and not np.all(step < 0):
        raise MeasureError(f"the {direction} sweep does not run {direction}")
    # sort by TAP so that the crossing helper sees a rising scale; RUN falls with TAP either way
    order = np.argsort(tap)
    found = waveform.crossings(tap[order], run[order], vdd / 2, "fall")
    if len(found) != 1:
        raise MeasureError(f"the {direction} sweep crosses half supply {len(found)} times")
    return float(found[0])


def first_after(times, start):
    later = times[times > start]
    if len(later) == 0:
        raise MeasureError(f"no edge after {start * 1e9:.1f} ns")
    return float(later[0])


def slope(time, value, at):
    """Rate of value around time at, over 2 ns."""
    before, after = np.interp([at - 1e-9, at + 1e-9], time, value)
    return (after - before) / 2e-9


def check_state(time, run, vdd, span, high, name):
    _, inside = waveform.window(time, run, *span)
    if high and inside.min() < vdd / 2 or not high and inside.max() > vdd / 2:
        raise MeasureError(f"RUN is not {'high' if high else 'low'} throughout the {name} window")


def measure(sweep_up, sweep_down, record, vdd):
    vref = float(np.mean(sweep_up["v(ref)"]))
    upper = trip_point(sweep_up, vdd, "up")
    lower = trip_point(sweep_down, vdd, "down")
    if upper <= lower:
        raise MeasureError(f"upper trip {upper:.5f} V is not above lower trip {lower:.5f} V")

    time, tap, run = record["time"], record["v(tap)"], record["v(run)"]
    supply = -record["i(vdd)"]
    nbias = record["v(nbias)"]

    # the slow fall comes first, then the fast rise
    tap_falls = waveform.crossings(time, tap, lower, "fall")
    if len(tap_falls) == 0:
        raise MeasureError("TAP never falls through the lower trip point")
    tap_fall = float(tap_falls[0])
    check_state(time, run, vdd, (tap_fall - 20e-9, tap_fall), False, "pre-fall")
    run_rise = first_after(waveform.crossings(time, run, vdd / 2, "rise"), tap_fall)
    tap_rise = first_after(waveform.crossings(time, tap, upper, "rise"), run_rise)
    check_state(time, run, vdd, (tap_rise - 20e-9, tap_rise), True, "pre-rise")
    run_fall = first_after(waveform.crossings(time, run, vdd / 2, "fall"), tap_rise)

    check_state(time, run, vdd, IDLE, False, "idle")
    check_state(time, run, vdd, RUNNING, True, "running")
    check_state(time, run, vdd, ENABLED, True, "enabled")
    _, run_disabled = waveform.window(time, run, *DISABLED)

    return {
        "trip_up_mv": (upper - vref) * 1e3,
        "trip_down_mv": (lower - vref) * 1e3,
        "hysteresis_mv": (upper - lower) * 1e3,
        "centre_mv": ((upper + lower) / 2 - vref) * 1e3,
        "delay_rise_ns": (run_fall - tap_rise) * 1e9,
        "delay_fall_ns": (run_rise - tap_fall) * 1e9,
        "slope_rise_mv_ns": slope(time, tap, tap_rise) * 1e3 * 1e-9,
        "slope_fall_mv_ns": -slope(time, tap, tap_fall) * 1e3 * 1e-9,
        "idle_ua": waveform.time_mean(time, supply, *IDLE) * 1e6,
        "run_ua": waveform.time_mean(time, supply, *RUNNING) * 1e6,
        "disabled_ua": waveform.time_mean(time, supply, *DISABLED) * 1e6,
        "run_en_low_mv": float(np.abs(run_disabled).max()) * 1e3,
        "nbias_mv": waveform.time_mean(time, nbias, *ENABLED) * 1e3,
        "nbias_en_low_mv": (waveform.time_mean(time, nbias, *DISABLED) - waveform.time_mean(time, nbias, *ENABLED)) * 1e3,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is missing or not a number") from None
    sweep_up = load_sweep(folder / "sweep_up.txt")
    sweep_down = load_sweep(folder / "sweep_down.txt")
    record = waveform.load(folder / "comparator.txt", ["v(tap)", "v(run)", "v(en)", "v(nbias)", "i(vdd)"])
    waveform.report(measure(sweep_up, sweep_down, record, vdd))


if __name__ == "__main__":
    main()
