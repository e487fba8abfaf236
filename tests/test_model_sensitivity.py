import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
# the subcircuit's own parameters with SEL high, from the same fit as tt.par
CAPACITANCE = 54.28e-12
DIVIDER_RESISTANCE = 3.409e6
# the project rows on the model's differences from the transistors
ROWS = {"ripple_mv": 15, "droop_mv": 15, "duty_pct": 5}
SUPPLY_ROW_PCT = 10


@pytest.fixture(scope="module")
def library():
    result = subprocess.run(["make", "--no-print-directory", "model"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert model.library_problem(model.LIBRARY, model.SOURCE) is None


def run_step(folder, values):
    """The model bench's own step run at tt with SEL high, on a parameter file of the given values."""
    folder.mkdir(parents=True)
    header, cells = folder / "header.spice", folder / "cells.spice"
    header.write_text(".param vdd=1.2\n.param vref=0.8\n.param ibias=1u\n")
    cells.write_text("")
    parameters = folder / "wlpump.params"
    model.write_parameters(parameters, values)
    static = {"capacitance": CAPACITANCE, "resistance": DIVIDER_RESISTANCE}
    return model.model_step(folder / "model", header, cells, parameters, static, 1, 1.2)


def beyond_rows(base, changed):
    """Each figure's move as a share of its row's limit."""
    moves = {name: abs(changed[name] - base[name]) / limit for name, limit in ROWS.items()}
    moves["supply_ua"] = abs(changed["supply_ua"] / base["supply_ua"] - 1) * 100 / SUPPLY_ROW_PCT
    return moves


def halved_resistance(values):
    """The pump with half its output resistance: every current doubled at the same open-circuit voltage."""
    changed = dict(values)
    for sel in (0, 1):
        for name in ("low_a", "high_a"):
            changed[f"pump_{name}_sel{sel}"] *= 2
    return changed


def doubled_falling_delay(values):
    """The comparator's delay on a falling tap doubled; the model names it by RUN's rising edge."""
    changed = dict(values)
    for sel in (0, 1):
        changed[f"delay_rise_s_sel{sel}"] *= 2
    return changed


@pytest.mark.parametrize("change, figure", [(halved_resistance, "duty_pct"), (doubled_falling_delay, "droop_mv")])
def test_a_wrong_model_moves_beyond_the_rows(library, tmp_path, change, figure):
    lines = [line.split() for line in (CASES / "tt.par").read_text().splitlines() if line.strip() and not line.startswith("#")]
    values = {name: float(value) for name, value in lines}
    base = run_step(tmp_path / "base", values)
    changed = run_step(tmp_path / "changed", change(values))
    moves = beyond_rows(base, changed)
    print(change.__name__, {name: round(move, 2) for name, move in moves.items()})
    assert moves[figure] > 1
