"""Long records of the real-number model, and the transistor tone beside the model's.

    python3 -m dabtrim.records model CORNER FOLDER        every model record at a corner, to FOLDER/CORNER.json
    python3 -m dabtrim.records tone TONE_FOLDER FOLDER    transistor tone at tt beside the model's, to FOLDER/tone.json
    python3 -m dabtrim.records plot FOLDER DOC            plots of the recorded results into DOC
    python3 -m dabtrim.records doc FOLDER RST             the records' page from their JSON files

The model's parameters come from the model_params bench's params.txt under
build/model/CORNER, or from --params. A record that fails is kept with its
error, and the command then exits non-zero.
"""

import argparse
import datetime
import json
import sys
import time as clock
from pathlib import Path

import numpy as np

from . import CLOCK_HZ
from .fullloop import TONE
from .model import read_params, simulate
from .spectrum import band_rms, fourier, harmonics, thd_db, thd_n_db
from .stream import modulate, schedule
from .waveform import MeasureError, read_table

SEED = 1
SETTLE = 0.5e-3
LEVELS_DBFS = [-60, -40, -20, -10, -6, -3, -1]
FREQUENCIES = [100, 200, 500, 1e3, 2e3, 5e3, 10e3, 20e3]
# Every window of the frequency sweep holds whole periods and at least 2 ms.
SHORTEST = 2e-3
SPECTRUM_WINDOW = 10e-3
IDLE_WINDOW = 50e-3
RIPPLE_V = 0.05
RIPPLE_FREQUENCIES = [100, 1e3, 5e3, 10e3, 20e3]


def params_for(corner, params=None):
    if params:
        return read_params(params), str(params)
    copied = Path("build/model", corner, "params.txt")
    found = [copied] if copied.is_file() else sorted(Path("build/model", corner).rglob("params.txt"))
    if len(found) != 1:
        raise MeasureError(f"expected one params.txt under build/model/{corner}, found {len(found)}")
    return read_params(found[0]), str(found[0])


def sine_run(params, folder, frequency, dbfs, window, supply=None):
    stop = SETTLE + window
    bits = modulate(schedule(stop, sine=(frequency, 10 ** (dbfs / 20), 0)), SEED)
    return simulate(params, bits, stop, folder, supply=supply)


def periods_for(frequency, shortest=SHORTEST):
    return max(1, int(np.ceil(shortest * frequency - 1e-9)))


def level_sweep(params, folder):
    rows = []
    for dbfs in LEVELS_DBFS:
        time, bridge = sine_run(params, folder, 1e3, dbfs, 2e-3)
        rows.append({"dbfs": dbfs, "thd_n_db": thd_n_db(time, bridge, 1e3, SETTLE, 2, hold=True),
                     "thd_db": thd_db(time, bridge, 1e3, SETTLE, 2, hold=True)})
    return rows


def frequency_sweep(params, folder):
    rows = []
    for frequency in FREQUENCIES:
        periods = periods_for(frequency)
        time, bridge = sine_run(params, folder, frequency, -3, periods / frequency)
        last = max(2, min(10, int(20e3 // frequency)))
        rows.append({"frequency_hz": frequency, "periods": periods,
                     "thd_n_db": thd_n_db(time, bridge, frequency, SETTLE, periods, hold=True),
                     "thd_db": thd_db(time, bridge, frequency, SETTLE, periods, hold=True, last=last)
                     if frequency <= 10e3 else None})
    return rows


def output_spectrum(params, folder):
    time, bridge = sine_run(params, folder, 1e3, -3, SPECTRUM_WINDOW)
    bins = np.arange(1, int(20e3 * SPECTRUM_WINDOW) + 1) / SPECTRUM_WINDOW
    amplitudes = np.abs(fourier(time, bridge, bins, SETTLE, SETTLE + SPECTRUM_WINDOW, hold=True))
    return {"window_s": SPECTRUM_WINDOW, "frequency_hz": bins.tolist(), "amplitude_v": amplitudes.tolist(),
            "thd_db": thd_db(time, bridge, 1e3, SETTLE, hold=True),
            "thd_n_db": thd_n_db(time, bridge, 1e3, SETTLE, hold=True)}


def idle_channel(params, folder):
    stop = SETTLE + IDLE_WINDOW
    bits = modulate(schedule(stop, [(0, 0.5)]), SEED)
    time, bridge = simulate(params, bits, stop, folder)
    rms, where, largest = band_rms(time, bridge, SETTLE, stop, hold=True)
    return {"window_s": IDLE_WINDOW, "noise_uvrms": rms * 1e6, "largest_tone_hz": where, "largest_tone_uvrms": largest * 1e6}


def supply_rejection(params, folder):
    rows = []
    vdd = params["vdd_v"]
    for frequency in RIPPLE_FREQUENCIES:
        periods = periods_for(frequency, 1e-3)
        stop = SETTLE + periods / frequency
        times = np.linspace(0, stop, int(stop * frequency * 64) + 2)
        supply = (times, vdd + RIPPLE_V * np.sin(2 * np.pi * frequency * times))
        bits = modulate(schedule(stop, [(0, 0.5)]), SEED)
        time, bridge = simulate(params, bits, stop, folder, supply=supply)
        output = abs(fourier(time, bridge, [frequency], SETTLE, stop, hold=True)[0])
        rows.append({"frequency_hz": frequency, "output_uv": output * 1e6,
                     "rejection_db": float(20 * np.log10(RIPPLE_V / output))})
    return rows


CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold"]

RECORDS = {"level_sweep": level_sweep, "frequency_sweep": frequency_sweep, "spectrum": output_spectrum,
           "idle": idle_channel, "supply_rejection": supply_rejection}


def run_model(corner, folder, params=None, names=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = {"corner": corner, "source": "model", "date": datetime.date.today().isoformat(), "records": {}}
    failed = False
    try:
        values, results["params"] = params_for(corner, params)
    except MeasureError as error:
        values, failed = None, True
        results["error"] = str(error)
    for name, record in RECORDS.items():
        if values is None or names and name not in names:
            continue
        start = clock.time()
        try:
            results["records"][name] = {"result": record(values, folder / corner / name)}
        except MeasureError as error:
            results["records"][name] = {"error": str(error)}
            failed = True
        results["records"][name]["seconds"] = round(clock.time() - start, 1)
        print(f"{corner} {name}: {results['records'][name].get('error', 'done')} "
              f"({results['records'][name]['seconds']} s)", flush=True)
    (folder / f"{corner}.json").write_text(json.dumps(results, indent=1, default=float))
    return 0 if not failed else 1


def tone_comparison(tone_folder, folder, params=None):
    """Harmonics of the transistor tone at tt and of the model on the same stream."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = sorted(Path(tone_folder).rglob("tone.dat"))
    if len(found) != 1:
        raise MeasureError(f"expected one tone.dat under {tone_folder}, found {len(found)}")
    table = read_table(found[0], ["bridge"])
    frequency, start = TONE["frequency"], TONE["window"]
    transistors = harmonics(table["scale"], table["bridge"], frequency, start, 1, 10)
    values, source = params_for("tt", params)
    bits = modulate(schedule(TONE["stop"], sine=(frequency, TONE["amplitude"], 0)), SEED)
    stop = int(TONE["stop"] * CLOCK_HZ) / CLOCK_HZ
    time, bridge = simulate(values, bits, stop, folder / "model_tone")
    model = harmonics(time, bridge, frequency, start, 1, 10, hold=True)
    result = {"corner": "tt", "date": datetime.date.today().isoformat(), "params": source,
              "transistor_record": str(found[0]), "frequency_hz": frequency, "window_s": [start, start + 1 / frequency],
              "transistors_v": transistors.tolist(), "model_v": model.tolist()}
    (folder / "tone.json").write_text(json.dumps(result, indent=1))
    return 0


def plot(folder, doc):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder, doc = Path(folder), Path(doc)
    results = json.loads((folder / "tt.json").read_text())["records"]

    def save(figure, name):
        figure.tight_layout()
        figure.savefig(doc / name, dpi=80)
        plt.close(figure)

    if "result" in results.get("spectrum", {}):
        spectrum = results["spectrum"]["result"]
        amplitudes = np.array(spectrum["amplitude_v"])
        figure, axis = plt.subplots(figsize=(6, 3))
        axis.semilogx(spectrum["frequency_hz"], 20 * np.log10(amplitudes / amplitudes.max()), lw=0.8)
        axis.set(xlabel="frequency (Hz)", ylabel="dB against the fundamental", ylim=(-160, 5))
        axis.grid(True, which="both", lw=0.3)
        save(figure, "model_spectrum.png")
    # one line a corner, for every corner recorded
    corners = {}
    for corner in CORNERS:
        path = folder / f"{corner}.json"
        if path.is_file():
            corners[corner] = json.loads(path.read_text())["records"]
    for name, key, value, label, unit in (
            ("level_sweep", "dbfs", "thd_n_db", "output level (dBFS)", "THD+N (dB)"),
            ("frequency_sweep", "frequency_hz", "thd_n_db", "frequency (Hz)", "THD+N (dB)"),
            ("supply_rejection", "frequency_hz", "rejection_db", "supply ripple frequency (Hz)", "rejection (dB)")):
        figure, axis = plt.subplots(figsize=(6, 3))
        drawn = 0
        for corner, records in corners.items():
            if "result" not in records.get(name, {}):
                continue
            rows = records[name]["result"]
            axis.plot([row[key] for row in rows], [row[value] for row in rows], "o-", ms=3, label=corner)
            drawn += 1
        if not drawn:
            plt.close(figure)
            continue
        if key == "frequency_hz":
            axis.set_xscale("log")
        axis.set(xlabel=label, ylabel=unit)
        axis.grid(True, which="both", lw=0.3)
        axis.legend(fontsize=7)
        save(figure, f"model_{name}.png")
    if (folder / "tone.json").is_file():
        tone = json.loads((folder / "tone.json").read_text())
        order = np.arange(1, 11)
        figure, axis = plt.subplots(figsize=(6, 3))
        for key, label in (("transistors_v", "transistors"), ("model_v", "model")):
            values = np.array(tone[key])
            axis.bar(order + (0.2 if key == "model_v" else -0.2), 20 * np.log10(values / values[0]), 0.4,
                     label=label, bottom=0)
        axis.set(xlabel=f"harmonic of {tone['frequency_hz']:g} Hz", ylabel="dB against the fundamental")
        axis.legend()
        save(figure, "model_tone.png")
    return 0


DOC_HEAD = """\
.. generated by python3 -m dabtrim.records doc from the records' JSON files; do not edit

Model records
=============

The real-number model (model/*.sv, run in Icarus by ``dabtrim/model.py``) steps
the loop at one sixteenth of a stream bit (3.05 ns). The comparator's crossing
is interpolated inside the step, and the bridge applies its edges, dead time
and dead-time levels at their own times inside later steps, so the PWM is
naturally sampled as on transistors. The first integrator takes the
virtual-ground error charge of every stream and bridge edge, interpolated
between the three measured output levels. Every figure below is from the
model, with the parameters that the block simulations (``dabtrim.blocks``)
gave at that corner. ``make model-records`` runs the records and ``make
model-plots`` draws the pictures.
"""


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def decibels(value):
    return "" if value is None else f"{value:.1f}"


def document(folder, out):
    """doc/model_records.rst from every corner's JSON and the tone comparison."""
    folder = Path(folder)
    found = {corner: json.loads((folder / f"{corner}.json").read_text()) for corner in CORNERS
             if (folder / f"{corner}.json").is_file()}
    if not found:
        raise MeasureError(f"{folder}: no corner's records")
    runs = ", ".join(f"{corner} on {data['date']}" for corner, data in found.items())
    parts = [DOC_HEAD, f"Records run: {runs}.", ""]
    missing = [f"{corner} {name}: {record['error']}" for corner, data in found.items()
               for name, record in data["records"].items() if "error" in record]
    missing += [f"{corner}: not run" for corner in CORNERS if corner not in found]
    if missing:
        parts += ["Records that failed or were not run:", ""] + [f"* {line}" for line in missing] + [""]

    def column(name, key, value):
        rows = {}
        for corner, data in found.items():
            for row in data["records"].get(name, {}).get("result", []):
                rows.setdefault(row[key], {})[corner] = row.get(value)
        return rows

    sections = [("THD+N against output level", "level_sweep", "dbfs", "dBFS",
                 "1 kHz, 0.5 ms settling and two signal periods. THD+N takes every bin from 500 Hz to 20 kHz.",
                 "model_level_sweep.png"),
                ("THD+N against frequency", "frequency_sweep", "frequency_hz", "Hz",
                 "-3 dBFS, windows of whole periods and at least 2 ms.", "model_frequency_sweep.png")]
    for title, name, key, unit, text, picture in sections:
        rows = column(name, key, "thd_n_db")
        thd = column(name, key, "thd_db")
        header = [unit] + [f"{corner} THD+N" for corner in found] + [f"{corner} THD" for corner in found]
        body = [[f"{point:g}"] + [decibels(rows[point].get(corner)) for corner in found]
                + [decibels(thd[point].get(corner)) for corner in found] for point in sorted(rows)]
        parts += [title, "-" * len(title), "", text + " Figures in dB.", "", rst_table(header, body), "",
                  f".. image:: {picture}", ""]

    body = []
    for corner, data in found.items():
        spectrum = data["records"].get("spectrum", {}).get("result")
        idle = data["records"].get("idle", {}).get("result")
        body.append([corner, decibels(spectrum and spectrum["thd_db"]), decibels(spectrum and spectrum["thd_n_db"]),
                     f"{idle['noise_uvrms']:.0f}" if idle else "",
                     f"{idle['largest_tone_uvrms']:.1f} at {idle['largest_tone_hz'] / 1e3:.1f} kHz" if idle else ""])
    parts += ["Output spectrum and idle channel", "--------------------------------", "",
              "The spectrum is 1 kHz at -3 dBFS over 10 ms. The idle channel is the modulator at zero input over "
              "50 ms, 20 Hz to 20 kHz at the bridge.", "",
              rst_table(["Corner", "THD (dB)", "THD+N (dB)", "idle noise (uVrms)", "largest idle tone (uVrms)"], body),
              "", ".. image:: model_spectrum.png", ""]

    rows = column("supply_rejection", "frequency_hz", "rejection_db")
    body = [[f"{point:g}"] + [decibels(rows[point].get(corner)) for corner in found] for point in sorted(rows)]
    parts += ["Supply rejection", "----------------", "",
              "A 50 mV sine on VDDP with the idle stream. The output is the bridge's component at the ripple "
              "frequency. Where it sits at the idle floor of its bin, the figure bounds the rejection from below.",
              "", rst_table(["Hz"] + [f"{corner} (dB)" for corner in found], body), "",
              ".. image:: model_supply_rejection.png", ""]

    if (folder / "tone.json").is_file():
        tone = json.loads((folder / "tone.json").read_text())
        transistors, model = np.array(tone["transistors_v"]), np.array(tone["model_v"])
        body = [["1 (V)", f"{transistors[0]:.4f}", f"{model[0]:.4f}"]]
        body += [[f"{order + 1} (dB)", decibels(20 * np.log10(transistors[order] / transistors[0])),
                  decibels(20 * np.log10(model[order] / model[0]))] for order in range(1, len(transistors))]
        parts += ["Transistors beside the model", "----------------------------", "",
                  f"The tone bench's stream ({tone['frequency_hz']:g} Hz at -6 dBFS) on transistors at tt, extracted "
                  f"integrator, and the model at tt with the same stream, run on {tone['date']}. Both are read over one "
                  "signal period. Its bins are 6.25 kHz wide, so both columns hold mostly folded stream noise and "
                  "agree in level rather than harmonic by harmonic.", "",
                  rst_table(["Harmonic", "transistors", "model"], body), "", ".. image:: model_tone.png", ""]
    Path(out).write_text("\n".join(parts))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("action", choices=["model", "tone", "plot", "doc"])
    parser.add_argument("first")
    parser.add_argument("folder")
    parser.add_argument("--params")
    parser.add_argument("--record", action="append", choices=list(RECORDS))
    args = parser.parse_args(argv)
    if args.action == "model":
        return run_model(args.first, args.folder, args.params, args.record)
    if args.action == "tone":
        return tone_comparison(args.first, args.folder, args.params)
    if args.action == "doc":
        return document(args.first, args.folder)
    return plot(args.first, args.folder)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
