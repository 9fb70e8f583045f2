"""Output noise at the load from a .noise run of the first integrator.

    python3 -m dabtrim.noise

Reads from $SIGNOFF_DIR: op.dat (the servo's operating point, which must not
be railed), noise.dat (frequency, onoise_spectrum in V/sqrt(Hz)
at the integrator's differential output) and feedback.dat (frequency and the
complex gain g from the bridge difference, on the far ends of Rfb, to the same
output). In closed loop the bridge cancels the integrator's output noise, so the
bridge noise is the output noise over |g|; the LC filter then takes it to the
load. Prints out_uvrms over 20 Hz to 10 kHz.
"""

import argparse
import os
from pathlib import Path

import numpy as np

from .loop import rail_check, read_operating_point
from .waveform import MeasureError, command, print_figure, read_table

# Load of the specification: each side 100 uH (Q 20 at 625 kHz, 7.85 kohm
# across it) behind the pin's 0.1 ohm and 1 nH; 80 nF and 36 ohm across.
INDUCTANCE = 100e-6
INDUCTOR_SHUNT = 7.85e3
PIN_RESISTANCE = 0.1
PIN_INDUCTANCE = 1e-9
LOAD_CAPACITANCE = 80e-9
LOAD_RESISTANCE = 36.0


def load_transfer(frequency):
    """Voltage across the load over the bridge's differential voltage."""
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    side = (omega * INDUCTANCE * INDUCTOR_SHUNT) / (omega * INDUCTANCE + INDUCTOR_SHUNT) + PIN_RESISTANCE + omega * PIN_INDUCTANCE
    load = LOAD_RESISTANCE / (1 + omega * LOAD_RESISTANCE * LOAD_CAPACITANCE)
    return load / (load + 2 * side)


def band_rms(frequency, density, low=20.0, high=10e3):
    """RMS of a noise density (V/sqrt(Hz)) over a band, trapezoidal in power."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError(f"the sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover {low:g} to {high:g} Hz")
    grid = np.union1d(frequency[(frequency > low) & (frequency < high)], [low, high])
    # Take the power as a power law between points, which is exact for white and 1/f noise.
    levels = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(power, 1e-60))))
    slope = np.diff(np.log(levels)) / np.diff(np.log(grid))
    ratio = grid[1:] / grid[:-1]
    flat = np.abs(slope + 1) < 1e-9
    pieces = np.where(flat, levels[:-1] * grid[:-1] * np.log(ratio),
                      levels[:-1] * grid[:-1] * (ratio ** np.where(flat, 0, slope + 1) - 1) / np.where(flat, 1, slope + 1))
    return float(np.sqrt(np.sum(pieces)))


def load_noise(frequency, integrator_density, feedback_gain):
    """Noise density at the load from the integrator's output noise."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(np.abs(feedback_gain) == 0):
        raise MeasureError("the feedback gain is zero somewhere")
    return np.abs(integrator_density / np.abs(feedback_gain) * load_transfer(frequency))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(supply):
        raise MeasureError("SIGNOFF_VDD is not set")
    levels = read_operating_point(folder / "op.dat")
    for name, level in levels.items():
        print(f"op_{name.replace('(', '_').replace(')', '').replace('.', '_')} = {level:.4f}")
    if railed := rail_check(levels, supply, 0.1):
        raise MeasureError(f"railed outputs at the operating point: {', '.join(railed)}")

    noise = read_table(folder / "noise.dat", ["onoise_spectrum"])
    feedback = read_table(folder / "feedback.dat", ["g"])
    if len(noise["scale"]) != len(feedback["scale"]) or not np.allclose(noise["scale"], feedback["scale"], rtol=1e-9):
        raise MeasureError("noise.dat and feedback.dat are not on the same frequencies")
    density = load_noise(noise["scale"], noise["onoise_spectrum"], feedback["g"])
    print_figure("bridge_uvrms", band_rms(noise["scale"], noise["onoise_spectrum"] / np.abs(feedback["g"])) * 1e6)
    print_figure("out_uvrms", band_rms(noise["scale"], density) * 1e6)
    return 0


if __name__ == "__main__":
    command(main)
