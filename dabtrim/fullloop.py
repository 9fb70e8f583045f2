"""Streams and figures of the whole-macro benches.

    python3 -m dabtrim.fullloop streams FOLDER      write every bench's stream
    python3 -m dabtrim.fullloop BENCH               figures from $SIGNOFF_DIR/BENCH.dat

BENCH is dc, idle, power, fullscale or tone. Each bench's stream, run length
and averaging windows are set here together, so a deck's .tran only has to
cover the last window; a window outside the run fails.
"""

import argparse
import os
from pathlib import Path

import numpy as np

from . import CARRIER_PERIOD
from .measure import fundamental, pairs_per_period, period_average
from .stream import modulate, pwl_points, schedule, write_source
from .waveform import MeasureError, command, print_figure, read_table

SEED = 1
US = 1e-6

# Density segments (start, density) and windows (start, carrier periods).
DC = {"segments": [(0, 0.25), (31 * US, 0.75)], "stop": 62 * US, "windows": [(10 * US, 13), (41 * US, 13)]}
POWER = {"segments": [(0, 0.804)], "stop": 31 * US, "window": (10 * US, 13)}
IDLE = {"window": (25 * US, 13)}
FULLSCALE = {"segments": [(0, 0.95)], "stop": 26 * US, "window": (5 * US, 13)}
# The tone period holds 100 carrier periods, and the window one tone period. Windows from
# 15 to 30 us read within 0.13 % of each other at every corner, so it starts 20 us in.
TONE = {"frequency": 6.25e3, "amplitude": 0.5, "stop": 181 * US, "window": 20 * US}

STREAMS = {"dc": DC, "power": POWER, "fullscale": FULLSCALE}

# On-chip rails, each as its error against its pin's source, and the bridge switches.
RAILS = {"vdda": ("vdda_error", "supply_v"), "vddp": ("vddp_error", "supply_v"), "vref": ("vref_error", "vref_v")}
SWITCHES = ("pp", "pm", "np", "nm")
STRESS_COLUMNS = [f"{switch}_{pair}" for switch in SWITCHES for pair in ("ds", "dg")]
PACKAGE_COLUMNS = ["supply_v", "vref_v", "vdda_error", "vddp_error", "vref_error", *STRESS_COLUMNS]


def write_streams(folder, seed=SEED):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, plan in STREAMS.items():
        bits = modulate(schedule(plan["stop"], plan["segments"]), seed)
        write_source(folder / f"{name}.inc", "vdinbits", "dinbits", pwl_points(bits))
    bits = modulate(schedule(TONE["stop"], sine=(TONE["frequency"], TONE["amplitude"], 0)), seed)
    write_source(folder / "tone.inc", "vdinbits", "dinbits", pwl_points(bits))


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def dc_figures(table, reference):
    (low_start, low_periods), (high_start, high_periods) = DC["windows"]
    low = period_average(table["scale"], table["bridge"], low_start, low_periods)
    high = period_average(table["scale"], table["bridge"], high_start, high_periods)
    (_, low_density), (step, high_density) = DC["segments"]
    ideal = reference * 2 * (high_density - low_density)
    return {"bridge_low_v": low, "bridge_high_v": high, "offset_mv": (low + high) / 2 * 1e3,
            "gain_error_pct": abs((high - low) / ideal - 1) * 100,
            "overshoot_pct": step_overshoot(table["scale"], table["bridge"], step, low, high) * 100}


def step_overshoot(time, values, step, initial, final):
    """Overshoot of the per-carrier-period averages after a step, as a fraction of the step."""
    averages = []
    start = step
    while start + CARRIER_PERIOD <= time[-1]:
        averages.append(period_average(time, values, start, 1, multiple=1))
        start += CARRIER_PERIOD
    if not averages:
        raise MeasureError("no whole carrier period follows the step")
    size = final - initial
    peak = max(averages) if size > 0 else min(averages)
    return max(0.0, (peak - final) / size)


def power_figures(table):
    start, periods = POWER["window"]
    supply = period_average(table["scale"], table["supply_w"], start, periods)
    load = period_average(table["scale"], table["load_w"], start, periods)
    if supply <= 0:
        raise MeasureError(f"the supply delivers {supply * 1e3:.4g} mW")
    figures = {"load_mw": load * 1e3, "supply_mw": supply * 1e3, "efficiency_pct": load / supply * 100}
    return figures | package_figures(table, start, periods)


def window_peak(time, values, start, periods):
    """Largest magnitude over whole carrier periods from start."""
    stop = start + periods * CARRIER_PERIOD
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is not inside the run")
    inside = (time >= start) & (time <= stop)
    return float(np.max(np.abs(values[inside])))


def package_figures(table, start, periods):
    """Worst rail excursion in % of its pin's source, and each switch's peak Vds and Vdg."""
    figures = {}
    for rail, (error, source) in RAILS.items():
        if np.any(table[source] <= 0):
            raise MeasureError(f"the pin source {source} is not positive")
        share = table[error] / table[source]
        figures[f"{rail}_excursion_pct"] = window_peak(table["scale"], share, start, periods) * 100
    for column in STRESS_COLUMNS:
        figures[f"switch_{column}_v"] = window_peak(table["scale"], table[column], start, periods)
    figures["switch_peak_v"] = max(figures[f"switch_{column}_v"] for column in STRESS_COLUMNS)
    return figures


def idle_figures(table):
    start, periods = IDLE["window"]
    return {"supply_ua": period_average(table["scale"], table["supply_a"], start, periods) * 1e6}


def fullscale_figures(table, supply):
    start, periods = FULLSCALE["window"]
    figures = {}
    for name, column in (("a", "compa"), ("b", "compb")):
        figures[name] = pairs_per_period(table["scale"], table[column], supply / 2, start, periods)
    return figures


def tone_figures(table, reference):
    amplitude, _ = fundamental(table["scale"], table["bridge"], TONE["frequency"], TONE["window"])
    ideal = TONE["amplitude"] * reference
    return {"amplitude_v": amplitude, "amplitude_error_pct": abs(amplitude / ideal - 1) * 100}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("bench", choices=["streams", "dc", "idle", "power", "fullscale", "tone"])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    if args.bench == "streams":
        write_streams(args.folder)
        return 0

    path = Path(args.folder) / f"{args.bench}.dat"
    if args.bench == "dc":
        figures = dc_figures(read_table(path, ["bridge"]), environment("vref"))
    elif args.bench == "power":
        figures = power_figures(read_table(path, ["supply_w", "load_w", *PACKAGE_COLUMNS]))
    elif args.bench == "idle":
        figures = idle_figures(read_table(path, ["supply_a"]))
    elif args.bench == "tone":
        figures = tone_figures(read_table(path, ["bridge"]), environment("vref"))
    else:
        table = read_table(path, ["compa", "compb", *PACKAGE_COLUMNS])
        counts = fullscale_figures(table, environment("vdd"))
        # Both outputs are judged, each by its least and its most.
        for name in ("a", "b"):
            least, most = counts[name]
            print_figure("pairs_per_period", least)
            print_figure("pairs_per_period", most)
        figures = package_figures(table, *FULLSCALE["window"])
    for name, value in figures.items():
        print_figure(name, value)
    return 0


if __name__ == "__main__":
    command(main)
