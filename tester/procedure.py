"""Production test of the offset trim, as the tester runs it on one sample.

    python3 -m tester.procedure

A signoff command bench. The engine's search covers 2.7 ms of stream, far too long for the
transistor netlist, so the procedure measures the sample's offset and DAC step on transistors
(codes 16 and 48 at 27 C and 1.2 V), runs the engine's RTL against trim_sense set to them,
and measures the offset at the code that the engine selected on transistors again.
"""

import os
from pathlib import Path

from dabtrim.engine import select_code
from dabtrim.search import HIGH_CODE, LOW_CODE, linear_offset
from dabtrim.session import Session, supervised
from dabtrim.trim import TRIM_SUPPLY, TRIM_TEMP, deck, forked, supply_points
from dabtrim.waveform import MeasureError, command, print_figure


class Tester:
    """The sample on its socket: the macro loaded once, every window in a process of its own."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.marks = []
        (self.folder / "tester.sp").write_text(deck(header, netlist))
        os.chdir(self.folder)
        self.simulator = Session(self.folder, self.folder / "tester.sp")
        for line in ["set wr_singlescale", "set wr_vecnames"]:
            self.simulator.command(line)

    def offsets(self, codes):
        runs = [(f"code_{code}", code, TRIM_TEMP, supply_points(TRIM_SUPPLY)) for code in codes]
        offsets, marks = forked(self.simulator, self.folder, runs)
        self.marks += marks
        return offsets

    def same_sample(self):
        if any(mark != self.marks[0] for mark in self.marks):
            raise MeasureError(f"the windows saw different mismatch draws: {self.marks}")
        return self.marks[0]


def procedure(folder, header, netlist):
    # power up at 27 C and 1.2 V, idle stream on DIN
    tester = Tester(folder, header, netlist)

    # offset and DAC step from codes 16 and 48
    low, high = tester.offsets([LOW_CODE, HIGH_CODE])
    offset_at, step = linear_offset(low, high)

    # start the engine, wait for done, read TRIM
    code = select_code(offset_at(32), step, TRIM_SUPPLY, tester.folder / "engine")

    # offset at the selected code
    (trimmed,) = tester.offsets([code])
    return {"untrimmed": offset_at(32), "step": step, "code": code, "trimmed": trimmed,
            "fingerprint": tester.same_sample()}


def report(result):
    print_figure("untrimmed_mv", result["untrimmed"] * 1e3)
    print_figure("step_mv", result["step"] * 1e3)
    print_figure("code", result["code"])
    print_figure("trimmed_mv", result["trimmed"] * 1e3)
    print(f"# mismatch of the master-bias pair in every window: {result['fingerprint']}")
    return 0


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return supervised(lambda: report(procedure(folder, header, netlist)), folder)


if __name__ == "__main__":
    command(main)
