import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import rerun  # noqa: E402

DECK = """title line
.include ../circuits/wlpump.spice
.param busy_step=0.1n
.include step_guard.spice
.control
tran 1n 18u 0 10n
.endc
.end
"""

# stops on "timestep too small" until its deck's busy step is under the given one
FAKE = """#!/bin/sh
step=$(sed -n 's/^[.]param busy_step=//p' "$2")
if python3 -c "import sys; sys.exit(0 if float('$step') < {limit} else 1)"; then
  echo "No. of Data Rows : 10"
else
  echo "doAnalyses: TRAN:  Timestep too small; time = 1e-06"
fi
"""


@pytest.mark.parametrize("word, value", [("0.1n", 1e-10), ("2e-10", 2e-10), ("1.5u", 1.5e-6), ("3ns", 3e-9), ("4", 4.0)])
def test_seconds(word, value):
    assert rerun.seconds(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["{stop}", "1k", "fast"])
def test_seconds_refuses_other_words(word):
    with pytest.raises(rerun.RunError):
        rerun.seconds(word)


def test_busy_step_scaled():
    scaled = rerun.with_step(DECK, 0.69)
    assert ".param busy_step=6.9e-11" in scaled
    assert "tran 1n 18u 0 10n" in scaled
    assert ".param busy_step=1e-10" in rerun.with_step(DECK, 1.0)


def test_deck_without_a_busy_step_fails():
    with pytest.raises(rerun.RunError):
        rerun.with_step("title\n.control\ntran 1n 2.5u 0 0.1n\n.endc\n", 0.83)
    with pytest.raises(rerun.RunError):
        rerun.with_step("title\n.param busy_step={stop}\n.control\ntran 1n 2.5u\n.endc\n", 0.83)


def test_deck_takes_header_and_cells_and_whole_paths():
    text = rerun.deck_for(DECK, ROOT / "benches" / "regulate.sp", "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[:4] == ["title line", ".include /run/header.spice", ".include /run/cells.spice", f".include {ROOT / 'circuits' / 'wlpump.spice'}"]
    assert f".include {ROOT / 'benches' / 'step_guard.spice'}" in lines


def fake_run(tmp_path, limit):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE.format(limit=limit))
    fake.chmod(0o755)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "rerun.py"), "benches/function.sp"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_second_attempt_with_shorter_step(tmp_path):
    result = fake_run(tmp_path, 9e-11)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["No. of Data Rows : 10", "attempts = 2"]
    assert "attempt 1 ended before its stop time" in result.stderr
    assert "Timestep too small" not in result.stderr
    assert (tmp_path / "run1.log").exists() and (tmp_path / "run2.log").exists()
    assert not (tmp_path / "run3.log").exists()


def test_first_attempt_that_runs_through(tmp_path):
    result = fake_run(tmp_path, 1.0)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["No. of Data Rows : 10", "attempts = 1"]


def test_every_attempt_stopped_fails(tmp_path):
    result = fake_run(tmp_path, 1e-12)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "all 3 attempts stopped" in result.stderr


def chosen_deck(tmp_path, load):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\nhead -n 1 \"$2\"\necho 'No. of Data Rows : 10'\n")
    fake.chmod(0o755)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    if load is not None:
        environment["SIGNOFF_ILOAD"] = load
    return subprocess.run([sys.executable, str(ROOT / "benches" / "rerun.py"), "--no-load-deck", "benches/regulate_idle.sp",
                           "benches/regulate.sp"], cwd=ROOT, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("load, title", [("0.0", "word-line pump regulation with no load"),
                                         ("0.0002", "word-line pump regulation at a steady load")])
def test_deck_chosen_by_load(tmp_path, load, title):
    result = chosen_deck(tmp_path, load)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == title


def test_deck_choice_without_a_load_fails(tmp_path):
    result = chosen_deck(tmp_path, None)
    assert result.returncode != 0
    assert "SIGNOFF_ILOAD" in result.stderr
