"""Parallel transistor fingers of Magic's flat extraction merged back into one device each.

    python3 -m dabtrim.merge IN OUT
"""

import argparse
import re
import sys
from pathlib import Path

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
KEPT_DEVICES = {"cap_cmim": 2, "rppd": 3}
JUNCTIONS = ("ad", "as", "pd", "ps")
SIZES = ("w", "l", "ng") + JUNCTIONS

# defaults of the kit's sg13_lv_nmos and sg13_lv_pmos subcircuits
KIT_DEFAULTS = {"z1": 0.34e-6, "z2": 0.38e-6, "wmin": 0.15e-6}

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class NetlistError(Exception):
    """A line of the netlist that the merge does not understand."""


def number(text):
    found = NUMBER.match(text)
    if not found:
        raise ValueError(f"not a number: {text!r}")
    value = float(found.group(1))
    if found.group(2):
        value *= SCALES[found.group(2).lower()]
    return value


def spice_value(value, suffix):
    return f"{value / SCALES[suffix]:.12g}{suffix}"


class Transistor:
    def __init__(self, name, nodes, model, parameters, lines):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nodes
        self.model = model
        self.parameters = parameters
        self.lines = lines
        values = {key: number(text) for key, text in parameters if key in SIZES}
        if "w" not in values or "l" not in values:
            raise ValueError("a transistor needs w and l")
        self.width = values["w"]
        self.length = values["l"]
        self.fingers = values.get("ng", 1.0)
        if self.width <= 0 or self.length <= 0 or self.fingers < 1 or self.fingers != int(self.fingers):
            raise ValueError("w, l or ng out of range")
        self.fingers = int(self.fingers)
        self.junctions = {key: values.get(key, 0.0) for key in JUNCTIONS}

        # An as of zero makes the kit's subcircuit compute all four junction values
        # from w and ng, ignoring the others given, so take them from its formulas.
        if self.junctions["as"] <= 1e-50:
            self.junctions = kit_junctions(self.width, self.fingers, self.others())

    def others(self):
        return tuple((key, text) for key, text in self.parameters if key not in SIZES)

    # Fingers of unequal width stay apart, because the model spreads w evenly over ng.
    def key(self):
        return (self.model, self.gate, self.bulk, tuple(sorted((self.drain, self.source))),
                round(self.length * 1e12), round(self.width / self.fingers * 1e12), self.others())


def kit_junctions(width, fingers, others):
    """Junction areas and perimeters that sg13_lv_nmos and sg13_lv_pmos give when as is zero."""
    given = dict(others)
    z1, z2, wmin = (number(given[key]) if key in given else KIT_DEFAULTS[key] for key in ("z1", "z2", "wmin"))
    finger = max(width / fingers, wmin)
    if fingers % 2:
        area = finger * (z1 + (fingers - 1) / 2 * z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + z1 + (fingers - 1) / 2 * z2)
        return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}
    return {
        "as": finger * (2 * z1 + max(0, (fingers - 2) / 2) * z2),
        "ad": finger * z2 / 2 * fingers,
        "ps": 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * z1 + max(fingers - 2, 0) / 2 * z2),
        "pd": (finger + z2) * fingers,
    }


def logical_lines(text):
    """Each statement with its line number and the raw lines it spans (continuations joined)."""
    statements = []
    for line_number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not statements or not statements[-1][1].strip() or statements[-1][1].lstrip().startswith("*"):
                raise NetlistError(f"line {line_number}: continuation with nothing to continue")
            first, joined, raw = statements[-1]
            statements[-1] = (first, f"{joined} {line[1:]}", raw + [line])
        else:
            statements.append((line_number, line, [line]))
    return statements


def parse_parameters(words):
    parameters = []
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise ValueError(f"not a parameter: {word!r}")
        parameters.append((key.lower(), value))
    return parameters


def parse(text):
    """The netlist as a list of kept raw lines and Transistor objects, in file order."""
    items = []
    state = "before"
    for line_number, statement, raw in logical_lines(text):
        words = statement.split()
        try:
            if not words or words[0].startswith("*"):
                items.append(raw)
                continue
            head = words[0].lower()
            if head == ".subckt" and state == "before" and len(words) >= 2:
                state = "inside"
                items.append(raw)
                continue
            if head == ".ends" and state == "inside":
                state = "after"
                items.append(raw)
                continue
            if state != "inside":
                raise ValueError("not inside the one .subckt")
            if head[0] in "cr" and len(words) == 4:
                number(words[3])
                items.append(raw)
                continue
            if head[0] == "x":
                items.append(instance(words, raw))
                continue
            raise ValueError("not a capacitor, resistor or subcircuit instance")
        except ValueError as error:
            raise NetlistError(f"line {line_number}: {error}: {statement.strip()}") from None
    if state != "after":
        raise NetlistError("the netlist holds no complete .subckt ... .ends")
    return items


def instance(words, raw):
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if split < 3:
        raise ValueError("an instance needs nodes and a model")
    model, nodes, parameters = words[split - 1].lower(), words[1:split - 1], parse_parameters(words[split:])
    if model in TRANSISTORS:
        if len(nodes) != 4:
            raise ValueError(f"{model} needs four nodes")
        return Transistor(words[0], nodes, model, parameters, raw)
    if KEPT_DEVICES.get(model) != len(nodes):
        raise ValueError(f"unknown device {model} with {len(nodes)} nodes")
    for key, value in parameters:
        number(value)
    return raw


# The kit's model card divides the outer fringe capacitance per width (cfrw) by ng, so a
# merged device carries the fringe of one finger, as the kit models the drawn multi-finger
# device, where Magic's separate fingers carry one each. Channel and junctions are unchanged.
def merged_line(fingers):
    """One instance line for parallel fingers, each area and perimeter on the net it sits on."""
    first = fingers[0]
    totals = dict.fromkeys(JUNCTIONS, 0.0)
    for finger in fingers:
        swapped = finger.drain != first.drain
        for key, value in finger.junctions.items():
            if swapped:
                key = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key]
            totals[key] += value
    values = {
        "w": spice_value(sum(finger.width for finger in fingers), "u"),
        "l": spice_value(first.length, "u"),
        "ng": str(sum(finger.fingers for finger in fingers)),
        "ad": spice_value(totals["ad"], "p"),
        "as": spice_value(totals["as"], "p"),
        "pd": spice_value(totals["pd"], "u"),
        "ps": spice_value(totals["ps"], "u"),
    }

    words = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
    for key, text in first.parameters:
        words.append(f"{key}={values.pop(key)}" if key in SIZES else f"{key}={text}")
        if key == "l" and "ng" in values:
            words.append(f"ng={values.pop('ng')}")
    words += [f"{key}={text}" for key, text in values.items()]
    return " ".join(words)


def merge(text):
    """Merged netlist text and the transistor counts before and after."""
    items = parse(text)
    groups = {}
    for item in items:
        if isinstance(item, Transistor):
            groups.setdefault(item.key(), []).append(item)

    lines = []
    for item in items:
        if not isinstance(item, Transistor):
            lines += item
            continue
        fingers = groups[item.key()]
        if item is fingers[0]:
            lines += item.lines if len(fingers) == 1 else [merged_line(fingers)]
    before = sum(len(fingers) for fingers in groups.values())
    note = f"* parallel fingers merged by dabtrim.merge: {before} transistors into {len(groups)}"
    at = 1 if lines and lines[0].startswith("*") else 0
    lines.insert(at, note)
    return "\n".join(lines) + "\n", before, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dabtrim.merge")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    try:
        text, before, after = merge(arguments.netlist.read_text())
    except (OSError, NetlistError) as error:
        print(f"error: {arguments.netlist}: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"{arguments.output}: {before} transistors merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
