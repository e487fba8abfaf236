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


def run_script(module, folder, arguments=(), **settings):
    """Run a measurement as signoff runs a post script, at VDD 1.2 V and SEL high unless settings say otherwise.

    A setting given as None is left out of the environment.
    """
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "SIGNOFF_SEL": "1.0"})
    environment.update(settings)
    environment = {key: value for key, value in environment.items() if value is not None}
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures_of(result):
    """The figures that a measurement printed, in order."""
    assert result.returncode == 0, result.stderr
    return {name: float(number) for name, number in (line.split(" = ") for line in result.stdout.splitlines())}
