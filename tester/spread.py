"""Trim code spread over the tester's mismatch samples.

    python3 -m tester.spread build/tester [--rst OUT.rst] [--png OUT.png] [--run TEXT]
"""

import argparse
import re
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


def rst(results, run):
    """The spread as the datasheet gives it."""
    codes = Counter(int(result["code"]) for result in results)
    lines = [f"Trim codes of {len(results)} mismatch samples at tt, {run}:", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Code", "     - Samples"]
    for code in sorted(codes):
        lines += [f"   * - {code}", f"     - {codes[code]}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - Offset (mV)", "     - Least", "     - Most",
              "     - Sigma", "     - Worst magnitude"]
    for label, name in [("untrimmed", "untrimmed_mv"), ("after trim, at 27 C and 1.2 V", "trimmed_mv")]:
        values = np.array([result[name] for result in results])
        sigma = values.std(ddof=1) if len(values) > 1 else 0.0
        lines += [f"   * - {label}", f"     - {values.min():+.3f}", f"     - {values.max():+.3f}", f"     - {sigma:.3f}",
                  f"     - {np.abs(values).max():.3f}"]
    return "\n".join(lines) + "\n"


def picture(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = Counter(int(result["code"]) for result in results)
    span = range(min(codes) - 1, max(codes) + 2)
    figure, axis = plt.subplots(figsize=(5, 3), dpi=80)
    axis.bar(list(span), [codes[code] for code in span], color="tab:blue")
    axis.set(xlabel="trim code", ylabel="samples", title=f"Trim codes, {len(results)} mismatch samples at tt")
    axis.grid(True, axis="y", lw=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m tester.spread")
    parser.add_argument("folder")
    parser.add_argument("--rst")
    parser.add_argument("--png")
    parser.add_argument("--run", default="run of make tester")
    arguments = parser.parse_args()
    results = samples(arguments.folder)
    print(spread(results))
    if arguments.rst:
        Path(arguments.rst).write_text(rst(results, arguments.run))
    if arguments.png:
        picture(results, arguments.png)
    return 0


if __name__ == "__main__":
    command(main)
