import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)
IND = (27, 0)
CONT = (6, 0)
NBULAY = (32, 0)
LABEL = (8, 25)


def draw(tmp_path, shapes, cell="case", labels=()):
    """Write one cell of boxes, each given as (layer, datatype) and corners in um, and labels as (layer, text, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for (layer, datatype), box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    for (layer, datatype), text, x, y in labels:
        top.shapes(layout.layer(layer, datatype)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    path = tmp_path / f"{cell}.gds"
    layout.write(str(path))
    return path


def run(path, cell="case", wells=None):
    arguments = [sys.executable, str(SCRIPT), str(path), cell] + ([str(wells)] if wells else [])
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout + result.stderr


def rule_line(output, rule):
    return next(line for line in output.splitlines() if line.startswith(rule))


def test_tie_within_reach_passes(tmp_path):
    # farthest N+ point (0, 2) is 17.03 um from the tie corner (17, 1)
    path = draw(tmp_path, [(ACTIV, (0, 0, 2, 2)), (ACTIV, (17, 0, 18, 1)), (PSD, (17, 0, 18, 1))])
    code, output = run(path)
    assert code == 0, output
    assert "worst 17.0" in rule_line(output, "LU.b")
    assert "violations 0" in rule_line(output, "LU.b")


def test_far_end_of_long_active_fails(tmp_path):
    # the strip touches the tie's reach, but its far end lies 32 um from the tie
    path = draw(tmp_path, [(ACTIV, (0, 0, 30, 1)), (ACTIV, (-3, 0, -2, 1)), (PSD, (-3, 0, -2, 1))])
    code, output = run(path)
    assert code == 1, output
    line = rule_line(output, "LU.b")
    assert "violations 1" in line
    assert "worst 32.0" in line
    assert "(18.000, 0.000) to (30.000, 1.000)" in output


def test_active_deep_inside_guard_ring_fails(tmp_path):
    # the centre of a ring 60 um across lies 29 um from its inner edge
    sides = [(0, 0, 60, 1), (0, 59, 60, 60), (0, 0, 1, 60), (59, 0, 60, 60)]
    ring = [(ACTIV, side) for side in sides] + [(PSD, side) for side in sides]
    code, output = run(draw(tmp_path, ring + [(ACTIV, (29, 29, 31, 31))]))
    assert code == 1, output
    assert "worst 29.0" in rule_line(output, "LU.b")
    assert "violations 1" in rule_line(output, "LU.b")


def test_active_in_nwell_is_not_judged(tmp_path):
    path = draw(tmp_path, [(ACTIV, (0, 0, 2, 2)), (NWELL, (-1, -1, 3, 3)),
                           (ACTIV, (50, 0, 51, 1)), (PSD, (50, 0, 51, 1))])
    code, output = run(path)
    assert code == 0, output
    assert "nothing to judge, no N+Activ in PWell" in rule_line(output, "LU.b")


def test_p_active_in_nwell_is_no_tie(tmp_path):
    path = draw(tmp_path, [(ACTIV, (0, 0, 2, 2)), (ACTIV, (5, 0, 6, 1)), (PSD, (5, 0, 6, 1)), (NWELL, (4, -1, 7, 2))])
    code, output = run(path)
    assert code == 1, output
    assert "no substrate tie, violations 1" in rule_line(output, "LU.b")


def test_active_without_any_tie_fails(tmp_path):
    path = draw(tmp_path, [(ACTIV, (0, 0, 2, 2))])
    code, output = run(path)
    assert code == 1, output
    assert "no substrate tie, violations 1" in rule_line(output, "LU.b")


def pair(layer, wide, thin, space, run=5.0):
    """A wide line and its neighbour, side by side over the given run."""
    return [(layer, (0, 0, wide, 5)), (layer, (wide + space, 0, wide + space + thin, run))]


def test_metal1_wide_spacing_passes(tmp_path):
    shapes = pair(METAL[1], 0.5, 0.2, 0.22)
    # neighbours that the rule does not judge: a 0.3 um line, and a run of exactly 1 um
    shapes += [(METAL[1], (10, 0, 10.3, 5)), (METAL[1], (10.5, 0, 10.7, 5))]
    shapes += [(METAL[1], (20, 0, 20.5, 5)), (METAL[1], (20.7, 2, 20.9, 3))]
    code, output = run(draw(tmp_path, shapes))
    assert code == 0, output
    assert "worst 0.220 um, violations 0" in rule_line(output, "M1.e")


def test_metal1_wide_spacing_fails(tmp_path):
    code, output = run(draw(tmp_path, pair(METAL[1], 0.5, 0.2, 0.2)))
    assert code == 1, output
    assert "worst 0.200 um, violations 1" in rule_line(output, "M1.e")
    assert "(0.500, 0.000) to (0.700, 5.000): 0.200 um" in output


def test_two_wide_metal1_lines_count_once(tmp_path):
    code, output = run(draw(tmp_path, pair(METAL[1], 0.5, 0.5, 0.2)))
    assert code == 1, output
    assert "violations 1" in rule_line(output, "M1.e")


def test_notch_in_wide_metal1_fails(tmp_path):
    shapes = [(METAL[1], (0, 0, 0.5, 5)), (METAL[1], (0.7, 0, 1.2, 5)), (METAL[1], (0, -0.5, 1.2, 0))]
    code, output = run(draw(tmp_path, shapes))
    assert code == 1, output
    assert "violations 1" in rule_line(output, "M1.e")


@pytest.mark.parametrize("number", [2, 3, 4, 5])
def test_metaln_wide_spacing_passes(tmp_path, number):
    shapes = pair(METAL[number], 0.4, 0.2, 0.24)
    # a line of exactly 0.39 um is not wider than 0.39 um
    shapes += [(METAL[number], (10, 0, 10.39, 5)), (METAL[number], (10.6, 0, 10.8, 5))]
    code, output = run(draw(tmp_path, shapes))
    assert code == 0, output
    assert "worst 0.240 um, violations 0" in rule_line(output, f"M{number}.e")


@pytest.mark.parametrize("number", [2, 3, 4, 5])
def test_metaln_wide_spacing_fails(tmp_path, number):
    code, output = run(draw(tmp_path, pair(METAL[number], 0.4, 0.2, 0.23)))
    assert code == 1, output
    assert "worst 0.230 um, violations 1" in rule_line(output, f"M{number}.e")


@pytest.mark.parametrize("number", [1, 2, 5])
def test_ten_micron_spacing_passes(tmp_path, number):
    layer = METAL[number]
    shapes = [(layer, (0, 0, 10.5, 20)), (layer, (11.1, 0, 11.5, 12))]
    # a run of exactly 10 um at 0.5 um is not judged
    shapes += [(layer, (30, 0, 40.5, 20)), (layer, (41, 5, 41.4, 15))]
    code, output = run(draw(tmp_path, shapes))
    assert code == 0, output
    assert "worst 0.600 um, violations 0" in rule_line(output, f"M{number}.f")


@pytest.mark.parametrize("number", [1, 2, 5])
def test_ten_micron_spacing_fails(tmp_path, number):
    layer = METAL[number]
    code, output = run(draw(tmp_path, [(layer, (0, 0, 10.5, 20)), (layer, (11, 0, 11.4, 12))]))
    assert code == 1, output
    assert "worst 0.500 um, violations 1" in rule_line(output, f"M{number}.f")
    assert "violations 0" in rule_line(output, f"M{number}.e")


def test_topmetal2_spacing_passes(tmp_path):
    shapes = [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (11, 0, 13, 60))]
    # inside an inductor the rule is not judged
    shapes += [(TOPMETAL2, (100, 0, 106, 60)), (TOPMETAL2, (109, 0, 111, 60)), (IND, (95, -5, 115, 65))]
    code, output = run(draw(tmp_path, shapes))
    assert code == 0, output
    assert "worst 5.000 um, violations 0" in rule_line(output, "TM2.bR")


def test_topmetal2_spacing_fails(tmp_path):
    code, output = run(draw(tmp_path, [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (10, 0, 12, 60))]))
    assert code == 1, output
    assert "worst 4.000 um, violations 1" in rule_line(output, "TM2.bR")


def test_empty_layers_are_reported(tmp_path):
    code, output = run(draw(tmp_path, [(METAL[1], (0, 0, 0.2, 5))]))
    assert code == 0, output
    assert "nothing to judge, Activ is empty" in rule_line(output, "LU.b")
    assert "nothing to judge, no Metal1 wider than 0.3 um" in rule_line(output, "M1.e")
    assert "nothing to judge, Metal3 is empty" in rule_line(output, "M3.e")


def test_missing_file_fails(tmp_path):
    code, output = run(tmp_path / "absent.gds")
    assert code == 2
    assert "cannot read" in output


def test_missing_cell_fails(tmp_path):
    code, output = run(draw(tmp_path, [(METAL[1], (0, 0, 1, 1))]), cell="other")
    assert code == 2
    assert "no cell other" in output


def tap(x, y, text, p_type=False):
    """A contacted tap centred on (x, y), its Metal1 labelled."""
    shapes = [(ACTIV, (x - 0.25, y - 0.25, x + 0.25, y + 0.25)), (CONT, (x - 0.08, y - 0.08, x + 0.08, y + 0.08)),
              (METAL[1], (x - 0.2, y - 0.2, x + 0.2, y + 0.2))]
    if p_type:
        shapes.append((PSD, (x - 0.4, y - 0.4, x + 0.4, y + 0.4)))
    return shapes, [(LABEL, text, x, y)]


# an isolbox of l=6 w=5 um as the kit's PCell draws it, a plain n-well of 4 by 3 um and a substrate tie
RING = [(NWELL, (0, 0, 6, 1.05)), (NWELL, (0, 3.95, 6, 5)), (NWELL, (0, 0, 1.05, 5)), (NWELL, (4.95, 0, 6, 5)),
        (NBULAY, (0.4, 0.4, 5.6, 4.6))]
TAPS = [tap(0.525, 2.5, "VDD"), tap(3, 2.5, "V1", p_type=True), tap(12, 1.5, "WELL"), tap(20, 1.5, "VSS", p_type=True)]
WELLS = """\
.subckt core_wells VDD VSS V1 WELL
* box and well
xbox V1 VDD VSS isolbox w=5u l=6u
xwell WELL WELL VSS isolbox
+ w=3u l=4u
.ends core_wells
"""


def run_wells(tmp_path, netlist=WELLS, extra=()):
    shapes = RING + [(NWELL, (10, 0, 14, 3))] + [shape for drawn, _ in TAPS for shape in drawn] + list(extra)
    path = draw(tmp_path, shapes, labels=[label for _, labels in TAPS for label in labels])
    (tmp_path / "core_wells.spice").write_text(netlist)
    return run(path, wells=tmp_path / "core_wells.spice")


def test_wells_match_passes(tmp_path):
    code, output = run_wells(tmp_path)
    assert code == 0, output
    assert "labels 4, violations 0" in rule_line(output, "PORT")
    assert "boxes 1, instances 1, violations 0" in rule_line(output, "ISOBOX")
    assert "worst 0.0%, nets 1, violations 0" in rule_line(output, "NWELL")


def test_box_on_wrong_net_fails(tmp_path):
    code, output = run_wells(tmp_path, WELLS.replace("xbox V1 VDD", "xbox VDD VDD"))
    assert code == 1, output
    assert "violations 2" in rule_line(output, "ISOBOX")
    assert "deep n-well on VDD, p-well on V1, no such isolbox in core_wells" in output
    assert "xbox: l=6 w=5 um, deep n-well on VDD, p-well on VDD, no such box drawn" in output


def test_wrong_box_count_fails(tmp_path):
    code, output = run_wells(tmp_path, WELLS.replace("* box and well", "xbox2 V1 VDD VSS isolbox w=5u l=6u"))
    assert code == 1, output
    assert "boxes 1, instances 2, violations 1" in rule_line(output, "ISOBOX")


def test_wrong_box_size_fails(tmp_path):
    code, output = run_wells(tmp_path, WELLS.replace("w=5u l=6u", "w=5u l=7u"))
    assert code == 1, output
    assert "violations 2" in rule_line(output, "ISOBOX")
    assert "xbox: l=7 w=5 um" in output


@pytest.mark.parametrize("width, code, errors", [("3.1u", 0, None), ("3.3u", 1, "(-9.1%, -4.1%)")])
def test_well_area_within_five_percent(tmp_path, width, code, errors):
    result, output = run_wells(tmp_path, WELLS.replace("w=3u", f"w={width}"))
    assert result == code, output
    if errors:
        assert "WELL: drawn 12.000 um2, 14.000 um, xwell" in output and errors in output


def test_unlabelled_well_fails(tmp_path):
    code, output = run_wells(tmp_path, extra=[(NWELL, (30, 0, 32, 2))])
    assert code == 1, output
    assert "(30.000, 0.000) to (32.000, 2.000): n-well on no labelled net" in output


@pytest.mark.parametrize("line, message", [
    (".param scale=1", "cannot parse '.param scale=1'"),
    ("xcap WELL VSS cap_cmim w=3u l=4u", "xcap is a cap_cmim"),
    ("xbig WELL WELL VSS isolbox w=3u l=4u m=2", "xbig needs exactly w and l"),
    ("xjunction WELL VSS ddnwpsub w=3u l=4u", "xjunction is a ddnwpsub"),
])
def test_unparsable_netlist_fails(tmp_path, line, message):
    code, output = run_wells(tmp_path, WELLS.replace("* box and well", line))
    assert code == 2
    assert f"core_wells.spice:2: {message}" in output


def test_missing_netlist_fails(tmp_path):
    code, output = run(draw(tmp_path, RING), wells=tmp_path / "absent.spice")
    assert code == 2
    assert "cannot read" in output and "absent.spice" in output
