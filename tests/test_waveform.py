import numpy as np
import pytest

from measure import waveform


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")
    return path


def test_load_reads_columns(tmp_path):
    rows = [[0.0, 1.0, 2.0], [1e-9, 1.5, 2.5], [2e-9, 2.0, 3.0]]
    waves = waveform.load(write(tmp_path / "w.txt", ["time", "v(a)", "v(b)"], rows), ["v(a)"])
    assert waves["v(b)"][2] == pytest.approx(3.0)
    assert waves["time"][1] == pytest.approx(1e-9)


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a)\n0 1\n1e-9 x\n", "t v(a)\n0 1\n1 2\n", "time v(a)\n0 1 2\n1 2 3\n", "time v(a)\n1 1\n0 2\n", "time v(a)\n0 nan\n1 2\n"])
def test_load_refuses_garbled(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(waveform.MeasureError):
        waveform.load(path)


def test_load_refuses_missing_file_and_column(tmp_path):
    with pytest.raises(waveform.MeasureError):
        waveform.load(tmp_path / "none.txt")
    path = write(tmp_path / "w.txt", ["time", "v(a)"], [[0, 0], [1, 1], [2, 2]])
    with pytest.raises(waveform.MeasureError):
        waveform.load(path, ["v(b)"])


def test_crossings_directions():
    time = np.linspace(0, 4e-9, 401)
    value = np.sin(2 * np.pi * time / 2e-9)
    rise = waveform.crossings(time, value, 0.5, "rise")
    fall = waveform.crossings(time, value, 0.5, "fall")
    assert rise[0] == pytest.approx(2e-9 / 12, rel=1e-3)
    assert fall[0] == pytest.approx(2e-9 * 5 / 12, rel=1e-3)
    assert len(waveform.crossings(time, value, 0.5)) == len(rise) + len(fall) == 4


def test_time_mean_of_ramp_and_window_bounds():
    time = np.array([0.0, 1.0, 2.0, 4.0])
    value = 3.0 * time
    assert waveform.time_mean(time, value, 1.0, 3.0) == pytest.approx(6.0)
    with pytest.raises(waveform.MeasureError):
        waveform.time_mean(time, value, 1.0, 5.0)


def test_report_refuses_missing_figure(capsys):
    waveform.report({"a_mv": 12.5})
    assert capsys.readouterr().out == "a_mv = 12.5\n"
    with pytest.raises(waveform.MeasureError):
        waveform.report({"b_mv": 1.0, "a_mv": float("nan")})
    assert capsys.readouterr().out == ""
