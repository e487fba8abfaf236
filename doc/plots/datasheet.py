import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import regulate  # noqa: E402
from measure.waveform import MeasureError, load  # noqa: E402

TARGETS = {0: 2.2, 1: 2.7}
VDD = 1.2
LOADS = [0.0, 5e-05, 0.0001, 0.00015, 0.0002]
HERE = Path(__file__).resolve().parent


def band(axes, target):
    for level in (0.95 * target, 1.05 * target):
        axes.axhline(level, color="grey", linewidth=0.6, linestyle="--")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(HERE / name)
    plt.close(figure)


def case(folder, corner, **settings):
    """The run folder of one case, whose name writes each setting as signoff does, with or without a decimal."""
    for spelled in (lambda value: f"{value:g}" if value else "0", lambda value: f"{float(value)}", lambda value: f"{value}"):
        name = "_".join([corner] + [f"{key}_{spelled(value)}" for key, value in sorted(settings.items())])
        if (folder / name).is_dir():
            return folder / name
    raise MeasureError(f"no run folder for {corner} {settings} in {folder}")


def function_record(spec, corner, sel):
    return load(case(spec / "function", corner, sel=sel) / "function.txt", ["vboot", "en"])


def startup(spec, label):
    figure, axes = plt.subplots(figsize=(6, 2.8), dpi=100)
    for sel in (1, 0):
        record = function_record(spec, "tt", sel)
        shown = record["time"] < 1.4e-6
        axes.plot(record["time"][shown] * 1e6, record["vboot"][shown], linewidth=1, label=f"SEL {'high' if sel else 'low'}")
        band(axes, TARGETS[sel])
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VBOOT (V)")
    axes.set_title(f"start-up from EN at 20 ns, tt, 10 uA, extracted core, {label}", fontsize=9)
    axes.legend(fontsize=8)
    save(figure, "startup.png")


def corners(records, start, stop, title, bands):
    """VBOOT at the three corners over one window, with SEL high."""
    figure, axes = plt.subplots(figsize=(6, 2.8), dpi=100)
    for corner in ("tt", "ss_cold", "ff_hot"):
        record = records(corner)
        shown = (record["time"] > start) & (record["time"] < stop)
        axes.plot(record["time"][shown] * 1e6, record["vboot"][shown], linewidth=1, label=corner)
    if bands:
        band(axes, TARGETS[1])
    else:
        axes.axhline(TARGETS[1], color="grey", linewidth=0.6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VBOOT (V)")
    axes.set_title(title, fontsize=8 if bands else 9)
    axes.legend(fontsize=8)
    return figure, axes


def load_step(spec, label):
    figure, axes = corners(lambda corner: function_record(spec, corner, 1), 1.3e-6, 2.5e-6,
                           f"load step 10 to 200 uA at 1.5 us, SEL high, extracted core, {label}", True)
    axes.axvline(1.5, color="black", linewidth=0.6)
    save(figure, "load_step.png")


def ripple(spec, label):
    def regulated(corner):
        return load(case(spec / "regulate", corner, iload=0.0002, sel=1) / "regulate.txt", ["vboot", "idd", "run"])
    figure, _ = corners(regulated, 0.3e-6, 1.0e-6, f"ripple at 200 uA, SEL high, extracted core, {label}", False)
    save(figure, "ripple.png")


def enable(spec, label):
    def restarted(corner):
        return load(case(spec / "enable", corner, iload=0.0002, sel=1) / "enable.txt", ["vboot", "en"])
    figure, axes = corners(restarted, 0.0, 2.0e-6, f"EN low from 0.3 to 1.1 us at 200 uA, SEL high, extracted core, {label}", True)
    for edge in (0.3, 1.1):
        axes.axvline(edge, color="black", linewidth=0.6)
    save(figure, "enable.png")


def load_curve(curves, label):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 2.8), dpi=100)
    for sel in (0, 1):
        errors, efficiencies = [], []
        for current in LOADS:
            folder = case(curves / f"sel{sel}_iload{current:g}" / "spec" / "regulate", "tt", iload=current, sel=sel)
            record = load(folder / "regulate.txt", ["vboot", "idd", "run"])
            figures = regulate.measure(record["time"], record["vboot"], record["idd"], record["run"], VDD, TARGETS[sel], current, 0.3e-6)
            errors.append(figures["vboot_err_pct"])
            efficiencies.append(figures["efficiency_pct"])
        name = f"SEL {'high' if sel else 'low'}"
        left.plot(np.array(LOADS) * 1e6, errors, marker="o", label=name)
        right.plot(np.array(LOADS[1:]) * 1e6, efficiencies[1:], marker="o", label=name)
    left.set_xlabel("load current (uA)")
    left.set_ylabel("mean VBOOT error (%)")
    right.set_xlabel("load current (uA)")
    right.set_ylabel("efficiency (%)")
    left.legend(fontsize=8)
    figure.suptitle(f"tt, extracted core, {label}", fontsize=9)
    save(figure, "load_curve.png")


def main():
    parser = argparse.ArgumentParser(prog="datasheet", description="draws the datasheet's curves from a sign-off run and make curves")
    parser.add_argument("--spec", type=Path, required=True, help="the spec folder of a sign-off run of signoff/pump.toml")
    parser.add_argument("--curves", type=Path, default=ROOT / "build" / "curves", help="the folder of make curves")
    parser.add_argument("--label", required=True, help="the run that made the waveforms, for the titles")
    parser.add_argument("--curves-label", help="the runs of make curves, for the load curve's title; by default make curves on the label's revision")
    options = parser.parse_args()
    try:
        startup(options.spec, options.label)
        load_step(options.spec, options.label)
        ripple(options.spec, options.label)
        enable(options.spec, options.label)
        load_curve(options.curves, options.curves_label or f"make curves on {options.label.split()[-1]}")
    except (MeasureError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
