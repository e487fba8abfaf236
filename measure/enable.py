import numpy as np

from measure import bands, junctions
from measure.waveform import MeasureError, crossings, window

# A droop of less than a third of the target leaves the wells and plates near their running levels, so the rise of
# EN would not test a restart from a low rail.
DROOP_LEAST_PCT = 100 / 3


def enable_edges(time, en, vdd):
    """EN's first fall through VDD/2 and its first rise after that fall."""
    falls = crossings(time, en, vdd / 2, "fall")
    if len(falls) == 0:
        raise MeasureError("EN never falls through VDD/2")
    fall = float(falls[0])
    rises = crossings(time, en, vdd / 2, "rise")
    rises = rises[rises > fall]
    if len(rises) == 0:
        raise MeasureError(f"EN never rises again through VDD/2 after its fall at {fall:g} s")
    return fall, float(rises[0])


def back_time(time, vboot, target, rise):
    """Moment after which VBOOT stays in the band to the end of the record, or None if it ends outside it."""
    t, v = window(time, vboot, rise, time[-1])
    if not bands.inside(v[-1], target):
        return None
    edges = bands.band_crossings(t, v, target)
    return float(edges[-1]) if len(edges) else rise


def measure(waves, vdd, target):
    time, vboot = waves["time"], waves["vboot"]
    fall, rise = enable_edges(time, waves["en"], vdd)

    # droop while disabled
    droop_pct = (1 - float(np.interp(rise, time, vboot)) / target) * 100
    if droop_pct < DROOP_LEAST_PCT:
        raise MeasureError(
            f"VBOOT is only {droop_pct:.3g} % under its target at EN's rise, less than {DROOP_LEAST_PCT:.3g} %, "
            "so the run does not test a restart"
        )

    # restart
    # A rail still outside the band at the end has no return time that this run can show, so none is printed.
    back = back_time(time, vboot, target, rise)
    _, after = window(time, vboot, rise, time[-1])
    peak_pct = (after.max() / target - 1) * 100

    figures = {"droop_pct": droop_pct}
    if back is not None:
        figures["t_back_us"] = (back - rise) * 1e6
    figures["vboot_peak_pct"] = peak_pct
    # judged from EN's fall, after the deck's start from an initial condition has settled
    figures.update(junctions.figures(waves, fall))
    return figures


def main():
    bands.Arguments(prog="measure.enable").parse_args()
    waves = bands.waveforms("enable.txt", ["vboot", "en", *junctions.COLUMNS])
    return measure(waves, bands.supply(), bands.selected_target())


if __name__ == "__main__":
    bands.run("enable", main)
