from measure import bands
from measure.waveform import MeasureError, crossings, time_mean, window


def burst_window(time, run, vdd):
    """First to third falling edge of RUN, two whole burst cycles."""
    falls = crossings(time, run, vdd / 2, "fall")
    if len(falls) < 3:
        raise MeasureError(f"RUN falls through VDD/2 {len(falls)} times, fewer than the 3 that bound two bursts")
    return float(falls[0]), float(falls[2])


def measure(time, vboot, idd, run, vdd, target, load_current, settle):
    if load_current < 0:
        raise MeasureError(f"load current {load_current:g} A is negative")
    if load_current > 0:
        start, stop = settle, time[-1]
    else:
        start, stop = burst_window(time, run, vdd)

    mean_vboot = time_mean(time, vboot, start, stop)
    _, v = window(time, vboot, start, stop)
    mean_idd = time_mean(time, idd, start, stop)
    if mean_idd <= 0:
        raise MeasureError(f"mean supply current {mean_idd:g} A is not positive")
    return {
        "vboot_err_pct": (mean_vboot / target - 1) * 100,
        "ripple_mv": (v.max() - v.min()) * 1e3,
        "idd_ua": mean_idd * 1e6,
        "p_supply_mw": vdd * mean_idd * 1e3,
        "efficiency_pct": 100 * mean_vboot * load_current / (vdd * mean_idd),
    }


def main():
    parser = bands.Arguments(prog="measure.regulate")
    parser.add_argument("--settle", type=float, required=True, help="start of the window under load, s")
    settle = parser.parse_args().settle
    waves = bands.waveforms("regulate.txt", ["vboot", "idd", "run"])
    return measure(
        waves["time"], waves["vboot"], waves["idd"], waves["run"],
        bands.supply(), bands.selected_target(), bands.setting("SIGNOFF_ILOAD"), settle,
    )


if __name__ == "__main__":
    bands.run("regulate", main)
