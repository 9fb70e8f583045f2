"""Benches at the crossing corners, and the document of their figures.

    python3 -m dabtrim.crossings run CONFIG FOLDER     signoff sim at each crossing, figures to FOLDER/results.json
    python3 -m dabtrim.crossings doc RESULTS DOC       doc/crossings.rst from the results
"""

import argparse
import datetime
import json
import math
import re
import subprocess
import textwrap
import tomllib
from pathlib import Path

from .waveform import MeasureError, command

ROOT = Path(__file__).resolve().parents[1]
# the locked rows, then the project's own
LIMITS = ["signoff/dabtrim.limits.toml", "signoff/dabtrim.toml"]
LOGS = ("run.log", "post.log", "command.log")
WHOLE_MACRO = ("power", "fullscale")

WHY = {
    "ss_bcs_cold": "The slowest transistors at the least headroom, while the RC delays (the comparator's "
                   "hold and dead time, the integrators' time constants) are shortest and the low R0 raises "
                   "the VDD/(2 R0) bias currents.",
    "ff_low_hot": "Fast transistors at the low supply and at 70 C, where their leakage is highest and their "
                  "thresholds lowest. The locked corners put fast transistors only at 1.32 V and 0 C.",
    "ff_wcs_cold": "The fastest transistors against the longest RC delays and the highest resistance in the "
                   "bias, the opposite pairing to ss_bcs_cold.",
}

ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")
PRINTED = re.compile(r"^(\w+) = (\S+)$")
MEASURED = re.compile(r"^(\w+)\s*=\s+(\S+)(\s.*)?$")


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout


def version(words, pattern):
    try:
        text = subprocess.run(words, capture_output=True, text=True).stdout
    except OSError as error:
        raise MeasureError(f"cannot run {words[0]}: {error}") from None
    match = re.search(pattern, text)
    if not match:
        raise MeasureError(f"{' '.join(words)} printed no version")
    return match[0]


def benches_to_run(config):
    """Every deck bench of the included sign-off, its power and fullscale benches, then this file's own."""
    included = tomllib.loads((ROOT / config["include"]).read_text()).get("bench", [])
    chosen = [bench for bench in included if "deck" in bench]
    for name in WHOLE_MACRO:
        found = [bench for bench in included if bench["name"] == name]
        if not found:
            raise MeasureError(f"{config['include']} has no bench {name}")
        chosen += found
    return chosen + config.get("bench", [])


def read_figures(folder):
    """Figures printed by the deck, its post or its command, and the values of its .meas lines."""
    printed, measured = {}, {}
    for name in LOGS:
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            line = line.strip()
            match = PRINTED.match(line)
            target = printed
            if not match:
                match = MEASURED.match(line)
                target = measured
            if match and number(match[2]) is not None:
                target.setdefault(match[1], []).append(number(match[2]))
    return printed, measured


def deck_messages(deck, folder):
    """Lines that the deck echoes as words rather than figures and that this run printed."""
    texts = set(re.findall(r'^\s*echo\s+"([^"=$]+)"\s*$', (ROOT / deck).read_text(), re.M))
    found = []
    for name in LOGS:
        path = folder / name
        if path.is_file():
            found += [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip() in texts]
    return list(dict.fromkeys(found))


def bench_outcome(bench, corner, lines, folder):
    """What one bench gave at one corner, from signoff's line and the run's logs."""
    prefix = f"{bench} {corner}: "
    said = [line[len(prefix):] for line in lines if line.startswith(prefix)]
    if len(said) != 1:
        return {"status": "failed", "message": f"signoff printed {len(said)} lines for this run", "printed": {}, "measured": {}}
    text = re.sub(r" and \d+ more$", "", said[0])
    names = [FIGURE.match(part) for part in text.split(", ")]
    if not all(names):
        return {"status": "failed", "message": said[0].replace(f"{ROOT}/", ""), "printed": {}, "measured": {}}
    printed, measured = read_figures(folder / "spec" / bench / corner)
    missing = [match[1] for match in names if match[1] not in printed and match[1] not in measured]
    if missing:
        raise MeasureError(f"{bench} at {corner}: figures that signoff printed were not read from the logs: {missing}")
    if not printed:
        return {"status": "failed", "message": "printed no figure of its own, only .meas values", "printed": {}, "measured": measured}
    return {"status": "ran", "message": "", "printed": printed, "measured": measured}


def echoed(deck):
    """Names that a deck prints with echo, in order."""
    return list(dict.fromkeys(re.findall(r'^\s*echo\s+"(\w+) = ', (ROOT / deck).read_text(), re.M)))


def run(config_path, folder, signoff, jobs):
    config_path = Path(config_path)
    config = tomllib.loads((ROOT / config_path).read_text())
    corners = config.get("corner", [])
    chosen = benches_to_run(config)
    benches = [bench["name"] for bench in chosen]
    if not corners or not benches:
        raise MeasureError(f"{config_path} names no corner or no bench")
    missing = [corner["name"] for corner in corners if corner["name"] not in WHY]
    if missing:
        raise MeasureError(f"no reason is written for the corners {missing}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = {
        "started": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "commit": git("rev-parse", "HEAD").strip(),
        "subject": git("log", "-1", "--format=%s").strip(),
        "uncommitted": [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()],
        "signoff": version([signoff, "--version"], r"\d+\.\d+\w*"),
        "ngspice": version(["ngspice", "-v"], r"ngspice-\d+"),
        "config": str(config_path),
        "echoed": {bench["name"]: echoed(bench["deck"]) for bench in chosen if "deck" in bench},
        "corners": [],
    }

    for corner in corners:
        name = corner["name"]
        out = folder / name
        words = [signoff, "sim", str(config_path), *benches, "--corner", name, "-j", str(jobs), "--out", str(out)]
        print(f"crossings: {name}: {len(benches)} benches, {jobs} at a time", flush=True)
        done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
        (folder / f"{name}.log").write_text(done.stdout + done.stderr)
        lines = done.stdout.splitlines()
        # signoff sim exits 1 when a bench fails or a row misses; both are results here
        if done.returncode not in (0, 1) or not any(line.startswith("Not a sign-off.") for line in lines):
            raise MeasureError(f"signoff sim stopped at {name} (exit {done.returncode}); see {folder / name}.log")

        rows = {}
        for line in lines:
            match = ROW_LINE.match(line)
            if match:
                rows[match[1]] = {"status": match[2], "detail": match[3]}
        outcomes = {bench: bench_outcome(bench, name, lines, out) for bench in benches}
        for bench in chosen:
            if "deck" in bench:
                outcomes[bench["name"]]["said"] = deck_messages(bench["deck"], out / "spec" / bench["name"] / name)
        netlists = sorted(path.name for path in (out / "netlists").glob("*.spice"))
        results["corners"].append({**corner, "command": " ".join(words), "benches": outcomes, "rows": rows, "netlists": netlists})
        for bench, outcome in outcomes.items():
            if outcome["status"] != "ran":
                print(f"crossings: {bench} at {name} failed: {outcome['message']}", flush=True)

    results["finished"] = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    (folder / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    return 0


# document

def shown(values):
    if not values:
        return ""
    words = [f"{value:.5g}" for value in values]
    if len(set(words)) == 1:
        return words[0]
    if len(words) <= 4:
        return ", ".join(words)
    return f"{min(values):.5g} to {max(values):.5g} ({len(values)} values)"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and low == high:
        text = f"exactly {low:g}"
    elif low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        return "reported"
    text += f" {row['unit']}" if row.get("unit") else ""
    return text + (" (stretch)" if row.get("stretch") else "")


def escape(text):
    return re.sub(r"([\\*`|_])", r"\\\1", text)


def paragraph(text):
    # keep each inline literal on one line
    text = re.sub(r"``[^`]+``", lambda match: match[0].replace(" ", "\0"), text)
    lines = textwrap.wrap(text, 100, break_on_hyphens=False, break_long_words=False)
    return [line.replace("\0", " ") for line in lines] + [""]


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}".rstrip())
        lines.extend(f"     - {cell}".rstrip() for cell in cells[1:])
    return lines + [""]


def jobs(corners):
    """Simulations at a time, from the signoff sim command of the run."""
    counts = {re.search(r" -j (\d+)", corner["command"])[1] for corner in corners}
    if len(counts) != 1:
        raise MeasureError(f"the crossings ran with {sorted(counts)} simulations at a time")
    return {"1": "one", "2": "two", "3": "three", "4": "four"}.get(counts.pop(), "several")


def given_netlists(config, seen=()):
    """Cells whose netlist the configuration or its includes give as extracted."""
    path = ROOT / config
    if path in seen:
        raise MeasureError(f"{config} includes itself")
    data = tomllib.loads(path.read_text())
    found = given_netlists(data["include"], (*seen, path)) if "include" in data else {}
    found.update({cell["name"]: cell["extracted"] for cell in data.get("cell", []) if "extracted" in cell})
    return found


def passives(corner):
    kinds = {corner.get("res", "typ"), corner.get("cap", "typ")}
    return " and ".join(sorted(kinds)) if len(kinds) > 1 else kinds.pop()


def document(results, limits):
    corners = results["corners"]
    names = [corner["name"] for corner in corners]
    rows = {row["name"]: row for row in limits.get("spec", [])}
    by_figure = {}
    for row in rows.values():
        by_figure.setdefault(row["figure"], []).append(row)
    benches = list(corners[0]["benches"])
    netlists = sorted({path for corner in corners for path in corner["netlists"]})
    kinds = sorted({path.split(".")[-2] for path in netlists})
    dirty = ", ".join(results["uncommitted"])

    out = ["Crossing corners", "================", ""]
    out += paragraph(
        "The locked corners move the resistors and capacitors with the transistors (wcs with ss, bcs with ff), "
        "each at one supply and temperature. The specification's ranges (1.1 to 1.32 V, 0 to 70 C) and the "
        "independent spread of the passives also allow the crossings below. We run the short benches of each "
        "block there once, outside CI, with the whole-macro power and fullscale benches. The stability, "
        "start-up, noise, power and fullscale benches are those of the sign-off, and the block benches used "
        "while designing run with them.")
    out += paragraph(
        "This document is generated by ``make crossings``, which runs ``python3 -m dabtrim.crossings run`` "
        f"(``signoff sim`` at each crossing, {jobs(corners)} simulations at a time) and then ``python3 -m dabtrim.crossings "
        "doc`` on the results file ``build/crossings/results.json``. Edit the generator, not this file.")

    out += ["Corners", "-------", ""]
    out += table(["Corner", "Transistors", "Supply", "Temperature", "Resistors and capacitors", "Why it is run"],
                 [[corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives(corner),
                   WHY.get(corner["name"], "")] for corner in corners])
    out += paragraph("The DAC reference is the 0.9 V bench source at every crossing, as at the locked corners.")

    out += ["Run", "---", ""]
    state = f"with uncommitted changes to {dirty}" if dirty else "with no uncommitted changes to tracked files"
    out += paragraph(
        f"Every figure below comes from one run of ``make crossings`` from {results['started']} to "
        f"{results['finished']}, at commit {results['commit'][:12]} (\"{results['subject']}\") {state}, "
        f"with signoff {results['signoff']} and {results['ngspice']}. The netlists were "
        f"{', '.join(netlists)}.")
    if kinds == ["schematic"]:
        out += paragraph(
            "All figures are from the transistor schematics with their estimated wire loads, since nothing was "
            "extracted. Where signoff's verdict reads \"met\" without \"on the schematic\", the bench instantiates "
            "none of the listed leaf cells but includes their schematic files itself (a block opened at its loop "
            "break, for example), so those figures come from the same schematics.")
    else:
        drawn = [kind for kind in kinds if kind != "schematic"]
        given = given_netlists(results["config"])
        source = "signoff's extractions of the drawn cells"
        if given:
            source = ("the netlists of the drawn cells that the configuration gives as extracted ("
                      + ", ".join(f"{cell}: {path}" for cell, path in given.items())
                      + "), which signoff holds to an LVS match with the schematic")
        out += paragraph(
            f"The netlists without \".schematic\" in their names ({', '.join(drawn)}) are {source}, and every bench "
            "that places such a cell simulates that netlist. The other blocks are transistor schematics with "
            "estimated wire loads. signoff's verdicts below read \"on the schematic\" for these runs although the "
            "integrator was extracted.")

    expected = {bench: list(dict.fromkeys([*results["echoed"].get(bench, []),
                                           *(name for corner in corners for name in corner["benches"][bench]["printed"])]))
                for bench in benches}
    failed = []
    for corner in corners:
        for bench in benches:
            outcome = corner["benches"][bench]
            absent = [name for name in expected[bench] if name not in outcome["printed"]]
            message = outcome["message"] if outcome["status"] != "ran" else f"printed no value for {', '.join(absent)}"
            said = [f"The deck printed: {line}." for line in outcome.get("said", []) if line not in message]
            if outcome["status"] != "ran" or absent:
                failed.append((bench, corner["name"], " ".join([message.rstrip(".") + ".", *said])))
    missed = []
    for corner in corners:
        for row, result in corner["rows"].items():
            if not result["status"].startswith("met"):
                bench, figure = rows[row]["figure"].split(".", 1)
                values = corner["benches"][bench]["printed"].get(figure, [])
                printed = f"{', '.join(f'{value:.5g}' for value in values)}" if values else "none"
                missed.append((row, corner["name"], result["status"], printed, result["detail"]))
    out += ["Where the crossings fail", "------------------------", ""]
    if not failed and not missed:
        out += ["Every bench gave its figures at every crossing and every row that they measure was met.", ""]
    if failed:
        out += paragraph("These benches gave none or only part of their figures, so the block stopped working "
                         "there or the bench could not measure it:")[:-1] + [""]
        out += table(["Bench", "Corner", "What was reported"], [[bench, corner, escape(message)] for bench, corner, message in failed])
    if missed:
        out += paragraph("These rows were not met. The printed values are given in the order the bench printed them.")
        out += table(["Row", "Corner", "Status", "Printed", "What signoff reported"],
                     [[row, corner, status, printed, escape(detail)] for row, corner, status, printed, detail in missed])

    out += ["Rows", "----", ""]
    out += paragraph("Rows of the specification whose figures these benches print, with signoff's verdict at "
                     "each crossing.")
    header = ["Row", "Figure", "Limit", *names]
    lines = []
    for row in rows.values():
        bench, figure = row["figure"].split(".", 1)
        if bench not in benches:
            continue
        cells = [row["name"], f"``{row['figure']}``", limit_text(row)]
        for corner in corners:
            outcome = corner["benches"][bench]
            values = outcome["printed"].get(figure) or outcome["measured"].get(figure)
            verdict = corner["rows"].get(row["name"], {}).get("status", "not judged")
            cells.append(f"{shown(values)} ({verdict})" if values else f"none ({verdict})")
        lines.append(cells)
    out += table(header, lines)
    left = sorted({row["name"] for row in rows.values() if row["figure"].split(".", 1)[0] not in benches})
    out += paragraph(f"Rows not run at the crossings, since their benches are longer or not built: {', '.join(left)}.")

    out += ["Figures of each bench", "---------------------", ""]
    out += paragraph(
        "Each table gives the figures that the bench prints (echo lines, its post script or its command). "
        "Where a figure is printed more than once with different values (several loops, both comparator "
        "outputs), all values are given in the order printed. The raw values of the decks' ``.meas`` lines "
        "are kept in the results file only.")
    for bench in benches:
        out += [bench, "~" * len(bench), ""]
        figures = expected[bench]
        if not figures:
            out += ["No figures at any crossing.", ""]
            continue
        lines = []
        for figure in figures:
            limit = "; ".join(f"{row['name']}: {limit_text(row)}" for row in by_figure.get(f"{bench}.{figure}", []))
            lines.append([figure, *[shown(corner["benches"][bench]["printed"].get(figure, [])) or "none" for corner in corners], limit])
        out += table(["Figure", *names, "Row and limit"], lines)
        for corner in corners:
            if corner["benches"][bench]["status"] != "ran":
                out += [f"At {corner['name']} the bench gave no figures (see above).", ""]
    return "\n".join(out).rstrip() + "\n", len(failed), len(missed)


def doc(results_path, doc_path):
    results = json.loads(Path(results_path).read_text())
    limits = {"spec": [row for path in LIMITS for row in tomllib.loads((ROOT / path).read_text()).get("spec", [])]}
    text, failed, missed = document(results, limits)
    Path(doc_path).write_text(text)
    if failed or missed:
        print(f"crossings: {failed} runs gave none or part of their figures and {missed} rows were missed; {doc_path} says where")
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parts = parser.add_subparsers(dest="step", required=True)
    running = parts.add_parser("run")
    running.add_argument("config")
    running.add_argument("folder")
    running.add_argument("--signoff", default="signoff")
    running.add_argument("--jobs", type=int, default=2)
    writing = parts.add_parser("doc")
    writing.add_argument("results")
    writing.add_argument("doc")
    args = parser.parse_args(argv)
    if args.step == "run":
        return run(args.config, args.folder, args.signoff, args.jobs)
    return doc(args.results, args.doc)


if __name__ == "__main__":
    command(main)
