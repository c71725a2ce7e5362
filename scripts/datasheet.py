#!/usr/bin/env python3
"""Eritrip datasheet."""

import csv
import io
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DATA = ROOT / "doc/data"
DOC = ROOT / "doc"
LIMITS = ROOT / "signoff/eritrip.limits.toml"
PENDING = ROOT / "signoff/pending"
LAYOUTS = ("eritrip_comparator", "eritrip_biasref")
CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_TEMPS = {"tt": 27, "ss_cold": 0, "ff_hot": 70}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
GENERATOR = "scripts/datasheet.py (make datasheet)"
SIGNOFF_COMMAND = "signoff run signoff/eritrip.toml"
SIGNOFF_TABLE = "signoff_eritrip_values"
SOURCES = {"model", "schematic", "extracted"}
MONITOR_NOTE = ("extracted means that the comparator and the bias core with the reference are simulated "
                "from their extracted layouts (capacitance only) and the divider and the delay from their schematics")
RIPPLE_FIGURE = re.compile(r"^trip_year_(10meg|100k)_(\d+(?:\.\d+)?)$")
RIPPLE_FREQUENCIES = {"10meg": "10 MHz", "100k": "100 kHz"}
MODEL_FIGURES = (
    ("vth_fall", "Falling threshold", "trim code 3'b100, corner's temperature", "V", 4),
    ("vth_rise", "Rising threshold", "trim code 3'b100, corner's temperature", "V", 4),
    ("vth_error", "Model against transistors", "falling threshold, difference", "mV", 2),
    ("sigma", "Threshold mismatch, one sigma", "from the block mismatch sigmas at tt", "mV", 3),
    ("trim_step_min", "Smallest trim step", "each code to the next", "mV", 3),
    ("trim_step_max", "Largest trim step", "each code to the next", "mV", 3),
    ("noise_input", "Noise at the comparator input", "1 Hz to 100 MHz, through the first stage's band", "uV rms", 3),
    ("noise_vdd", "Noise referred to vdd", "1 Hz to 100 MHz, through the first stage's band", "uV rms", 3),
    ("ripple_input", "Ripple at the comparator input", "100 mVpp at 10 MHz on 1.70 V", "mVpp", 3),
    ("false_trips_per_year", "False trips a year", "100 mVpp at 10 MHz on 1.70 V", "", 3),
)


class DatasheetError(Exception):
    pass


class Table:
    """One committed table, its provenance line and its rows."""

    def __init__(self, name):
        self.name = name
        self.path = DATA / f"{name}.csv"
        if not self.path.exists():
            raise DatasheetError(f"table {self.path.relative_to(ROOT)} is missing")
        lines = self.path.read_text().splitlines()
        comments = [line for line in lines if line.startswith("#")]
        self.provenance = comments[0].lstrip("# ").strip() if comments else ""
        body = [line for line in lines if line and not line.startswith("#")]
        self.rows = list(csv.DictReader(body))
        if not self.rows:
            raise DatasheetError(f"table {self.path.relative_to(ROOT)} has no rows")

    @property
    def file(self):
        return str(self.path.relative_to(ROOT))


class Sweep(Table):
    """A table of scripts/datasheet_runs.py, one row per corner, parameter and figure."""

    COLUMNS = {"corner", "parameter", "figure", "value", "source", "command", "note"}

    def __init__(self, name):
        super().__init__(name)
        missing = self.COLUMNS - set(self.rows[0])
        if missing:
            raise DatasheetError(f"{self.file} lacks the columns {', '.join(sorted(missing))}")
        commands = {row["command"] for row in self.rows}
        sources = {row["source"] for row in self.rows}
        if len(commands) != 1 or len(sources) != 1 or not sources <= SOURCES:
            raise DatasheetError(f"{self.file} should hold one run of one source, not {commands} {sources}")
        self.command = commands.pop()
        self.source = sources.pop()

    def find(self, corner, parameter, figure):
        """The row of one point, which must be in the table."""
        for row in self.rows:
            if row["corner"] == corner and row["parameter"] == parameter and row["figure"] == figure:
                return row
        raise DatasheetError(f"{self.file} has no {figure} at {corner} {parameter}".rstrip())

    def value(self, corner, parameter, figure):
        """A figure that the datasheet needs, which must have been measured."""
        row = self.find(corner, parameter, figure)
        if not row["value"]:
            where = " ".join(filter(None, (corner, parameter)))
            raise DatasheetError(f"{self.file}: {figure} at {where} was not measured ({row['note'] or 'no reason'})")
        return float(row["value"])

    def curve(self, corner, name, values, figure):
        """Points of a curve, and the points that were not measured with the reason."""
        points, missing = [], []
        for value in values:
            row = self.find(corner, f"{name}={value}", figure)
            if row["value"]:
                points.append((float(value), float(row["value"])))
            else:
                missing.append((corner, f"{name} = {value}", figure, row["note"] or "no reason recorded"))
        return points, missing

    def figures(self, corner):
        return {row["figure"]: row for row in self.rows if row["corner"] == corner}


class SignoffValues(Table):
    """The sign-off run's table of rows, row,where,value,unit,netlist."""

    def __init__(self):
        super().__init__(SIGNOFF_TABLE)
        missing = {"row", "where", "value", "unit", "netlist"} - set(self.rows[0])
        if missing:
            raise DatasheetError(f"{self.file} lacks the columns {', '.join(sorted(missing))}")

        # The netlist column reads schematic whenever any cell is a schematic, so the
        # extracted core is taken from the copy's own first line instead.
        if "extracted" not in self.provenance:
            raise DatasheetError(f"{self.file} does not say in its first line that the drawn cells were extracted")
        self.source = "extracted"

    def points(self, row_name):
        points = []
        for row in self.rows:
            if row["row"] != row_name:
                continue
            words = row["where"].replace(",", " ").split()
            if not words:
                raise DatasheetError(f"{self.file}: {row_name} has a row without a corner")
            if not row["value"]:
                raise DatasheetError(f"{self.file}: {row_name} at {row['where']} has no value")
            settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            points.append((words[0], settings, float(row["value"]), row["unit"]))
        if not points:
            raise DatasheetError(f"{self.file} has no row {row_name}")
        return points

    def at(self, row_name, corner, **settings):
        """The one value of a row at a corner and settings."""
        found = [point for point in self.points(row_name) if point[0] == corner
                 and all(float(point[1].get(name, "nan")) == float(value) for name, value in settings.items())]
        if len(found) != 1:
            raise DatasheetError(f"{self.file}: {row_name} at {corner} {settings} "
                                 f"matches {len(found)} rows, not one")
        return found[0]


class Runs:
    """Labels for the commands that made the figures."""

    def __init__(self):
        self.labels = {}

    def label(self, command, source, table):
        if command not in self.labels:
            self.labels[command] = (f"R{len(self.labels) + 1}", source, table)
        return self.labels[command][0]


def number(value, digits=4):
    return f"{value:.{digits}g}"


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def corner_table():
    """Corners of the specification, read from its limits file."""
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    rows = []
    for name in CORNERS:
        if name not in corners:
            raise DatasheetError(f"{LIMITS.relative_to(ROOT)} has no corner {name}")
        corner = corners[name]
        passives = {"high": "high", "low": "low"}.get(corner.get("res", ""), "typical")
        rows.append((name, corner["process"], f"{corner['vdd']:.2f} V", f"{corner['temp']} C", passives))
    return markdown_table(("Corner", "Transistors", "Supply", "Temperature", "Resistors and capacitors"), rows)


def spec_limit(row_name, bound):
    for row in tomllib.loads(LIMITS.read_text())["spec"]:
        if row["name"] == row_name and bound in row:
            return float(row[bound])
    raise DatasheetError(f"{LIMITS.relative_to(ROOT)} has no {bound} for {row_name}")


def temperature_drift(temps):
    """Largest move of either threshold from 0 to 70 C at any corner, in mV."""
    drift = 0.0
    for corner in CORNERS:
        for name in ("vth_fall", "vth_rise"):
            values = [temps.value(corner, f"temp={temp}", name) for temp in (0, 25, 50, 70)]
            drift = max(drift, (max(values) - min(values)) * 1e3)
    return drift


def pending_rows():
    if not PENDING.exists():
        raise DatasheetError(f"{PENDING.relative_to(ROOT)} is missing")
    rows = []
    for line in PENDING.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{PENDING.relative_to(ROOT)}: row {key} has no reason")
        rows.append((f"`{key}`", reason.strip()))
    return rows


def save(figure, name, store):
    """Render a figure into memory, written out only when every part has been made."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100,
                   metadata={"Description": f"Generated by {GENERATOR} from doc/data"})
    plt.close(figure)
    store[f"datasheet_{name}.png"] = buffer.getvalue()
    return f"datasheet_{name}.png"


def axes():
    figure, axis = plt.subplots(figsize=(8, 5))
    axis.grid(True, color="0.85")
    return figure, axis


def characteristics(signoff, sweeps, runs):
    """Electrical characteristics rows, each with its netlist and run."""
    rows = []

    def signoff_row(label, condition, row_name, unit, scale=1.0, typical=None, digits=4, stat="range"):
        points = signoff.points(row_name)
        values = [point[2] * scale for point in points]
        typical_value = signoff.at(row_name, "tt", **(typical or {}))[2] * scale
        low = number(min(values), digits) if stat in ("range", "min") else ""
        high = number(max(values), digits) if stat in ("range", "max") else ""
        if len({point[0] for point in points}) == 1:
            low = high = ""
        command = runs.label(SIGNOFF_COMMAND, signoff.source, signoff.file)
        rows.append((label, condition, low, number(typical_value, digits), high, unit,
                     runs.labels[SIGNOFF_COMMAND][1], command))

    def sweep_row(label, condition, values, typical, unit, sweep, digits=4):
        command = runs.label(sweep.command, sweep.source, sweep.file)
        rows.append((label, condition, number(min(values), digits), number(typical, digits),
                     number(max(values), digits), unit, sweep.source, command))

    temps = sweeps["threshold_temp"]
    codes = sweeps["threshold_trim"]
    current = sweeps["quiescent_vdd"]

    signoff_row("Falling threshold", "trim code 3'b100, 0, 27 and 70 C", "falling_threshold", "V",
                typical={"temp": 27})
    rising = [temps.value(corner, f"temp={temp}", "vth_rise") for corner in CORNERS for temp in (0, 25, 50, 70)]
    sweep_row("Rising threshold", "trim code 3'b100, 0 to 70 C, typical at 25 C", rising, temps.value("tt", "temp=25", "vth_rise"),
              "V", temps)
    signoff_row("Hysteresis", "rising minus falling threshold, 0, 27 and 70 C", "hysteresis", "mV",
                typical={"temp": 27}, digits=3)
    signoff_row("Threshold mismatch, one sigma", "30 seeded samples, tt", "threshold_sigma", "mV",
                scale=1e3, digits=3)

    falls = [codes.value("tt", f"trim_code={code}", "vth_fall") for code in range(8)]
    steps = [(falls[code + 1] - falls[code]) * 1e3 for code in range(7)]
    sweep_row("Trim step", "each code to the next, tt", steps, (falls[7] - falls[0]) * 1e3 / 7, "mV", codes,
              digits=3)

    signoff_row("Supply current", "1.8 V, 27 C, settled, reset released", "quiescent_current", "uA", digits=3)
    settled = [current.value(corner, f"vdd={vdd}", "iq") for corner in CORNERS
               for vdd in ("1.6", "1.7", "1.8", "1.9", "2.0")]
    sweep_row("Supply current", "1.6 to 2.0 V, reset released", settled,
              current.value("tt", "vdd=1.8", "iq"), "uA", current, digits=3)

    signoff_row("Assert time", "1.8 V to 1.35 V step with a 1 us edge, to rst_n below 0.1 V", "assert_time", "us",
                digits=3)
    signoff_row("Assert time from the top", "1.98 V to 1.35 V step with a 1 us edge", "assert_time_top", "us",
                digits=3)
    signoff_row("Assert time near the threshold", "1.98 V to 1.42 V step with a 1 us edge", "assert_time_near",
                "us", digits=3)
    signoff_row("Assert time at the lowest code", "1.98 V to 1.35 V step, trim code 3'b000", "assert_time_code000",
                "us", digits=3)
    signoff_row("rst_n while the supply rises", "from 1.0 V to the rising threshold, 20 us ramp from 0 V (typical) "
                "and 1 ms ramp", "por_hold", "uV", scale=1e6, digits=2, stat="max", typical={"ramp_time": 2e-5})
    signoff_row("rst_n while asserted in a dip", "1.35 V dip, from 1 us after assertion", "dip_hold", "nV",
                scale=1e9, digits=2, stat="max")
    signoff_row("rst_n after a short power loss", "0 V or 0.3 V for 2 or 20 us, from 1.0 V on the return until "
                "100 us after 1.60 V", "por_recycle", "uV", scale=1e6, digits=2, stat="max",
                typical={"drop_level": 0, "drop_hold": 2e-5})
    signoff_row("Lowest rst_n under ripple", "100 mVpp at 10 MHz on 1.70 V", "ripple_immunity", "V", stat="min")
    return rows


def model_rows(model, runs):
    """Figures of the model, over the three corners."""
    command = runs.label(model.command, model.source, model.file)
    rows = []
    for name, label, condition, unit, digits in MODEL_FIGURES:
        values = [model.value(corner, "", name) for corner in CORNERS]
        rows.append((label, condition, number(min(values), digits), number(values[0], digits),
                     number(max(values), digits), unit, model.source, command))
    return rows


def threshold_plot(temps, store):
    figure, axis = axes()
    values = ["0", "25", "50", "70"]
    for corner in CORNERS:
        for name, style, edge in (("vth_fall", "-", "falling"), ("vth_rise", "--", "rising")):
            points, missing = temps.curve(corner, "temp", values, name)
            if missing:
                raise DatasheetError(f"{temps.file}: {name} at {corner} not measured at {missing[0][1]}")
            axis.plot(*zip(*points), style, marker="o", color=COLOURS[corner], label=f"{corner}, {edge}")
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Threshold (V)")
    axis.set_title("Thresholds against temperature, trim code 3'b100")
    axis.legend(ncol=3, fontsize="small")
    return save(figure, "threshold_temperature", store)


def trim_plot(codes, store):
    figure, axis = axes()
    points, missing = codes.curve("tt", "trim_code", [str(code) for code in range(8)], "vth_fall")
    if missing:
        raise DatasheetError(f"{codes.file}: vth_fall not measured at {missing[0][1]}")
    axis.plot(*zip(*points), "-", marker="o", color=COLOURS["tt"], label="tt, falling")
    axis.set_xlabel("Trim code (trim2 trim1 trim0 as a binary number)")
    axis.set_ylabel("Falling threshold (V)")
    axis.set_title("Falling threshold against trim code, tt")
    axis.legend()
    return save(figure, "threshold_trim", store)


def current_plot(current, store):
    figure, axis = axes()
    values = [f"{tenths / 10:.1f}" for tenths in range(10, 21)]
    unmeasured = []
    for corner in CORNERS:
        points, missing = current.curve(corner, "vdd", values, "iq")
        unmeasured += missing
        if not points:
            raise DatasheetError(f"{current.file}: no supply current measured at {corner}")
        axis.plot(*zip(*points), "-", marker="o", color=COLOURS[corner], label=corner)
    axis.set_xlim(0.95, 2.05)
    axis.set_xlabel("Supply voltage (V)")
    axis.set_ylabel("Supply current (uA)")
    axis.set_title("Settled supply current against supply voltage")
    axis.legend()
    return save(figure, "supply_current", store), unmeasured


START_LEVELS = (("dip_from_1v62", 1.62, ":"), ("dip_from_1v80", 1.80, "-"), ("dip_from_1v98", 1.98, "--"))


def dip_plot(sweeps, signoff, store):
    figure, axis = axes()
    limit = spec_limit("assert_time", "max")
    least = {}
    unmeasured = []
    for name, start, style in START_LEVELS:
        dips = sweeps[name]
        levels = sorted({row["parameter"].split("=", 1)[1] for row in dips.rows}, key=float, reverse=True)
        for corner in CORNERS:
            threshold = signoff.at("falling_threshold", corner, temp=CORNER_TEMPS[corner])[2]
            points, missing = dips.curve(corner, "dip_level", levels, "assert_time")
            unmeasured += [(corner, f"start_level = {start:.2f}, {point}", figure_name, note)
                           for corner, point, figure_name, note in missing]
            if not points:
                raise DatasheetError(f"{dips.file}: no assert time measured at {corner}")
            overdrive = sorted(((threshold - level) * 1e3, time) for level, time in points)
            axis.plot(*zip(*overdrive), style, marker="o", color=COLOURS[corner],
                      label=f"{corner}, from {start:.2f} V")

            # least overdrive from which every larger one asserts within the limit
            within = [drive for index, (drive, _) in enumerate(overdrive)
                      if all(time <= limit for _, time in overdrive[index:])]
            if not within:
                raise DatasheetError(f"{dips.file}: no dip level at {corner} asserts within {limit:g} us")
            least[corner] = max(least.get(corner, 0.0), within[0])
    axis.set_xscale("log")
    axis.set_xticks([20, 30, 50, 100, 200, 300])
    axis.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel("Overdrive, falling threshold minus dip level (mV)")
    axis.set_ylabel("Assert time (us)")
    axis.set_title("Assert time against overdrive, steps down with a 1 us edge")
    axis.legend(fontsize="x-small", ncol=3)
    return save(figure, "assert_time", store), unmeasured, least, limit


def ripple_plot(model, store):
    figure, axis = axes()
    values = {frequency: [] for frequency in RIPPLE_FREQUENCIES}
    for corner in CORNERS:
        curves = {}
        for name, row in model.figures(corner).items():
            match = RIPPLE_FIGURE.match(name)
            if not match:
                continue
            if not row["value"]:
                raise DatasheetError(f"{model.file}: {name} at {corner} was not measured ({row['note']})")
            curves.setdefault(match.group(1), []).append((float(match.group(2)), float(row["value"])))
        for frequency, style in (("10meg", "-"), ("100k", "--")):
            if frequency not in curves:
                raise DatasheetError(f"{model.file} has no trip_year_{frequency}_* figure at {corner}")
            points = sorted(curves[frequency])
            values[frequency] += [value for _, value in points]
            axis.plot(*zip(*points), style, marker="o", color=COLOURS[corner],
                      label=f"{corner}, {RIPPLE_FREQUENCIES[frequency]}")

    # Probabilities span hundreds of decades and reach exactly zero, so the axis is
    # logarithmic down to 1e-12 and linear from there to zero.
    axis.set_yscale("symlog", linthresh=1e-12)
    axis.set_ylim(-1e-13, 3)
    axis.set_xscale("log")
    axis.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.set_xlabel("Ripple amplitude (mVpp)")
    axis.set_ylabel("Probability of a false trip within a year")
    axis.set_title("False trips under supply ripple on 1.55 V, model")
    axis.legend(loc="center right", fontsize="small")
    silent = [RIPPLE_FREQUENCIES[frequency] for frequency, found in values.items() if not any(found)]
    return save(figure, "ripple_trip", store), silent


def main():
    sweeps = {name: Sweep(name) for name in ("threshold_temp", "threshold_trim", "quiescent_vdd",
                                          *(name for name, _, _ in START_LEVELS))}
    model = Sweep("model")
    signoff = SignoffValues()
    for name in LAYOUTS:
        if not (DOC / f"{name}.png").exists():
            raise DatasheetError(f"layout picture doc/{name}.png is missing (python3 layout/png.py {name})")

    runs = Runs()
    runs.label(SIGNOFF_COMMAND, signoff.source, signoff.file)
    for sweep in (*sweeps.values(), model):
        runs.label(sweep.command, sweep.source, sweep.file)
    store = {}
    typical_current = signoff.at("quiescent_current", "tt")[2]
    electrical = characteristics(signoff, sweeps, runs)
    modelled = model_rows(model, runs)
    threshold_png = threshold_plot(sweeps["threshold_temp"], store)
    trim_png = trim_plot(sweeps["threshold_trim"], store)
    current_png, current_missing = current_plot(sweeps["quiescent_vdd"], store)
    dip_png, dip_missing, least_overdrive, assert_limit = dip_plot(sweeps, signoff, store)
    drift = temperature_drift(sweeps["threshold_temp"])
    ripple_png, silent = ripple_plot(model, store)
    label = {sweep.file: runs.label(sweep.command, sweep.source, sweep.file) for sweep in (*sweeps.values(), model)}

    drives = [f"{drive:.0f} mV ({corner})" for corner, drive in least_overdrive.items()]

    def caption(index, text, table):
        sweep = sweeps.get(pathlib.Path(table).stem) or model
        return (f"Figure {index}. {text} From {table} ({sweep.source}, run {label[table]}). "
                f"Generated by {GENERATOR}.")

    lines = [
        f"<!-- Generated by {GENERATOR} from the tables in doc/data. Do not edit. -->",
        "",
        "# Eritrip brown-out and power-on-reset monitor",
        "",
        "Eritrip is a microwatt brown-out and power-on-reset monitor for the 1.8 V analog domain of an "
        "optical-link transceiver, in the SkyWater SKY130 process. It holds the laser driver and the SerDes "
        "in reset while the supply is below 1.50 V, and for a release delay after the supply has risen above "
        "its rising threshold. It is powered from the supply that it watches and draws "
        f"{typical_current:.2f} uA from it at the typical corner. It needs no clock and no external reference.",
        "",
        "You connect it between vdd and vss of the 1.8 V domain, tie the three trim pins to a static code, "
        "and take the active-low reset from rst_n. The nominal code 3'b100 gives a falling threshold of "
        "1.50 V at the typical corner.",
        "",
        "## Block diagram",
        "",
        "A res_xhigh_po divider scales vdd down to vtap. The two-stage comparator compares vtap with the "
        "reference of the bias core. When the supply falls below the threshold, reset is asserted at once, "
        "and when it rises again, reset is released after the release delay. While reset is asserted, the "
        "hysteresis segment of the divider is switched in, which raises the rising threshold above the "
        "falling one.",
        "",
        "```",
        "  vdd ──┬──────────────────────┬────────────────────────┐",
        "        │                      │                        │",
        "  ┌─────┴──────────┐ vtap ┌────┴────────────┐ good,bad ┌┴──────────────────┐",
        "  │ eritrip_divider├─────►│ eritrip_        ├─────────►│ eritrip_delay     ├──► rst_n",
        "  │ trim[2:0],     │      │ comparator      │          │ starved charge,   │",
        "  │ hysteresis     │  ┌──►│ (two-stage)     │          │ Schmitt trigger   │",
        "  └──────▲─────────┘  │   └────▲────────────┘          └──┬─────────▲──────┘",
        "         │        vref│        │ vbp                    rst│         │ready",
        "         │       ┌────┴────────┴──────────────────────┐    │         │",
        "         │       │ eritrip_biasref: bias core and     ├────┼─────────┘",
        "         │       │ reference                          │    │",
        "         │       └────────────────────────────────────┘    │",
        "         └─────────────────────────────────────────────────┘",
        "```",
        "",
        "## Pins",
        "",
    ]
    lines += markdown_table(("Pin", "Direction", "Function"), [
        ("vdd", "supply", "monitored 1.8 V analog supply, which also powers the monitor"),
        ("vss", "ground", "analog ground"),
        ("trim0, trim1, trim2", "input, static", "threshold trim code, trim2 the most significant bit, "
         "3'b100 nominal, each step about 16 mV"),
        ("rst_n", "output", "active-low reset, low below the threshold and valid from vdd = 1.0 V"),
    ])
    lines += [
        "",
        "Tie the trim pins to vdd or vss (through 1 kOhm in the testbenches). A higher code raises both thresholds.",
        "",
        "## Operating conditions",
        "",
        "The monitor is specified for a supply from 1.62 to 1.98 V and a temperature from 0 to 70 C. "
        "The figures below are taken at the three corners of the specification:",
        "",
    ]
    lines += corner_table()
    lines += [
        "",
        "## Electrical characteristics",
        "",
        "Typical figures are at tt (1.8 V, 27 C unless the condition says otherwise). Minimum and maximum are "
        "taken over tt, ss_cold and ff_hot, and over the temperatures that the condition names. The netlist "
        f"column says where each figure comes from, and {MONITOR_NOTE}. The run column names the command that "
        "made the figure, listed under the table.",
        "",
    ]
    lines += markdown_table(("Parameter", "Condition", "Min", "Typ", "Max", "Unit", "Netlist", "Run"), electrical)
    lines += ["", "The threshold and false-trip model takes its parameters from block runs at each corner, "
              "through the same netlists, and gives these figures. Its noise is an estimate, which leaves out "
              "the thermal noise of the resistors in the reference.", ""]
    lines += markdown_table(("Parameter", "Condition", "Min", "Typ", "Max", "Unit", "Netlist", "Run"), modelled)
    lines += ["", "The runs:", ""]
    lines += markdown_table(("Run", "Command", "Netlist", "Table"),
                            [(label_, f"`{command}`", source, table)
                             for command, (label_, source, table) in runs.labels.items()])
    lines += ["", f"The first line of {signoff.file} says where its figures come from: {signoff.provenance}. "
              "Each of the other tables names the commit of its runs in its first line.", ""]

    lines += [
        "## Curves",
        "",
        f"Each threshold moves by at most {drift:.1f} mV from 0 to 70 C at any corner.",
        "",
        f"![Thresholds against temperature]({threshold_png})",
        "",
        caption(1, "Falling (solid) and rising (dashed) threshold against temperature at trim code 3'b100.",
                sweeps["threshold_temp"].file),
        "",
        f"![Falling threshold against trim code]({trim_png})",
        "",
        caption(2, "Falling threshold against trim code at tt, 27 C.", sweeps["threshold_trim"].file),
        "",
        f"![Supply current against supply voltage]({current_png})",
        "",
        caption(3, "Supply current, settled 1 ms after power-up and averaged over the last 20 us.",
                sweeps["quiescent_vdd"].file),
        "",
    ]
    if current_missing:
        lowest = min(float(point[1].split("=")[1]) for point in current_missing)
        highest = max(float(point[1].split("=")[1]) for point in current_missing)
        lines += [
            f"The quiescent testbench measures the supply current only while reset is released, so the points "
            f"from {lowest:.1f} to {highest:.1f} V, where the supply is below the rising threshold of a corner, "
            "have no figure. They are listed under the items that are not met. The current while reset is "
            "held is not characterized.",
            "",
        ]
    lines += [
        f"![Assert time against overdrive]({dip_png})",
        "",
        (f"Figure 4. Assert time after a step from 1.62 V (dotted), 1.8 V (solid) and 1.98 V (dashed) to the "
         "dip level with a 1 us edge, against the overdrive below the corner's falling threshold (at 27, 0 and "
         "70 C, from the sign-off table). From "
         + ", ".join(f"{sweeps[name].file} ({sweeps[name].source}, run {label[sweeps[name].file]})"
                     for name, _, _ in START_LEVELS)
         + f". Generated by {GENERATOR}."),
        "",
        f"Reset is asserted within {assert_limit:g} us from every start level once the supply falls at least "
        + ", ".join(drives[:-1]) + " and " + drives[-1]
        + " below the falling threshold, the smallest overdrives of the sweep that stay within the limit. "
        "Smaller dips take longer.",
        "",
    ]
    for corner, point, _, _ in dip_missing:
        start = float(point.split(",")[0].split("=")[1])
        level = float(point.split("=")[-1])
        threshold = signoff.at("falling_threshold", corner, temp=CORNER_TEMPS[corner])[2]
        lines += [
            f"At {corner}, a step from {start:.2f} V to {level:.2f} V ({(threshold - level) * 1e3:.0f} mV below "
            "the falling threshold) left reset released for the whole 39 us that the testbench holds the dip. "
            "You should not rely on an assertion within that time when the supply stays this close to the "
            "threshold.",
            "",
        ]
    lines += [
        f"![False trips under ripple]({ripple_png})",
        "",
        caption(5, "Probability of a false trip within a year against the amplitude of 10 MHz (solid) and "
                "100 kHz (dashed) ripple on a 1.55 V supply.", model.file),
        "",
        "The model takes the margin at the peak of the ripple for the whole cycle and leaves out the "
        "comparator's own filtering, so the curves are an upper bound. A ripple larger than the margin "
        "counts as a certain trip.",
        "",
    ]
    if silent:
        lines += [
            f"At {' and '.join(silent)} the computed chance is zero at every amplitude and corner. Little of "
            "the ripple reaches the comparator's input at that frequency (see the ripple row of the model "
            "table), so the rate underflows to zero.",
            "",
        ]
    lines += [
        "## Layout",
        "",
        "The comparator and the bias core with the reference are drawn. The divider and the delay are placed "
        "from their schematics.",
        "",
        "![eritrip_comparator layout](eritrip_comparator.png)",
        "",
        "Figure 6. eritrip_comparator, drawn by layout/png.py from the cell's GDS.",
        "",
        "![eritrip_biasref layout](eritrip_biasref.png)",
        "",
        "Figure 7. eritrip_biasref, drawn by layout/png.py from the cell's GDS.",
        "",
        "## What is not met",
        "",
        "These items of the sign-off configuration are open, each with its reason as the project records it "
        "in signoff/pending:",
        "",
    ]
    lines += markdown_table(("Key", "Reason"), pending_rows())
    unmeasured = current_missing + dip_missing
    if unmeasured:
        groups = {}
        for corner, point, figure, reason in unmeasured:
            name, _, value = point.partition(" = ")
            groups.setdefault((corner, name, figure, reason), []).append(value)
        lines += ["", "These points of the datasheet sweeps have no figure:", ""]
        lines += markdown_table(("Corner", "Points", "Figure", "Reason"),
                                [(corner, f"{name} = {', '.join(values)} V", figure, reason)
                                 for (corner, name, figure, reason), values in groups.items()])
    lines.append("")

    # write only once every part has been made
    for name, data in store.items():
        (DOC / name).write_bytes(data)
        print(f"datasheet: wrote doc/{name}, {len(data) // 1024} kB")
    (DOC / "datasheet.md").write_text("\n".join(lines))
    print("datasheet: wrote doc/datasheet.md")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DatasheetError as error:
        print(f"datasheet: ERROR {error}", file=sys.stderr)
        sys.exit(1)
