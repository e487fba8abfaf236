import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError, crossings, load, report

TARGETS = {0.0: 2.2, 1.0: 2.7}
TOLERANCE = 0.05


def target_voltage(sel):
    """VBOOT target for SEL low (0) or high (1)."""
    if sel not in TARGETS:
        raise MeasureError(f"SEL {sel:g} is neither 0 nor 1")
    return TARGETS[sel]


def band(target):
    return target * (1 - TOLERANCE), target * (1 + TOLERANCE)


def inside(value, target):
    """True where value lies in the band, open at the top as waveform.crossings counts it."""
    low, high = band(target)
    return (np.asarray(value) >= low) & (np.asarray(value) < high)


def band_crossings(time, value, target):
    """Times at which value enters or leaves the band."""
    return np.sort(np.concatenate([crossings(time, value, level, "both") for level in band(target)]))


def setting(name):
    """A number from the environment that signoff sets for the run."""
    text = os.environ.get(name, "").strip()
    if not text:
        raise MeasureError(f"{name} is not set")
    try:
        number = float(text)
    except ValueError:
        raise MeasureError(f"{name}={text!r} is not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name}={text!r} is not a finite number")
    return number


def supply():
    vdd = setting("SIGNOFF_VDD")
    if vdd <= 0:
        raise MeasureError(f"SIGNOFF_VDD={vdd:g} is not a positive supply")
    return vdd


def selected_target():
    return target_voltage(setting("SIGNOFF_SEL"))


def waveforms(name, columns):
    """Columns of the wrdata file name in the run folder."""
    folder = os.environ.get("SIGNOFF_DIR", "").strip()
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return load(Path(folder) / name, columns)


class Arguments(argparse.ArgumentParser):
    """Raise on a bad option instead of exiting, so that the message stays on one line."""

    def error(self, message):
        raise MeasureError(message)


def run(name, measure):
    """Print the figures that measure() returns, or exit non-zero with a one-line reason."""
    try:
        report(measure())
    except MeasureError as error:
        sys.exit(f"{name}: {error}")
