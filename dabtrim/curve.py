"""Efficiency against output power on transistors: the power bench at several densities.

    python3 -m dabtrim.curve [--jobs N]          every density, as a signoff command bench
    python3 -m dabtrim.curve plot CSV PNG        the curve as a picture

Each density runs the power deck in a process of its own, with its own stream
from the seeded modulator, and the figures of dabtrim.fullloop. The curve is
written to $SIGNOFF_DIR/curve.csv.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import fullloop
from .run import ROOT, deck_lines, split_control
from .session import Session, supervised
from .stream import modulate, pwl_points, schedule, write_source
from .waveform import MeasureError, command, print_figure, read_table

# From 0.5 mW to past the 8 mW of the efficiency row; 0.804 is the power bench's own density.
DENSITIES = [0.6, 0.65, 0.7, 0.75, 0.804, 0.85]


def deck(header, netlist, density, stream):
    """The power deck with its stream and density replaced."""
    lines, control = split_control(deck_lines(ROOT / "benches" / "power.sp"))
    replaced, skipping = [], False
    for line in lines:
        if re.match(r"\s*vdinbits\s", line, re.I):
            skipping = True
            continue
        if skipping and line.lstrip().startswith("+"):
            continue
        skipping = False
        if re.match(r"\s*\.param\s+density\s*=", line, re.I):
            line = f".param density={density}"
        replaced.append(line)
    found = [line for line in replaced if line.startswith(".param density=")]
    if len(found) != 1:
        raise MeasureError("the power deck must set its density once")
    body = [f"dabtrim power at density {density}", f'.include "{header}"', f'.include "{netlist}"',
            f'.include "{stream}"', *replaced, ".end"]
    return "\n".join(body) + "\n", control


def run_one(density, folder):
    """One density in FOLDER; prints its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    stream = folder / "stream.inc"
    bits = modulate(schedule(fullloop.POWER["stop"], [(0, density)]), fullloop.SEED)
    write_source(stream, "vdinbits", "dinbits", pwl_points(bits))
    text, control = deck(header, netlist, density, stream)
    (folder / "run.sp").write_text(text)

    def body():
        os.chdir(folder)
        session = Session(folder, folder / "run.sp")
        for line in control:
            session.command(line)
        figures = fullloop.power_figures(read_table(folder / "power.dat", ["supply_w", "load_w", *fullloop.PACKAGE_COLUMNS]))
        (folder / "figures.txt").write_text(f"{density} {figures['load_mw']!r} {figures['efficiency_pct']!r}\n")
        return 0

    return supervised(body, folder)


def run_all(folder, jobs):
    folder = Path(folder)
    waiting = list(DENSITIES)
    running = {}
    while waiting or running:
        while waiting and len(running) < jobs:
            density = waiting.pop(0)
            place = folder / f"density_{density}"
            running[density] = subprocess.Popen([sys.executable, "-m", "dabtrim.curve", "one", str(density), str(place)],
                                                cwd=ROOT, stdout=open(folder / f"density_{density}.log", "w"),
                                                stderr=subprocess.STDOUT)
        done = [density for density, process in running.items() if process.poll() is not None]
        for density in done:
            if running.pop(density).returncode != 0:
                raise MeasureError(f"the run at density {density} failed; see {folder}/density_{density}.log")
        if not done:
            os.wait()
    rows = []
    for density in DENSITIES:
        words = (folder / f"density_{density}" / "figures.txt").read_text().split()
        rows.append([float(word) for word in words])
    with open(folder / "curve.csv", "w") as out:
        out.write("density,load_mw,efficiency_pct\n")
        for density, load, efficiency in rows:
            out.write(f"{density},{load:.4f},{efficiency:.3f}\n")
            print(f"# density {density}: {load:.3f} mW at {efficiency:.2f} %")
            print_figure("efficiency_pct", efficiency)
    return 0


def plot(csv, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    table = np.genfromtxt(csv, delimiter=",", names=True)
    if table.size < 2:
        raise MeasureError(f"{csv} holds fewer than two points")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(table["load_mw"], table["efficiency_pct"], "o-")
    axes.axhline(75, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("load power (mW)")
    axes.set_ylabel("efficiency (%)")
    axes.set_ylim(0, 100)
    axes.grid(True, linewidth=0.3)
    axes.set_title("Efficiency, transistors at tt, 36 ohm load", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["one"] and len(argv) == 3:
        return run_one(float(argv[1]), argv[2])
    if argv[:1] == ["plot"] and len(argv) == 3:
        return plot(*argv[1:])
    parser = argparse.ArgumentParser(prog="python3 -m dabtrim.curve")
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not (folder and os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST")):
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return run_all(folder, arguments.jobs)


if __name__ == "__main__":
    command(main)
