from measure import bands
from measure.waveform import MeasureError, crossings, time_mean, window


QUIET = 0.2e-6


def burst_ends(time, run, vdd):
    """Falls of RUN after which it stays low for QUIET or to the end; the comparator may chatter as a burst ends."""
    falls = crossings(time, run, vdd / 2, "fall")
    rises = crossings(time, run, vdd / 2, "rise")
    ends = []
    for fall in falls:
        later = rises[rises > fall]
        if len(later) == 0 or later[0] - fall >= QUIET:
            ends.append(float(fall))
    return ends


def burst_window(time, run, vdd, settle):
    """First to third end of a burst after settle, two whole burst cycles."""
    ends = [end for end in burst_ends(time, run, vdd) if end >= settle]
    if len(ends) < 3:
        raise MeasureError(f"{len(ends)} bursts end after {settle * 1e6:g} us, fewer than the 3 that bound two cycles")
    return ends[0], ends[2]


def measure(time, vboot, idd, run, vdd, target, load_current, settle):
    if load_current < 0:
        raise MeasureError(f"load current {load_current:g} A is negative")
    if not time[0] <= settle < time[-1]:
        raise MeasureError(f"settle time {settle:g} s lies outside the record")
    if load_current > 0:
        start, stop = settle, time[-1]
    else:
        start, stop = burst_window(time, run, vdd, settle)

    mean_vboot = time_mean(time, vboot, start, stop)
    _, v = window(time, vboot, start, stop)
    _, drawn = window(time, idd, start, stop)
    mean_idd = time_mean(time, idd, start, stop)
    if mean_idd <= 0:
        raise MeasureError(f"mean supply current {mean_idd:g} A is not positive")
    duty = time_mean(time, (run > vdd / 2).astype(float), start, stop)
    return {
        "vboot_err_pct": (mean_vboot / target - 1) * 100,
        "ripple_mv": (v.max() - v.min()) * 1e3,
        "idd_ua": mean_idd * 1e6,
        "idd_peak_ma": float(drawn.max()) * 1e3,
        "p_supply_mw": vdd * mean_idd * 1e3,
        "efficiency_pct": 100 * mean_vboot * load_current / (vdd * mean_idd),
        "run_duty_pct": 100 * duty,
    }


def main():
    parser = bands.Arguments(prog="measure.regulate")
    parser.add_argument("--settle", type=float, required=True, help="start of the window, s: under load its start, without load the earliest end of a burst it counts")
    settle = parser.parse_args().settle
    waves = bands.waveforms("regulate.txt", ["vboot", "idd", "run"])
    return measure(
        waves["time"], waves["vboot"], waves["idd"], waves["run"],
        bands.supply(), bands.selected_target(), bands.setting("SIGNOFF_ILOAD"), settle,
    )


if __name__ == "__main__":
    bands.run("regulate", main)
