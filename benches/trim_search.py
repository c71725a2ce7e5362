#!/usr/bin/env python3
"""Trim search on the whole monitor."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import spice  # noqa: E402

TARGET = 1.50
NOMINAL = 4


def choose(nominal, step):
    """Code whose threshold the measured step puts nearest the target."""
    return min(7, max(0, NOMINAL + round((TARGET - nominal) / step)))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    spice.write_init(folder, os.environ.get("SIGNOFF_SEED") or None)

    # measure at the nominal code and one code up
    nominal, _ = spice.monitor_threshold(folder, NOMINAL, "threshold_nominal")
    above, _ = spice.monitor_threshold(folder, NOMINAL + 1, "threshold_above")
    step = above - nominal
    if not 0.005 < step < 0.030:
        raise spice.SimulationError(f"measured step {step * 1e3:.2f} mV is no trim step")

    # choose the code, then measure again there
    code = choose(nominal, step)
    measured = {NOMINAL: nominal, NOMINAL + 1: above}
    if code not in measured:
        measured[code], _ = spice.monitor_threshold(folder, code, f"threshold_code{code}")
    trimmed = measured[code]

    figures = {
        "vth_nominal": nominal,
        "step": step * 1e3,
        "code": code,
        "vth_trimmed": trimmed,
        "error": (trimmed - TARGET) * 1e3,
    }
    return figures


if __name__ == "__main__":
    spice.command(main, "trim search")
