from measure import bands
from measure.waveform import MeasureError, time_mean


def measure(time, vboot, target, window):
    """Mean VBOOT over the last window of the record, and its error against the target in percent."""
    if window <= 0:
        raise MeasureError(f"window {window:g} s is not positive")
    mean = time_mean(time, vboot, time[-1] - window, time[-1])
    return {"vboot_v": mean, "vboot_err_pct": (mean / target - 1) * 100}


def main():
    parser = bands.Arguments(prog="measure.core")
    parser.add_argument("--window", type=float, default=0.2e-6, help="averaging window at the end, s")
    options = parser.parse_args()
    waves = bands.waveforms("core.txt", ["vboot"])
    return measure(waves["time"], waves["vboot"], bands.selected_target(), options.window)


if __name__ == "__main__":
    bands.run("core", main)
