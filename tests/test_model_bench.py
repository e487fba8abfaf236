import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def bench_environment(monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VREF", "0.8")


def test_bench_refuses_a_missing_library(tmp_path, monkeypatch, capsys):
    bench_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(model, "LIBRARY", tmp_path / "wlpump.so")
    assert model.main() == 1
    error = capsys.readouterr().err
    assert "build/model/wlpump.so is missing" in error and "make model" in error
    # nothing was simulated
    assert not (tmp_path / "comparator").exists()


def test_bench_refuses_a_stale_library(tmp_path, monkeypatch, capsys):
    bench_environment(monkeypatch, tmp_path)
    library, source = tmp_path / "wlpump.so", tmp_path / "wlpump.sv"
    library.write_text("old")
    source.write_text("new")
    os.utime(library, (1_000_000, 1_000_000))
    monkeypatch.setattr(model, "LIBRARY", library)
    monkeypatch.setattr(model, "SOURCE", source)
    assert model.main() == 1
    assert "older than model/wlpump.sv" in capsys.readouterr().err


def test_library_of_the_right_age_passes(tmp_path):
    library, source = tmp_path / "wlpump.so", tmp_path / "wlpump.sv"
    source.write_text("source")
    library.write_text("library")
    assert model.library_problem(library, source) is None


def test_model_run_without_its_library_fails_by_name(tmp_path):
    # ngspice only warns where d_cosim cannot load the library, and exits with 0
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n.param vref=0.8\n.param ibias=1u\n")
    cells.write_text("")
    text = model.bench_text("model_step", header, cells, {"sel": 1, "capacitance": "51p", "divider_resistance": "3.4meg"})
    with pytest.raises(model.BenchError, match="d_cosim failed to load simulation binary build/model/wlpump.so"):
        model.ngspice(tmp_path / "run", "model", text, dict(os.environ, WLPUMP_PARAMETERS=str(CASES / "typical.par")))
