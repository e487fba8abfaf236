from measure import bands, junctions
from measure.waveform import MeasureError, crossings, time_mean, window


QUIET = 0.2e-6
# At 200 uA VBOOT loses its ripple of 44 to 91 mV at about 1.3 mV/ns between bursts, so RUN stays low for only some
# 30 to 70 ns (50 ns in the model). There a burst ends at a fall after which RUN stays low for LOADED_QUIET, which is
# still longer than the comparator's chatter of a few ns.
LOADED_QUIET = 10e-9


def burst_ends(time, run, vdd, quiet=QUIET):
    """Falls of RUN after which it stays low for quiet or to the end; the comparator may chatter as a burst ends."""
    falls = crossings(time, run, vdd / 2, "fall")
    rises = crossings(time, run, vdd / 2, "rise")
    ends = []
    for fall in falls:
        later = rises[rises > fall]
        if len(later) == 0 or later[0] - fall >= quiet:
            ends.append(float(fall))
    return ends


def burst_window(time, run, vdd):
    """The last whole burst cycle of the record, from the end of one burst to the end of the next."""
    ends = burst_ends(time, run, vdd)
    if len(ends) < 2:
        raise MeasureError(f"{len(ends)} bursts end in the record, fewer than the 2 that bound a cycle")
    return ends[-2], ends[-1]


def loaded_window(time, run, vdd, settle):
    """The whole burst cycles from the first burst end at or after settle to the last burst end of the record."""
    ends = [end for end in burst_ends(time, run, vdd, LOADED_QUIET) if end >= settle]
    if len(ends) < 2:
        raise MeasureError(f"{len(ends)} bursts end after {settle:g} s, fewer than the 2 that bound a cycle")
    return ends[0], ends[-1]


def measure(time, vboot, idd, run, vdd, target, load_current, settle):
    if load_current < 0:
        raise MeasureError(f"load current {load_current:g} A is negative")
    if not time[0] <= settle < time[-1]:
        raise MeasureError(f"settle time {settle:g} s lies outside the record")
    if load_current > 0:
        start, stop = loaded_window(time, run, vdd, settle)
    else:
        start, stop = burst_window(time, run, vdd)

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
    parser.add_argument("--settle", type=float, required=True, help="under load the window runs from the first burst end after this time to the last, s; without load it is the last whole burst cycle")
    settle = parser.parse_args().settle
    waves = bands.waveforms("regulate.txt", ["vboot", "idd", "run", *junctions.COLUMNS])
    figures = measure(
        waves["time"], waves["vboot"], waves["idd"], waves["run"],
        bands.supply(), bands.selected_target(), bands.setting("SIGNOFF_ILOAD"), settle,
    )
    # The decks start from an initial condition on VBOOT and V1 that leaves the plates and wells where no part would
    # have them, so the junctions are judged from the settle time on; the start from rest is the function bench's.
    figures.update(junctions.figures(waves, settle))
    return figures


if __name__ == "__main__":
    bands.run("regulate", main)
