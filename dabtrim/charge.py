"""Virtual-ground error charge of the first integrator per stream edge and per bridge edge.

    python3 -m dabtrim.charge [--folder FOLDER]

Reads from $SIGNOFF_DIR edges.dat (time, DIN, OUTP, the virtual-ground difference) and conductance.txt
(1/Rin + 1/Rfb) from the integrator bench. The error charge of an edge is the integral
of the virtual-ground difference, less its steady level, times the conductance that
turns it into lost resistor current.
"""

import argparse
import os
from pathlib import Path

import numpy as np

from . import CLOCK_HZ
from .measure import edges, integral
from .waveform import MeasureError, command, print_figure, read_table

STREAM_PERIOD = 2 / CLOCK_HZ
SETTLE = 2e-6
GUARD = 1.5 * STREAM_PERIOD
AFTER = 3
QUIET = 3


def level_at(time, values, moment):
    return float(np.interp(moment, time, values))


def stream_charges(time, error, din, outp, bridge_edges, high):
    """Charge in the half stream period after each DIN edge, by edge and bridge state."""
    rising, falling = edges(time, din, high / 2)
    half = STREAM_PERIOD / 2
    found = {}
    for edge_name, times in (("rise", rising), ("fall", falling)):
        for edge in times:
            start, stop = edge - STREAM_PERIOD, edge + STREAM_PERIOD
            if start < SETTLE or stop > time[-1] or np.any(np.abs(bridge_edges - edge) < 2 * STREAM_PERIOD):
                continue
            steady = integral(time, error, start, stop) / (stop - start)
            charge = integral(time, error, edge, edge + half) - steady * half
            state = "outp_high" if level_at(time, outp, edge) > high / 2 else "outp_low"
            found.setdefault(f"{edge_name}_{state}", []).append(charge)
    return found


def bridge_charges(time, error, din, outp, high, after=AFTER, quiet=QUIET, gap=1, settle=SETTLE):
    """Charge of each bridge edge against the steady levels of the states before and after.

    The window runs from one stream period before the edge to after periods past it, and
    each steady level is read over quiet periods, gap periods clear of the window.
    """
    rising, falling = edges(time, outp, high / 2)
    found = {}
    for edge_name, times in (("rise", rising), ("fall", falling)):
        for edge in times:
            before = (edge - (quiet + gap + 1) * STREAM_PERIOD, edge - (gap + 1) * STREAM_PERIOD)
            window = (edge - STREAM_PERIOD, edge + after * STREAM_PERIOD)
            later = (edge + (after + gap) * STREAM_PERIOD, edge + (after + gap + quiet) * STREAM_PERIOD)
            if before[0] < settle or later[1] > time[-1]:
                continue
            level_before = integral(time, error, *before) / (before[1] - before[0])
            level_after = integral(time, error, *later) / (later[1] - later[0])
            charge = (integral(time, error, *window) - level_before * STREAM_PERIOD
                      - level_after * after * STREAM_PERIOD)
            stream = "din_high" if level_at(time, din, edge) > high / 2 else "din_low"
            found.setdefault(f"{edge_name}_{stream}", []).append(charge)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dabtrim.charge")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    folder = Path(parser.parse_args(argv).folder)
    table = read_table(folder / "edges.dat", ["din", "outp", "vgdiff"])
    try:
        conductance, high = (float(word) for word in (folder / "conductance.txt").read_text().split())
    except (OSError, ValueError) as error:
        raise MeasureError(f"{folder / 'conductance.txt'}: {error}") from None
    time, error = table["scale"], table["vgdiff"] * conductance
    bridge_times = np.concatenate(edges(time, table["outp"], high / 2))

    stream = stream_charges(time, error, table["din"], table["outp"], bridge_times, high)
    bridge = bridge_charges(time, error, table["din"], table["outp"], high)
    if len(stream) != 4 or len(bridge) != 4:
        raise MeasureError("the run holds too few stream or bridge edges for the charges")
    for name, charges in sorted(stream.items()):
        print_figure(f"stream_{name}_charge_fc", np.mean(charges) * 1e15)
    for name, charges in sorted(bridge.items()):
        print_figure(f"bridge_{name}_charge_fc", np.mean(charges) * 1e15)
    print_figure("stream_charge_fc", max(abs(np.mean(charges)) for charges in stream.values()) * 1e15)
    print_figure("bridge_charge_fc", max(abs(np.mean(charges)) for charges in bridge.values()) * 1e15)
    return 0


if __name__ == "__main__":
    command(main)
