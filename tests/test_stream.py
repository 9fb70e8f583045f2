import numpy as np
import pytest

from dabtrim import CLOCK_HZ
from dabtrim.stream import main, modulate, pwl_points, schedule


@pytest.mark.parametrize("density", [0.25, 0.5, 0.75, 0.798, 0.95])
def test_density_of_constant_input(density):
    bits = modulate(np.full(8192, 2 * density - 1), seed=3)
    assert np.mean(bits[256:]) == pytest.approx(density, abs=2e-3)


def test_seed_repeats_and_differs():
    inputs = np.zeros(4096)
    assert np.array_equal(modulate(inputs, 5), modulate(inputs, 5))
    assert not np.array_equal(modulate(inputs, 5), modulate(inputs, 6))


def test_overload_refused():
    with pytest.raises(ValueError):
        modulate(np.full(100, 0.97), 1)


def test_sine_follows_input_sign():
    inputs = schedule(400e-6, sine=(5e3, 0.5, 0))
    bits = modulate(inputs, 1).astype(float)
    time = np.arange(len(bits)) / CLOCK_HZ
    reference = np.sin(2 * np.pi * 5e3 * time)
    amplitude = 2 * np.mean((2 * bits - 1) * reference)
    assert amplitude == pytest.approx(0.5, abs=0.01)


def test_segments_step_density():
    inputs = schedule(100e-6, segments=[(0, 0.25), (50e-6, 0.75)])
    assert inputs[0] == pytest.approx(-0.5)
    assert inputs[-1] == pytest.approx(0.5)


def test_pwl_edges_are_one_nanosecond():
    points = pwl_points(np.array([0, 1, 1, 0]))
    assert points[1] == (pytest.approx(1 / CLOCK_HZ), 0.0)
    assert points[2] == (pytest.approx(1 / CLOCK_HZ + 1e-9), 1.0)
    assert points[4][1] == 0.0 and points[4][0] == pytest.approx(3 / CLOCK_HZ + 1e-9)


def test_command_writes_source(tmp_path):
    out = tmp_path / "s.inc"
    assert main([str(out), "--segment", "0:0.75", "--stop", "10e-6"]) == 0
    text = out.read_text().splitlines()
    assert text[1].startswith("vdinbits dinbits 0 PWL(")
    assert text[-1] == "+ )"


def test_command_without_input_fails(tmp_path):
    with pytest.raises(SystemExit):
        main([str(tmp_path / "s.inc"), "--stop", "10e-6"])
