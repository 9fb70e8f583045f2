"""Real-number SystemVerilog model of the macro, run in Icarus."""

import os
import subprocess
from pathlib import Path

import numpy as np

from . import CARRIER_PERIOD, CLOCK_HZ
from .waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model_params.sv", "input_dac.sv", "first_integrator.sv", "carrier_integrator.sv", "comparator.sv",
           "bridge.sv", "lc_load.sv", "period_average.sv", "dabtrim_model.sv", "model_tb.sv"]
# The step must stay under the comparator and bridge delays together, 5.7 ns at tt as
# extracted, so a bit takes 16 steps (3.05 ns). 8 and 16 steps gave THD within 0.01 dB.
STEPS_PER_BIT = 16


def read_params(path):
    """Parameters from a file of `name value` lines in SI units; '#' starts a comment line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise MeasureError(f"{path}:{number}: expected `name value`, got {line!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {words[1]!r} is not a number") from None
        if not np.isfinite(value):
            raise MeasureError(f"{path}:{number}: {words[0]} is not finite")
        if words[0] in params:
            raise MeasureError(f"{path}:{number}: {words[0]} is given twice")
        params[words[0]] = value
    if not params:
        raise MeasureError(f"{path}: holds no parameter")
    return params


def compile_model(folder):
    """The model's vvp image in folder, compiled once."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model.vvp"
    sources = [ROOT / "model" / name for name in SOURCES]
    if image.is_file() and image.stat().st_mtime >= max(source.stat().st_mtime for source in sources):
        return image
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        image.unlink(missing_ok=True)
        raise MeasureError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def write_bits(path, bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or not len(bits) or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("the stream must be a 1-D array of 0 and 1")
    Path(path).write_bytes((bits.astype(np.uint8) + ord("0")).tobytes())


def read_column(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: the model wrote no file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable line ({error})") from None
    if table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: expected {columns} finite columns")
    return table


def simulate(params, bits, stop_s, folder, supply=None, steps_per_bit=STEPS_PER_BIT, periods=False):
    """Bridge difference OUTP - OUTM of the model, as (time, bridge).

    bridge[n] is the exact average over stream bit n, which spans time[n] to
    time[n] + 1 / CLOCK_HZ. With periods set, the averages over each whole
    carrier period from t = 0 come back as well, as (period start, average).
    """
    folder = Path(folder)
    image = compile_model(folder)
    count = int(round(stop_s * CLOCK_HZ))
    if count < 1 or len(bits) < count:
        raise MeasureError(f"{len(bits)} bits do not cover {stop_s:.4g} s")
    write_bits(folder / "model_bits.txt", np.asarray(bits)[:count])
    arguments = [f"+{name}={value:.12g}" for name, value in params.items()]
    arguments += [f"+stop_s={stop_s:.12g}", f"+steps_per_bit={steps_per_bit}", "+bits=model_bits.txt",
                  "+record=model_record.txt", "+periods=model_periods.txt"]
    if supply is not None:
        times, levels = (np.asarray(part, dtype=float) for part in supply)
        if times.ndim != 1 or times.shape != levels.shape or len(times) < 2 or np.any(np.diff(times) <= 0):
            raise MeasureError("the supply must be rising times and their levels")
        np.savetxt(folder / "model_supply.txt", np.column_stack([times, levels]), fmt="%.9e")
        arguments.append("+supply=model_supply.txt")
    for name in ("model_record.txt", "model_periods.txt"):
        (folder / name).unlink(missing_ok=True)

    result = subprocess.run(["vvp", "-n", image.name, *arguments], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "model done" not in result.stdout or "error" in result.stdout.lower():
        lines = [line for line in (result.stdout + result.stderr).splitlines() if "error" in line.lower()]
        raise MeasureError("the model failed: " + ("; ".join(lines) or f"exit status {result.returncode}"))

    bridge = read_column(folder / "model_record.txt", 1)[:, 0]
    if len(bridge) != count:
        raise MeasureError(f"the model wrote {len(bridge)} of {count} bit averages")
    time = np.arange(count) / CLOCK_HZ
    if not periods:
        return time, bridge
    table = read_column(folder / "model_periods.txt", 2)
    return time, bridge, (table[:, 0] - CARRIER_PERIOD, table[:, 1])
