"""Trim engine through the kit's stock OpenROAD flow (ORFS, ihp-sg13g2), routed and timed.

    python3 flow/engine.py [FOLDER]

Works in FOLDER or $SIGNOFF_DIR and prints setup_slack_ns and hold_slack_ns, the worst over the
library's slow and fast corners with a 5% derate, and route_violations.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
PLATFORM = "ihp-sg13g2"
LIBRARY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

CONFIG = """\
export DESIGN_NAME = trim_engine
export DESIGN_NICKNAME = trim_engine
export PLATFORM = {platform}
export VERILOG_FILES = {rtl}
export SDC_FILE = {sdc}
export SYNTH_ARGS = -noabc

export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.55

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
"""


class FlowError(Exception):
    pass


def run(arguments, folder, log, environment):
    with open(folder / log, "w") as output:
        result = subprocess.run(arguments, cwd=folder, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = (folder / log).read_text().splitlines()[-20:]
        raise FlowError(f"{' '.join(arguments[:3])} failed ({result.returncode}), see {folder / log}:\n" + "\n".join(tail))
    return (folder / log).read_text()


def figure(text, name):
    values = re.findall(rf"^{name} = (-?[0-9.]+(?:e-?[0-9]+)?)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"expected one line '{name} = X', found {len(values)}")
    return float(values[0])


def violations(log):
    """Violations left after the last detailed-routing iteration, from its log."""
    counts = re.findall(r"(?:Total number of violations|Number of violations) = (\d+)", log)
    if not counts:
        raise FlowError("the routing log reports no violation count")
    return int(counts[-1])


def flow(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "config.mk").write_text(CONFIG.format(platform=PLATFORM, rtl=ROOT / "rtl" / "trim_engine.sv",
                                                    sdc=HERE / "engine.sdc"))
    environment = dict(os.environ, NUM_CORES="2", TMPDIR="/tmp", WORK_HOME=str(folder))
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={folder / 'config.mk'}", "finish"], folder,
        "flow.log", environment)

    results = folder / "results" / PLATFORM / "trim_engine" / "base"
    route_log = folder / "logs" / PLATFORM / "trim_engine" / "base" / "5_2_route.log"
    for needed in [results / "6_final.odb", results / "6_final.spef", results / "6_final.sdc", route_log]:
        if not needed.is_file():
            raise FlowError(f"{needed}: no such file")
    route_violations = violations(route_log.read_text())

    setup, hold = [], []
    for corner, library in LIBRARY.items():
        timing = dict(environment, ENGINE_LIB=f"{flow_home}/platforms/{PLATFORM}/lib/{library}",
                      ENGINE_ODB=str(results / "6_final.odb"), ENGINE_SDC=str(results / "6_final.sdc"),
                      ENGINE_SPEF=str(results / "6_final.spef"))
        text = run(["openroad", "-no_init", "-exit", str(HERE / "sta.tcl")], folder, f"sta_{corner}.log", timing)
        setup.append(figure(text, "setup_slack_ns"))
        hold.append(figure(text, "hold_slack_ns"))
        print(f"# {corner}: setup {setup[-1]:.3f} ns, hold {hold[-1]:.3f} ns")

    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"route_violations = {route_violations}")
    return 0


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give a folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        return flow(folder)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
