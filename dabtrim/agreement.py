"""Agreement of the real-number model with the transistors on DC output.

    python3 -m dabtrim.agreement

Runs from signoff as a command bench at one corner: the block parameters, the
dc bench's transient of the whole macro (density 0.25 from the settled start,
then 0.75), and the model on constant streams of both densities.
"""

import os
from pathlib import Path

import numpy as np

from . import CARRIER_PERIOD, fullloop
from .fullloop import quiet_window
from .measure import balanced_average, pairs_per_period, stream_mean
from .session import supervised
from .stream import modulate, schedule
from .trim import collect_file, fork_run
from .waveform import MeasureError, command, print_figure, read_table

US = 1e-6
ROOT = Path(__file__).resolve().parents[1]
SEED = 1
DENSITIES = (0.25, 0.75)
FULL_SCALE = 0.9

# The transistors are the dc bench's transient (dabtrim.run keeps it, so at a corner it runs
# once for both benches): density 0.25 from the settled start, then 0.75 from the step. At
# slow_cold the operating point from the settled start at 0.75 fails (gmin and source
# stepping) and the bridge stays latched high, while the start at 0.25 holds at every corner.
# Each window takes off the charge that it leaves on C1, and is the first with quiet ends
# (dabtrim.fullloop.window_starts) within a carrier period of its planned start. On 62 us runs
# of this transient at tt and slow_cold, 5-period windows with quiet ends read within 0.2 mV of
# one another from 2 us after the settled start on, and within 0.4 mV from 8 us after the step
# on, against 2.9 mV with any ends (doc/ci_time.rst).
(_, _), (STEP_AT, _) = fullloop.DC["segments"]
STOP = fullloop.DC["stop"]
LOW_START = 2.6 * US
HIGH_START = STEP_AT + 8 * US
PERIODS = 5
SEARCH = CARRIER_PERIOD
WINDOWS = {0.25: LOW_START, 0.75: HIGH_START}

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


def transistor_run(place, header, netlist, time_constant):
    """The windows (transistor_windows) of the dc bench's transient at this corner."""
    from .run import simulate

    place = Path(place)
    place.mkdir(parents=True, exist_ok=True)
    simulate(place, "dc", header, netlist)
    table = read_table(place / "dc.dat", ["bridge", "stored"])
    return transistor_windows(table, fullloop.plan_bits(fullloop.DC), time_constant)


def run(folder, header, netlist):
    from .blocks import extract
    from .model import simulate

    folder = Path(folder)
    params = extract(folder / "params", header, netlist)
    time_constant = params["rfb_ohm"] * params["c1_f"]
    streams = {density: stream_bits(density, MODEL_STOP + 1 * US) for density in DENSITIES}

    # the transistors in a process of their own while the model runs
    def produce():
        found = transistor_run(folder / "transistors", header, netlist, time_constant)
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
    if argv:
        raise MeasureError("usage: python3 -m dabtrim.agreement")
    folder, header, netlist = (os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST"))
    if not (folder and header and netlist):
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return supervised(lambda: report(run(folder, header, netlist)), folder)


if __name__ == "__main__":
    command(main)
