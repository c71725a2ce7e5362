#!/usr/bin/env python3
"""Datasheet sweeps."""

import argparse
import csv
import pathlib
import re
import shlex
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/eritrip.toml"
DATA = ROOT / "doc/data"
RUNS = "build/ds"
CORNERS = ("tt", "ss_cold", "ff_hot")
DESIGN = ("benches", "spice", "xschem", "layout", "measure", "signoff")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# the monitor benches run on the extracted comparator and bias core with the
# divider and the delay from their schematics
MONITOR = "extracted"


class Sweep:
    def __init__(self, name, bench, corners, at=None, figures=None, samples=True, source=MONITOR, fixed=None):
        self.name = name
        self.bench = bench
        self.corners = corners
        self.at = at
        self.fixed = fixed or {}
        self.figures = figures
        self.samples = samples
        self.source = source

    @property
    def folder(self):
        return f"{RUNS}/{self.name}"

    @property
    def command(self):
        words = ["signoff", "sim", CONFIG, self.bench, "--corner", ",".join(self.corners)]
        if not self.samples:
            words += ["--samples", "0"]
        for name, value in self.fixed.items():
            words += ["--at", f"{name}={value}"]
        if self.at:
            words += ["--at", f"{self.at[0]}={','.join(self.at[1])}"]
        return words + ["-j", "2", "--out", self.folder]

    def points(self):
        for corner in self.corners:
            for value in self.at[1] if self.at else [None]:
                yield corner, value


VDD_STEPS = [f"{tenths / 10:.1f}" for tenths in range(10, 21)]
DIP_LEVELS = ["1.47", "1.45", "1.42", "1.40", "1.35", "1.30", "1.20"]

SWEEPS = [
    Sweep("threshold_temp", "threshold", CORNERS, ("temp", ["0", "25", "50", "70"]),
          ["vth_fall", "vth_rise", "hysteresis"], samples=False),
    Sweep("threshold_trim", "threshold", ("tt",), ("trim_code", [str(code) for code in range(8)]),
          ["vth_fall", "vth_rise", "hysteresis"], samples=False, fixed={"temp": "27"}),
    Sweep("quiescent_vdd", "quiescent", CORNERS, ("vdd", VDD_STEPS), ["iq"]),
    # hold the code at 3'b100, or the dip testbench also runs its code 3'b000 row at every point
    *(Sweep(f"dip_from_{start.replace('.', 'v')}", "dip", CORNERS, ("dip_level", DIP_LEVELS),
            ["assert_time", "hold_peak"], fixed={"start_level": start, "trim_code": "4"})
      for start in ("1.62", "1.80", "1.98")),
    Sweep("model", "model", CORNERS, source="model"),
]


def same_number(text, value):
    try:
        return abs(float(text) - float(value)) < 1e-9
    except ValueError:
        return False


def run_folder(sweep, corner, value):
    """The run folder of one point, named CORNER with _NAME_VALUE for each setting."""
    bench = ROOT / sweep.folder / "spec" / sweep.bench
    if not bench.is_dir():
        return None
    settings = dict(sweep.fixed)
    if value is not None:
        settings[sweep.at[0]] = value
    for folder in sorted(bench.iterdir()):
        name = folder.name
        if name != corner and not name.startswith(corner + "_"):
            continue
        rest = name[len(corner):]
        if all(any(same_number(match, wanted) for match in re.findall(rf"_{setting}_([-+.eE0-9]+?)(?=_[a-z]|$)", rest))
               for setting, wanted in settings.items()):
            return folder
    return None


def printed(folder):
    """Every name = value line that a run printed, the last one of a name winning."""
    figures = {}
    complaint = ""
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = match.group(2)
            elif re.search(r"error|measure \w+:|failed|Traceback", line, re.IGNORECASE):
                complaint = re.sub(r"\S*/\S+: ", "", line.strip())
    return figures, complaint


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if value == value else None


def collect(sweep, status):
    """One row per figure and point, and a row that says why for each point without its figure."""
    rows = []
    for corner, value in sweep.points():
        parameter = f"{sweep.at[0]}={value}" if sweep.at else ""
        folder = run_folder(sweep, corner, value)
        if folder is None:
            figures, complaint = {}, f"no run folder (signoff sim exit {status})"
        else:
            figures, complaint = printed(folder)
        wanted = sweep.figures or sorted(name for name in figures if number(figures[name]) is not None)

        # a command bench that printed nothing still gets a row, so that the table shows the failure
        if not wanted:
            wanted = [sweep.bench]
        for figure in wanted:
            value_text = figures.get(figure)
            note = ""
            if value_text is None or number(value_text) is None:
                value_text = ""
                note = complaint or "run printed no figure"
            rows.append({
                "corner": corner, "parameter": parameter, "figure": figure, "value": value_text,
                "source": sweep.source, "command": shlex.join(sweep.command), "note": note,
            })
    return rows


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", *DESIGN],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    return f"{head} with local changes" if changed else head


def write(sweep, rows, head):
    DATA.mkdir(parents=True, exist_ok=True)
    path = DATA / f"{sweep.name}.csv"
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by scripts/datasheet_runs.py (make datasheet-runs) at commit {head}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", nargs="+", choices=[sweep.name for sweep in SWEEPS],
                        help="run these sweeps alone")
    parser.add_argument("--no-run", action="store_true",
                        help="rewrite the tables from the run folders already in build/ds")
    args = parser.parse_args()

    head = commit()
    failed = []
    for sweep in SWEEPS:
        if args.only and sweep.name not in args.only:
            continue

        # run the sweep
        status = 0
        stamp = ROOT / RUNS / f"{sweep.name}.commit"
        if not args.no_run:
            print(f"datasheet-runs: {shlex.join(sweep.command)}", flush=True)
            start = time.monotonic()
            (ROOT / RUNS).mkdir(parents=True, exist_ok=True)
            stamp.write_text(head + "\n")
            with open(ROOT / RUNS / f"{sweep.name}.log", "w") as log:
                status = subprocess.run(sweep.command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
            print(f"datasheet-runs: {sweep.name} took {time.monotonic() - start:.0f} s, exit {status}", flush=True)

        # tabulate its figures
        rows = collect(sweep, status)
        missing = [row for row in rows if not row["value"]]
        if not stamp.exists():
            print(f"datasheet-runs: {stamp.relative_to(ROOT)} is missing, so the commit of the runs is unknown",
                  file=sys.stderr)
            return 1
        path = write(sweep, rows, stamp.read_text().strip())
        print(f"datasheet-runs: wrote {path.relative_to(ROOT)}, {len(rows) - len(missing)} figures, "
              f"{len(missing)} missing", flush=True)
        for row in missing:
            print(f"  missing {row['corner']} {row['parameter']} {row['figure']}: {row['note']}", flush=True)
        if len(missing) == len(rows):
            failed.append(sweep.name)

    if failed:
        print(f"datasheet-runs: no figure at all from {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
