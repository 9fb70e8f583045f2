"""Whole-macro benches as signoff command benches, with retries past a collapsed timestep.

    python3 -m dabtrim.run BENCH [--attempts N]

Builds $SIGNOFF_DIR/run.sp from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
benches/BENCH.sp (its includes read in), runs ngspice and prints the figures of
dabtrim.fullloop. A run that stops on a timestep too small is run again, up to
N attempts in all, with a breakpoint just after each time it stopped at; any
other error, or a stop in the last attempt, fails the bench.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import fullloop
from .waveform import MeasureError, command

ROOT = Path(__file__).resolve().parents[1]
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|singular matrix|no such vector|unknown subckt|"
                    r"could not find|unable to open|too (few|many) parameters", re.I | re.M)
COLLAPSE = re.compile(r"timestep too small", re.I)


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


ATTEMPTS = 6
# A stop comes from the first Newton attempt of a long step across a comparator decision
# (see doc/design_notes.rst). Runs are repeatable, so the next attempt follows the same
# steps up to the stop, and a breakpoint 50 ps after it makes that step a short one.
NUDGE = 50e-12
STOP_TIME = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.I)


def with_breakpoints(lines, times):
    """The deck with a silent source whose PWL corners sit just after the given times."""
    found = False
    for line in lines:
        if re.match(r"\s*tran\s+\S+\s+\S+", line, re.I):
            found = True
        if line.strip().lower() == ".control" and times:
            corners = " ".join(f"{time + NUDGE:.9e} 0" for time in sorted(times))
            yield f"vnudge nudge 0 PWL(0 0 {corners})"
            yield "rnudge nudge 0 1k"
        yield line
    if not found:
        raise MeasureError("the deck has no transient of the form 'tran STEP STOP'")


def stop_time(log):
    """The time a run stopped at on a timestep too small."""
    match = STOP_TIME.search(log)
    if not match:
        raise MeasureError("the run stopped on a timestep too small without giving the time")
    return float(match[1])


def simulate(folder, bench, header, netlist, count=ATTEMPTS):
    body = list(deck_lines(ROOT / "benches" / f"{bench}.sp"))
    stops = []
    for number in range(1, count + 1):
        deck = [f"dabtrim {bench}", f'.include "{header}"', f'.include "{netlist}"', *with_breakpoints(body, stops), ".end"]
        (folder / "run.sp").write_text("\n".join(deck) + "\n")
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"run{number}.log").write_text(log)
        collapsed = COLLAPSE.search(log)
        found = ERRORS.search(log)
        if collapsed and number < count:
            stops.append(stop_time(log))
            print(f"# attempt {number} stopped on a timestep too small at {stops[-1] * 1e6:.4f} us; running it again")
            continue
        if found or collapsed:
            reason = found.group(0).strip() if found else "timestep too small"
            raise MeasureError(f"ngspice: {reason} (attempt {number}); see run{number}.log")
        return number
    raise MeasureError("no attempt finished")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    count = ATTEMPTS
    if len(argv) == 3 and argv[1] == "--attempts" and argv[2].isdigit():
        count = int(argv[2])
        argv = argv[:1]
        if not 1 <= count <= 20:
            raise MeasureError("the attempt count must be 1 to 20")
    if len(argv) != 1 or argv[0] not in ("dc", "idle", "power", "fullscale", "tone"):
        raise MeasureError("usage: python3 -m dabtrim.run dc|idle|power|fullscale|tone [--attempts N]")
    folder, header, netlist = (os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST"))
    if not (folder and header and netlist):
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    attempts = simulate(Path(folder), argv[0], header, netlist, count)
    print(f"attempts = {attempts}")
    return fullloop.main([argv[0], folder])


if __name__ == "__main__":
    command(main)
