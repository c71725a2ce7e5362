"""Print a testbench's figures from the waveform file that its deck wrote."""

import argparse
import os
import pathlib
import sys

from . import dip, function, por, quiescent, ripple, startup, threshold
from .waveform import MeasurementError, check_rails, read, report

MONITOR_NODES = ("v(xdut.vtap)", "v(xdut.vref)", "v(xdut.vbp)",
                 "v(xdut.xdivider.trim2_top)", "v(xdut.xdivider.hyst_top)")
BLOCK_NODES = ("v(vref)", "v(vbp)", "v(xdivider.trim2_top)", "v(xdivider.hyst_top)")

BENCHES = {
    "threshold": (threshold.SIGNALS, threshold.measure),
    "quiescent": (quiescent.SIGNALS, quiescent.measure),
    "dip": (dip.SIGNALS, dip.measure),
    "por": (por.SIGNALS, por.measure),
    "por_stall": (por.SIGNALS, por.measure_held),
    "ripple": (ripple.SIGNALS, ripple.measure),
    "function": (function.SIGNALS, function.measure),
    "startup": (startup.SIGNALS, startup.measure),
}


def rail_nodes(bench):
    return BLOCK_NODES if bench == "startup" else MONITOR_NODES


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure", description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("file", nargs="?", help="waveform file (default: BENCH.dat in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    path = args.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("measure: no waveform file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = pathlib.Path(folder) / f"{args.bench}.dat"

    signals, measure = BENCHES[args.bench]
    rails = rail_nodes(args.bench)
    try:
        waveform = read(path, tuple(signals) + rails)
        check_rails(waveform, rails)
        figures = measure(waveform)
    except MeasurementError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
