"""ngspice runs of the model's block decks."""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from measure import threshold
from measure.__main__ import MONITOR_NODES
from measure.waveform import MeasurementError, check_rails, read, report

ROOT = pathlib.Path(__file__).resolve().parent.parent

# same compatibility mode and thread count as the sign-off runs
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(Exception):
    """A block run that failed or printed no figure."""


def write_init(folder, seed=None):
    lines = list(INIT)
    if seed is not None:
        lines.append(f"set rndseed={seed}")
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def with_params(text, params):
    """Set the value of each named .param in a deck."""
    for name, value in params.items():
        pattern = re.compile(rf"^(\.param\b.*?\b{name}=)\S+", re.M)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{value}", text)
        if count != 1:
            raise SimulationError(f"deck has no single .param {name}")
    return text


def run(folder, name, text):
    """Run a deck in folder and return the figures that it printed."""
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"running {deck.name}", flush=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{deck.name}: {errors[0] if errors else f'ngspice exited with {result.returncode}'}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def block(folder, name, params=None):
    """Run one of the model's block decks from benches/model."""
    text = (ROOT / "benches/model" / f"{name}.sp").read_text()
    return run(folder, name, with_params(text, params or {}))


def read_pairs(path):
    """Scale and values of a wrdata file without a header, one (scale, value) pair a vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2:
        raise SimulationError(f"{path}: fewer than two points")
    return data[:, 0], data[:, 1::2]


def require(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"no figure {', '.join(missing)}")
    return [figures[name] for name in names]


def monitor_threshold(folder, code=4, tag="threshold"):
    """Falling and rising threshold of the whole monitor on transistors, from the threshold testbench."""
    folder = pathlib.Path(folder)
    text = (ROOT / "benches/threshold.sp").read_text()
    top = ".include $ROOT/spice/eritrip.spice"
    if top not in text:
        raise SimulationError("threshold.sp no longer includes the top level")
    text = text.replace(top, f".include header.spice\n.include cells.spice\n.include {ROOT}/spice/eritrip.spice")
    text = with_params(text, {"trim_code": code}).replace("wrdata threshold.dat", f"wrdata {tag}.dat")
    run(folder, tag, text)
    try:
        waveform = read(folder / f"{tag}.dat", tuple(threshold.SIGNALS) + MONITOR_NODES)
        check_rails(waveform, MONITOR_NODES)
        figures = threshold.measure(waveform)
    except MeasurementError as error:
        raise SimulationError(str(error)) from None
    return figures["vth_fall"], figures["vth_rise"]


def command(main, label):
    """Run a command bench's main, print its figures, and exit non-zero on a failed simulation."""
    try:
        report(main())
    except (SimulationError, OSError, KeyError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)
