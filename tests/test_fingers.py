import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "fingers.py"
CASE = ROOT / "tests" / "cases" / "fingers_extracted.spice"


def run(source, target):
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("XM"):
            words = line.split()
            values = dict(word.split("=", 1) for word in words[6:])
            found[(words[2], words[4])] = (words[1], words[3], values)
    return found


def test_fingers_of_one_gate_become_one_device(tmp_path):
    target = tmp_path / "merged.spice"
    code, output = run(CASE, target)
    assert code == 0, output
    merged = devices(target)
    # three fingers on gate A, one of them with drain and source swapped; one finger on gate B; one NMOS
    assert len(merged) == 3
    drain, source, values = merged[("A", "VDD")]
    assert (drain, source) == ("OUT", "VDD")
    assert values["w"] == "18u" and values["ng"] == "3" and values["l"] == "0.5u"
    # OUT carries 1.14 + 1.14 (swapped finger's source) + 1.14 um2, VDD 2.04 + 1.14 + 1.14 um2
    assert float(values["ad"][:-1]) == pytest.approx(3.42)
    assert float(values["as"][:-1]) == pytest.approx(4.32)
    assert float(values["pd"][:-1]) == pytest.approx(19.14)
    assert float(values["ps"][:-1]) == pytest.approx(25.44)
    assert merged[("B", "VDD")][2]["ng"] == "1"
    assert merged[("OUT", "VSS")][2]["w"] == "2u"


def test_other_lines_are_kept(tmp_path):
    target = tmp_path / "merged.spice"
    run(CASE, target)
    text = target.read_text()
    for line in ("X5 OUT VSS cap_cmim l=10u w=10u", "C0 OUT VSS 12.5f", "C1 A VSS 3f", ".subckt pair VDD VSS A B OUT"):
        assert line in text
    assert text.strip().endswith(".ends pair")
    assert not re.search(r"(?m)^X[0-4] ", text)


def test_missing_netlist_fails(tmp_path):
    code, output = run(tmp_path / "none.spice", tmp_path / "merged.spice")
    assert code == 1 and "no extracted netlist" in output


@pytest.mark.parametrize("line", [
    "X9 OUT A VDD VDD sg13_hv_pmos ad=1.14p pd=6.38u w=6u l=0.5u",
    "X9 OUT A VDD VDD sg13_hv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6q l=0.5u",
    "X9 OUT A VDD VDD sg13_hv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.5u ng=2",
])
def test_garbled_transistor_fails(tmp_path, line):
    source = tmp_path / "garbled.spice"
    source.write_text(CASE.read_text().replace(".ends pair", f"{line}\n.ends pair"))
    code, output = run(source, tmp_path / "merged.spice")
    assert code == 1, output
    assert not (tmp_path / "merged.spice").exists()
