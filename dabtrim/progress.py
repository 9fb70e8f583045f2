"""Progress of the transients under a run folder, as simulated time against each run's length.

    python3 -m dabtrim.progress FOLDER [--every SECONDS]

Prints a line whenever a transient under FOLDER has moved on, until it is stopped.
"""

import argparse
import sys
import time
from pathlib import Path


def read_progress(path):
    """(simulated, final) seconds from a progress file, or None while it is being written."""
    try:
        words = Path(path).read_text().split()
        simulated, final = float(words[0]), float(words[1])
    except (OSError, ValueError, IndexError):
        return None
    if final <= 0 or not 0 <= simulated <= final * (1 + 1e-9):
        return None
    return simulated, final


def report_line(run, simulated, final, elapsed):
    return (f"{run}: {simulated * 1e6:.1f} of {final * 1e6:.1f} us simulated "
            f"({100 * simulated / final:.0f} %) after {elapsed / 60:.1f} min")


def watch(folder, every, started=None):
    started = time.time() if started is None else started
    shown = {}
    while True:
        for path in sorted(Path(folder).glob("**/progress.txt")):
            if path.stat().st_mtime < started:
                continue
            found = read_progress(path)
            run = str(path.parent.relative_to(folder))
            if found and shown.get(run) != found:
                shown[run] = found
                print(report_line(run, *found, time.time() - started), flush=True)
        time.sleep(every)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dabtrim.progress")
    parser.add_argument("folder")
    parser.add_argument("--every", type=float, default=10.0)
    arguments = parser.parse_args(argv)
    try:
        watch(arguments.folder, arguments.every)
    except KeyboardInterrupt:
        return 0


if __name__ == "__main__":
    sys.exit(main())
