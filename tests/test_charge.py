import numpy as np
import pytest

from dabtrim.charge import STREAM_PERIOD, main
from dabtrim.waveform import MeasureError

CONDUCTANCE = 1e-5
HIGH = 1.2
STEP = 1e-10
STOP = 9.2e-6
BRIDGE_EDGES = [2.8e-6, 3.6e-6, 4.4e-6, 5.2e-6, 6.0e-6, 6.8e-6, 7.6e-6, 8.4e-6]


def waveforms(stream_charge, bridge_charge, lag=0.0):
    """DIN square, OUTP square, and a virtual-ground error holding a known charge after each edge."""
    time = np.arange(0, STOP, STEP)
    din = np.where((time % STREAM_PERIOD) < STREAM_PERIOD / 2, HIGH, 0.0)
    outp = np.full_like(time, HIGH)
    error = np.zeros_like(time)
    pulse = 5e-9
    for index, edge in enumerate([0.4e-6 + k * 0.8e-6 for k in range(12)]):
        if edge < STOP:
            outp[time >= edge] = 0.0 if index % 2 == 0 else HIGH
            sign = -1 if index % 2 == 0 else 1
            error[(time >= edge + lag) & (time < edge + lag + pulse)] += sign * bridge_charge / CONDUCTANCE / pulse
    for edge in np.arange(0, STOP, STREAM_PERIOD / 2):
        sign = 1 if round(edge / (STREAM_PERIOD / 2)) % 2 == 0 else -1
        error[(time >= edge + 1e-9) & (time < edge + 1e-9 + pulse)] += sign * stream_charge / CONDUCTANCE / pulse
    return time, din, outp, error


def write(folder, time, din, outp, error):
    rows = np.column_stack([time, din, outp, error])
    np.savetxt(folder / "edges.dat", rows, header="time din outp vgdiff", comments="", fmt="%.9e")
    (folder / "conductance.txt").write_text(f"{CONDUCTANCE} {HIGH}\n")


def figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if " = " in line}


def test_known_charges(tmp_path, capsys):
    write(tmp_path, *waveforms(0.2e-15, 3e-15))
    assert main(["--folder", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["stream_charge_fc"] == pytest.approx(0.2, abs=0.02)
    assert found["bridge_charge_fc"] == pytest.approx(3.0, abs=0.1)
    assert found["bridge_rise_din_high_charge_fc"] == pytest.approx(3.0, abs=0.1)
    assert found["bridge_fall_din_low_charge_fc"] == pytest.approx(-3.0, abs=0.1)
    assert found["stream_rise_outp_low_charge_fc"] == pytest.approx(0.2, abs=0.02)


def test_larger_of_unequal_charges(tmp_path, capsys):
    write(tmp_path, *waveforms(0.6e-15, 1e-15))
    main(["--folder", str(tmp_path)])
    found = figures(capsys)
    assert found["stream_charge_fc"] == pytest.approx(0.6, abs=0.05)
    assert found["bridge_charge_fc"] == pytest.approx(1.0, abs=0.1)


def test_missing_conductance_fails(tmp_path):
    time, din, outp, error = waveforms(0.2e-15, 3e-15)
    write(tmp_path, time, din, outp, error)
    (tmp_path / "conductance.txt").write_text("garbled\n")
    with pytest.raises(MeasureError):
        main(["--folder", str(tmp_path)])


def test_short_run_fails(tmp_path):
    time, din, outp, error = waveforms(0.2e-15, 3e-15)
    keep = time < 2.5e-6
    write(tmp_path, time[keep], din[keep], outp[keep], error[keep])
    with pytest.raises(MeasureError):
        main(["--folder", str(tmp_path)])
