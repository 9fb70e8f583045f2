import numpy as np
import pytest

from conftest import CASES
from dabtrim.loop import main, phase_margin, rail_check, read_operating_point
from dabtrim.waveform import MeasureError, read_table


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_two_pole_margin():
    # Unity at 1 MHz with the second pole there too gives 45 degrees (plus the first pole's 0.006).
    frequency = np.logspace(0, 9, 2000)
    loop = two_pole(frequency, 1e4 * np.sqrt(2), 100.0, 1e6)
    margin, crossing = phase_margin(frequency, loop)
    assert crossing == pytest.approx(1e6, rel=2e-3)
    assert margin == pytest.approx(45.0, abs=0.2)


def test_third_pole_lowers_margin():
    frequency = np.logspace(0, 9, 2000)
    loop = two_pole(frequency, 1e4 * np.sqrt(2), 100.0, 1e6)
    lower = loop / (1 + 1j * frequency / 2e6)
    assert phase_margin(frequency, lower)[0] < phase_margin(frequency, loop)[0] - 20


def test_positive_feedback_refused():
    frequency = np.logspace(0, 9, 200)
    with pytest.raises(MeasureError):
        phase_margin(frequency, -two_pole(frequency, 1e4, 100.0, 1e6))


def test_no_crossing_fails():
    frequency = np.logspace(0, 3, 50)
    with pytest.raises(MeasureError):
        phase_margin(frequency, two_pole(frequency, 1e4, 1e6, 1e7))


def test_no_gain_fails():
    frequency = np.logspace(0, 3, 50)
    with pytest.raises(MeasureError):
        phase_margin(frequency, 0.5 * np.ones(50))


def test_rail_check_both_rails():
    assert rail_check({"a": 0.05, "b": 0.6, "c": 1.15}, 1.2, 0.1) == ["a", "c"]
    assert rail_check({"c": 1.15, "a": 0.05}, 1.2, 0.1) == ["c", "a"]


def test_garbled_files_fail():
    with pytest.raises(MeasureError):
        read_table(CASES / "loop_garbled.dat", ["t"])
    with pytest.raises(MeasureError):
        read_table(CASES / "loop_no_header.dat", ["t"])
    with pytest.raises(MeasureError):
        read_operating_point(CASES / "op_two_rows.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "loop.dat", ["t"])


def write_loop(path, frequency, loop):
    rows = [" frequency T T"] + [f" {f:.8e} {v.real:.8e} {v.imag:.8e}" for f, v in zip(frequency, loop)]
    path.write_text("\n".join(rows) + "\n")


def test_command_prints_margin(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(0, 9, 500)
    write_loop(tmp_path / "loop.dat", frequency, two_pole(frequency, 1e4 * np.sqrt(2), 100.0, 1e6))
    (tmp_path / "op.dat").write_text(" v(a) v(a) v(b)\n 0.6 0.6 0.61\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert main(["--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "pm_deg = 45" in out


def test_command_refuses_railed_output(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(0, 9, 500)
    write_loop(tmp_path / "loop.dat", frequency, two_pole(frequency, 1e4, 100.0, 1e6))
    (tmp_path / "op.dat").write_text((CASES / "op_railed.dat").read_text())
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert main(["--folder", str(tmp_path)]) == 1
    assert "pm_deg" not in capsys.readouterr().out
