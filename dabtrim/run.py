"""Whole-macro benches as signoff command benches.

    python3 -m dabtrim.run BENCH

Builds $SIGNOFF_DIR/run.sp from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the
netlist part of benches/BENCH.sp (its includes read in), runs the deck's
control lines through dabtrim.session, whose transients get past a collapsed
timestep, and prints the figures of dabtrim.fullloop.
"""

import os
import re
import sys
from pathlib import Path

from . import fullloop
from .session import TRAN, Session, supervised
from .waveform import MeasureError, command

ROOT = Path(__file__).resolve().parents[1]


def deck_lines(path, seen=()):
    """The deck's lines with every .include read in, less its title and .end."""
    path = Path(path)
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    lines = path.read_text().splitlines()
    if not seen:
        lines = lines[1:]
    for line in lines:
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if match:
            yield from deck_lines((path.parent / match[1]).resolve(), (*seen, path))
        elif line.strip().lower() != ".end":
            yield line


def split_control(lines):
    """The netlist lines and the command lines of the deck's control block."""
    netlist, control, inside = [], [], False
    for line in lines:
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside:
            if word and not word.startswith("*"):
                control.append(line.strip())
        else:
            netlist.append(line)
    if inside or not any(TRAN.match(line) for line in control):
        raise MeasureError("the deck needs a closed control block with a transient of the form 'tran STEP STOP'")
    return netlist, control


def simulate(folder, bench, header, netlist):
    netlist_lines, control = split_control(deck_lines(ROOT / "benches" / f"{bench}.sp"))
    deck = [f"dabtrim {bench}", f'.include "{header}"', f'.include "{netlist}"', *netlist_lines, ".end"]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    os.chdir(folder)
    session = Session(folder, folder / "run.sp")
    for line in control:
        session.command(line)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("dc", "idle", "power", "fullscale", "tone"):
        raise MeasureError("usage: python3 -m dabtrim.run dc|idle|power|fullscale|tone")
    folder, header, netlist = (os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST"))
    if not (folder and header and netlist):
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    def bench():
        simulate(Path(folder), argv[0], header, netlist)
        return fullloop.main([argv[0], folder])

    return supervised(bench, folder)


if __name__ == "__main__":
    command(main)
