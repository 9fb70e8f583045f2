"""The trim engine's RTL in Icarus: its benches, and the code it selects for a measured offset.

    python3 -m dabtrim.engine sim      self-checking bench, prints failures
    python3 -m dabtrim.engine reset    reset test, prints unknown_outputs
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from .waveform import MeasureError, command

ROOT = Path(__file__).resolve().parents[1]
DESIGN = [ROOT / "rtl" / "trim_engine.sv", ROOT / "model" / "trim_sense.sv"]
BENCHES = {"sim": ("engine_sim.sv", "failures"), "reset": ("engine_reset.sv", "unknown_outputs"),
           "run": ("engine_run.sv", "code")}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def compile_bench(folder, bench, iverilog="iverilog"):
    """Compiles a bench with the engine and trim_sense into FOLDER/BENCH.vvp, once per folder
    unless a source is newer."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = DESIGN + [ROOT / "benches" / BENCHES[bench][0]]
    for source in sources:
        if not source.is_file():
            raise MeasureError(f"{source}: no such file")
    target = folder / f"{bench}.vvp"
    if target.is_file() and all(source.stat().st_mtime <= target.stat().st_mtime for source in sources):
        return target
    try:
        result = subprocess.run([iverilog, "-g2012", "-o", str(target)] + [str(source) for source in sources],
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError(f"{iverilog} is not installed") from None
    if result.returncode != 0:
        target.unlink(missing_ok=True)
        raise MeasureError(f"{iverilog} failed on {bench}:\n{result.stdout}{result.stderr}")
    return target


def simulate(compiled, plusargs=(), vvp="vvp"):
    """Runs a compiled bench and returns what it printed; a non-zero exit fails."""
    try:
        result = subprocess.run([vvp, "-n", str(compiled)] + list(plusargs), capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError(f"{vvp} is not installed") from None
    if result.returncode != 0:
        raise MeasureError(f"{compiled.name} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def figure(text, name):
    """The one integer that a bench printed as NAME = N."""
    values = [match[2] for match in map(FIGURE.match, text.splitlines()) if match and match[1] == name]
    if len(values) != 1:
        raise MeasureError(f"expected one line '{name} = N', found {len(values)}")
    try:
        return int(values[0])
    except ValueError:
        raise MeasureError(f"{name} = {values[0]} is not an integer") from None


def select_code(offset, step, supply, folder):
    """The code that the engine selects with trim_sense at OFFSET (volts at code 32), STEP
    (volts per code) and SUPPLY."""
    compiled = compile_bench(folder, "run")
    text = simulate(compiled, [f"+offset={offset:.9e}", f"+step={step:.9e}", f"+vdd={supply:.9e}"])
    code = figure(text, "code")
    if not 0 <= code <= 63:
        raise MeasureError(f"the engine returned code {code}")
    return code


def bench(name, folder):
    """Runs engine_sim or engine_reset and returns its printed lines."""
    text = simulate(compile_bench(folder, name))
    figure(text, BENCHES[name][1])
    return text


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1 or arguments[0] not in ("sim", "reset"):
        raise MeasureError("usage: python3 -m dabtrim.engine sim|reset")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR must be set")
    sys.stdout.write(bench(arguments[0], folder))
    return 0


if __name__ == "__main__":
    command(main)
