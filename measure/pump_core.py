import argparse

import numpy as np

from measure import bands
from measure.waveform import MeasureError, crossings, time_mean


def end_of_transfer(time, phase, drive, vdd, lead, start):
    """Smallest |drive| sampled lead seconds before each phase edge after start."""
    edges = crossings(time, phase, vdd / 2)
    edges = edges[(edges - lead > start)]
    if len(edges) < 2:
        raise MeasureError("fewer than two phase edges in the window")
    return float(np.min(np.abs(np.interp(edges - lead, time, drive))))


def measure(time, vboot, v1, phase, drive1, drive2, idd, vdd, window, lead):
    start = time[-1] - window
    return {
        "vboot_v": time_mean(time, vboot, start, time[-1]),
        "v1_v": time_mean(time, v1, start, time[-1]),
        "gate_drive1_v": end_of_transfer(time, phase, drive1, vdd, lead, start),
        "gate_drive2_v": end_of_transfer(time, phase, drive2, vdd, lead, start),
        "idd_ua": time_mean(time, idd, start, time[-1]) * 1e6,
    }


def main():
    parser = bands.Arguments(prog="measure.pump_core")
    parser.add_argument("--window", type=float, default=0.3e-6, help="averaging window at the end, s")
    parser.add_argument("--lead", type=float, default=0.5e-9, help="sample this long before each edge, s")
    options = parser.parse_args()
    waves = bands.waveforms("pump_core.txt", ["vboot", "v1", "p0", "drive1", "drive2", "idd"])
    return measure(waves["time"], waves["vboot"], waves["v1"], waves["p0"], waves["drive1"], waves["drive2"],
                   waves["idd"], bands.supply(), options.window, options.lead)


if __name__ == "__main__":
    bands.run("pump_core", main)
