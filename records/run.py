import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import BenchError, link_library, ngspice  # noqa: E402
from measure.raw import load_raw  # noqa: E402
from measure.model import run_ends  # noqa: E402
from measure.waveform import MeasureError, time_mean  # noqa: E402

RECORDS = {
    "refresh": "word-line bursts of a refresh cycle: 10 uA, and 16 bursts a millisecond of 32 openings of 200 uA for 25 ns, 50 ns apart",
    "steps": "load steps between 10 uA and 200 uA at 1 MHz, 10 ns edges, over 100 us",
    "supply": "VDD ramped from 1.08 V to 1.32 V and back over 1 ms at 200 uA",
}
CORNERS = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}
TARGETS = {0: 2.2, 1: 2.7}
SETTLE = 20e-6
FITTED = ROOT / "build" / "signoff" / "pump" / "spec" / "model"
# the model bench's differences from the transistors, as benches/model.py writes them
AGREEMENT = (("mean_v", "mean (mV)", 1e3), ("ripple_mv", "ripple (mV)", 1), ("droop_mv", "droop (mV)", 1),
             ("duty_pct", "duty (points)", 1), ("supply_ua", "supply (%)", None))
WORKERS = 6
# the stretch of the steps record that its plot shows: two steps up and two down
STEPS_SHOWN = (20e-6, 22.2e-6)


def read_pairs(path):
    pairs = {}
    for line in Path(path).read_text().splitlines():
        name, value = line.split()
        pairs[name] = float(value)
    return pairs


def fitted_folder(root, corner):
    folder = root / corner
    for name in ("wlpump.params", "instance.params", "figures.txt"):
        if not (folder / name).is_file():
            raise MeasureError(f"{folder / name} is missing; run the model bench at {corner} first"
                               f" (signoff sim signoff/pump.toml model --corner {corner} --out ...)")
    return folder


def simulate(name, corner, sel, fitted):
    folder = ROOT / "build" / "records" / f"{name}_{corner}_sel{sel}"
    link_library(folder)
    instance = read_pairs(fitted / "instance.params")
    lines = (ROOT / "records" / f"{name}.sp").read_text().splitlines()
    lines[1] = f".include {ROOT / 'model' / 'wlpump_model.spice'}"
    lines[1:1] = [f".param vdd={CORNERS[corner]} sel={sel}",
                  f".param capacitance={instance[f'capacitance_sel{sel}']:.6g} divider_resistance={instance[f'divider_resistance_sel{sel}']:.6g}"]
    log = ngspice(folder, "run", "\n".join(lines) + "\n", dict(os.environ, WLPUMP_PARAMETERS=str(fitted / "wlpump.params")))
    found = re.search(r"Total analysis time \(seconds\) = ([0-9.]+)", log)
    if not found:
        raise MeasureError(f"record {name} reports no analysis time, see {folder / 'run.log'}")
    return folder / f"{name}.raw", float(found.group(1))


def figures(vectors, vdd, target):
    """Mean and ripple over whole burst cycles after the settling time, and the extremes and supply current."""
    time, vboot, run, supply = vectors["time"], vectors["v(vboot)"], vectors["v(xdut.run)"], -vectors["i(vsupply)"]
    falls = run_ends(time, run, vdd, SETTLE)
    if len(falls) < 2:
        raise MeasureError(f"RUN falls {len(falls)} times after {SETTLE:g} s")
    start, stop = falls[0], falls[-1]
    inside = (time >= start) & (time <= stop)
    mean = time_mean(time, vboot, start, stop)
    return {
        "mean_pct": (mean / target - 1) * 100,
        "ripple_mv": float(np.ptp(vboot[inside])) * 1e3,
        "lowest_pct": (float(vboot[inside].min()) / target - 1) * 100,
        "highest_pct": (float(vboot[inside].max()) / target - 1) * 100,
        "supply_ua": time_mean(time, supply, start, stop) * 1e6,
    }


def agreement(fitted, sel):
    """The model bench's differences from the transistors in one range at its corner."""
    values = read_pairs(fitted / "figures.txt")
    result = {}
    for name, _, scale in AGREEMENT:
        model, transistors = values[f"model_sel{sel}_{name}"], values[f"transistors_sel{sel}_{name}"]
        result[name] = (model - transistors) * scale if scale else (model / transistors - 1) * 100
    return result


def envelope(vectors):
    """VBOOT as its lowest and highest value in each block of 1000 points, which keeps the ripple's extent."""
    time, vboot = vectors["time"], vectors["v(vboot)"]
    blocks = len(time) // 1000
    shaped = vboot[: blocks * 1000].reshape(blocks, 1000)
    return time[: blocks * 1000].reshape(blocks, 1000).mean(axis=1), shaped.min(axis=1), shaped.max(axis=1)


def stretch(vectors, start, stop):
    """VBOOT between start and stop as simulated."""
    inside = (vectors["time"] >= start) & (vectors["time"] <= stop)
    return vectors["time"][inside], vectors["v(vboot)"][inside]


def band(axes, sel):
    for level in (0.95 * TARGETS[sel], TARGETS[sel], 1.05 * TARGETS[sel]):
        axes.axhline(level, color="grey", linewidth=0.6, linestyle="-" if level == TARGETS[sel] else "--")


def plot_refresh(traces, revision):
    """One panel for each corner and range: the envelope of VBOOT over the whole record."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, panels = plt.subplots(len(CORNERS), 2, figsize=(8, 6), dpi=80, sharex=True)
    for row, corner in enumerate(CORNERS):
        for sel in (0, 1):
            axes = panels[row][sel]
            centre, lowest, highest = traces[corner, sel]
            axes.fill_between(centre * 1e3, lowest, highest, linewidth=0, color="tab:blue")
            band(axes, sel)
            axes.set_title(f"{corner}, SEL {'high' if sel else 'low'}", fontsize=8)
            axes.set_ylabel("VBOOT (V)", fontsize=8)
            axes.tick_params(labelsize=7)
    for axes in panels[-1]:
        axes.set_xlabel("time (ms)", fontsize=8)
    figure.suptitle(f"refresh record, real-number model, make records on {revision}", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "plots" / "record_refresh.png")
    plt.close(figure)


def plot_steps(windows, revision):
    """VBOOT through two of the record's steps at each corner, one panel for each range."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, panels = plt.subplots(1, 2, figsize=(8, 2.8), dpi=80)
    colors = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
    for sel, axes in zip((0, 1), panels):
        for corner in CORNERS:
            time, vboot = windows[corner, sel]
            axes.plot(time * 1e6, vboot, color=colors[corner], linewidth=0.6, label=corner)
        band(axes, sel)
        axes.set_xlabel("time (us)", fontsize=8)
        axes.set_ylabel("VBOOT (V)", fontsize=8)
        axes.set_title(f"SEL {'high' if sel else 'low'}", fontsize=8)
        axes.tick_params(labelsize=7)
    panels[1].legend(fontsize=7, loc="lower right")
    figure.suptitle(f"steps record from {STEPS_SHOWN[0] * 1e6:.0f} to {STEPS_SHOWN[1] * 1e6:.0f} us, 10 to 200 uA and back,"
                    f" real-number model, make records on {revision}", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "plots" / "record_steps.png")
    plt.close(figure)


def document(results, agreements, revision, source):
    header = ("   * - Record\n     - Corner\n     - SEL\n     - Mean (%)\n     - Ripple (mV)\n     - Lowest (%)\n"
              "     - Highest (%)\n     - Supply (uA)\n     - Analysis time (s)\n")
    rows = []
    for (name, corner, sel), values in results.items():
        rows.append(f"   * - {name}\n     - {corner}\n     - {'high' if sel else 'low'}\n" + "".join(
            f"     - {values[key]:.3g}\n" for key in ("mean_pct", "ripple_mv", "lowest_pct", "highest_pct", "supply_ua", "analysis_s")))
    agree_rows = []
    for (corner, sel), values in agreements.items():
        agree_rows.append(f"   * - {corner}\n     - {'high' if sel else 'low'}\n" + "".join(
            f"     - {values[name]:+.3g}\n" for name, _, _ in AGREEMENT))
    inside = all(-5 < values["lowest_pct"] and values["highest_pct"] < 5 for values in results.values())
    verdict = ("The model holds VBOOT within the 5 % band throughout every record." if inside else
               "VBOOT leaves the 5 % band in at least one record; the lowest and highest columns show where.")
    profiles = "".join(f"- {name}: {text}.\n" for name, text in RECORDS.items())
    return f""".. generated by records/run.py (make records); edit that script, not this file

Long load profiles
==================

These records come from the real-number model, not from transistors, in the run that ``make records`` made on
revision {revision}. The model's parameters at each corner are those that the model bench fitted in {source}, on the
extracted pump core and the schematics of the other blocks. Each record runs the model in ngspice at the corner's
supply with 100 pF on VBOOT and a supply fed through 1 Ohm, in both ranges:

{profiles}
Every figure is taken over the whole burst cycles after the first {SETTLE * 1e6:.0f} us, from a fall of RUN to
the last: the mean of VBOOT against its target, its peak-to-peak ripple, its lowest and highest values, and the mean
supply current. The analysis time is that of the single-threaded ngspice run, which takes steps of 0.1 ns.

.. list-table::
   :header-rows: 1

{header}{"".join(rows)}
{verdict} The refresh and step records are drawn in ``doc/plots/record_refresh.png`` and
``doc/plots/record_steps.png``.

Agreement of the model
----------------------

The model bench runs the model and the transistors through the same load step from 10 to 200 uA at each corner and
compares them over whole burst cycles at 200 uA. The table gives the model's figure less the transistors' in that
run, the supply current as a share of the transistors'. The project rows hold the worse range of each corner within
30 mV on the mean, 15 mV on ripple and droop, 5 points on RUN's duty and 10 % on the supply current.

.. list-table::
   :header-rows: 1

   * - Corner
     - SEL
{"".join(f"     - {label}{chr(10)}" for _, label, _ in AGREEMENT)}{"".join(agree_rows)}
The model leaves out what the transistors show within a burst: the packets' own ripple on VBOOT, the peaks of
supply current at each clock edge and the change of the divider's resistance with SEL.
"""


def main():
    parser = argparse.ArgumentParser(prog="records", description="long load profiles of the real-number model at every corner")
    parser.add_argument("--fitted", type=Path, default=FITTED, help="the model bench's run folder, with a folder for each corner")
    parser.add_argument("--source", default="the sign-off run that .ci/run made", help="the run that fitted the model, for the document")
    options = parser.parse_args()
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if not revision:
        print("records: the revision is unknown", file=sys.stderr)
        return 1
    try:
        fitted = {corner: fitted_folder(options.fitted.resolve(), corner) for corner in CORNERS}
        cases = [(name, corner, sel) for name in RECORDS for corner in CORNERS for sel in (0, 1)]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = dict(zip(cases, pool.map(lambda case: simulate(*case, fitted[case[1]]), cases)))
        results, traces, windows = {}, {}, {}
        for (name, corner, sel), (raw, seconds) in runs.items():
            vectors = load_raw(raw)
            results[name, corner, sel] = figures(vectors, CORNERS[corner], TARGETS[sel])
            results[name, corner, sel]["analysis_s"] = seconds
            if name == "refresh":
                traces[corner, sel] = envelope(vectors)
            elif name == "steps":
                windows[corner, sel] = stretch(vectors, *STEPS_SHOWN)
            del vectors
        plot_refresh(traces, revision)
        plot_steps(windows, revision)
        agreements = {(corner, sel): agreement(fitted[corner], sel) for corner in CORNERS for sel in (0, 1)}
    except (BenchError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    (ROOT / "doc" / "records.rst").write_text(document(results, agreements, revision, options.source))
    for (name, corner, sel), values in results.items():
        print(name, corner, f"sel{sel}", " ".join(f"{key}={value:.4g}" for key, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
