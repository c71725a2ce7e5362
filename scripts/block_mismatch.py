#!/usr/bin/env python3
"""Block mismatch runs with fixed seeds."""

import argparse
import concurrent.futures
import pathlib
import re
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# figure printed by each block testbench, and its scale to mV at the comparator input
BLOCKS = {
    "reference_mismatch": ("vref", 1e3),
    "comparator_offset": ("offset", 1.0),
}


def one(deck, seed, corner):
    """Run one seeded sample and return its figure."""
    command = [sys.executable, str(ROOT / "scripts/blockbench.py"), str(ROOT / "benches/blocks" / f"{deck}.sp"),
               "--corner", corner, "--seed", str(seed), "--tag", f"_seed{seed}"]
    result = subprocess.run(command, capture_output=True, text=True)
    name, scale = BLOCKS[deck]
    match = re.search(rf"^{name} = ([-+0-9.eE]+)", result.stdout, re.M)
    if result.returncode != 0 or not match:
        raise RuntimeError(f"{deck} seed {seed}: no {name} printed\n{result.stdout[-400:]}{result.stderr[-400:]}")
    return float(match.group(1)) * scale


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("decks", nargs="*", default=sorted(BLOCKS))
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()

    # run the seeds of each block, then report its spread
    for deck in args.decks:
        seeds = range(1, args.samples + 1)
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            values = list(pool.map(lambda seed: one(deck, seed, args.corner), seeds))
        name = BLOCKS[deck][0]
        print(f"{deck} {args.corner}: {len(values)} seeds, {name} mean {statistics.mean(values):.4f} mV, "
              f"sigma {statistics.stdev(values):.3f} mV at the comparator input, "
              f"{statistics.stdev(values) / 0.4:.2f} mV at vdd", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
