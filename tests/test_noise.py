import numpy as np
import pytest

from dabtrim.noise import band_rms, load_noise, load_transfer, main
from dabtrim.waveform import MeasureError


def test_white_noise_band():
    frequency = np.logspace(1, 5, 400)
    assert band_rms(frequency, np.full(400, 1e-8)) == pytest.approx(1e-8 * np.sqrt(10e3 - 20), rel=1e-6)


def test_flicker_noise_band():
    frequency = np.logspace(1, 5, 41)
    density = 1e-7 / np.sqrt(frequency)
    assert band_rms(frequency, density) == pytest.approx(1e-7 * np.sqrt(np.log(10e3 / 20)), rel=1e-6)


def test_band_outside_sweep_fails():
    with pytest.raises(MeasureError):
        band_rms(np.logspace(2, 5, 10), np.ones(10))


def test_load_transfer_near_one_in_band_and_low_above():
    assert abs(load_transfer([100.0])[0]) == pytest.approx(1.0, abs=0.01)
    assert abs(load_transfer([625e3])[0]) < 0.01


def test_referral_by_feedback_gain():
    # An integrator 1 / (s C1 Rfb): the bridge noise is the output noise times 2 pi f C1 Rfb.
    frequency = np.array([1e3])
    gain = 1 / (2j * np.pi * frequency * 20e-12 * 200e3)
    density = load_noise(frequency, np.array([1e-6]), gain)
    expected = 1e-6 * 2 * np.pi * 1e3 * 20e-12 * 200e3 * abs(load_transfer(frequency)[0])
    assert density[0] == pytest.approx(expected, rel=1e-9)


def write_op(folder, level=0.6):
    (folder / "op.dat").write_text(f" v(intp) v(intp) v(intm)\n {level} {level} 0.6\n")


def test_command(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_op(tmp_path)
    frequency = np.logspace(1, 5, 200)
    gain = 1 / (2j * np.pi * frequency * 20e-12 * 200e3)
    density = np.full(200, 1e-6)
    (tmp_path / "noise.dat").write_text(" frequency onoise_spectrum\n" + "".join(f" {f:.8e} {d:.8e}\n" for f, d in zip(frequency, density)))
    (tmp_path / "feedback.dat").write_text(" frequency g g\n" + "".join(f" {f:.8e} {g.real:.8e} {g.imag:.8e}\n" for f, g in zip(frequency, gain)))
    assert main(["--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.strip().splitlines())
    # 1 uV/rtHz at the output, times 2 pi f * 4 us, rises with f: rms = 1e-6 * 2 pi * 4e-6 * sqrt(f^3/3) over the band.
    expected = 1e-6 * 2 * np.pi * 4e-6 * np.sqrt((10e3 ** 3 - 20 ** 3) / 3) * 1e6
    assert float(figures["bridge_uvrms"]) == pytest.approx(expected, rel=2e-3)


def test_command_railed_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_op(tmp_path, 1.17)
    frequency = np.logspace(1, 5, 20)
    (tmp_path / "noise.dat").write_text(" frequency onoise_spectrum\n" + "".join(f" {f:.8e} 1e-6\n" for f in frequency))
    (tmp_path / "feedback.dat").write_text(" frequency g g\n" + "".join(f" {f:.8e} 1 0\n" for f in frequency))
    with pytest.raises(MeasureError):
        main(["--folder", str(tmp_path)])


def test_command_mismatched_frequencies_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_op(tmp_path)
    (tmp_path / "noise.dat").write_text(" frequency onoise_spectrum\n 10 1e-6\n 1e5 1e-6\n")
    (tmp_path / "feedback.dat").write_text(" frequency g g\n 10 1 0\n 2e5 1 0\n")
    with pytest.raises(MeasureError):
        main(["--folder", str(tmp_path)])
