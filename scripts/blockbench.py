#!/usr/bin/env python3
"""Block testbench runner."""

import argparse
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import spice  # noqa: E402

# corners of the locked limits, then the crossings
CORNERS = {
    "tt": ("tt", 1.8, 27, "nom", "nom"),
    "ss_cold": ("ss", 1.62, 0, "high", "high"),
    "ff_hot": ("ff", 1.98, 70, "low", "low"),
    "ss_hot": ("ss", 1.62, 70, "high", "high"),
    "ff_cold": ("ff", 1.98, 0, "low", "low"),
    "ff_hot_low": ("ff", 1.62, 70, "low", "low"),
    "sf": ("sf", 1.8, 27, "nom", "nom"),
    "fs": ("fs", 1.8, 27, "nom", "nom"),
    "ss_reslow": ("ss", 1.62, 0, "low", "low"),
    "ff_reshigh": ("ff", 1.98, 70, "high", "high"),
}


def header(corner, vdd=None, temp=None, seed=None):
    process, corner_vdd, corner_temp, res, cap = CORNERS[corner]
    lib = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech/combined"
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    lines = [] if seed is None else [f".option seed={seed}"]
    lines += [
        f".param MC_MM_SWITCH={0 if seed is None else 1}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {lib}/continuous/parameters_fet_{process}.spice",
        f".include {lib}/continuous/parameters_res_{res}.spice",
        f".include {lib}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {lib}/continuous/models_{part}.spice")
    lines += [
        f".include {lib}/corners/{process}.spice",
        f".include {lib}/corners/{process}/specialized_cells.spice",
        f".include {lib}/rescap/{rescap}.spice",
        f".include {lib}/rescap/{rescap}__lin.spice",
        f".param vdd={vdd if vdd is not None else corner_vdd}",
        f".temp {temp if temp is not None else corner_temp}",
        ".option num_threads=1",
        ".option trtol=1 method=gear reltol=1e-4",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--seed", type=int, help="mismatch seed; mismatch is off without it")
    parser.add_argument("--tag", default="", help="suffix of the run folder")
    args = parser.parse_args()

    deck = pathlib.Path(args.deck).resolve()
    run = ROOT / "build/blocks" / f"{deck.stem}_{args.corner}{args.tag}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "header.spice").write_text(header(args.corner, args.vdd, args.temp, args.seed))
    (run / "deck.sp").write_text(deck.read_text())
    print(f"running {deck.name} at {args.corner} in {run}", flush=True)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    command = ["ngspice", "-b", "deck.sp"]
    # run ngspice in the same compatibility mode as the sign-off runs
    spice.write_init(run, args.seed)
    result = subprocess.run(command, cwd=run, env=env, capture_output=True, text=True)
    (run / "run.log").write_text(result.stdout + result.stderr)
    sys.stdout.write(result.stdout)
    if result.returncode != 0 or "rror" in result.stderr:
        sys.stderr.write(result.stderr)
        print(f"ngspice failed on {deck.name}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
