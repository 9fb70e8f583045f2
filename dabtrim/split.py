"""Split-rail run: the untrimmed loop at code 32 with VDDA and VDDP set apart.

    python3 -m dabtrim.split

Runs from signoff as a command bench at one corner, without mismatch. The
harness is benches/full_loop.inc with the VDDA pin on a source of its own, while DIN,
SQW and the trim pins keep the VDDP source's level. Four
processes forked from one loaded circuit run VDDA and VDDP at 1.1 and 1.32 V
each, and each prints the bridge average, the DAC nodes' average difference
and the feedback assistant's net current into the Miller nodes.
"""

import json
import os
from pathlib import Path

from .measure import period_average
from .session import Session, supervised
from .trim import PERIODS, RAMP, SETTLE, SINGLE_STOP, TRIM_SUPPLY, collect_file, fork_run
from .waveform import MeasureError, command, print_figure, read_table

ROOT = Path(__file__).resolve().parents[1]
RAILS = [(1.1, 1.1), (1.32, 1.1), (1.1, 1.32), (1.32, 1.32)]
ASSIST = "@n.xdut.xint.xassist.{}.nsg13_lv_pmos[ids]"
SINK = "@n.xdut.xint.xassist.{}.nsg13_lv_nmos[ids]"
PROBES = {
    "bridge": "v(outp) - v(outm)",
    "dac": "v(xdut.xint.xdac.rp) - v(xdut.xint.xdac.rm)",
    # Each source and sink carries current one way, so magnitudes avoid the sign conventions.
    "miller": f"abs({ASSIST.format('xsfm1')}) + abs({ASSIST.format('xsim2')}) - abs({SINK.format('xmlp')})"
              f" - abs({ASSIST.format('xsfm2')}) - abs({ASSIST.format('xsim1')}) + abs({SINK.format('xmlm')})",
}


def deck(header, netlist):
    harness = (ROOT / "benches" / "full_loop.inc").read_text()
    if "vsensa supply " not in harness:
        raise MeasureError("benches/full_loop.inc no longer feeds VDDA from vsensa on the supply node")
    harness = harness.replace("vsensa supply ", "vsensa supplya ").replace(".include whole_macro.inc", f".include {ROOT}/benches/whole_macro.inc")
    lines = ["dabtrim split rails", f'.include "{header}"', f'.include "{netlist}"', harness,
             f'.include "{ROOT / "benches" / "trim_pins.inc"}"', ".param density=0.5",
             f'.include "{ROOT / "benches" / "settled_start.inc"}"',
             f"vsupply supply 0 PWL(0 {TRIM_SUPPLY} 1 {TRIM_SUPPLY})", f"vsupplya supplya 0 PWL(0 {TRIM_SUPPLY} 1 {TRIM_SUPPLY})",
             "vdinbits dinbits 0 PULSE(0 1 0 1n 1n 47.828125n 97.65625n)"]
    return "\n".join(lines + [".end"]) + "\n"


def ramp(target):
    return f"0 {TRIM_SUPPLY} {RAMP[0]:.6e} {TRIM_SUPPLY} {RAMP[1]:.6e} {target} 1 {target}"


def measure(simulator, name, analog, power):
    saves = ["v(outp)", "v(outm)", "v(xdut.xint.xdac.rp)", "v(xdut.xint.xdac.rm)"]
    saves += [ASSIST.format(device) for device in ("xsfm1", "xsfm2", "xsim1", "xsim2")]
    saves += [SINK.format(device) for device in ("xmlp", "xmlm")]
    lines = [f"alter @vsupplya[pwl] = [ {ramp(analog)} ]", f"alter @vsupply[pwl] = [ {ramp(power)} ]",
             "save " + " ".join(saves), f"tran 5n {SINGLE_STOP:.6e}"]
    lines += [f"let {key} = {expression}" for key, expression in PROBES.items()]
    lines += [f"wrdata {name}.dat " + " ".join(PROBES)]
    for line in lines:
        simulator.command(line)
    table = read_table(simulator.folder / f"{name}.dat", list(PROBES))
    return {key: period_average(table["scale"], table[key], SETTLE, PERIODS) for key in PROBES}


def main():
    folder, header, netlist = (os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST"))
    if not (folder and header and netlist):
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    folder = Path(folder)

    def run():
        (folder / "split.sp").write_text(deck(header, netlist))
        os.chdir(folder)
        simulator = Session(folder, folder / "split.sp")
        for line in ["set wr_singlescale", "set wr_vecnames"]:
            simulator.command(line)
        names = [f"vdda_{analog:g}_vddp_{power:g}" for analog, power in RAILS]
        pipes = [fork_run(folder, name, lambda name=name, rails=rails: json.dumps(measure(simulator, name, *rails)))
                 for name, rails in zip(names, RAILS)]
        for name, pipe in zip(names, pipes):
            figures = json.loads(collect_file(folder, name, pipe))
            print(f"# {name}: bridge {figures['bridge'] * 1e3:+.3f} mV, dac {figures['dac'] * 1e3:+.3f} mV, "
                  f"assistant into the Miller nodes {figures['miller'] * 1e9:+.3f} nA")
            print_figure(f"{name}_bridge_mv", figures["bridge"] * 1e3)
            print_figure(f"{name}_dac_mv", figures["dac"] * 1e3)
            print_figure(f"{name}_miller_na", figures["miller"] * 1e9)
        return 0

    return supervised(run, folder)


if __name__ == "__main__":
    command(main)
