"""THD of the real-number model at 1 kHz and -3 dBFS, with parameters from the block benches.

    python3 -m dabtrim.model_thd                 extract at $SIGNOFF_DIR's corner, then run the model
    python3 -m dabtrim.model_thd --params FILE   run the model on a parameter file
"""

import argparse
import os
from pathlib import Path

from .model import STEPS_PER_BIT, read_params, simulate
from .spectrum import harmonics, thd_db, thd_n_db
from .stream import modulate, schedule
from .waveform import MeasureError, command, print_figure

SEED = 1
FREQUENCY = 1e3
AMPLITUDE = 10 ** (-3 / 20)
# The loop and the load settle within 0.1 ms. One signal period read -72 dB at tt on the
# hand-written parameters, two and four periods -80.9 and -80.8 dB, because the folded stream
# noise in the harmonics' bins falls with the window; so we take two.
SETTLE = 0.5e-3
PERIODS = 2


def extracted_params(folder):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set to extract the parameters")
    try:
        from .blocks import extract
    except ImportError as error:
        raise MeasureError(f"the block-parameter extraction cannot be loaded ({error})") from None
    return extract(folder, header, netlist)


def tone_figures(params, folder, frequency=FREQUENCY, amplitude=AMPLITUDE, settle=SETTLE, periods=PERIODS,
                 steps_per_bit=STEPS_PER_BIT):
    stop = settle + periods / frequency
    bits = modulate(schedule(stop, sine=(frequency, amplitude, 0)), SEED)
    time, bridge = simulate(params, bits, stop, folder, steps_per_bit=steps_per_bit)
    fundamental = harmonics(time, bridge, frequency, settle, periods, 1, hold=True)[0]
    return {"thd_db": thd_db(time, bridge, frequency, settle, periods, hold=True),
            "thd_n_db": thd_n_db(time, bridge, frequency, settle, periods, hold=True),
            "fundamental_v": fundamental}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--params", help="parameter file instead of the extraction")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--steps-per-bit", type=int, default=STEPS_PER_BIT)
    args = parser.parse_args(argv)
    if not args.folder:
        raise MeasureError("give --folder or set SIGNOFF_DIR")
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = read_params(args.params) if args.params else extracted_params(folder)
    for name, value in tone_figures(params, folder, steps_per_bit=args.steps_per_bit).items():
        print_figure(name, value)
    return 0


if __name__ == "__main__":
    command(main)
