"""Whole-macro benches as signoff command benches.

    python3 -m dabtrim.run BENCH

Builds $SIGNOFF_DIR/run.sp from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the
netlist part of benches/BENCH.sp (its includes read in), runs the deck's
control lines through dabtrim.session, whose transients get past a collapsed
timestep, and prints the figures of dabtrim.fullloop. The dc bench first
takes the corner's Rfb C1 from the passives block deck.
"""

import os
import re
import shutil
import sys
from pathlib import Path

from . import blocks, fullloop, shared
from .session import TRAN, Session, supervised
from .waveform import MeasureError, command

ROOT = Path(__file__).resolve().parents[1]
# benches whose transient another bench reads: the agreement bench takes its windows from dc's
SHARED = ("dc",)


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


def simulate(folder, bench, header, netlist, store=shared.STORE):
    """Runs the bench's deck in folder, which then holds BENCH.dat. The dc bench's transient
    is kept (dabtrim.shared), because the agreement bench reads its windows from it too."""
    folder = Path(folder)
    netlist_lines, control = split_control(deck_lines(ROOT / "benches" / f"{bench}.sp"))
    deck = [f"dabtrim {bench}", f'.include "{header}"', f'.include "{netlist}"', *netlist_lines, ".end"]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    if bench not in SHARED:
        run_control(folder, control)
        return
    name = f"{bench}_" + shared.key(header, netlist, *netlist_lines, *control) + ".dat"
    with shared.kept(name, store) as kept:
        if kept.is_file():
            shutil.copyfile(kept, folder / f"{bench}.dat")
            print(f"# {bench} transient: taken from another bench's run of the same deck, header and cells ({kept})")
            return
        run_control(folder, control)
        shared.keep(folder / f"{bench}.dat", kept)


def run_control(folder, control):
    os.chdir(folder)
    session = Session(folder, folder / "run.sp")
    for line in control:
        session.command(line)


def feedback_time_constant(folder, header, netlist):
    """Rfb C1 of the integrator at the corner, from the block deck that gives the model its passives."""
    dac_p, dac_m, passives = blocks.passive_parts(Path(netlist).read_text())
    place = Path(folder) / "passives"
    place.mkdir(parents=True, exist_ok=True)
    (place / "passives.inc").write_text(passives)
    text = blocks.deck_text("passives", header, netlist).replace("{dacp}", dac_p).replace("{dacm}", dac_m)
    values = blocks.run_deck(folder, "passives", text, ["rfb_ohm", "c1_f"])
    for name in ("rfb_ohm", "c1_f"):
        low, high = blocks.SANE[name]
        if not low <= values[name] <= high:
            raise MeasureError(f"{name} = {values[name]:.4g} is outside {low:g} to {high:g}")
    return values["rfb_ohm"] * values["c1_f"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("dc", "idle", "power", "fullscale", "tone"):
        raise MeasureError("usage: python3 -m dabtrim.run dc|idle|power|fullscale|tone")
    folder, header, netlist = (os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST"))
    if not (folder and header and netlist):
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    def bench():
        arguments = [argv[0], folder]
        if argv[0] == "dc":
            arguments += ["--feedback-rc", repr(feedback_time_constant(folder, header, netlist))]
        simulate(Path(folder), argv[0], header, netlist)
        return fullloop.main(arguments)

    return supervised(bench, folder)


if __name__ == "__main__":
    command(main)
