
import numpy as np

from measure import bands, waveform
from measure.waveform import MeasureError

SLICES = 5
OUTPUTS = tuple(f"v(p{k})" for k in range(SLICES)) + tuple(f"v(pb{k})" for k in range(SLICES))
SUPPLIES = tuple(f"i(vphase_supply{k})" for k in range(SLICES))
CLOCKS = tuple(f"v(xslice{k}.gate_bar)" for k in range(SLICES))
COLUMNS = ("v(run)", "v(select)", "v(t0)", *OUTPUTS, *CLOCKS, "i(vring_supply)", *SUPPLIES)
SELECTED = (3, 4)
SETTLE = 30e-9
LEAK_WINDOW = 40e-9
LEAK_GUARD = 2e-9


def intervals(time, run, vdd):
    """(rise, fall) of each interval with RUN above mid-supply; the record must end with RUN low."""
    rises = waveform.crossings(time, run, vdd / 2, "rise")
    falls = waveform.crossings(time, run, vdd / 2, "fall")
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            raise MeasureError(f"RUN rises at {rise * 1e9:.1f} ns and never falls")
        pairs.append((float(rise), float(later[0])))
    if not pairs:
        raise MeasureError("RUN never rises")
    return pairs


def edges(time, value, vdd, start=-np.inf, stop=np.inf):
    found = waveform.crossings(time, value, vdd / 2)
    return found[(found > start) & (found < stop)]


def slice_edges(time, waves, vdd, index, start, stop):
    """Mid-supply crossings of P and PB of one slice inside (start, stop), in order."""
    both = np.concatenate([edges(time, waves[f"v(p{index})"], vdd, start, stop),
                           edges(time, waves[f"v(pb{index})"], vdd, start, stop)])
    return np.sort(both)


def freeze(time, waves, vdd, fall, until):
    """From RUN falling to the last output edge of any slice before RUN rises again; 0 if none follows the fall."""
    last = fall
    for index in range(SLICES):
        found = slice_edges(time, waves, vdd, index, fall, until)
        if len(found):
            last = max(last, found[-1])
    return last - fall


def latch_close(time, waves, vdd, fall, until):
    """From RUN falling to the last open latch's clock reaching mid-supply; None if every latch was already closed."""
    latest = None
    for name in CLOCKS:
        if np.interp(fall, time, waves[name]) >= vdd / 2:
            continue
        found = waveform.crossings(time, waves[name], vdd / 2, "rise")
        found = found[(found > fall) & (found < until)]
        if len(found) == 0:
            raise MeasureError(f"{name} does not close the latch after RUN falls at {fall * 1e9:.1f} ns")
        latest = found[0] if latest is None else max(latest, found[0])
    return None if latest is None else latest - fall


def restart_spacing(time, waves, vdd, rise, fall):
    """Smallest time between the first output edges of two slices after RUN rises, and the earliest first edge."""
    firsts = []
    for index in range(SLICES):
        found = slice_edges(time, waves, vdd, index, rise, fall)
        if len(found):
            firsts.append(found[0])
    if len(firsts) < 2:
        raise MeasureError(f"fewer than two slices restart after RUN rises at {rise * 1e9:.1f} ns")
    firsts = np.sort(firsts)
    return float(np.min(np.diff(firsts))), float(firsts[0] - rise)


def edge_times(time, value, vdd, start, stop):
    """10 to 90 % times of every full edge inside (start, stop)."""
    low, high = 0.1 * vdd, 0.9 * vdd
    found = []
    for first, second, direction in ((low, high, "rise"), (high, low, "fall")):
        begins = waveform.crossings(time, value, first, direction)
        ends = waveform.crossings(time, value, second, direction)
        for begin in begins[(begins > start) & (begins < stop)]:
            later = ends[ends > begin]
            if len(later) and later[0] < stop:
                found.append(later[0] - begin)
    return found


def crossing_levels(time, rising, falling, vdd, start, stop):
    """Levels, as a share of VDD, at which two complementary outputs cross inside (start, stop)."""
    difference = rising - falling
    moments = waveform.crossings(time, difference, 0.0)
    moments = moments[(moments > start) & (moments < stop)]
    return np.interp(moments, time, rising) / vdd


def packet_spacing_error(time, waves, vdd, start, stop, cycle):
    """Worst deviation of the spacing between successive P edges of all slices from a tenth of the period, in % of it."""
    merged = np.sort(np.concatenate([edges(time, waves[f"v(p{k})"], vdd, start, stop) for k in range(SLICES)]))
    if len(merged) < 3:
        raise MeasureError("too few P edges to space")
    return float(np.max(np.abs(np.diff(merged) - cycle / 10)) / cycle * 100)


def figures(waves, vdd):
    time = waves["time"]
    runs = intervals(time, waves["v(run)"], vdd)
    if len(runs) < 3:
        raise MeasureError(f"RUN rises {len(runs)} times, the sequence needs three")
    ends = [rise for rise, _ in runs[1:]] + [time[-1]]
    select_falls = waveform.crossings(time, waves["v(select)"], vdd / 2, "fall")
    if len(select_falls) == 0:
        raise MeasureError("SEL never falls")
    selected_off = float(select_falls[0])
    running = [(rise, fall) for rise, fall in runs if fall < selected_off or rise > selected_off]
    last_rise, last_fall = runs[-1]
    if last_rise < selected_off:
        raise MeasureError("RUN does not rise after SEL falls")

    first_rise, first_fall = runs[0]
    start = first_rise + SETTLE
    if start >= first_fall:
        raise MeasureError("RUN is high for less than the settling time")
    rises = waveform.crossings(time, waves["v(t0)"], vdd / 2, "rise")
    rises = rises[(rises > start) & (rises < first_fall)]
    if len(rises) < 3:
        raise MeasureError("the ring does not run while RUN is high")
    cycle = float(np.mean(np.diff(rises)))

    freezes = [freeze(time, waves, vdd, fall, until) for (_, fall), until in zip(runs, ends)]
    closes = [latch_close(time, waves, vdd, fall, until) for (_, fall), until in zip(runs, ends)]
    closes = [close for close in closes if close is not None]
    if not closes:
        raise MeasureError("no latch is open when RUN falls")
    restarts = [restart_spacing(time, waves, vdd, rise, fall) for rise, fall in runs[1:]]

    edges_found, levels = [], []
    for rise, fall in running:
        for k in range(SLICES):
            if rise > selected_off and k in SELECTED:
                continue
            for name in (f"v(p{k})", f"v(pb{k})"):
                edges_found += edge_times(time, waves[name], vdd, rise, fall + SETTLE)
            levels += list(crossing_levels(time, waves[f"v(p{k})"], waves[f"v(pb{k})"], vdd, rise, fall + SETTLE))
    if not edges_found or not levels:
        raise MeasureError("no output edge while RUN is high")
    levels = np.array(levels) * 100

    # The window ends a little before RUN rises again, so that the charge RUN's edge couples in stays out.
    leak_stop = ends[0] - LEAK_GUARD
    leak_start = leak_stop - LEAK_WINDOW
    if leak_start <= first_fall:
        raise MeasureError("RUN is low for less than the leakage window")
    leaks = [waveform.time_mean(time, waves[name], leak_start, leak_stop) for name in SUPPLIES]
    block = sum(leaks) + waveform.time_mean(time, waves["i(vring_supply)"], leak_start, leak_stop)

    parked = sum(len(slice_edges(time, waves, vdd, k, last_rise, last_fall)) for k in SELECTED)
    active = min(len(slice_edges(time, waves, vdd, k, last_rise, last_fall)) for k in range(SLICES) if k not in SELECTED)
    return {
        "freq_mhz": 1e-6 / cycle,
        "freeze_ns": max(freezes) * 1e9,
        "latch_close_ns": max(closes) * 1e9,
        "restart_spacing_ns": min(spacing for spacing, _ in restarts) * 1e9,
        "restart_first_ns": min(first for _, first in restarts) * 1e9,
        "packet_spacing_error_pct": packet_spacing_error(time, waves, vdd, start, first_fall, cycle),
        "edge_ns": max(edges_found) * 1e9,
        "cross_pct": float(levels[np.argmax(np.abs(levels - 50))]),
        "cross_low_pct": float(np.min(levels)),
        "cross_high_pct": float(np.max(levels)),
        "leak_ua": max(leaks) * 1e6,
        "leak_block_ua": block * 1e6,
        "ens_low_edges": float(parked),
        "ens_high_edges": float(active),
    }


def main():
    waves = bands.waveforms("phase.txt", COLUMNS)
    return figures(waves, bands.supply())


if __name__ == "__main__":
    bands.run("phase", main)
