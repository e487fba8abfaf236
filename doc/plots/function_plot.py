"""Draws doc/plots/function_tt.png, committed beside this script, from the function bench runs at tt of a sign-off run (PYTHONPATH=. python3 doc/plots/function_plot.py RUNS)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure import waveform


def main(folders, output):
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for folder, label in folders:
        waves = waveform.load(Path(folder) / "function.txt", ["vboot"])
        axis.plot(waves["time"] * 1e6, waves["vboot"], linewidth=0.8, label=label)
    for target in (2.2, 2.7):
        axis.axhspan(0.95 * target, 1.05 * target, color="0.9", zorder=0)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VBOOT (V)")
    axis.set_title("function bench, schematic, tt: EN at 1 us, 10 to 200 uA at 6 us", fontsize=9)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    runs = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pump/spec/function")
    main([(runs / "tt_sel_0", "SEL low"), (runs / "tt_sel_1", "SEL high")], Path(__file__).with_name("function_tt.png"))
