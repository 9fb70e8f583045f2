"""Kit devices that the cells place, against the specification's list.

    python3 -m dabtrim.devices [FILE ...]      default: every cells/*.spice

Prints every placement of a model outside the list and exits 1 if there is one.
"""

import re
import sys
from pathlib import Path

from .waveform import MeasureError, command

ROOT = Path(__file__).resolve().parents[1]

# sg13_lv devices, rppd and cap_cmim, and the kit's wire load for estimated parasitics
ALLOWED = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "cparasitic"}


def logical_lines(text):
    """Lines with continuations joined and comments taken off, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"line {number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))
    return lines


def instance_model(words):
    """Model or subcircuit name of an X line: the last word before the first parameter."""
    for index, word in enumerate(words):
        if "=" in word:
            return words[index - 1] if index > 1 else None
    return words[-1] if len(words) > 1 else None


def placements(texts):
    """Every placement in the files: (file, line, instance, model) for each X line and primitive."""
    defined = set()
    parsed = {}
    for name, text in texts.items():
        parsed[name] = logical_lines(text)
        for _, line in parsed[name]:
            if line.lower().startswith(".subckt"):
                words = line.split()
                if len(words) < 2:
                    raise MeasureError(f"{name}: a .subckt line without a name")
                defined.add(words[1].lower())

    found = []
    for name, lines in parsed.items():
        for number, line in lines:
            words = re.sub(r"\s*=\s*", "=", line).split()
            first = words[0].lower()
            if first.startswith("."):
                continue
            if first.startswith("x"):
                model = instance_model(words)
                if model is None or "=" in model:
                    raise MeasureError(f"{name}:{number}: no model in '{line}'")
                if model.lower() not in defined:
                    found.append((name, number, words[0], model.lower()))
            else:
                # a bare element (R, C, M, D, ...) is no kit device
                found.append((name, number, words[0], f"primitive {first[0]}"))
    return found


def outside(texts):
    """Placements of anything outside the allowed kit devices."""
    return [entry for entry in placements(texts) if entry[3] not in ALLOWED]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    files = [Path(name) for name in argv] or sorted((ROOT / "cells").glob("*.spice"))
    if not files:
        raise MeasureError("no cell files to read")
    texts = {}
    for path in files:
        if not path.is_file():
            raise MeasureError(f"{path} does not exist")
        texts[str(path)] = path.read_text()
    misses = outside(texts)
    for name, number, instance, model in misses:
        print(f"{name}:{number}: {instance} places {model}, outside the specification's devices")
    print(f"devices_outside = {len(misses)}")
    return 1 if misses else 0


if __name__ == "__main__":
    command(main)
