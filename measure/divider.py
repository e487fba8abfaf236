import numpy as np

from measure import bands
from measure.waveform import MeasureError

START_SHARE = 0.9


def measure(time, vboot, tap, vref, target):
    """Tap ratio error against vref / target, in %, from VBOOT's first pass of 90 % of its target to the end."""
    if vref <= 0:
        raise MeasureError(f"VREF {vref:g} V is not positive")
    above = np.nonzero(vboot >= START_SHARE * target)[0]
    if len(above) == 0:
        raise MeasureError(f"VBOOT never reaches {START_SHARE * target:.3f} V")
    if above[0] >= len(time) - 2:
        raise MeasureError("VBOOT reaches 90 % of its target only at the end of the record")
    ratio = vref / target
    error = (tap[above[0]:] / (ratio * vboot[above[0]:]) - 1) * 100
    return {
        "tap_low_pct": float(error.min()),
        "tap_high_pct": float(error.max()),
        "tap_end_pct": float(error[-1]),
    }


def main():
    waves = bands.waveforms("divider.txt", ["vboot", "tap"])
    return measure(waves["time"], waves["vboot"], waves["tap"], bands.setting("SIGNOFF_VREF"), bands.selected_target())


if __name__ == "__main__":
    bands.run("divider", main)
