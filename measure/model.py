import numpy as np

from measure.waveform import MeasureError, crossings, time_mean

# the static deck holds VBOOT until HOLD_END and ramps it by RAMP_STEP over RAMP
HOLD_END = 40e-9
RAMP = (40e-9, 50e-9)
RAMP_STEP = 0.1

# the pump deck holds VBOOT at its lower level until LOW_END and at its upper one from HIGH_START
LOW_END = 600e-9
HIGH_START = 610e-9
PUMP_SETTLE = 300e-9


def whole_periods(start, stop, period):
    """The latest window within start and stop that spans a whole number of periods."""
    count = int((stop - start) / period)
    if count < 1:
        raise MeasureError(f"{stop - start:g} s holds no whole period of {period:g} s")
    return stop - count * period, stop


def static_load(time, vboot, tap, divider_current, core_current):
    """Divider ratio and resistance, and the capacitance on VBOOT from the change of current on the ramp."""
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
    return {
        "ratio": time_mean(time, tap, start, stop) / held,
        "resistance": held / drawn,
        "capacitance": capacitance,
    }


def pump_line(time, vboot, iboot, idd, period):
    """Open-circuit voltage, output resistance and supply line of the pump from its two forced levels."""
    points = []
    for start, stop in ((PUMP_SETTLE, LOW_END), (HIGH_START + PUMP_SETTLE, time[-1])):
        start, stop = whole_periods(start, stop, period)
        points.append((time_mean(time, vboot, start, stop), time_mean(time, iboot, start, stop), time_mean(time, idd, start, stop)))
    (v_low, i_low, s_low), (v_high, i_high, s_high) = points
    if not i_low > i_high > 0:
        raise MeasureError(f"the pump gives {i_low:g} A at {v_low:.3f} V and {i_high:g} A at {v_high:.3f} V")
    resistance = (v_high - v_low) / (i_low - i_high)
    gain = (s_low - s_high) / (i_low - i_high)
    return {
        "open_v": v_low + i_low * resistance,
        "resistance": resistance,
        "supply_gain": gain,
        "supply_running": s_low - gain * i_low,
    }


def run_ends(time, run, vdd, start):
    """Falls of RUN after start."""
    falls = crossings(time, run, vdd / 2, "fall")
    return [float(fall) for fall in falls if fall >= start]


def cycle_mean(time, vboot, run, vdd, start):
    """Mean of VBOOT over the whole burst cycles after start, from the first fall of RUN to the last."""
    ends = run_ends(time, run, vdd, start)
    if len(ends) < 2:
        raise MeasureError(f"RUN falls {len(ends)} times after {start:g} s, fewer than the 2 that bound a cycle")
    return time_mean(time, vboot, ends[0], ends[-1]), len(ends) - 1
