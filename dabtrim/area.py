"""Area of the macro block by block.

    python3 -m dabtrim.area [--gds build/gds/integrator.gds] [--rst doc/area.rst]

The drawn first integrator is measured on its GDS. Every other block is given
by its devices' footprints, summed through the hierarchy, which leaves out
spacing, rings and wiring.
"""

import argparse
import re
import sys
from pathlib import Path

from .devices import logical_lines
from .merge import number
from .waveform import MeasureError, command

ROOT = Path(__file__).resolve().parents[1]
UM = 1e-6

# footprint of one device in um2 from its parameters in um
# MOS: each finger takes its gate length and 0.5 um of contacted diffusion, with 0.3 um of
# diffusion end and well overlap round the device.
# MIM: Metal5 encloses the plate by 0.6 um on each side.
# rppd: the two contact heads add about 1 um at each end and 0.4 um at each side.
# schottky_nbl1: each of the Nx by Ny cells with 0.5 um of guard round it.


def footprint(model, parameters):
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        fingers = int(parameters.get("ng", 1))
        return (parameters["w"] / fingers + 0.6) * (fingers * (parameters["l"] + 0.5) + 0.6)
    if model == "cap_cmim":
        return (parameters["w"] + 1.2) * (parameters["l"] + 1.2)
    if model == "rppd":
        return (parameters["w"] + 0.8) * (parameters["l"] + 2.0)
    if model == "schottky_nbl1":
        return int(parameters.get("nx", 1)) * int(parameters.get("ny", 1)) * (parameters["w"] + 1.0) * (parameters["l"] + 1.0)
    if model == "cparasitic":
        return 0.0
    raise MeasureError(f"no footprint for {model}")


def read_cells(texts):
    """Subcircuits by name: their instance lines as (model, parameters), defaults taken in."""
    cells = {}
    current = None
    for name, text in texts.items():
        for line_number, line in logical_lines(text):
            words = re.sub(r"\s*=\s*", "=", line).split()
            head = words[0].lower()
            if head == ".subckt":
                defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                current = cells.setdefault(words[1].lower(), {"defaults": defaults, "instances": []})
            elif head == ".ends":
                current = None
            elif head.startswith("x") and current is not None:
                split = next((index for index, word in enumerate(words) if "=" in word), len(words))
                parameters = dict(word.split("=", 1) for word in words[split:])
                current["instances"].append((words[split - 1].lower(), parameters, f"{name}:{line_number}"))
    return cells


def value(text, scope):
    """A parameter value in um, looking up {name} in the enclosing subcircuit's parameters."""
    text = text.strip("{}'\"")
    if text in scope:
        return value(scope[text], scope)
    try:
        return number(text) / UM
    except ValueError as error:
        raise MeasureError(f"cannot read the value '{text}'") from error


def sizes(parameters, scope):
    """w and l in um, and the finger and cell counts as plain numbers."""
    found = {key.lower(): value(text, scope) for key, text in parameters.items() if key.lower() in ("w", "l")}
    for key in ("ng", "nx", "ny"):
        match = [text for name, text in parameters.items() if name.lower() == key]
        if match:
            found[key] = value(match[0], scope) * UM
    return found


def cell_area(cells, name, scope=None):
    """Summed device footprint of a subcircuit in um2, through its hierarchy."""
    if name not in cells:
        raise MeasureError(f"no subcircuit {name}")
    scope = {**cells[name]["defaults"], **(scope or {})}
    total = 0.0
    for model, parameters, where in cells[name]["instances"]:
        if model in cells:
            total += cell_area(cells, model, {key: str(value(text, scope) * UM) for key, text in parameters.items()})
        else:
            try:
                total += footprint(model, sizes(parameters, scope))
            except KeyError as error:
                raise MeasureError(f"{where}: {model} has no {error}") from error
    return total


def top_blocks(cells, top="dabtrim"):
    """Each instance of the top level as a block, and the top level's own devices as one more."""
    blocks = {}
    own = 0.0
    for model, parameters, where in cells[top]["instances"]:
        if model in cells:
            blocks[model] = blocks.get(model, 0.0) + cell_area(cells, model, parameters)
        else:
            own += footprint(model, sizes(parameters, {}))
    blocks["top-level decoupling"] = own
    return blocks


def gds_area(path):
    import gdstk

    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        raise MeasureError(f"{path} holds {len(tops)} top cells")
    (x0, y0), (x1, y1) = tops[0].bounding_box()
    return (x1 - x0) * (y1 - y0)


def table(blocks, drawn):
    """Rows of (block, device footprint, drawn area or None)."""
    return [(name, area, drawn if name == "integrator" else None) for name, area in blocks.items()]


def rst(rows, source):
    lines = [".. generated by python3 -m dabtrim.area; do not edit", "",
             f"Area by block ({source}). The drawn first integrator is measured on its GDS. The other",
             "blocks are not drawn, so they are given by the summed footprint of their devices, which",
             "leaves out spacing, rings and wiring. The drawn integrator covers "
             f"{rows_ratio(rows):.1f} times its devices' footprint.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Block", "     - Device footprint (mm2)",
             "     - Drawn (mm2)"]
    for name, footprint_area, drawn in rows:
        lines += [f"   * - {name}", f"     - {footprint_area / 1e6:.3f}",
                  f"     - {drawn / 1e6:.3f}" if drawn is not None else "     - not drawn"]
    lines += ["   * - macro, drawn integrator and the other blocks' footprints",
              f"     - {sum(area for _, area, _ in rows) / 1e6:.3f}", f"     - at least {lower_bound(rows) / 1e6:.3f}", ""]
    return "\n".join(lines)


def rows_ratio(rows):
    return next(drawn / area for _, area, drawn in rows if drawn is not None)


def lower_bound(rows):
    return sum(drawn if drawn is not None else area for _, area, drawn in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dabtrim.area")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds" / "integrator.gds")
    parser.add_argument("--rst", type=Path)
    parser.add_argument("--source", default="cells/ and the integrator's GDS")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    if not args.gds.is_file():
        raise MeasureError(f"{args.gds} does not exist; make layout draws it")
    texts = {str(path): path.read_text() for path in sorted((ROOT / "cells").glob("*.spice"))}
    cells = read_cells(texts)
    blocks = top_blocks(cells)
    rows = table(blocks, gds_area(args.gds))
    for name, area, drawn in rows:
        print(f"{name:22s} devices {area / 1e6:7.4f} mm2" + (f"  drawn {drawn / 1e6:7.4f} mm2" if drawn is not None else ""))
    print(f"macro_area_lower_bound_mm2 = {lower_bound(rows) / 1e6:.4f}")
    if args.rst:
        args.rst.write_text(rst(rows, args.source))
    return 0


if __name__ == "__main__":
    command(main)
