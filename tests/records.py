import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def write_record(path, waves, names, every=1):
    """Write waves as an ngspice wrdata file with one time column, keeping every n-th row."""
    rows = np.column_stack([waves[name] for name in names])[::every]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def run_measurement(module, folder, vdd="1.2"):
    """Run a measurement as signoff runs a post script, with SIGNOFF_DIR and SIGNOFF_VDD only."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment, capture_output=True, text=True)
