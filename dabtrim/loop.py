"""Phase margin from a loop-gain file, with the bench's operating-point guard.

    python3 -m dabtrim.loop [--loop loop.dat ...] [--rail-margin 0.1] [--above 1]

Reads op.dat (the loop's amplifier outputs) and loop.dat, or each --loop file
(frequency and complex T, closed loop 1/(1 + T)), from $SIGNOFF_DIR and prints
pm_deg for each loop.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasureError, command, print_figure, read_table


def phase_margin(frequency, gain, above=1.0):
    """Least phase margin (degrees) over the unity crossings of |T| above a frequency, and where it is.

    Crossings below `above` belong to the bench's DC servo and are left out.
    The phase is unwrapped from the first point above that frequency, where a
    negative-feedback loop's T lies within 100 degrees of 0 (an integrator's
    -90, or +90 where the loop's feedback path is capacitive), and the margin
    at a crossing is 180 less the size of the phase there.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 2 or frequency.shape != gain.shape or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the loop gain needs rising frequencies, two or more")
    keep = frequency >= above
    frequency, gain = frequency[keep], gain[keep]
    if len(frequency) < 2:
        raise MeasureError(f"fewer than two points above {above:g} Hz")
    if np.any(gain == 0):
        raise MeasureError("T is exactly zero somewhere")
    magnitude = np.log(np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > np.radians(100):
        raise MeasureError(f"T starts at {np.degrees(phase[0]):.0f} degrees: not a negative-feedback loop gain")
    crossings = np.nonzero(np.sign(magnitude[1:]) != np.sign(magnitude[:-1]))[0]
    if not len(crossings):
        raise MeasureError(f"|T| never crosses 1 between {frequency[0]:.3g} and {frequency[-1]:.3g} Hz")
    found = []
    for lower in crossings:
        upper = lower + 1
        share = magnitude[lower] / (magnitude[lower] - magnitude[upper])
        crossing = np.exp(np.log(frequency[lower]) + share * (np.log(frequency[upper]) - np.log(frequency[lower])))
        angle = phase[lower] + share * (phase[upper] - phase[lower])
        found.append((180 - abs(np.degrees(angle)), crossing))
    return min(found)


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
    parser.add_argument("--loop", action="append", help="loop-gain file in the folder, once for each loop (default loop.dat)")
    parser.add_argument("--above", type=float, default=1.0, help="ignore crossings below this frequency (the bench servo)")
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

    for name in args.loop or ["loop.dat"]:
        table = read_table(folder / name, ["t"])
        margin, crossing = phase_margin(table["scale"], table["t"], args.above)
        print_figure("unity_khz", crossing / 1e3)
        print_figure("pm_deg", margin)
    return 0


if __name__ == "__main__":
    command(main)
