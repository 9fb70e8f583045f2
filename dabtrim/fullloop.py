"""Streams and figures of the whole-macro benches.

    python3 -m dabtrim.fullloop streams FOLDER      write every bench's stream
    python3 -m dabtrim.fullloop BENCH               figures from $SIGNOFF_DIR/BENCH.dat
    python3 -m dabtrim.fullloop settling FOLDER --feedback-rc SECONDS
                                                    sliding windows of a dc run

BENCH is dc, idle, power, fullscale or tone, and dc needs --feedback-rc too. Each
bench's stream, run length and averaging windows are set here together, so a
deck's .tran only has to cover the last window; a window outside the run fails.
"""

import argparse
import os
from pathlib import Path

import numpy as np

from . import BEAT_PERIODS, CARRIER_PERIOD, CLOCK_HZ
from .measure import balanced_average, edges, fundamental, pairs_per_period, period_average, stream_mean
from .stream import modulate, pwl_points, schedule, write_source
from .waveform import MeasureError, command, print_figure, read_table

SEED = 1
US = 1e-6

# Density segments (start, density) and windows (start, carrier periods).
# The dc windows take off the charge left on C1, so they read the same from about 1 us after
# the settled start or the step on. They open 5 us after each, which leaves 5 us of later
# windows in every run to show that the figure has settled.
DC = {"segments": [(0, 0.25), (31 * US, 0.75)], "stop": 62 * US, "windows": [(5 * US, 13), (36 * US, 13)]}
# A dc window's ends sit in the middle of a stream bit that follows an equal one, on the same
# level at both ends, and clear of the bridge edges. The stream reaches the integrator about
# 5 ns late, and with other ends that delay alone scattered 13-period windows by 0.3 to 0.4 mV
# (standard deviation).
DC_CLEARANCE = 60e-9
DC_SEARCH = 2 * CARRIER_PERIOD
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


def plan_bits(plan, seed=SEED):
    return modulate(schedule(plan["stop"], plan["segments"]), seed)


def write_streams(folder, seed=SEED):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, plan in STREAMS.items():
        write_source(folder / f"{name}.inc", "vdinbits", "dinbits", pwl_points(plan_bits(plan, seed)))
    bits = modulate(schedule(TONE["stop"], sine=(TONE["frequency"], TONE["amplitude"], 0)), seed)
    write_source(folder / "tone.inc", "vdinbits", "dinbits", pwl_points(bits))


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def window_starts(time, bridge, bits, first, last, periods, clearance=DC_CLEARANCE, clock=CLOCK_HZ):
    """Starts from first to last of windows of whole carrier periods whose two ends sit mid-bit
    on the same stream level, each after a bit of that level too, and at least clearance from
    every bridge edge."""
    rising, falling = edges(time, bridge, 0.0)
    crossings = np.concatenate((rising, falling))
    length = periods * CARRIER_PERIOD
    found = []
    for index in range(int(np.ceil(first * clock - 0.5)), int(np.floor(last * clock - 0.5)) + 1):
        start = (index + 0.5) / clock
        ends = (start, start + length)
        if ends[0] < time[0] or ends[1] > time[-1]:
            raise MeasureError(f"the window {ends[0]:.4g} to {ends[1]:.4g} s is not inside the run")
        bit = [int(np.floor(end * clock)) for end in ends]
        if bit[1] >= len(bits):
            raise MeasureError(f"the window {ends[0]:.4g} to {ends[1]:.4g} s is not inside the stream")
        if bit[0] < 1 or len({int(bits[number]) for place in bit for number in (place - 1, place)}) != 1:
            continue
        if crossings.size and np.min(np.abs(crossings[:, None] - np.array(ends))) < clearance:
            continue
        found.append(start)
    return found


def dc_window(table, bits, start, periods, reference, time_constant):
    """Bridge average over whole carrier periods less the charge left on C1, and the output
    that the stream's own mean over the same span asks for."""
    if not (np.isfinite(time_constant) and time_constant > 0):
        raise MeasureError(f"Rfb C1 of {time_constant!r} s cannot correct a window")
    average = balanced_average(table["scale"], table["bridge"], table["stored"], start, periods, time_constant)
    ideal = reference * (2 * stream_mean(bits, start, start + periods * CARRIER_PERIOD) - 1)
    return average, ideal


def quiet_window(time, bridge, bits, start, periods, search=DC_SEARCH):
    """The first start from start to start + search of a window with quiet ends."""
    starts = window_starts(time, bridge, bits, start, start + search, periods)
    if not starts:
        raise MeasureError(f"no window from {start * 1e6:.4g} to {(start + search) * 1e6:.4g} us has quiet ends")
    return starts[0]


def dc_windows(table, bits):
    return [(quiet_window(table["scale"], table["bridge"], bits, start, periods), periods) for start, periods in DC["windows"]]


def gain_error(low, low_ideal, high, high_ideal):
    if high_ideal <= low_ideal:
        raise MeasureError("the stream does not rise from the low window to the high one")
    return abs((high - low) / (high_ideal - low_ideal) - 1) * 100


def dc_figures(table, reference, time_constant, bits=None):
    bits = plan_bits(DC) if bits is None else bits
    (low_start, low_periods), (high_start, high_periods) = dc_windows(table, bits)
    low, low_ideal = dc_window(table, bits, low_start, low_periods, reference, time_constant)
    high, high_ideal = dc_window(table, bits, high_start, high_periods, reference, time_constant)
    figure = gain_error(low, low_ideal, high, high_ideal)
    later = [gain for _, _, _, gain in dc_settling(table, reference, time_constant, bits)]

    # The raw per-period averages overshoot towards the corrected levels, where they end up.
    (_, _), (step, _) = DC["segments"]
    return {"low_start_us": low_start * 1e6, "high_start_us": high_start * 1e6,
            "bridge_low_v": low, "bridge_high_v": high,
            "low_error_mv": (low - low_ideal) * 1e3, "high_error_mv": (high - high_ideal) * 1e3,
            "offset_mv": ((low - low_ideal) + (high - high_ideal)) / 2 * 1e3,
            "gain_error_pct": figure, "gain_settling_pct": max(abs(gain - figure) for gain in later),
            "overshoot_pct": step_overshoot(table["scale"], table["bridge"], step, low, high) * 100,
            "feedback_rc_us": time_constant * 1e6}


def dc_settling(table, reference, time_constant, bits=None, lead=None):
    """Gain error with each dc window slid over its half of the run and the other one held:
    (half, start, error against the stream, gain error in %) for every window with quiet
    ends from the bench's own on, or from lead into its half."""
    bits = plan_bits(DC) if bits is None else bits
    windows = dc_windows(table, bits)
    (_, _), (step, _) = DC["segments"]
    held = [dc_window(table, bits, start, periods, reference, time_constant) for start, periods in windows]
    rows = []
    for index, (half, begin, end) in enumerate((("low", 0.0, step), ("high", step, DC["stop"]))):
        planned, periods = windows[index]
        first = planned if lead is None else begin + lead
        for start in window_starts(table["scale"], table["bridge"], bits, first, end - periods * CARRIER_PERIOD, periods):
            average, ideal = dc_window(table, bits, start, periods, reference, time_constant)
            pair = [(average, ideal), held[1]] if half == "low" else [held[0], (average, ideal)]
            rows.append((half, start, average - ideal, gain_error(*pair[0], *pair[1])))
    return rows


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
    parser.add_argument("bench", choices=["streams", "settling", "dc", "idle", "power", "fullscale", "tone"])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--feedback-rc", type=float, help="Rfb C1 of the corner in seconds (dc and settling)")
    args = parser.parse_args(argv)
    if args.bench == "streams":
        write_streams(args.folder)
        return 0
    if args.bench in ("dc", "settling") and args.feedback_rc is None:
        raise MeasureError(f"{args.bench} needs the corner's Rfb C1 (--feedback-rc)")
    if args.bench == "settling":
        table = read_table(Path(args.folder) / "dc.dat", ["bridge", "stored"])
        print("# window start (us), error against the stream (mV), gain error (%)")
        for half, start, error, gain in dc_settling(table, environment("vref"), args.feedback_rc, lead=0.0):
            print(f"{half} {start * 1e6:7.3f} {error * 1e3:+8.3f} {gain:7.3f}")
        return 0

    path = Path(args.folder) / f"{args.bench}.dat"
    if args.bench == "dc":
        figures = dc_figures(read_table(path, ["bridge", "stored"]), environment("vref"), args.feedback_rc)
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
