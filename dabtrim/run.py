"""Whole-macro benches as signoff command benches, with retries on a collapsed timestep.

    python3 -m dabtrim.run BENCH [--attempts N]

Builds $SIGNOFF_DIR/run.sp from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
benches/BENCH.sp (its includes read in), runs ngspice and prints the figures of
dabtrim.fullloop. A run that stops on a timestep too small is run again with
the next of ATTEMPTS (solver, integration method, step limit), up to N
attempts; any other error, or a stop in the last attempt, fails the bench.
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


# Every attempt keeps the deck's own step or a step limit near it. Smaller limits (0.1 to
# 0.2 ns) also get past a stop, but run four to eight times longer than the first attempt.
ATTEMPTS = [("", "trap", ""), ("klu", "trap", ""), ("klu", "gear", "2n")]


def variant(lines, solver, method, limit):
    """The deck with another solver, integration method and step limit for its transient."""
    found = False
    for line in lines:
        match = re.match(r"(\s*tran\s+\S+\s+\S+)\s*$", line, re.I)
        if match:
            found = True
            yield f"{match[1]} 0 {limit}" if limit else line
        elif line.lower().startswith(".options"):
            line = re.sub(r"method=\w+", f"method={method}", line)
            yield f"{line} {solver}" if solver else line
        else:
            yield line
    if not found:
        raise MeasureError("the deck has no transient of the form 'tran STEP STOP'")


def simulate(folder, bench, header, netlist, count=len(ATTEMPTS)):
    body = list(deck_lines(ROOT / "benches" / f"{bench}.sp"))
    attempts = [list(variant(body, *settings)) for settings in ATTEMPTS[:count]]
    for number, lines in enumerate(attempts, 1):
        deck = [f"dabtrim {bench}", f'.include "{header}"', f'.include "{netlist}"', *lines, ".end"]
        (folder / "run.sp").write_text("\n".join(deck) + "\n")
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"run{number}.log").write_text(log)
        if found := ERRORS.search(log):
            if not (COLLAPSE.search(log) and number < len(attempts)):
                raise MeasureError(f"ngspice: {found.group(0).strip()} (attempt {number}); see run{number}.log")
            print(f"# attempt {number} stopped on a timestep too small; running it again")
            continue
        if COLLAPSE.search(log):
            raise MeasureError(f"ngspice: timestep too small (attempt {number}); see run{number}.log")
        return number
    raise MeasureError("no attempt finished")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    count = len(ATTEMPTS)
    if len(argv) == 3 and argv[1] == "--attempts" and argv[2].isdigit():
        count = int(argv[2])
        argv = argv[:1]
        if not 1 <= count <= len(ATTEMPTS):
            raise MeasureError(f"the attempt count must be 1 to {len(ATTEMPTS)}")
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
