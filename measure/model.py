import numpy as np

from measure.waveform import MeasureError, crossings, time_mean, window

# the static deck holds VBOOT until HOLD_END, ramps it by RAMP_STEP over RAMP and holds it again; the tap's excess
# over the dc ratio is read at the two FAST times and, for its slow part, at the two SLOW times
HOLD_END = 40e-9
RAMP = (40e-9, 50e-9)
RAMP_STEP = 0.1
FAST = (55e-9, 80e-9)
SLOW = (400e-9, 990e-9)

# the pump deck runs once to warm up, gives two bursts at each of three levels of VBOOT and then runs long across two
# levels; each level moves TAIL after a burst ends, and the supply's idle is taken just before the next burst
PULSES = 8
TAIL = 30e-9
IDLE_WINDOW = 13e-9
IDLE_GUARD = 2e-9
STEADY_ENDS = (810e-9, 960e-9)
STEADY_WINDOW = 100e-9

# the step decks hold 10 uA until the step and 200 uA after it
PRE_STEP = 50e-9
STEP_SETTLE = 0.3e-6


def static_load(time, vboot, tap, divider_current, core_current):
    """Divider ratios, times and resistance, and the capacitance on VBOOT from the change of current on the ramp."""
    start, stop = 0.5 * HOLD_END, HOLD_END
    held = time_mean(time, vboot, start, stop)
    drawn = time_mean(time, divider_current, start, stop)
    if held <= 0 or drawn <= 0:
        raise MeasureError(f"VBOOT {held:g} V drew {drawn:g} A from the divider at rest")
    ramp_start, ramp_stop = RAMP[0] + 0.5 * (RAMP[1] - RAMP[0]), RAMP[1]
    slope = RAMP_STEP / (RAMP[1] - RAMP[0])
    charging = time_mean(time, core_current, ramp_start, ramp_stop) - time_mean(time, core_current, start, stop)
    capacitance = charging / slope
    if capacitance <= 0:
        raise MeasureError(f"VBOOT's capacitance reads {capacitance:g} F")
    ratio = time_mean(time, tap, start, stop) / held

    # the tap's excess over the dc ratio after the ramp: a slow part, alone at the SLOW times, and a fast part
    def excess(moment):
        return np.interp(moment, time, tap) - ratio * np.interp(moment, time, vboot)

    slow = [excess(moment) for moment in SLOW]
    if not slow[0] > slow[1] > 0:
        raise MeasureError(f"the tap's excess over its dc ratio reads {slow[0] * 1e3:g} and {slow[1] * 1e3:g} mV late after the ramp")
    slow_time = (SLOW[1] - SLOW[0]) / np.log(slow[0] / slow[1])
    fast = [excess(moment) - slow[0] * np.exp((SLOW[0] - moment) / slow_time) for moment in FAST]
    if not fast[0] > fast[1] > 0:
        raise MeasureError(f"the tap's fast excess over its dc ratio reads {fast[0] * 1e3:g} and {fast[1] * 1e3:g} mV after the ramp")
    slow_ratio = ratio + slow[0] * np.exp((SLOW[0] - FAST[0]) / slow_time) / RAMP_STEP
    return {
        "ratio": ratio,
        "fast_ratio": slow_ratio + fast[0] / RAMP_STEP,
        "fast_time": (FAST[1] - FAST[0]) / np.log(fast[0] / fast[1]),
        "slow_ratio": slow_ratio,
        "slow_time": slow_time,
        "resistance": held / drawn,
        "capacitance": capacitance,
    }


def run_edges(time, run, vdd):
    """RUN's rises and falls through mid-supply, of the warm-up, the six bursts and the long run."""
    rises = crossings(time, run, vdd / 2, "rise")
    falls = crossings(time, run, vdd / 2, "fall")
    if len(rises) != PULSES or len(falls) != PULSES or not np.all(rises < falls) or not np.all(falls[:-1] < rises[1:]):
        raise MeasureError(f"RUN rises {len(rises)} and falls {len(falls)} times, where the deck drives {PULSES} pulses")
    return [(float(rise), float(fall)) for rise, fall in zip(rises, falls)]


def whole_periods(start, stop, period):
    """The latest window within start and stop that spans a whole number of periods."""
    count = int((stop - start) / period)
    if count < 1:
        raise MeasureError(f"{stop - start:g} s holds no whole period of {period:g} s")
    return stop - count * period, stop


def burst(time, iboot, idd, rise, fall, period, slices):
    """Start, stop and current of a constant current that delivers the burst's charge, and the supply's share.

    The start puts the first packet where the burst's charge reaches one packet at the current of its last ring
    period; the stop adds the charge of the tail after RUN falls at that current.
    """
    end = fall + TAIL
    if end > time[-1]:
        raise MeasureError(f"the record ends before the tail of the burst at {rise * 1e9:.1f} ns")
    t, i = window(time, iboot, rise, end)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    last = time_mean(time, iboot, fall - period, fall)
    if last <= 0:
        raise MeasureError(f"the pump gives {last:g} A at the end of the burst at {rise * 1e9:.1f} ns")
    packet = period / (2 * slices)
    first = crossings(t, charge, last * packet, "rise")
    if len(first) == 0:
        raise MeasureError(f"the burst at {rise * 1e9:.1f} ns delivers less than one packet")
    start = float(first[0]) - packet - rise
    freeze = (charge[-1] - np.interp(fall, t, charge)) / last
    delivering = fall - rise - start + freeze
    if delivering <= 0:
        raise MeasureError(f"the burst at {rise * 1e9:.1f} ns delivers for {delivering:g} s")
    idle = time_mean(time, idd, rise - IDLE_GUARD - IDLE_WINDOW, rise - IDLE_GUARD)
    supplied = time_mean(time, idd, rise, end) * (end - rise)
    return {
        "start": start,
        "freeze": freeze,
        "current": charge[-1] / delivering,
        "supply": (supplied - idle * (end - rise)) / delivering,
        "idle": idle,
    }


def pump_bench(time, iboot, idd, run, vdd, period, slices, levels):
    """The pump's burst current at the band's edges, its open-circuit voltage, its start and stop, and its supply current.

    Each figure comes from the second burst at its level, the first having set the core's state as regulation does.
    """
    pulses = run_edges(time, run, vdd)
    low, target, high = (burst(time, iboot, idd, *pulses[index], period, slices) for index in (2, 4, 6))
    low_v, high_v, top_v = levels
    if not low["current"] > high["current"] > 0:
        raise MeasureError(f"the pump gives {low['current']:g} A at {low_v:.3f} V and {high['current']:g} A at {high_v:.3f} V")

    # the open-circuit voltage, from the line through the steady currents at the band's upper edge and near it
    steady = [time_mean(time, iboot, *whole_periods(end - STEADY_WINDOW, end, period)) for end in STEADY_ENDS]
    if not steady[0] > steady[1]:
        raise MeasureError(f"the running pump gives {steady[0]:g} A at {high_v:.3f} V and {steady[1]:g} A at {top_v:.3f} V")

    bursts = (low, target, high)
    gain, running = np.polyfit([one["current"] for one in bursts], [one["supply"] for one in bursts], 1)
    return {
        "low_v": low_v, "low_a": low["current"],
        "high_v": high_v, "high_a": high["current"],
        "open_v": high_v + steady[0] * (top_v - high_v) / (steady[0] - steady[1]),
        "target_a": target["current"],
        "start": target["start"],
        "freeze": target["freeze"],
        "supply_idle": target["idle"],
        "supply_running": running,
        "supply_gain": gain,
    }


def run_ends(time, run, vdd, start):
    """Falls of RUN after start."""
    falls = crossings(time, run, vdd / 2, "fall")
    return [float(fall) for fall in falls if fall >= start]


def step_figures(time, vboot, idd, run, vdd, step):
    """Droop after the load step, and mean, ripple, RUN duty and supply current over whole burst cycles after it."""
    pre = time_mean(time, vboot, step - PRE_STEP, step)
    _, after = window(time, vboot, step, step + STEP_SETTLE)
    ends = run_ends(time, run, vdd, step + STEP_SETTLE)
    if len(ends) < 2:
        raise MeasureError(f"RUN falls {len(ends)} times after {step + STEP_SETTLE:g} s, fewer than the 2 that bound a cycle")
    start, stop = ends[0], ends[-1]
    _, cycles = window(time, vboot, start, stop)
    # the window opens and closes on a fall of RUN, so every rise inside it has its fall inside too
    rises = crossings(time, run, vdd / 2, "rise")
    rises = rises[(rises > start) & (rises < stop)]
    high = sum(min(fall for fall in ends if fall > rise) - rise for rise in rises)
    return {
        "mean_v": time_mean(time, vboot, start, stop),
        "ripple_mv": float(np.ptp(cycles)) * 1e3,
        "droop_mv": (pre - float(after.min())) * 1e3,
        "duty_pct": float(high) / (stop - start) * 100,
        "supply_ua": time_mean(time, idd, start, stop) * 1e6,
        "cycles": len(ends) - 1,
    }
