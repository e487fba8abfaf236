import numpy as np
import pytest

from measure.raw import load_raw
from measure.waveform import MeasureError

HEADER = """Title: test
Date: none
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: {points}
Variables:
	0	time	time
	1	v(vboot)	voltage
	2	i(vsupply)	current
Binary:
"""


def write(path, table, points=None):
    path.write_bytes(HEADER.format(points=len(table) if points is None else points).encode() + table.astype("<f8").tobytes())


def test_known_vectors(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    table = np.column_stack([time, 2.7 + 0.01 * time / 1e-6, -1e-3 * np.ones_like(time)])
    write(tmp_path / "a.raw", table)
    vectors = load_raw(tmp_path / "a.raw")
    assert list(vectors) == ["time", "v(vboot)", "i(vsupply)"]
    assert np.array_equal(vectors["v(vboot)"], table[:, 1])
    assert vectors["i(vsupply)"][3] == pytest.approx(-1e-3)


def test_short_file_fails(tmp_path):
    table = np.zeros((10, 3))
    write(tmp_path / "b.raw", table, points=11)
    with pytest.raises(MeasureError):
        load_raw(tmp_path / "b.raw")


def test_text_raw_fails(tmp_path):
    (tmp_path / "c.raw").write_text(HEADER.replace("Binary:", "Values:").format(points=1) + "0 0 0\n")
    with pytest.raises(MeasureError):
        load_raw(tmp_path / "c.raw")
