"""Reading ngspice wrdata files."""

import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A measurement that could not be made from its input."""


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from each requested name to a float array, plus the scale
    (time or frequency) under "scale". A complex vector comes back complex.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    header = [word.lower() for word in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header {lines[0]}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: holds nan or inf")

    columns = {"scale": rows[:, 0]}
    for name in names:
        places = [index for index, word in enumerate(header) if word == name.lower()]
        if len(places) == 1:
            columns[name] = rows[:, places[0]]
        elif len(places) == 2 and places[1] == places[0] + 1:
            columns[name] = rows[:, places[0]] + 1j * rows[:, places[1]]
        else:
            raise MeasureError(f"{path}: no column {name} in {lines[0]}")
    scale = columns["scale"]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: the scale column does not rise")
    return columns


def print_figure(name, value, digits=6):
    """One figure in the form that the benches print."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no finite value")
    print(f"{name} = {value:.{digits}g}")


def command(main):
    """Run a module's main; a MeasureError becomes one line on stderr and exit status 1."""
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
