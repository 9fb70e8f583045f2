"""Block simulations that give the real-number model its parameters at one corner.

    python3 -m dabtrim.blocks [--jobs N]

Runs from signoff as a command bench (model_params) and writes $SIGNOFF_DIR/params.txt.
"""

import argparse
import math
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import CLOCK_HZ, shared
from .charge import SETTLE, bridge_charges, stream_charges
from .measure import edges, period_average
from .waveform import MeasureError, command, read_table

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
JOBS = 3
# ngspice's own limit; the longest deck takes about a minute at tt
TIMEOUT = 900

PERIOD_BITS = 33
# OUTP high for these many of the 33 bits: bridge levels near -0.45, 0 and +0.45 V
LEVEL_DUTIES = {1.1: (10, 16, 23), 1.2: (10, 16, 23), 1.32: (11, 16, 22)}

LOAD = {"l_h": 100e-6, "rpar_ohm": 7854.0, "cload_f": 80e-9, "rload_ohm": 36.0, "rpin_ohm": 0.1}

DECKS = {
    "passives": ["dac_high_v", "dac_low_v", "rin_ohm", "rfb_ohm", "r2_ohm", "rtri_ohm", "c1_f", "cz_f", "c2_f"],
    "ota1": ["ota1_gain", "ota1_gbw_hz"],
    "ota2": ["ota2_gain", "ota2_gbw_hz"],
    "carrier": ["carrier_vpp_v"],
    "comparator": ["cmp_delay_up_s", "cmp_delay_down_s", "dead_time_ab_s", "dead_time_ba_s", "cmp_offset_v"],
    "bridge": ["ron_high_ohm", "ron_low_ohm", "diode_v", "bridge_delay_s", "bridge_off_delay_s"],
}
CHARGE_FIGURES = ["int_top", "int_bottom"]

# figures with the range outside which the block is off its operating point
# diode_v is the outputs' mean peak past their rails in the dead time. With the switch gates
# parked near threshold it is small, and at tt the outgoing high side still carries OUTP's
# load current for part of the dead time.
SANE = {
    "dac_high_v": (0.5, 1.0), "dac_low_v": (-0.05, 0.1), "rin_ohm": (1.2e5, 3e5), "rfb_ohm": (1.2e5, 3e5),
    "r2_ohm": (7e5, 1.8e6), "rtri_ohm": (1.4e5, 3.6e5), "c1_f": (1.2e-11, 3e-11), "cz_f": (3e-12, 8e-12),
    "c2_f": (6e-12, 1.5e-11), "ota1_gain": (100, 1e7), "ota1_gbw_hz": (1e5, 1e9), "ota2_gain": (30, 1e6),
    "ota2_gbw_hz": (1e5, 1e9), "carrier_vpp_v": (0.1, 1.0), "cmp_delay_s": (0, 3e-8), "cmp_offset_v": (-0.02, 0.02),
    "dead_time_s": (5e-10, 3e-8), "ron_high_ohm": (0.05, 5), "ron_low_ohm": (0.05, 5), "diode_v": (0.0, 1.0),
    "bridge_delay_s": (0, 3e-8),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# The operating point's gmin stepping warns of singular matrices on its way; only what
# stops a run counts.
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unknown subckt|could not find|unable to open|^(?!\s*warning).*\bfailed\b", re.I | re.M)


# netlists

def subcircuit(text, name):
    """Instances of one .subckt as (name, nodes, model, parameters), continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        raw = raw.split(";")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    devices, inside, found = [], False, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == name.lower()
            found = found or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x":
            # the model is the last word before the first parameter
            model = next((index for index, word in enumerate(words) if "=" in word), len(words)) - 1
            if model > 1:
                devices.append((words[0], words[1:model], words[model].lower(), " ".join(words[model + 1:])))
    if not found:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    return devices


def resistor_chains(devices, start):
    """Series rppd chains from a node, as (far node, devices); a node inside a chain touches
    exactly two rppd bars and nothing else."""
    resistors = [device for device in devices if device[2] == "rppd"]
    touching = {}
    for device in devices:
        ends = device[1][:2]
        for node in ends:
            touching.setdefault(node.lower(), []).append(device)
    chains = []
    for first in (device for device in resistors if start.lower() in (node.lower() for node in device[1][:2])):
        chain, node, current = [first], start.lower(), first
        while True:
            ends = [end.lower() for end in current[1][:2]]
            node = ends[1] if ends[0] == node else ends[0]
            others = [device for device in touching.get(node, []) if device is not current]
            if len(others) == 1 and others[0][2] == "rppd" and others[0] not in chain:
                current = others[0]
                chain.append(current)
            else:
                break
        chains.append((node, chain))
    return chains


def capacitors_between(devices, first, second):
    pair = {first.lower(), second.lower()}
    return [device for device in devices if device[2] == "cap_cmim" and {node.lower() for node in device[1][:2]} == pair]


def copy_lines(devices, prefix, nodes):
    """The devices again, each end renamed through nodes; inner nodes get the prefix."""
    lines = []
    for index, (_, ends, model, rest) in enumerate(devices):
        mapped = [nodes.get(end.lower(), f"{prefix}_{end.lower()}") for end in ends[:2]]
        bulk = " 0" if model == "rppd" else ""
        lines.append(f"x{prefix}{index} {mapped[0]} {mapped[1]}{bulk} {model} {rest}")
    return lines


def passive_parts(netlist_text):
    """DAC nodes of the drawn integrator and passives.inc: the drawn R2, Rtri, C1, Cz and C2."""
    integrator = subcircuit(netlist_text, "integrator")
    chains = {side: resistor_chains(integrator, side) for side in ("VGP", "VGM")}
    dac = {}
    for side, feedback in (("VGP", "outm"), ("VGM", "outp")):
        far = [node for node, chain in chains[side] if node != feedback]
        if len(far) != 1 or feedback not in [node for node, _ in chains[side]]:
            raise MeasureError(f"{side} of the integrator does not meet exactly one Rin and one Rfb chain")
        dac[side] = far[0]
    c1 = capacitors_between(integrator, "VGP", "INTM")
    carrier = subcircuit(netlist_text, "carrier_integrator")
    r2 = [chain for node, chain in resistor_chains(carrier, "INTP") if node == "vgp"]
    rtri = [chain for node, chain in resistor_chains(carrier, "vgp") if node == "sqwp"]
    cz = capacitors_between(carrier, "vgp", "INTP")
    c2 = capacitors_between(carrier, "vgp", "CARM")
    if not (c1 and cz and c2 and len(r2) == 1 and len(rtri) == 1):
        raise MeasureError("the netlist lacks C1, Cz, C2, R2 or Rtri where the extraction looks for them")

    lines = []
    for name, devices, far, near in (("r2", r2[0], "vgp", "intp"), ("rtri", rtri[0], "sqwp", "vgp")):
        lines += [f"vt{name} t{name} 0 dc 1"] + copy_lines(devices, name, {near: f"t{name}", far: "0"})
    for name, devices, bottom in (("c1", c1, "intm"), ("cz", cz, "intp"), ("c2", c2, "carm")):
        lines += [f"vt{name} t{name} 0 dc 0 ac 1"] + copy_lines(devices, name, {"vgp": f"t{name}", bottom: "0"})
    return dac["VGP"], dac["VGM"], "\n".join(lines) + "\n"


# decks

def deck_text(name, header, netlist, before=""):
    """A block deck with the corner's header and cells, its includes made absolute."""
    path = BENCHES / f"model_{name.split('_')[0]}.sp"
    body = path.read_text().splitlines()
    title, body = body[0], body[1:]
    resolved = []
    for line in body:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and match[1].startswith(".."):
            line = f'.include "{(BENCHES / match[1]).resolve()}"'
        resolved.append(line)
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', before, *resolved]) + "\n"


def figures(log):
    """name = number lines of a run; an error line fails it."""
    if found := FAILED.search(log):
        raise MeasureError(f"ngspice: {found.group(0).strip()}")
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    return values


def run_deck(folder, name, text, wanted):
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(text)
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"{name}: ngspice did not run ({error})") from None
    log = result.stdout + result.stderr
    (place / "run.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}; see {place / 'run.log'}")
    try:
        values = figures(log)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}; see {place / 'run.log'}") from None
    missing = [figure for figure in wanted if figure not in values]
    if missing:
        raise MeasureError(f"{name}: no {', '.join(missing)} in {place / 'run.log'}")
    values["seconds"] = time.monotonic() - start
    return values


# charges

def level_charges(table, conductance, high, index):
    """Parameters of one bridge level from its edges.dat table."""
    time, error = table["scale"], table["vgdiff"] * conductance
    period = PERIOD_BITS / CLOCK_HZ
    periods = int((time[-1] - SETTLE) / period)
    if periods < 1:
        raise MeasureError("the charge run holds no whole bridge period after its settling")
    level = period_average(time, table["bridge"], time[-1] - periods * period, periods, period=period, multiple=1)
    bridge_times = np.concatenate(edges(time, table["outp"], high / 2))
    stream = stream_charges(time, error, table["din"], table["outp"], bridge_times, high)
    # Windows short enough for the 0.47 us phase of a bridge at 0.45 V: one stream period of
    # level on each side of an edge's window, with no gap.
    bridge = bridge_charges(time, error, table["din"], table["outp"], high, after=2, quiet=1, gap=0)
    params = {f"level_{index}_v": level}
    for prefix, found, states in (("qs", stream, ("outp_high", "outp_low")), ("qb", bridge, ("din_high", "din_low"))):
        for edge in ("rise", "fall"):
            for state in states:
                charges = found.get(f"{edge}_{state}")
                if not charges:
                    raise MeasureError(f"level {index}: no {edge} edge with {state.replace('_', ' ')}")
                params[f"{prefix}_{edge}_{state}_{index}_c"] = float(np.mean(charges))
    return params


# parameters

def combine(values, corner):
    """The interface's names from the decks' figures."""
    params = {"vdd_v": corner["vdd"], "vref_v": corner["vref"], "temp_c": corner["temp"]}
    for deck, names in DECKS.items():
        for name in names:
            params[name] = values[deck][name]
    params["cmp_delay_s"] = (params["cmp_delay_up_s"] + params["cmp_delay_down_s"]) / 2
    params["dead_time_s"] = (params["dead_time_ab_s"] + params["dead_time_ba_s"]) / 2
    params |= LOAD
    for name, (low, high) in SANE.items():
        if not low <= params[name] <= high:
            raise MeasureError(f"{name} = {params[name]:.4g} is outside {low:g} to {high:g}: the block is off its operating point")
    return params


def write_params(path, params):
    lines = ["# dabtrim model parameters, SI units, written by python3 -m dabtrim.blocks"]
    for name, value in params.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} has no finite value")
        lines.append(f"{name} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError(line)
            values[words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a 'name value' line") from None
    return values


def corner_from_environment():
    try:
        return {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("vdd", "vref", "temp")}
    except (KeyError, ValueError) as error:
        raise MeasureError(f"the corner's SIGNOFF_VDD, _VREF and _TEMP are needed ({error})") from None


def duties(supply):
    nearest = min(LEVEL_DUTIES, key=lambda level: abs(level - supply))
    return LEVEL_DUTIES[nearest]


def extract(folder, header, netlist, jobs=JOBS, corner=None, store=shared.STORE):
    """The model's parameters at the corner. model_thd and agreement need the same block runs:
    the first bench at a corner runs them and keeps its parameters (dabtrim.shared), and the
    other takes them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = corner or corner_from_environment()
    name = "blocks_" + shared.key(header, netlist, repr(sorted(corner.items()))) + ".txt"
    with shared.kept(name, store) as kept:
        if kept.is_file():
            params = read_params(kept)
            write_params(folder / "params.txt", params)
            print(f"# block runs: taken from another bench's runs with the same header, cells and corner ({kept})")
            return params
        params = run_blocks(folder, header, netlist, jobs, corner)
        shared.keep(folder / "params.txt", kept)
        return params


def run_blocks(folder, header, netlist, jobs, corner):
    dac_p, dac_m, passives = passive_parts(Path(netlist).read_text())
    (folder / "passives").mkdir(exist_ok=True)
    (folder / "passives" / "passives.inc").write_text(passives)

    runs = {name: (deck_text(name, header, netlist), wanted) for name, wanted in DECKS.items()}
    text, wanted = runs["passives"]
    runs["passives"] = (text.replace("{dacp}", dac_p).replace("{dacm}", dac_m), wanted)
    for index, high_bits in enumerate(duties(corner["vdd"])):
        mirror = 1 if 2 * high_bits > PERIOD_BITS else 0
        runs[f"charge_{index}"] = (deck_text("charge", header, netlist, f".param highbits={high_bits} mirror={mirror}"),
                                   CHARGE_FIGURES)

    # longest first
    order = sorted(runs, key=lambda name: not name.startswith("charge"))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_deck, folder, name, *runs[name]) for name in order}
        values = {name: future.result() for name, future in futures.items()}

    params = combine(values, corner)
    conductance = 1 / params["rin_ohm"] + 1 / params["rfb_ohm"]
    for index in range(3):
        table = read_table(folder / f"charge_{index}" / "edges.dat", ["din", "outp", "bridge", "vgdiff"])
        params |= level_charges(table, conductance, corner["vdd"], index)
    if not params["level_0_v"] < params["level_1_v"] < params["level_2_v"]:
        raise MeasureError("the bridge levels do not rise with the duty")
    write_params(folder / "params.txt", params)
    times = " ".join(f"{name} {values[name]['seconds']:.0f} s" for name in order)
    print(f"# block runs: {times}")
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dabtrim.blocks")
    parser.add_argument("--jobs", type=int, default=JOBS)
    jobs = parser.parse_args(argv).jobs
    folder, header, netlist = (os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST"))
    if not (folder and header and netlist):
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    params = extract(folder, header, netlist, jobs)
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    command(main)
