"""Trim code spread over the tester's mismatch samples.

    python3 -m tester.spread build/tester
"""

import re
import sys
from collections import Counter
from pathlib import Path

import numpy as np

from dabtrim.waveform import MeasureError, command

NAMES = ["untrimmed_mv", "code", "trimmed_mv"]


def read_sample(path):
    text = Path(path).read_text()
    values = {}
    for name in NAMES:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{path}: expected one line '{name} = X', found {len(found)}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasureError(f"{path}: {name} = {found[0]} is not a number") from None
    if values["code"] != int(values["code"]) or not 0 <= values["code"] <= 63:
        raise MeasureError(f"{path}: code {values['code']:g} is not a trim code")
    return values


def samples(folder):
    logs = sorted(Path(folder).glob("spec/tester/*/command.log"))
    if not logs:
        raise MeasureError(f"{folder}: no tester sample holds a command.log")
    return [read_sample(log) for log in logs]


def spread(results):
    codes = Counter(int(result["code"]) for result in results)
    lines = [f"samples = {len(results)}", "", "| Code | Samples |", "|---|---|"]
    lines += [f"| {code} | {codes[code]} |" for code in sorted(codes)]
    lines += ["", "| Offset (mV) | Least | Most | Sigma | Worst magnitude |", "|---|---|---|---|---|"]
    for label, name in [("untrimmed", "untrimmed_mv"), ("trimmed", "trimmed_mv")]:
        values = np.array([result[name] for result in results])
        lines.append(f"| {label} | {values.min():+.3f} | {values.max():+.3f} | {values.std(ddof=1) if len(values) > 1 else 0.0:.3f} "
                     f"| {np.abs(values).max():.3f} |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        raise MeasureError("usage: python3 -m tester.spread FOLDER")
    print(spread(samples(sys.argv[1])))
    return 0


if __name__ == "__main__":
    command(main)
