"""Agreement of the real-number model with the transistors on DC output.

    python3 -m dabtrim.agreement [--step 1n]

Runs from signoff as a command bench at one corner: the block parameters, the
whole macro at densities 0.25 and 0.75 from the settled start (each in a
process of its own), and the model with the same bits.
"""

import argparse
import os
from pathlib import Path

import numpy as np

from . import CARRIER_PERIOD
from .fullloop import quiet_window
from .measure import balanced_average, pairs_per_period, stream_mean
from .session import Session, supervised
from .stream import modulate, pwl_points, schedule, write_source
from .trim import collect_file, fork_run
from .waveform import MeasureError, command, print_figure, read_table

US = 1e-6
ROOT = Path(__file__).resolve().parents[1]
SEED = 1
DENSITIES = (0.25, 0.75)
FULL_SCALE = 0.9

# The transistors run one transient, as the dc bench does: density 0.25 from the settled start,
# then 0.75 from STEP_AT. At slow_cold the operating point from the settled start at 0.75 fails
# (gmin and source stepping) and the bridge stays latched high, while the start at 0.25 holds
# at every corner. Each window takes off the charge that it leaves on C1, and is the first
# with quiet ends (dabtrim.fullloop.window_starts) within a carrier period of its planned
# start. On 62 us runs of this transient at tt and slow_cold, 5-period windows with quiet ends
# read within 0.2 mV of one another from 2 us after the settled start on, and within 0.4 mV
# from 8 us after the step on, against 2.9 mV with any ends (doc/ci_time.rst).
LOW_START = 2.6 * US
STEP_AT = 12.8 * US
HIGH_START = STEP_AT + 8 * US
PERIODS = 5
SEARCH = CARRIER_PERIOD
STOP = HIGH_START + SEARCH + PERIODS * CARRIER_PERIOD + 0.2 * US
WINDOWS = {0.25: LOW_START, 0.75: HIGH_START}
STEP = "5n"
STATE = ["v(xdut.intp)", "v(xdut.intm)", "v(xdut.vgp)", "v(xdut.vgm)"]

# The model starts from its own state and gives no C1 voltage, so it is read over a long
# window once it has settled. The charge left on C1 at the ends moved 13-period windows of the
# model by up to 2.6 mV at tt; 130 periods bring that under 0.3 mV and take a few seconds.
MODEL_START = 26
MODEL_PERIODS = 130
MODEL_STOP = (MODEL_START + MODEL_PERIODS + 1) * CARRIER_PERIOD


def stream_bits(density, stop, seed=SEED):
    return modulate(schedule(stop, [(0, density)]), seed)


def window_error(average, bits, start, stop, reference=FULL_SCALE):
    """Bridge average less the ideal output of the stream's own mean over the window."""
    return average - reference * (2 * stream_mean(bits, start, stop) - 1)


def model_window(period_starts, averages, first, count):
    """Mean of count whole carrier periods from period number first, with its span."""
    period_starts, averages = np.asarray(period_starts), np.asarray(averages)
    if len(averages) < first + count or first < 0 or count < 1:
        raise MeasureError(f"the model gave {len(averages)} carrier periods, not {first + count}")
    start = period_starts[first]
    expected = start + np.arange(count) * CARRIER_PERIOD
    if not np.allclose(period_starts[first:first + count], expected, atol=1e-12):
        raise MeasureError("the model's carrier periods are not consecutive")
    return float(np.mean(averages[first:first + count])), start, start + count * CARRIER_PERIOD


def agreement(transistor_errors, model_errors):
    """Per-density |model - transistors| in % of full scale, and the larger."""
    if len(transistor_errors) != len(model_errors) or not transistor_errors:
        raise MeasureError("every density needs a transistor and a model figure")
    figures = [abs(model - transistor) / FULL_SCALE * 100 for transistor, model in zip(transistor_errors, model_errors)]
    return figures, max(figures)


def deck(header, netlist, density, stream):
    lines = ["dabtrim agreement", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{ROOT / "benches" / "full_loop.inc"}"', f'.include "{ROOT / "benches" / "trim_pins.inc"}"',
             f'.include "{stream}"', "vsupply supply 0 {vdd}", f".param density={density}",
             f'.include "{ROOT / "benches" / "settled_start.inc"}"', ".end"]
    return "\n".join(lines) + "\n"


def transistor_windows(table, bits, time_constant):
    """Start, bridge average and its error against the stream of each density's window."""
    found = []
    for density in DENSITIES:
        start = quiet_window(table["scale"], table["bridge"], bits, WINDOWS[density], PERIODS, SEARCH)
        least, _ = pairs_per_period(table["scale"], table["bridge"], 0.0, start, PERIODS)
        if least < 1:
            raise MeasureError(f"the bridge stopped switching in the window at density {density:g}: the loop has lost lock")
        average = balanced_average(table["scale"], table["bridge"], table["stored"], start, PERIODS, time_constant,
                                   multiple=1)
        found.append((start, average, window_error(average, bits, start, start + PERIODS * CARRIER_PERIOD)))
    return found


def transistor_run(place, header, netlist, bits, time_constant, step):
    """The step run's windows (transistor_windows)."""
    place = Path(place)
    stream = place / "stream.inc"
    write_source(stream, "vdinbits", "dinbits", pwl_points(bits))
    (place / "agreement.sp").write_text(deck(header, netlist, DENSITIES[0], stream))
    os.chdir(place)
    simulator = Session(place, place / "agreement.sp")
    for line in ["set wr_singlescale", "set wr_vecnames", f"save v(outp) v(outm) {' '.join(STATE)}",
                 f"tran {step} {STOP:.6e}", "let bridge = v(outp) - v(outm)",
                 "let stored = (v(xdut.intm) - v(xdut.vgp)) - (v(xdut.intp) - v(xdut.vgm))",
                 "wrdata window.dat bridge stored"]:
        simulator.command(line)
    return transistor_windows(read_table(place / "window.dat", ["bridge", "stored"]), bits, time_constant)


def run(folder, header, netlist, step=STEP):
    from .blocks import extract
    from .model import simulate

    folder = Path(folder)
    params = extract(folder / "params", header, netlist)
    time_constant = params["rfb_ohm"] * params["c1_f"]
    streams = {density: stream_bits(density, MODEL_STOP + 1 * US) for density in DENSITIES}
    step_stream = modulate(schedule(STOP + 1 * US, [(0, DENSITIES[0]), (STEP_AT, DENSITIES[1])]), SEED)

    # the transistors in a process of their own while the model runs
    def produce():
        found = transistor_run(folder / "transistors", header, netlist, step_stream, time_constant, step)
        return " ".join(f"{start!r} {average!r} {error!r}" for start, average, error in found)
    pipe = fork_run(folder, "transistors", produce)

    models = []
    for density in DENSITIES:
        place = folder / f"model_{density:g}"
        place.mkdir(exist_ok=True)
        _, _, (starts, averages) = simulate(params, streams[density], MODEL_STOP, place, periods=True)
        average, start, stop = model_window(starts, averages, MODEL_START, MODEL_PERIODS)
        halves = [model_window(starts, averages, MODEL_START + half * MODEL_PERIODS // 2, MODEL_PERIODS // 2)
                  for half in (0, 1)]
        models.append((average, window_error(average, streams[density], start, stop),
                       [window_error(value, streams[density], first, last) for value, first, last in halves]))

    words = [float(word) for word in collect_file(folder, "transistors", pipe).split()]
    if len(words) != 3 * len(DENSITIES):
        raise MeasureError(f"the transistor run gave {len(words)} numbers, not {3 * len(DENSITIES)}")
    transistors = [tuple(words[index:index + 3]) for index in range(0, len(words), 3)]
    per_density, worst = agreement([error for _, _, error in transistors], [error for _, error, _ in models])
    return {"transistors": transistors, "models": models, "per_density": per_density, "worst": worst}


def report(result):
    for density, (start, average, error), (model, model_error, earlier), figure in zip(
            DENSITIES, result["transistors"], result["models"], result["per_density"]):
        label = f"{round(density * 100)}"
        print_figure(f"transistor_{label}_start_us", start * 1e6)
        print_figure(f"transistor_{label}_v", average)
        print_figure(f"transistor_{label}_error_mv", error * 1e3)
        print_figure(f"model_{label}_v", model)
        print_figure(f"model_{label}_error_mv", model_error * 1e3)
        print(f"# model at {label}%: its two halves read {earlier[0] * 1e3:+.3f} and {earlier[1] * 1e3:+.3f} mV "
              f"against the stream")
        print_figure(f"error_{label}_pct_fs", figure)
    print_figure("error_pct_fs", result["worst"])
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dabtrim.agreement")
    parser.add_argument("--step", default=STEP)
    step = parser.parse_args(argv).step
    folder, header, netlist = (os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST"))
    if not (folder and header and netlist):
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return supervised(lambda: report(run(folder, header, netlist, step)), folder)


if __name__ == "__main__":
    command(main)
