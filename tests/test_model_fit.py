import numpy as np
import pytest

from measure import model
from measure.waveform import MeasureError


def test_static_load_known_divider_and_capacitance():
    time = np.linspace(0, 1e-6, 20001)
    ratio, resistance, capacitance, target = 0.2963, 3.8e6, 152e-12, 2.7
    slope = model.RAMP_STEP / (model.RAMP[1] - model.RAMP[0])
    vboot = target + np.clip(time - model.RAMP[0], 0, model.RAMP[1] - model.RAMP[0]) * slope
    ramping = (time > model.RAMP[0]) & (time < model.RAMP[1])
    divider = vboot / resistance
    # the core leaks 20 uA, which the capacitance must leave out
    core = divider + 20e-6 + capacitance * slope * ramping
    # 5 ns after the ramp the tap runs 4.3 mV over its dc ratio: 2.7 mV relax with 55 ns and 1.6 mV with 1.4 us
    after = time > model.RAMP[1]
    excess = np.where(after, 2.7e-3 * np.exp(-(time - model.FAST[0]) / 55e-9) + 1.6e-3 * np.exp(-(time - model.FAST[0]) / 1.4e-6), 0.0)
    figures = model.static_load(time, vboot, ratio * vboot + excess, divider, core)
    assert figures["fast_ratio"] == pytest.approx(ratio + 0.043, rel=1e-4)
    # the fast part, 0.005 mV at the first slow time, reads into the slow one
    assert figures["slow_ratio"] == pytest.approx(ratio + 0.016, rel=1e-3)
    assert figures["fast_time"] == pytest.approx(55e-9, rel=1e-2)
    assert figures["slow_time"] == pytest.approx(1.4e-6, rel=2e-2)
    assert figures["ratio"] == pytest.approx(ratio, rel=1e-6)
    assert figures["resistance"] == pytest.approx(resistance, rel=1e-6)
    assert figures["capacitance"] == pytest.approx(capacitance, rel=2e-3)


PERIOD = 6.56e-9
VOLTS = (2.619, 2.781, 3.24)


def pump_record(start, freeze, currents=(1.40e-3, 1.10e-3, 0.95e-3), steady=(0.90e-3, 0.12e-3)):
    """A pump deck's record: a warm-up, two bursts at each of three levels that deliver a constant current from start
    after RUN rises until freeze after it falls, and a long run across two levels."""
    time = np.arange(0, 970e-9, 0.02e-9)
    rises = [20e-9, 180e-9, 260e-9, 340e-9, 420e-9, 500e-9, 580e-9, 660e-9]
    falls = [120e-9, 200e-9, 280e-9, 360e-9, 440e-9, 520e-9, 600e-9, 960e-9]
    corners, levels = [0.0], [0.0]
    for rise, fall in zip(rises, falls):
        corners += [rise, rise + 0.2e-9, fall, fall + 0.2e-9]
        levels += [0.0, 1.2, 1.2, 0.0]
    run = np.interp(time, corners + [970e-9], levels + [0.0])
    idle, running, gain = 9e-6, 0.4e-3, 2.7
    iboot = np.zeros_like(time)
    idd = np.full_like(time, idle)
    # RUN crosses mid-supply 0.1 ns after each corner of the drive
    for index, (rise, fall) in enumerate(zip(rises[1:7], falls[1:7])):
        current = currents[index // 2]
        inside = (time >= rise + 0.1e-9 + start) & (time < fall + 0.1e-9 + freeze)
        iboot[inside] = current
        idd[inside] = idle + running + gain * current
    iboot[(time >= 660e-9) & (time < 812e-9)] = steady[0]
    iboot[(time >= 812e-9) & (time < 960e-9)] = steady[1]
    return time, iboot, idd, run, (idle, running, gain)


def test_static_load_refuses_a_tap_that_does_not_relax():
    time = np.linspace(0, 1e-6, 20001)
    slope = model.RAMP_STEP / (model.RAMP[1] - model.RAMP[0])
    vboot = 2.7 + np.clip(time - model.RAMP[0], 0, model.RAMP[1] - model.RAMP[0]) * slope
    with pytest.raises(MeasureError):
        model.static_load(time, vboot, 0.2963 * vboot, vboot / 3.8e6, vboot / 3.8e6)


@pytest.mark.parametrize("start, freeze", [(1.3e-9, 3.1e-9), (4.1e-9, 0.7e-9)])
def test_pump_bench_known_bursts(start, freeze):
    time, iboot, idd, run, (idle, running, gain) = pump_record(start, freeze)
    figures = model.pump_bench(time, iboot, idd, run, 1.2, PERIOD, 5, VOLTS)
    assert figures["low_a"] == pytest.approx(1.40e-3, rel=1e-3)
    assert figures["high_a"] == pytest.approx(0.95e-3, rel=1e-3)
    # the line through the steady currents at the upper two levels meets zero here
    assert figures["open_v"] == pytest.approx(VOLTS[1] + 0.90e-3 * (VOLTS[2] - VOLTS[1]) / (0.90e-3 - 0.12e-3), abs=1e-3)
    assert figures["target_a"] == pytest.approx(1.10e-3, rel=1e-3)
    assert figures["start"] == pytest.approx(start, abs=0.03e-9)
    assert figures["freeze"] == pytest.approx(freeze, abs=0.03e-9)
    assert figures["supply_idle"] == pytest.approx(idle, rel=1e-6)
    assert figures["supply_gain"] == pytest.approx(gain, rel=3e-3)
    assert figures["supply_running"] == pytest.approx(running, rel=1e-2)


def test_pump_bench_refuses_a_pump_that_rises_with_vboot():
    time, iboot, idd, run, _ = pump_record(1.3e-9, 3.1e-9, currents=(0.95e-3, 1.10e-3, 1.40e-3))
    with pytest.raises(MeasureError):
        model.pump_bench(time, iboot, idd, run, 1.2, PERIOD, 5, VOLTS)


def test_pump_bench_refuses_a_running_pump_that_rises_with_vboot():
    time, iboot, idd, run, _ = pump_record(1.3e-9, 3.1e-9, steady=(0.12e-3, 0.90e-3))
    with pytest.raises(MeasureError):
        model.pump_bench(time, iboot, idd, run, 1.2, PERIOD, 5, VOLTS)


def test_pump_bench_needs_every_burst():
    time, iboot, idd, run, _ = pump_record(1.3e-9, 3.1e-9)
    run[(time > 570e-9) & (time < 620e-9)] = 0
    with pytest.raises(MeasureError):
        model.pump_bench(time, iboot, idd, run, 1.2, PERIOD, 5, VOLTS)


def test_pump_bench_refuses_a_burst_without_current():
    time, iboot, idd, run, _ = pump_record(1.3e-9, 3.1e-9)
    iboot[(time > 410e-9) & (time < 480e-9)] = 0
    with pytest.raises(MeasureError):
        model.pump_bench(time, iboot, idd, run, 1.2, PERIOD, 5, VOLTS)


def step_record(duty, cycle=70e-9, high_v=2.73, low_v=2.67, supply=(8e-6, 3.9e-3)):
    """10 uA until the step at 200 ns, then a sawtooth of bursts with RUN high for duty of each cycle."""
    time = np.arange(0, 1.5e-6, 0.02e-9)
    step = 200e-9
    phase = ((time - step) % cycle) / cycle
    rising = phase < duty
    vboot = np.where(rising, low_v + (high_v - low_v) * phase / duty, high_v - (high_v - low_v) * (phase - duty) / (1 - duty))
    run = np.where(rising, 1.2, 0.0)
    idd = np.where(rising, supply[1], supply[0])
    before = time < step
    vboot[before] = 2.74
    run[before] = 0.0
    idd[before] = supply[0]
    # the droop: the first cycle starts 20 mV deeper
    first = (time >= step) & (time < step + cycle)
    vboot[first] -= 0.02 * (1 - phase[first])
    return time, vboot, idd, run, step


@pytest.mark.parametrize("duty", [0.18, 0.42])
def test_step_figures_known_sawtooth(duty):
    time, vboot, idd, run, step = step_record(duty)
    figures = model.step_figures(time, vboot, idd, run, 1.2, step)
    assert figures["mean_v"] == pytest.approx(2.70, abs=1e-4)
    assert figures["ripple_mv"] == pytest.approx(60, abs=0.1)
    assert figures["duty_pct"] == pytest.approx(duty * 100, abs=0.05)
    assert figures["supply_ua"] == pytest.approx(8 + duty * (3900 - 8), rel=1e-3)
    assert figures["droop_mv"] == pytest.approx(2740 - 2670 + 20, abs=2)
    falls = [step + (k + duty) * 70e-9 for k in range(20)]
    assert figures["cycles"] == len([fall for fall in falls if step + model.STEP_SETTLE <= fall < time[-1]]) - 1


def test_step_figures_need_two_bursts_after_settling():
    time, vboot, idd, run, step = step_record(0.2)
    run[time > 0.6e-6] = 0.0
    with pytest.raises(MeasureError):
        model.step_figures(time, vboot, idd, run, 1.2, step)
