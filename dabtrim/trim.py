"""Trim bench: one mismatch sample, trimmed at 27 C and 1.2 V, then held over supply and temperature.

    python3 -m dabtrim.trim

Runs from signoff as a command bench. The circuit is loaded into ngspice once
(dabtrim.session), and every window runs in a process forked from it, so all
of them hold the same mismatch draw. Codes 16 and 48 give the offset and the
DAC step, and the trim engine's RTL (dabtrim.engine) picks the code against
trim_sense set to that offset and step. The chosen
code is then measured at 27 C and 1.2 V, and at 0 C and 70 C, 1.1 V and
1.32 V. Each process prints the mismatch of two master-bias devices, and the
bench fails unless all seven agree.
"""

import os
import re
from pathlib import Path

from . import IDLE_PERIOD
from .engine import select_code
from .measure import balanced_average
from .session import Session, supervised
from .search import HIGH_CODE, LOW_CODE, linear_offset
from .waveform import MeasureError, command, print_figure, read_table

US = 1e-6
ROOT = Path(__file__).resolve().parents[1]

TRIM_SUPPLY, TRIM_TEMP = 1.2, 27.0
HELD = [(0.0, 1.1), (0.0, 1.32), (70.0, 1.1), (70.0, 1.32)]

# Windows take off the charge that they leave on C1 (dabtrim.measure.balanced_average),
# so a window from the settled start reads as later ones do after a short settling. On
# sample 1 at tt, 5-period windows from 3.4 us read within 0.06 mV of the 13-period window
# from 5 us in all seven runs, at reltol 1e-4 and 1e-5, and on samples 1 and 2 windows from
# 1.8 us read within 0.034 mV of those from 3.4 us in all 28 runs (doc/ci_time.rst). The
# correction reads C1's voltage at the window's ends, so they must stay clear of the bridge
# edges (0.03 and 0.53 of a carrier period here): ends within 50 ns of an edge read up to
# 0.6 mV off. From 1.8 us, as from 3.4 us, the ends sit at 0.125; the held supplies have
# ramped by 1.2 us.
SETTLE = 1.8 * US
# Each window is read twice, half a stream period apart, so the idle stream's partial cycle
# at its ends is balanced and the window need not hold 13 periods. On sample 1 (seed 1) at tt,
# read from 5 us, every window came within 0.05 mV of its 13-period reading at 5 periods,
# against 0.10 mV at 4 and 0.11 mV at 6.
PERIODS = 5
WINDOW = PERIODS * 1.6 * US
STOP = SETTLE + WINDOW + IDLE_PERIOD / 2 + 0.2 * US
# At the other benches' 5 ns step a window at tt read 0.4 mV above a run at reltol 1e-6 on an
# earlier design. On samples 1 and 2 at tt, against reltol 1e-5 at a 1 ns step, the fourteen
# windows read 0.03 to 0.14 mV high at a 2 ns step, 0.07 to 0.19 mV at 1 ns and 0.07 to
# 0.23 mV at 5 ns, every step choosing the same codes; 2 ns took 0.74 of the CPU time of 1 ns
# (doc/ci_time.rst).
STEP = "2n"
# Rfb (200 kohm) times C1 (20.0 pF), typical at 27 C; 0.7 % apart at 0 C and 70 C
FEEDBACK_RC = 4.0 * US
STATE = ["v(xdut.intp)", "v(xdut.intm)", "v(xdut.vgp)", "v(xdut.vgm)"]
# A held supply ramps from the trim supply, because the loop started straight at 1.1 V
# from the settled start took 40 us to recover (tt, 0 C).
RAMP = (0.2 * US, 1.2 * US)
FINGERPRINT = ["@n.xdut.xbias.xcore.xm1.nsg13_lv_pmos[delvto]", "@n.xdut.xbias.xcore.xm2.nsg13_lv_pmos[delvto]"]


def bit_points(code):
    """PWL lists (0 or 1) for TRIM5..TRIM0."""
    return [f"0 {code >> bit & 1} 1 {code >> bit & 1}" for bit in reversed(range(6))]


def supply_points(level):
    return f"0 {level} 1 {level}"


def ramp_points(target):
    return f"0 {TRIM_SUPPLY} {RAMP[0]:.6e} {TRIM_SUPPLY} {RAMP[1]:.6e} {target} 1 {target}"


def deck(header, netlist):
    """The circuit: the whole macro on its harness, idle stream, trim pins from alterable PWL sources."""
    lines = ["dabtrim trim sample", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{ROOT / "cells" / "dabtrim.spice"}"', f'.include "{ROOT / "benches" / "full_loop.inc"}"',
             ".param density=0.5", f'.include "{ROOT / "benches" / "settled_start.inc"}"',
             f"vsupply supply 0 PWL({supply_points(TRIM_SUPPLY)})",
             "vdinbits dinbits 0 PULSE(0 1 0 1n 1n 47.828125n 97.65625n)"]
    for bit, points in zip(reversed(range(6)), bit_points(32)):
        lines += [f"vtrimbit{bit} trimbit{bit} 0 PWL({points})", f"btrim{bit} trim{bit}_s 0 v=v(trimbit{bit})*v(supply)",
                  f"rtrim{bit} trim{bit}_s TRIM{bit} 100"]
    return "\n".join(lines + [".end"]) + "\n"


def alter_code(code):
    return [f"alter @vtrimbit{bit}[pwl] = [ {points} ]" for bit, points in zip(reversed(range(6)), bit_points(code))]


def transient(simulator, name, temperature, supply):
    """Bridge average over the window of one transient, less the charge that the window
    leaves on C1. supply is a PWL list for the supply source.
    """
    setup = [f"option temp={temperature:g}", f"alter @vsupply[pwl] = [ {supply} ]", f"save v(outp) v(outm) {' '.join(STATE)}"]
    finish = ["let bridge = v(outp) - v(outm)", "let stored = (v(xdut.intm) - v(xdut.vgp)) - (v(xdut.intp) - v(xdut.vgm))",
              f"wrdata {name}.dat bridge stored"]
    for line in setup + [f"tran {STEP} {STOP:.6e}"] + finish:
        simulator.command(line)
    table = read_table(simulator.folder / f"{name}.dat", ["bridge", "stored"])
    return balanced_average(table["scale"], table["bridge"], table["stored"], SETTLE, PERIODS, FEEDBACK_RC,
                            stream_period=IDLE_PERIOD)


def fingerprint(simulator):
    """The mismatch draw of two devices, as printed."""
    values = []
    for name in FINGERPRINT:
        match = re.search(r"=\s*(\S+)", simulator.command(f"print {name}"))
        if not match:
            raise MeasureError(f"ngspice printed no value for {name}")
        values.append(match[1])
    return " ".join(values)


def fork_run(folder, name, produce):
    """Runs produce() in a supervised process of its own, which writes the text it returns to
    FOLDER/NAME/result.txt; returns the read end of a pipe that closes once every process of
    that run has ended."""
    place = folder / name
    place.mkdir(exist_ok=True)
    read, write = os.pipe()
    if os.fork() == 0:
        os.close(read)

        def body():
            (place / "result.txt").write_text(produce() + "\n")
            return 0

        status = 1
        try:
            status = supervised(body, place)
        finally:
            os._exit(status)
    os.close(write)
    return read


def collect_file(folder, name, pipe):
    """Waits for a forked run and returns the text it wrote."""
    while os.read(pipe, 100):
        pass
    os.close(pipe)
    place = folder / name
    status = place / "session.status"
    if not status.is_file() or status.read_text().strip() != "0":
        raise MeasureError(f"the {name} run failed; see {place}")
    return (place / "result.txt").read_text().strip()


def measure(simulator, name, code, temperature, supply):
    """Offset at a code, with the mismatch draw that the process saw."""
    for line in alter_code(code):
        simulator.command(line)
    offset = transient(simulator, name, temperature, supply)
    return f"{offset!r} {fingerprint(simulator)}"


def forked(simulator, folder, runs):
    """Runs each (name, code, temperature, supply) in a process of its own; offsets and draws."""
    pipes = [fork_run(folder, run[0], lambda run=run: measure(simulator, *run)) for run in runs]
    results = [collect_file(folder, run[0], pipe).split(" ", 1) for run, pipe in zip(runs, pipes)]
    return [float(offset) for offset, _ in results], [mark for _, mark in results]


def trim_sample(folder, header, netlist):
    folder = Path(folder)
    (folder / "trim.sp").write_text(deck(header, netlist))
    os.chdir(folder)
    simulator = Session(folder, folder / "trim.sp")
    for line in ["set wr_singlescale", "set wr_vecnames"]:
        simulator.command(line)
    trim_point = (TRIM_TEMP, supply_points(TRIM_SUPPLY))

    # offset and DAC step at 27 C, 1.2 V
    (low, high), marks = forked(simulator, folder, [(f"code_{code}", code, *trim_point) for code in (LOW_CODE, HIGH_CODE)])
    offset_at, step = linear_offset(low, high)
    code = select_code(offset_at(32), step, TRIM_SUPPLY, folder / "engine")

    # the chosen code at 27 C, 1.2 V and held at the four corners of supply and temperature
    runs = [("trimmed", code, *trim_point)]
    runs += [(f"held_{temperature:g}c_{supply:g}v", code, temperature, ramp_points(supply)) for temperature, supply in HELD]
    offsets, held_marks = forked(simulator, folder, runs)
    mark = marks[0]
    if any(other != mark for other in marks + held_marks):
        raise MeasureError(f"the runs saw different mismatch draws: {marks + held_marks}")

    untrimmed = offset_at(32)
    return {"untrimmed": untrimmed, "step": step, "code": code, "offsets": offsets, "fingerprint": mark}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return supervised(lambda: report(trim_sample(folder, header, netlist)), folder)


def report(result):
    print_figure("untrimmed_mv", abs(result["untrimmed"]) * 1e3)
    print_figure("untrimmed_signed_mv", result["untrimmed"] * 1e3)
    print_figure("step_mv", result["step"] * 1e3)
    print_figure("code", result["code"])
    print(f"# mismatch of the master-bias pair in every process: {result['fingerprint']}")
    conditions = ["27C_1.2V", "0C_1.1V", "0C_1.32V", "70C_1.1V", "70C_1.32V"]
    for condition, offset in zip(conditions, result["offsets"]):
        print(f"# {condition}: {offset * 1e3:+.3f} mV")
        print_figure("offset_mv", abs(offset) * 1e3)
    return 0


if __name__ == "__main__":
    command(main)
