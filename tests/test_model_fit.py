import numpy as np
import pytest

from measure import model
from measure.waveform import MeasureError


def test_static_load_known_divider_and_capacitance():
    time = np.linspace(0, 160e-9, 3201)
    ratio, resistance, capacitance, target = 0.2963, 3.8e6, 152e-12, 2.7
    slope = model.RAMP_STEP / (model.RAMP[1] - model.RAMP[0])
    vboot = target + np.clip(time - model.RAMP[0], 0, model.RAMP[1] - model.RAMP[0]) * slope
    ramping = (time > model.RAMP[0]) & (time < model.RAMP[1])
    divider = vboot / resistance
    # the core leaks 20 uA, which the capacitance must leave out
    core = divider + 20e-6 + capacitance * slope * ramping
    figures = model.static_load(time, vboot, ratio * vboot, divider, core)
    assert figures["ratio"] == pytest.approx(ratio, rel=1e-6)
    assert figures["resistance"] == pytest.approx(resistance, rel=1e-6)
    assert figures["capacitance"] == pytest.approx(capacitance, rel=2e-3)


def test_pump_line_known_source_with_packet_ripple():
    period = 6.8e-9
    time = np.linspace(0, 1200e-9, 240001)
    vboot = np.where(time < model.LOW_END, 2.619, 2.781)
    open_v, resistance, running, gain = 3.35, 900.0, 150e-6, 3.1
    # packets: the current swings about its mean within each period
    iboot = (open_v - vboot) / resistance * (1 + 0.8 * np.sin(2 * np.pi * time / period))
    idd = running + gain * iboot
    figures = model.pump_line(time, vboot, iboot, idd, period)
    assert figures["open_v"] == pytest.approx(open_v, abs=2e-3)
    assert figures["resistance"] == pytest.approx(resistance, rel=2e-3)
    assert figures["supply_gain"] == pytest.approx(gain, rel=1e-3)
    assert figures["supply_running"] == pytest.approx(running, rel=2e-2)


def test_pump_line_refuses_a_pump_that_gives_nothing():
    time = np.linspace(0, 1200e-9, 12001)
    vboot = np.where(time < model.LOW_END, 2.619, 2.781)
    with pytest.raises(MeasureError):
        model.pump_line(time, vboot, np.zeros_like(time), np.zeros_like(time), 6.8e-9)


def test_cycle_mean_over_whole_cycles_only():
    time = np.linspace(0, 1.3e-6, 130001)
    cycle = 0.25e-6
    phase = (time % cycle) / cycle
    # RUN high for the first 40 % of each cycle; VBOOT a ramp up while it runs and down after
    run = np.where(phase < 0.4, 1.2, 0.0)
    vboot = 2.7 + 0.03 * np.where(phase < 0.4, phase / 0.4, (1 - phase) / 0.6)
    mean, cycles = model.cycle_mean(time, vboot, run, 1.2, 0.3e-6)
    assert cycles == 3
    assert mean == pytest.approx(2.7 + 0.015, abs=1e-5)


def test_cycle_mean_needs_two_burst_ends():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        model.cycle_mean(time, np.full_like(time, 2.7), np.where(time < 0.5e-6, 1.2, 0.0), 1.2, 0.3e-6)
