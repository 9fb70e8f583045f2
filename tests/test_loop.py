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


def shaped(phase_nodes):
    """|T| crossing 1 at 10^3.636 (falling), 10^6.143 (rising) and 10^7 Hz (falling), with a given phase."""
    exponent = np.linspace(0, 9, 9001)
    magnitude = 10 ** np.interp(exponent, [0, 4, 6, 6.5, 7.5, 9], [2, -0.2, -0.2, 0.5, -0.5, -2])
    phase = np.radians(np.interp(exponent, *zip(*phase_nodes)))
    return 10 ** exponent, magnitude * np.exp(1j * phase)


def test_least_of_three_crossings_in_both_orders():
    frequency, loop = shaped([(0, -10), (9, -190)])
    margin, crossing = phase_margin(frequency, loop)
    assert margin == pytest.approx(30, abs=0.2)
    assert crossing == pytest.approx(1e7, rel=0.01)
    frequency, loop = shaped([(0, -20), (3.636, -150), (6.143, -100), (7.0, -60), (9, -60)])
    margin, crossing = phase_margin(frequency, loop)
    assert margin == pytest.approx(30, abs=0.2)
    assert crossing == pytest.approx(10 ** 3.636, rel=0.01)


def test_no_gain_fails():
    frequency = np.logspace(0, 3, 50)
    with pytest.raises(MeasureError):
        phase_margin(frequency, 0.5 * np.ones(50))


def test_integrator_loop_with_servo_below_floor():
    # An integrator's OTA loop rises through its feedback capacitor and falls through the
    # OTA's poles; the bench servo's own crossing near 3 mHz must be left out.
    frequency = np.logspace(-3, 9, 2400)
    s = 1j * frequency
    amplifier = 1e3 / ((1 + s / 1e4) * (1 + s / 3e6))
    feedback = (s / 1e2) / (1 + s / 1e2)
    loop = amplifier * feedback + 0.003 / s
    margin, crossing = phase_margin(frequency, loop, above=1.0)
    assert crossing == pytest.approx(5.2e6, rel=0.05)
    expected = 180 - 90 - np.degrees(np.arctan(crossing / 3e6))
    assert margin == pytest.approx(expected, abs=1.0)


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
