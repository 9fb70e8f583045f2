"""Layout of the first integrator (dabtrim), drawn with gdstk on the kit's PCells."""

import argparse
import json
import math
import os
import re
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = [ROOT / "cells" / name for name in ("ota1.spice", "assist.spice", "input_dac.spice", "integrator.spice")]
PORTS = "VDDA VSSA VREF DIN OUTP OUTM VGP VGM INTP INTM IBINT IBFB".split()
# differential nets, drawn to the same length, whose trunks come first
PAIRS = [("dt", "dc"), ("xassist/sop", "xassist/som"), ("xassist/sopd", "xassist/somd"), ("xassist/fp", "xassist/fm"), ("VGP", "VGM"), ("INTP", "INTM"),
         ("OUTP", "OUTM"), ("ccp", "ccm"), ("milp", "milm"), ("xdac/rp", "xdac/rm")]
PARTNER = {a: b for pair in PAIRS for a, b in (pair, pair[::-1])}

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
VIA4, METAL5, TOPVIA1, TOPMETAL1, SUBSTRATE = (66, 0), (67, 0), (125, 0), (126, 0), (40, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

WIRE = 0.2
CUT = 0.19
TRACK_PITCH = 0.5
TRUNK_PITCH = 0.6
MARGIN = 0.8
DEVICE_GAP = 1.0
WELL_GAP = 3.0
TAP_EVERY = 12.0


def snap(value):
    return round(value * 200) / 200


# schematic

def read_schematic():
    """Every device below the integrator by its flat name, as (model, nets, sizes), without wire loads."""
    subcircuits = {}
    for path in SCHEMATIC:
        lines = []
        for raw in path.read_text().splitlines():
            raw = raw.split(";")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw.strip() and not raw.lstrip().startswith("*"):
                lines.append(raw.strip())
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = subcircuits[words[1]] = (words[2:], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                positional = [word for word in words if "=" not in word]
                sizes = dict(word.lower().split("=") for word in words if "=" in word)
                current[1].append((words[0].lower(), positional[-1], positional[1:-1], sizes))

    devices = []

    def walk(name, prefix, nets):
        ports, elements = subcircuits[name]
        mapping = dict(zip(ports, nets))
        for element, model, nodes, sizes in elements:
            outer = [mapping.get(node, prefix + node) for node in nodes]
            if model == "cparasitic":
                continue
            if model in subcircuits:
                walk(model, prefix + element + "/", outer)
            else:
                devices.append((prefix + element, model, outer, sizes))

    walk("integrator", "", PORTS)
    return {name: (model, nets, sizes) for name, model, nets, sizes in devices}


def microns(text):
    scale = {"u": 1, "n": 1e-3, "p": 1e-6}
    text = text.lower()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


# kit PCells

def pcell_name(kind, values):
    text = "_".join(f"{key}{value}" for key, value in sorted(values.items()))
    return kind + "_" + re.sub(r"[^A-Za-z0-9]+", "p", text)


class Kit:
    """The kit's PCells, each generated once by KLayout into build/pcells."""

    def __init__(self, folder, library):
        self.folder, self.library, self.wanted, self.cells = folder, library, {}, {}

    def ask(self, kind, **values):
        name = pcell_name(kind, values)
        self.wanted[name] = [kind, {key: value if isinstance(value, int) else f"{value:g}u" for key, value in values.items()}]
        return name

    def generate(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "wanted.json").write_text(json.dumps(self.wanted, indent=1))
        if all((self.folder / f"{name}.gds").exists() for name in self.wanted):
            return
        environment = os.environ | {"PCELL_DIR": str(self.folder),
                                    "KLAYOUT_PATH": os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")}
        subprocess.run(["klayout", "-zz", "-r", str(Path(__file__).with_name("pcells.py"))], env=environment, check=True)
        missing = [name for name in self.wanted if not (self.folder / f"{name}.gds").exists()]
        if missing:
            raise SystemExit(f"KLayout wrote no PCell for {', '.join(missing)}")

    def cell(self, name):
        if name not in self.cells and not (self.folder / f"{name}.gds").exists():
            # A stand-in while the first pass collects the PCells.
            stand_in = gdstk.Cell(name)
            for x in (0.0, 1.0):
                stand_in.add(gdstk.rectangle((x, 0), (x + 0.16, 1), layer=METAL1[0], datatype=METAL1[1]))
            stand_in.add(gdstk.rectangle((0.3, -0.18), (0.8, 1.18), layer=GATPOLY[0], datatype=GATPOLY[1]))
            return stand_in
        if name not in self.cells:
            source = gdstk.read_gds(str(self.folder / f"{name}.gds"))
            cell = source.top_level()[0]
            self.library.add(cell)
            self.cells[name] = cell
        return self.cells[name]


def boxes(cell, layer):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


# footprints

class Part:
    """A placed footprint: a PCell and shapes of ours, with pins that go up or down to a channel."""

    def __init__(self, name, cell=None):
        self.name, self.cell, self.shapes, self.pins, self.well = name, cell, [], [], None
        self.x, self.y, self.flip = 0.0, 0.0, False

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, x0, y0, x1, y1))

    def reserve(self, x0, y0, x1, y1):
        """Room that the footprint holds beyond its shapes."""
        self.shapes.append((None, x0, y0, x1, y1))

    def pin(self, net, x, y, up, layer=METAL1):
        self.pins.append((net, x, y, up, layer))

    def extent(self):
        if not hasattr(self, "_extent"):
            corners = [(x0, y0, x1, y1) for _, x0, y0, x1, y1 in self.shapes]
            if self.cell is not None:
                (x0, y0), (x1, y1) = self.cell.bounding_box()
                corners.append((x0, y0, x1, y1))
            self._extent = (min(c[0] for c in corners), min(c[1] for c in corners), max(c[2] for c in corners), max(c[3] for c in corners))
        return self._extent

    def width(self):
        x0, _, x1, _ = self.extent()
        return x1 - x0

    def at(self, x, y):
        """Map a footprint point to the layout, mirrored in x if flipped."""
        x0, _, x1, _ = self.extent()
        return (self.x + (x1 + x0 - x if self.flip else x) - x0, self.y + y)


def via_stack(part, x, y, bottom, top):
    """Cuts and landing metal from Metal1 (0) up to Metal4 (3) at one point."""
    metals, cuts = [METAL1, METAL2, METAL3, METAL4], [VIA1, VIA2, VIA3]
    for level in range(bottom, top + 1):
        part.box(metals[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    for level in range(bottom, top):
        part.box(cuts[level], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def mos(kit, name, model, nets, width, length, fingers):
    drain, gate, source, bulk = nets
    kind = "nmos" if "nmos" in model else "pmos"
    cell = kit.cell(kit.ask(kind, w=width, l=length, ng=fingers))
    part = Part(name, cell)
    part.kind = kind
    part.well = bulk if kind == "pmos" else None
    stripes, gates = boxes(cell, METAL1), boxes(cell, GATPOLY)

    # gate strap below the channel
    centres = [snap((g[0] + g[2]) / 2) for g in gates]
    left, right = min(gates[0][0], centres[0] - 0.15), max(gates[-1][2], centres[-1] + 0.15)
    for g in gates:
        part.box(GATPOLY, g[0], -0.70, g[2], g[1] + 0.01)
    part.box(GATPOLY, left, -0.70, right, -0.34)
    for centre in centres:
        part.box(CONT, centre - 0.08, -0.60, centre + 0.08, -0.44)
    part.box(METAL1, min(left, centres[0] - 0.2), -0.65, max(right, centres[-1] + 0.2), -0.39)
    part.pin(gate, centres[0], -0.52, False)

    # sources and drains alternate from the left
    for index, (x0, y0, x1, y1) in enumerate(stripes):
        centre = snap((x0 + x1) / 2)
        height = y1 - y0
        y = snap(y1 - 0.145) if height >= 0.29 else snap((y0 + y1) / 2)
        part.box(METAL1, centre - 0.105, y - 0.225, centre + 0.105, y + 0.225)
        part.pin(source if index % 2 == 0 else drain, centre, y, True)
    return part


def tap(kit, name, net, well):
    """A substrate tie from the kit, or a well tie drawn here, since the kit's ntap1 brings a buried layer."""
    if not well:
        part = Part(name, kit.cell(kit.ask("ptap1", w=1.0, l=1.0)))
    else:
        part = Part(name)
        part.well = net
        part.box(ACTIV, 0, 0, 1.0, 1.0)
        part.box(NWELL, -0.31, -0.31, 1.31, 1.31)
        part.box(METAL1, 0.05, 0.05, 0.95, 0.95)
        for x in (0.25, 0.75):
            for y in (0.25, 0.75):
                part.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    part.pin(net, 0.5, 0.5, True)
    return part


def substrate_strip(part):
    """A p+ substrate tie on VSSA under the gate strap, as wide as the device, joined down to the channel.

    Its Activ sits 0.36 um below the strap's poly and its pSD 0.86 um below the device's N+ (Gat.d and
    pSD.d ask 0.07 and 0.18); a contact every 0.4 um keeps all of its Activ within the 6 um of LU.d1."""
    (x0, _), (x1, _) = part.cell.bounding_box()
    x0, x1 = snap(x0), snap(x1)
    part.box(PSD, x0, -1.86, x1, -0.86)
    for layer in (ACTIV, SUBSTRATE):
        part.box(layer, x0 + 0.2, -1.66, x1 - 0.2, -1.06)
    part.box(METAL1, x0 + 0.25, -1.61, x1 - 0.25, -1.11)
    for k in range(int((x1 - x0 - 0.9) / 0.4) + 1):
        x = snap(x0 + 0.45 + 0.4 * k)
        part.box(CONT, x - 0.08, -1.44, x + 0.08, -1.28)
    part.pin("VSSA", snap(x1 - 0.6), -1.36, False)


def resistor(kit, name, nets, width, length, bends):
    cell = kit.cell(kit.ask("rppd", w=width, l=length, b=bends))
    part = Part(name, cell)
    pads = boxes(cell, METAL1)
    (_, body_y0), (_, body_y1) = cell.bounding_box()
    middle = (body_y0 + body_y1) / 2
    for net, (x0, y0, x1, y1) in zip(nets, sorted(pads, key=lambda pad: (pad[1], pad[0]))):
        part.pin(net, snap((x0 + x1) / 2), snap((y0 + y1) / 2), (y0 + y1) / 2 > middle)
    return part


def capacitor(kit, name, nets, width, length):
    top, bottom = nets
    cell = kit.cell(kit.ask("cmim", w=width, l=length))
    part = Part(name, cell)
    centre = snap(width / 2)

    # bottom plate tab down to Metal4
    part.box(METAL5, centre - 1.0, -2.2, centre + 1.0, -0.5)
    part.box(VIA4, centre - CUT / 2, -1.7 - CUT / 2, centre + CUT / 2, -1.7 + CUT / 2)
    part.box(METAL4, centre - 0.2, -1.9, centre + 0.2, -1.5)
    part.pin(bottom, centre, -1.7, False, METAL4)

    # top plate over its own Metal5 island, beyond the bottom plate
    part.box(TOPMETAL1, centre - 1.0, length - 0.5, centre + 1.0, length + 3.4)
    part.box(METAL5, centre - 1.0, length + 1.6, centre + 1.0, length + 3.4)
    part.box(TOPVIA1, centre - 0.21, length + 2.29, centre + 0.21, length + 2.71)
    part.box(VIA4, centre - CUT / 2, length + 2.5 - CUT / 2, centre + CUT / 2, length + 2.5 + CUT / 2)
    part.box(METAL4, centre - 0.2, length + 2.3, centre + 0.2, length + 2.7)
    part.pin(top, centre, length + 2.5, True, METAL4)
    return part


def bar_array(kit, name, resistors, order, width, length, dummy_net):
    """Straight rppd bars in series, interdigitated in the given order, with a dummy bar at each end.

    Links run on Metal2 at one level for each resistor, above and below the bars, and the bars
    reach their levels on Metal1, so no link crosses another's metal."""
    part = Part(name)
    pitch = 2.0
    cell = kit.cell(kit.ask("rppd", w=width, l=length, b=0))
    pads = sorted(boxes(cell, METAL1), key=lambda pad: pad[1])
    low, high = (snap((pad[1] + pad[3]) / 2) for pad in pads)
    levels = len(resistors)
    top_level = [high + 1.0 + 0.6 * k for k in range(levels)]
    bottom_level = [low - 1.0 - 0.6 * k for k in range(levels)]
    top_end, bottom_end = top_level[-1] + 0.8, bottom_level[-1] - 0.8
    slots = ["dummy"] + list(order) + ["dummy"]
    part.bars = []
    for index, label in enumerate(slots):
        part.bars.append((cell, index * pitch))
    for index, label in enumerate(slots):
        x = index * pitch + snap(width / 2)
        if label == "dummy":
            for y, end, up in ((high, top_end, True), (low, bottom_end, False)):
                part.box(METAL1, x - 0.15, min(y, end), x + 0.15, max(y, end))
                part.pin(dummy_net, x, end, up)
    for key, (first, last) in resistors.items():
        places = [index for index, label in enumerate(slots) if label == key]
        level = list(resistors).index(key)
        for step, (a, b) in enumerate(zip(places, places[1:])):
            above = step % 2 == 0
            y = top_level[level] if above else bottom_level[level]
            xa, xb = a * pitch + snap(width / 2), b * pitch + snap(width / 2)
            for x in (xa, xb):
                start = high if above else low
                part.box(METAL1, x - 0.15, min(start, y) - 0.15, x + 0.15, max(start, y) + 0.15)
                part.box(VIA1, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
            part.box(METAL2, xa - 0.15, y - WIRE / 2, xb + 0.15, y + WIRE / 2)
        for net, index in ((first, places[0]), (last, places[-1])):
            x = index * pitch + snap(width / 2)
            part.box(METAL1, x - 0.15, bottom_end, x + 0.15, low)
            part.pin(net, x, bottom_end, False)
    (x0, y0), (x1, y1) = cell.bounding_box()
    part.reserve(x0, min(y0, bottom_end - 0.3), (len(slots) - 1) * pitch + x1, max(y1, top_end + 0.3))
    return part


# placement

def side_by_side(nets, pairs_first=False):
    """Nets in drawing order, single nets and then the differential pairs, with a shield place (None)
    on either side of every net. Both halves of a pair see the same neighbours, and no net sees
    another: a switched source node of the assistants beside a bias gate upsets their currents."""
    nets = sorted(set(nets))
    singles = [net for net in nets if PARTNER.get(net) not in nets]
    pairs = [net for pair in PAIRS if all(half in nets for half in pair) for net in pair]
    order = pairs + singles if pairs_first else singles + pairs
    return [place for net in order for place in (None, net)] + [None] * bool(order)


class Floorplan:
    """Rows of footprints, with a channel of Metal3 tracks between rows and Metal4 trunks on the left."""

    def __init__(self, kit, devices):
        self.kit, self.devices, self.rows, self.used, self.dummies = kit, devices, [], set(), 0

    def device(self, name, units=1, unit=0, flip=False):
        model, nets, sizes = self.devices[name]
        self.used.add(name)
        label = f"{name}.{unit}" if units > 1 else name
        if model.startswith("sg13_lv"):
            fingers = int(sizes.get("ng", "1"))
            part = mos(self.kit, label, model, nets, microns(sizes["w"]) / units, microns(sizes["l"]), max(1, fingers // units))
        elif model == "rppd":
            part = resistor(self.kit, label, nets[:2], microns(sizes["w"]), microns(sizes["l"]), int(sizes.get("b", "0")))
        elif model == "cap_cmim":
            side = snap(math.sqrt(microns(sizes["w"]) * microns(sizes["l"]) / units))
            part = capacitor(self.kit, label, nets, side, side)
        else:
            raise SystemExit(f"{name}: no footprint for {model}")
        part.flip = flip
        return part

    def dummy(self, name, units, net):
        """A unit of a split device with every terminal on one net."""
        model, _, sizes = self.devices[name]
        self.dummies += 1
        return mos(self.kit, f"dummy.{self.dummies}", model, [net] * 4,
                   microns(sizes["w"]) / units, microns(sizes["l"]), max(1, int(sizes.get("ng", "1")) // units))

    def row(self, parts, taps=None):
        """taps: None, 'p' for substrate ties or 'n' for well ties among the parts.

        A tie stands before any part that starts more than TAP_EVERY after the last tie, and a row of
        substrate ties that runs on more than TAP_EVERY past its last tie ends in one, so a part up to
        2 TAP_EVERY wide keeps all its N+ within the 20 um that the kit allows from a substrate tie
        (LU.b). A wider NMOS carries a substrate strip of its own."""
        placed, cursor, since, well, group = [], 0.0, None, None, 0
        for part in parts:
            if taps == "p" and getattr(part, "kind", None) == "nmos":
                (x0, _), (x1, _) = part.cell.bounding_box()
                if x1 - x0 > 2 * TAP_EVERY:
                    substrate_strip(part)
            if taps == "n" and well is not None and part.well != well:
                group += 1
            if taps and (since is None or cursor - since > TAP_EVERY or (taps == "n" and part.well != well)):
                if taps == "n" and well is not None and part.well != well:
                    cursor += WELL_GAP - DEVICE_GAP
                tie = tap(self.kit, f"tap.{len(self.rows)}.{len(placed)}", part.well if taps == "n" else "VSSA", taps == "n")
                tie.x = cursor
                tie.group = group
                placed.append(tie)
                cursor += tie.width() + DEVICE_GAP
                since, well = cursor, part.well
            part.x = cursor
            part.group = group
            placed.append(part)
            cursor += part.width() + DEVICE_GAP
        if taps == "p" and cursor - since > TAP_EVERY:
            tie = tap(self.kit, f"tap.{len(self.rows)}.{len(placed)}", "VSSA", False)
            tie.x, tie.group = cursor, group
            placed.append(tie)
        self.rows.append(placed)

    def build(self, library, name):
        top = library.new_cell(name)
        extents = []
        for parts in self.rows:
            extents.append((min(p.extent()[1] for p in parts), max(p.extent()[3] for p in parts)))

        # channel c lies below row c: its lower half takes pins that rise from row c-1, its upper half
        # pins that fall from row c
        channels = []
        for c in range(len(self.rows) + 1):
            rising = sorted({pin[0] for p in (self.rows[c - 1] if c else []) for pin in p.pins if pin[3]})
            falling = sorted({pin[0] for p in (self.rows[c] if c < len(self.rows) else []) for pin in p.pins if not pin[3]})
            channels.append((rising, falling))

        # stack channels and rows
        y, tracks, row_y, shield_y = 0.0, {}, [], []
        for c, (rising, falling) in enumerate(channels):
            y += MARGIN
            for half, nets in ((0, rising), (1, falling)):
                for net in side_by_side(nets):
                    if net is not None:
                        tracks[c, half, net] = snap(y)
                    else:
                        shield_y.append(snap(y))
                    y += TRACK_PITCH
            y += MARGIN - TRACK_PITCH + WIRE
            if c < len(self.rows):
                low, high = extents[c]
                row_y.append(snap(y - low))
                y = row_y[-1] + high

        # trunks for nets on more than one track, pairs nearest the devices to keep their tracks short
        spans = {}
        for (c, half, net), track_y in tracks.items():
            spans.setdefault(net, []).append(track_y)
        trunk_nets = side_by_side((net for net, ys in spans.items() if len(ys) > 1 or net in PORTS or PARTNER.get(net) in spans),
                                  pairs_first=True)
        trunk_x = {net: snap(-2.0 - TRUNK_PITCH * index) for index, net in enumerate(trunk_nets) if net is not None}
        shield_x = [snap(-2.0 - TRUNK_PITCH * index) for index, net in enumerate(trunk_nets) if net is None]

        reach, wells = {}, {}
        for c, parts in enumerate(self.rows):
            for part in parts:
                part.y = row_y[c]
                x0, _, x1, _ = part.extent()
                origin = (part.x - x0 + (x1 + x0 if part.flip else 0), part.y)
                if part.cell is not None:
                    top.add(gdstk.Reference(part.cell, origin, rotation=math.pi if part.flip else 0, x_reflection=part.flip))
                if part.well:
                    own = [shape[1:] for shape in part.shapes if shape[0] == NWELL]
                    for bx0, by0, bx1, by1 in (boxes(part.cell, NWELL) if part.cell is not None else []) + own:
                        (ax, ay), (bx, by) = part.at(bx0, by0), part.at(bx1, by1)
                        wells.setdefault((c, part.group), []).append((min(ax, bx), ay, max(ax, bx), by))
                for bar_cell, offset in getattr(part, "bars", []):
                    top.add(gdstk.Reference(bar_cell, (part.x - x0 + offset, part.y)))
                for layer, bx0, by0, bx1, by1 in part.shapes:
                    if layer is None:
                        continue
                    (ax, ay), (bx, by) = part.at(bx0, by0), part.at(bx1, by1)
                    top.add(gdstk.rectangle((ax, ay), (bx, by), layer=layer[0], datatype=layer[1]))
                for net, px, py, up, layer in part.pins:
                    x, y0 = part.at(px, py)
                    track_y = tracks[c + 1 if up else c, 0 if up else 1, net]
                    low, high = sorted((y0, track_y))
                    vertical, cut = (METAL4, VIA3) if layer == METAL4 else (METAL2, VIA2)
                    if layer == METAL1:
                        top.add(gdstk.rectangle((x - 0.105, y0 - 0.145), (x + 0.105, y0 + 0.145), layer=METAL1[0], datatype=METAL1[1]))
                        top.add(gdstk.rectangle((x - CUT / 2, y0 - CUT / 2), (x + CUT / 2, y0 + CUT / 2), layer=VIA1[0], datatype=VIA1[1]))
                    top.add(gdstk.rectangle((x - WIRE / 2, low - 0.145), (x + WIRE / 2, high + 0.145), layer=vertical[0], datatype=vertical[1]))
                    top.add(gdstk.rectangle((x - CUT / 2, track_y - CUT / 2), (x + CUT / 2, track_y + CUT / 2), layer=cut[0], datatype=cut[1]))
                    key = (c + 1 if up else c, 0 if up else 1, net)
                    reach.setdefault(key, []).append(x)

        # one well for each group of PMOS on the same body
        for found in wells.values():
            top.add(gdstk.rectangle((min(b[0] for b in found), min(b[1] for b in found)),
                                    (max(b[2] for b in found), max(b[3] for b in found)), layer=NWELL[0], datatype=NWELL[1]))

        # tracks and trunks
        spread = {}
        for (c, half, net), track_y in tracks.items():
            xs = reach[c, half, net] + ([trunk_x[net]] if net in trunk_x else [])
            partner = PARTNER.get(net)
            if (c, half, partner) in reach:
                xs += reach[c, half, partner] + ([trunk_x[partner]] if partner in trunk_x else [])
            left, right = min(xs) - 0.15, max(xs) + 0.15
            if right - left < 1.0:
                right = left + 1.0
            spread[track_y] = (left, right)
            top.add(gdstk.rectangle((left, track_y - WIRE / 2), (right, track_y + WIRE / 2), layer=METAL3[0], datatype=METAL3[1]))
            if net in trunk_x:
                x = trunk_x[net]
                top.add(gdstk.rectangle((x - CUT / 2, track_y - CUT / 2), (x + CUT / 2, track_y + CUT / 2), layer=VIA3[0], datatype=VIA3[1]))
        # Shield tracks on VSSA in the free places, each as long as its neighbours and tied to the
        # nearest shield trunk on its left.
        for track_y in shield_y:
            near = [spread[y] for y in spread if abs(y - track_y) < TRACK_PITCH + 0.01]
            if not near:
                continue
            left, right = min(a for a, _ in near), max(b for _, b in near)
            x = max([sx for sx in shield_x if sx - 0.15 <= left] or [min(shield_x)])
            left = min(left, x - 0.15)
            top.add(gdstk.rectangle((left, track_y - WIRE / 2), (right, track_y + WIRE / 2), layer=METAL3[0], datatype=METAL3[1]))
            top.add(gdstk.rectangle((x - CUT / 2, track_y - CUT / 2), (x + CUT / 2, track_y + CUT / 2), layer=VIA3[0], datatype=VIA3[1]))

        self.trunks = {}
        for net, x in trunk_x.items():
            ys = spans[net] + (spans[PARTNER[net]] if PARTNER.get(net) in trunk_x else [])
            low, high = min(ys), max(max(ys), min(ys) + 1.0)
            self.trunks[net] = (x, low, high)
        self.shields = (shield_x, max(list(tracks.values()) + shield_y))
        return top


def guard_rings(top, trunks, shields, box):
    """An n-well ring on VDDA inside a p+ ring on VSSA, each tied to its trunk at the bottom, and the
    shield trunks tied to the VSSA ring."""
    x0, y0, x1, y1 = box
    for net, inset, well in (("VDDA", 4.0, True), ("VSSA", 7.0, False)):
        ax0, ay0, ax1, ay1 = x0 - inset, y0 - inset, x1 + inset, y1 + inset
        outer = (ax0 - 0.3, ay0 - 0.3, ax1 + 0.3, ay1 + 0.3)
        inner = (ax0 + 0.3, ay0 + 0.3, ax1 - 0.3, ay1 - 0.3)

        def ring(layer, grow):
            shape = gdstk.boolean(gdstk.rectangle(outer[:2], outer[2:]), gdstk.rectangle(inner[:2], inner[2:]), "not")
            shape = gdstk.offset(shape, grow, join="miter")
            for polygon in shape:
                polygon.layer, polygon.datatype = layer
                top.add(polygon)

        ring(ACTIV, 0)
        ring(METAL1, 0)
        if well:
            ring(NWELL, 0.7)
        else:
            ring(PSD, 0.2)
            ring(SUBSTRATE, 0)
        for (sx0, sy0, sx1, sy1) in ((ax0, ay0, ax1, ay0), (ax0, ay1, ax1, ay1), (ax0, ay0, ax0, ay1), (ax1, ay0, ax1, ay1)):
            length = max(sx1 - sx0, sy1 - sy0)
            count = int((length - 1.2) / 0.4)
            for k in range(count):
                t = 0.6 + 0.2 + k * 0.4
                cx, cy = (sx0 + t, sy0) if sy0 == sy1 else (sx0, sy0 + t)
                cx, cy = snap(cx), snap(cy)
                top.add(gdstk.rectangle((cx - 0.08, cy - 0.08), (cx + 0.08, cy + 0.08), layer=CONT[0], datatype=CONT[1]))

        # tie at the trunk
        x, low, high = trunks[net]
        tie_y = snap(ay0)
        stack = Part("tie")
        via_stack(stack, x, tie_y, 0, 3)
        if net == "VSSA":
            # shield trunks join the tie on a Metal4 bar, since nothing else reaches down here
            shield_x, shield_top = shields
            stack.box(METAL4, min(shield_x + [x]) - 0.2, tie_y - 0.2, max(shield_x + [x]) + 0.2, tie_y + 0.2)
            for sx in shield_x:
                top.add(gdstk.rectangle((sx - WIRE / 2, tie_y - 0.2), (sx + WIRE / 2, shield_top + 0.15), layer=METAL4[0], datatype=METAL4[1]))
        for layer, bx0, by0, bx1, by1 in stack.shapes:
            top.add(gdstk.rectangle((bx0, by0), (bx1, by1), layer=layer[0], datatype=layer[1]))
        top.add(gdstk.rectangle((x - WIRE / 2, tie_y - 0.2), (x + WIRE / 2, low), layer=METAL4[0], datatype=METAL4[1]))
        trunks[net] = (x, tie_y, high)


def draw_trunks(top, trunks):
    for net, (x, low, high) in trunks.items():
        top.add(gdstk.rectangle((x - WIRE / 2, low - 0.15), (x + WIRE / 2, high + 0.15), layer=METAL4[0], datatype=METAL4[1]))
        if net in PORTS:
            top.add(gdstk.Label(net, (x, high), layer=TEXT[METAL4][0], texttype=TEXT[METAL4][1]))


# the integrator

def common_centroid_units(counts, columns, rows):
    """Units of each source spread over a rows x columns array, point-symmetric about its centre.

    Places pair up across the centre, and each source takes pairs evenly from the middle outwards.
    Two sources with odd counts share the middle pair, one unit each, and free places stay empty."""
    places = [(r, c) for r in range(rows) for c in range(columns)]
    order = sorted(places, key=lambda p: ((p[0] - (rows - 1) / 2) ** 2 + (p[1] - (columns - 1) / 2) ** 2, p))
    pairs, seen = [], set()
    for place in order:
        mirror = (rows - 1 - place[0], columns - 1 - place[1])
        if place not in seen:
            seen |= {place, mirror}
            pairs.append((place, mirror))
    odd = [name for name, count in counts if count % 2]
    wanted = [(0.0, tuple(odd[index:index + 2]) + (None,) * (index + 2 > len(odd))) for index in range(0, len(odd), 2)]
    for name, count in counts:
        wanted += [((k + 0.5) / (count // 2), (name, name)) for k in range(count // 2)]
    grid = {}
    for (place, mirror), (_, names) in zip(pairs, sorted(wanted, key=lambda item: item[0])):
        grid[place], grid[mirror] = names
    return grid


def draw(kit, library):
    devices = read_schematic()
    plan = Floorplan(kit, devices)
    core, assist, dac, network = "xota/xcore/", "xassist/", "xdac/", "xnetwork/"

    # C1 of both sides, four units each, in common centroid
    c1 = [(network + "xc1p", 4), (network + "xc1m", 4)]
    for pattern in ("ABBA", "BAAB"):
        counters = {"A": 0, "B": 0}
        parts = []
        for letter in pattern:
            name, units = c1[0] if letter == "A" else c1[1]
            parts.append(plan.device(name, units, counters[letter] + (0 if pattern == "ABBA" else 2)))
            counters[letter] += 1
        plan.row(parts)

    # Miller capacitors and the replica's
    plan.row([plan.device(core + "xcc1"), plan.device(core + "xcc2"), plan.device(assist + "xcm")])

    # Rin, Rfb and the assistants' copy of Rin in one interdigitated array of straight segments,
    # then the long resistors
    members = {"A": dac + "xrinp", "B": dac + "xrinm", "C": network + "xrfbp", "D": network + "xrfbm", "E": assist + "xrrep"}
    ends, bars = {}, {}
    for letter, base in members.items():
        chain = []
        while f"{base}{len(chain) + 1}" in devices:
            chain.append(devices[f"{base}{len(chain) + 1}"])
            plan.used.add(f"{base}{len(chain)}")
        links = [nets[:2] for _, nets, _ in chain]
        if not chain or any(a[1] != b[0] for a, b in zip(links, links[1:])) or len({str(s) for _, _, s in chain}) > 1:
            raise SystemExit(f"{base}: not a chain of equal bars")
        ends[letter], bars[letter] = (links[0][0], links[-1][1]), len(chain)
    _, _, sizes = devices[members["A"] + "1"]
    segments = bars["A"]
    # Each bar keeps the schematic's resistance: the bends' share of leff goes into the bars.
    width, length = microns(sizes["w"]), microns(sizes["l"])
    bar = snap(length + int(sizes["b"]) * (2 / 1.85 * (width + 0.006) + 0.18) / segments)
    order = "ABCDEEDCBA" * (segments // 2)
    plan.row([bar_array(kit, "rarray", ends, order, width, bar, "VSSA"),
              plan.device(core + "xrz1"), plan.device(core + "xrz2")]
             + [plan.device(core + name) for name in ("xrc1", "xrc2", "xrd1", "xrd2")]
             + [plan.device(assist + name) for name in ("xrh1", "xrh2")])

    # OTA1 NMOS: loads cross-coupled, then bias, CMFB and second stage
    plan.row([plan.device(core + "xm3", 2, 0), plan.device(core + "xm4", 2, 0)]
             + [plan.device(core + name) for name in ("xmb0", "xmb1", "xmtc2", "xm5", "xmvr")], taps="p")
    plan.row([plan.device(core + "xm4", 2, 1), plan.device(core + "xm3", 2, 1)]
             + [plan.device(core + name) for name in ("xm6", "xmcd", "xmc1", "xmc2")], taps="p")

    # OTA1 PMOS: input pair cross-coupled in its own well, then sources and the CMFB
    plan.row([plan.device(core + "xm1", 2, 0), plan.device(core + "xm2", 2, 0)]
             + [plan.device(core + name) for name in ("xmt", "xmb2", "xm7", "xmcp1", "xmcp2")]
             + [plan.device(core + name) for name in ("xms1", "xmr1")], taps="n")
    plan.row([plan.device(core + "xm2", 2, 1), plan.device(core + "xm1", 2, 1)]
             + [plan.device(core + name) for name in ("xm8", "xmtc1", "xmcm")]
             + [plan.device(core + name) for name in ("xms2", "xmr2")], taps="n")

    draw_assist(plan, devices, assist)
    draw_dac(plan, devices, dac)

    left = sorted(set(devices) - plan.used)
    if left:
        raise SystemExit(f"not placed: {', '.join(left)}")
    top = plan.build(library, "integrator")
    (x0, y0), (x1, y1) = top.bounding_box()
    x0 = min(x0, min(x for x, _, _ in plan.trunks.values()) - 0.5)
    guard_rings(top, plan.trunks, plan.shields, (x0, y0, x1, y1))
    draw_trunks(top, plan.trunks)
    return top


def draw_assist(plan, devices, assist):
    """Assistants: output sense, sinks and the replica amplifier, the PMOS source array, then the
    switches. The output sense and its switches start their rows, next to the trunks, since a
    load on the sense nodes adds a delay that does not track the Rfb bars."""
    sinks = ("xmf0", "xmf1", "xmot", "xmo1", "xmo2", "xmkp", "xmkm", "xmcp", "xmcm", "xmlp", "xmlm")
    logic_n = ("xpop", "xpom", "xbp/xmn", "xbm/xmn")
    plan.row([plan.device(assist + name) for name in logic_n + sinks[:5]], taps="p")
    plan.row([plan.device(assist + name) for name in sinks[5:]], taps="p")

    # PMOS sources, one unit per gate finger, with a dummy at each row end
    sources = [("xmis", 20), ("xmrep", 8), ("xmfs", 8), ("xmf2", 4), ("xmfc", 2), ("xmfm", 2), ("xmic", 5), ("xmim", 5)]
    columns, rows = 14, 4
    grid = common_centroid_units(sources, columns, rows)
    taken = {name: 0 for name, _ in sources}
    for r in range(rows):
        parts = [plan.dummy(assist + "xmis", 20, "VDDA")]
        for c in range(columns):
            name = grid.get((r, c))
            if name is None:
                parts.append(plan.dummy(assist + "xmis", 20, "VDDA"))
                continue
            count = dict(sources)[name]
            parts.append(plan.device(assist + name, count, taken[name]))
            taken[name] += 1
        parts.append(plan.dummy(assist + "xmis", 20, "VDDA"))
        plan.row(parts, taps="n")

    switches = ("xsi1", "xsi2", "xsic1", "xsic2", "xsim1", "xsim2", "xsf1", "xsf2", "xsfc1", "xsfc2", "xsfm1", "xsfm2")
    logic_p = ("xkop", "xkom", "xbp/xmp", "xbm/xmp")
    plan.row([plan.device(assist + name) for name in logic_p + switches[6:] + switches[:6] + ("xmo3", "xmo4")], taps="n")

    # sense delay right above the inverters' PMOS, so that its wires add little to its capacitors
    plan.row([plan.device(assist + name) for name in ("xrdp", "xcdp", "xcdm", "xrdm")])


def draw_dac(plan, devices, dac):
    """Input DAC: the two phase paths and switch pairs mirrored about the middle."""
    plus_n, minus_n = ("xi1/xmn", "xi2/xmn", "xknt", "xsn"), ("xi3/xmn", "xtgn", "xknc", "xsmn")
    plus_p, minus_p = ("xi1/xmp", "xi2/xmp", "xkpt"), ("xi3/xmp", "xtgp", "xkpc")
    plan.row([plan.device(dac + name) for name in plus_n] + [plan.device(dac + name, flip=True) for name in reversed(minus_n)], taps="p")
    plan.row([plan.device(dac + name) for name in plus_p] + [plan.device(dac + name, flip=True) for name in reversed(minus_p)]
             + [plan.device(dac + "xsp"), plan.device(dac + "xsmp", flip=True)], taps="n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "integrator.gds"))
    parser.add_argument("--pcells", default=str(ROOT / "build" / "pcells"))
    args = parser.parse_args()
    # The first pass only collects the PCells that the layout asks for.
    kit = Kit(Path(args.pcells), gdstk.Library("scratch", unit=1e-6, precision=1e-9))
    draw(kit, kit.library)
    kit.generate()
    library = gdstk.Library("dabtrim", unit=1e-6, precision=1e-9)
    kit.library, kit.cells = library, {}
    top = draw(kit, library)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"integrator: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
