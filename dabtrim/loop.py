"""Phase margin from a loop-gain file, with the bench's operating-point guard.

    python3 -m dabtrim.loop [--rail-margin 0.1]

Reads loop.dat (frequency and complex T, closed loop 1/(1 + T)) and op.dat
(the loop's amplifier outputs) from $SIGNOFF_DIR and prints pm_deg.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasureError, print_figure, read_table


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first unity crossing of |T|, and that frequency.

    T must be above 1 at the lowest frequency. The phase is unwrapped from the
    low-frequency end, where a negative-feedback loop's T is near 0 degrees
    (or -90 degrees for an integrating loop).
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 2 or frequency.shape != gain.shape or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the loop gain needs rising frequencies, two or more")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, so the loop has no gain to cross")
    below = np.nonzero(magnitude <= 1)[0]
    if not len(below):
        raise MeasureError("|T| never falls to 1 in the swept range")
    phase = np.unwrap(np.angle(gain))
    if phase[0] > np.pi / 2 or phase[0] < -np.pi:
        raise MeasureError(f"T starts at {np.degrees(phase[0]):.0f} degrees: not a negative-feedback loop gain")
    upper = below[0]
    lower = upper - 1
    # Interpolate in log frequency and log magnitude.
    share = np.log(magnitude[lower]) / (np.log(magnitude[lower]) - np.log(magnitude[upper]))
    crossing = np.exp(np.log(frequency[lower]) + share * (np.log(frequency[upper]) - np.log(frequency[lower])))
    angle = phase[lower] + share * (phase[upper] - phase[lower])
    return 180 + np.degrees(angle), crossing


def read_operating_point(path):
    """Node voltages from a wrdata file written after an op (one row, a scale column first)."""
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()] if path.is_file() else []
    if len(lines) != 2 or len(lines[0]) != len(lines[1]) or len(lines[0]) < 2:
        raise MeasureError(f"{path}: expected a header and one row of an operating point")
    try:
        values = [float(word) for word in lines[1][1:]]
    except ValueError:
        raise MeasureError(f"{path}: unreadable number in {lines[1]}") from None
    return dict(zip(lines[0][1:], values))


def rail_check(levels, supply, margin):
    """Names of the outputs within margin of either rail."""
    return [name for name, level in levels.items() if not margin < level < supply - margin]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--rail-margin", type=float, default=0.1)
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(supply):
        raise MeasureError("SIGNOFF_VDD is not set")

    levels = read_operating_point(folder / "op.dat")
    for name, level in levels.items():
        print(f"op_{name.replace('(', '_').replace(')', '').replace('.', '_')} = {level:.4f}")
    railed = rail_check(levels, supply, args.rail_margin)
    if railed:
        print(f"railed outputs: {', '.join(railed)}; no phase margin is given", file=sys.stderr)
        return 1

    table = read_table(folder / "loop.dat", ["t"])
    margin, crossing = phase_margin(table["scale"], table["t"])
    print_figure("unity_khz", crossing / 1e3)
    print_figure("pm_deg", margin)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
