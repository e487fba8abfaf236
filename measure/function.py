import numpy as np

from measure import bands, junctions
from measure.waveform import MeasureError, crossings, time_mean, window

AVERAGE = 0.5e-6
START_LIMIT_US = 5.0
RECOVER_LIMIT_US = 2.0
FORWARD_LIMIT_MV = 300.0


def enable_time(time, en, vdd):
    rises = crossings(time, en, vdd / 2, "rise")
    if len(rises) == 0:
        raise MeasureError("EN never rises through VDD/2")
    return float(rises[0])


def settle_time(time, vboot, target, enable, step):
    """Moment after which VBOOT stays in the band up to the step, or None if it is outside at the step."""
    t, v = window(time, vboot, enable, step)
    if not bands.inside(v[-1], target):
        return None
    edges = bands.band_crossings(t, v, target)
    return float(edges[-1]) if len(edges) else enable


def recovery_time(time, vboot, target, step):
    """Time from the step to the last return into the band, and whether VBOOT ends inside it."""
    t, v = window(time, vboot, step, time[-1])
    if np.all(bands.inside(v, target)):
        return 0.0, True
    if not bands.inside(v[-1], target):
        return float(t[-1] - step), False
    return float(bands.band_crossings(t, v, target)[-1] - step), True


def measure(waves, vdd, target, step):
    time, vboot = waves["time"], waves["vboot"]
    enable = enable_time(time, waves["en"], vdd)
    if not enable < step < time[-1]:
        raise MeasureError(f"step at {step:g} s does not lie between EN at {enable:g} s and the end at {time[-1]:g} s")

    # start-up
    # A rail still outside the band at the step has no start-up time that this run can show, so none is printed.
    settled = settle_time(time, vboot, target, enable, step)
    start_us = None if settled is None else (settled - enable) * 1e6

    # load step
    pre = time_mean(time, vboot, step - AVERAGE, step)
    _, after = window(time, vboot, step, time[-1])
    droop_mv = (pre - after.min()) * 1e3
    recover, recovered = recovery_time(time, vboot, target, step)
    recover_us = recover * 1e6
    post = time_mean(time, vboot, time[-1] - AVERAGE, time[-1])

    _, running = window(time, vboot, enable, time[-1])
    peak_pct = (running.max() / target - 1) * 100

    # devices
    devices = junctions.figures(waves)

    works = (
        settled is not None
        and recovered
        and start_us <= START_LIMIT_US
        and bands.inside(pre, target)
        and bands.inside(post, target)
        and recover_us <= RECOVER_LIMIT_US
        and devices["well_forward_mv"] <= FORWARD_LIMIT_MV
    )
    figures = {} if start_us is None else {"t_start_us": start_us}
    figures.update({
        "droop_mv": droop_mv,
        "recover_us": recover_us,
        "stress_pct": devices["stress_pct"],
        "well_forward_mv": devices["well_forward_mv"],
        "pwell_dip_mv": devices["pwell_dip_mv"],
        "vboot_pre_v": pre,
        "vboot_post_v": post,
        "vboot_peak_pct": peak_pct,
        "works": 1.0 if works else 0.0,
    })
    return figures


def main():
    parser = bands.Arguments(prog="measure.function")
    parser.add_argument("--step", type=float, required=True, help="time of the load step, s")
    step = parser.parse_args().step
    waves = bands.waveforms("function.txt", ["vboot", "en", *junctions.COLUMNS])
    return measure(waves, bands.supply(), bands.selected_target(), step)


if __name__ == "__main__":
    bands.run("function", main)
