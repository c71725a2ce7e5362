#!/usr/bin/env python3
"""Model bench."""

import csv
import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import eritrip_model as model  # noqa: E402
from model import spice  # noqa: E402

# slow ramp of the threshold testbench at vdd, and the slower one that separates offset from lag
SLOW_RATE = 50.0
RATE_DIVISOR = 8
WINDOW = 0.020
SLOW_WINDOW = 0.003
RIPPLE_LEVEL = 1.70
RIPPLE_AMPLITUDE = 0.05
RIPPLE_FREQUENCY = 10e6
CURVE_LEVEL = 1.55
CURVE_FREQUENCIES = {"100k": 100e3, "10meg": 10e6}
CURVE_AMPLITUDES = (20, 50, 100, 200, 500, 1000, 2000)
BLOCK_SIGMAS = ROOT / "model/block_mismatch.csv"


def reference(folder):
    vref0, s = spice.require(spice.block(folder, "reference"), "vref0", "s")
    if not 0.5 < vref0 < 0.7:
        raise spice.SimulationError(f"vref0 = {vref0:.4g} V, the bias cell did not start")
    frequency, values = spice.read_pairs(folder / "reference_ac.dat")
    gain = values[:, 0] + 1j * values[:, 1]
    _, noise = spice.read_pairs(folder / "reference_noise.dat")
    return vref0, s, frequency, gain, noise[:, 0] ** 2


def divider(folder):
    figures = spice.block(folder, "divider")
    k_fall = dict(enumerate(spice.require(figures, *(f"k_fall_{code}" for code in range(8)))))
    k_rise = dict(enumerate(spice.require(figures, *(f"k_rise_{code}" for code in range(8)))))
    (resistance,) = spice.require(figures, "string_resistance")
    frequency, values = spice.read_pairs(folder / "tap_ac.dat")
    gain = values[:, 0] + 1j * values[:, 1]
    _, noise = spice.read_pairs(folder / "tap_noise.dat")
    return k_fall, k_rise, resistance, frequency, gain, noise[:, 0] ** 2


def comparator_trip(folder, level, direction, rate, before, after, tag):
    """Input minus vref at which good switches on a ramp from before ahead of level to after past it."""
    start = level - direction * before
    stop = level + direction * after
    step = min(1e-6 * SLOW_RATE * 0.4 / rate, 5e-6)
    figures = spice.block(folder, "comparator_ramp", {"start": f"{start:.6f}", "stop": f"{stop:.6f}",
                                                      "rate": f"{rate:.6g}", "step": f"{step:.3g}"})
    (difference,) = spice.require(figures, "trip_difference")
    os.replace(folder / "comparator_ramp.log", folder / f"comparator_ramp_{tag}.log")
    return difference


def comparator(folder, vref0, k):
    """Offset and lag on each edge, from ramps at the testbench's rate and at an eighth of it."""
    rate = SLOW_RATE * k
    parts = {}
    for edge, direction in (("fall", -1), ("rise", 1)):
        fast = comparator_trip(folder, vref0, direction, rate, WINDOW, WINDOW / 4, f"{edge}_fast")
        slow = comparator_trip(folder, vref0 + fast, direction, rate / RATE_DIVISOR, SLOW_WINDOW, SLOW_WINDOW,
                               f"{edge}_slow")
        lag = (fast - slow) * RATE_DIVISOR / (RATE_DIVISOR - 1)
        parts[edge] = (fast - lag, lag)
    figures = spice.block(folder, "comparator_noise", {"input": f"{vref0 + parts['fall'][0]:.6f}",
                                                       "reference": f"{vref0:.6f}"})
    frequency, values = spice.read_pairs(folder / "comparator_ac.dat")
    gain = values[:, 0] + 1j * values[:, 1]
    _, noise = spice.read_pairs(folder / "comparator_noise.dat")
    return parts, frequency, gain, noise[:, 0] ** 2, figures


def block_sigmas():
    """Mismatch sigmas of the blocks at tt, from make block-mismatch."""
    with open(BLOCK_SIGMAS) as table:
        lines = (line for line in table if not line.startswith("#"))
        rows = {row["block"]: float(row["sigma"]) for row in csv.DictReader(lines)}
    return rows["reference_mismatch"] * 1e-3, rows["comparator_offset"] * 1e-3, rows["divider_ratio"]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    spice.write_init(folder, os.environ.get("SIGNOFF_SEED") or None)

    # block runs
    vref0, s, frequency, reference_gain, reference_noise = reference(folder)
    k_fall, k_rise, resistance, tap_frequency, tap_gain, tap_noise = divider(folder)
    parts, comparator_frequency, comparator_gain, comparator_noise, _ = comparator(folder, vref0, k_fall[4])
    for axis in (tap_frequency, comparator_frequency):
        if not np.allclose(axis, frequency):
            raise spice.SimulationError("the block runs' frequency axes differ")
    blocks = model.Blocks(vref0, s, *parts["fall"], *parts["rise"], k_fall, k_rise)

    # model figures
    vth_fall = model.vth_fall(blocks)
    steps, span = model.trim_steps(blocks)
    sigma = model.threshold_sigma(blocks, *block_sigmas())
    # the kit's poly resistors are noiseless in ngspice, so the string's thermal noise is added
    # through the tap's own filter; the comparator's first stage then sets the band
    thermal = model.thermal_density(model.tap_resistance(resistance, k_fall[4]), temperature)
    tap_total = tap_noise + thermal * np.abs(tap_gain / tap_gain[0]) ** 2
    band = np.abs(comparator_gain / comparator_gain[0]) ** 2
    noise_input = model.input_noise(frequency, reference_noise, tap_total, comparator_noise, comparator_gain)
    noise_frequency = model.crossing_frequency(frequency, (reference_noise + tap_total + comparator_noise) * band)
    at_ripple = np.argmin(np.abs(frequency - RIPPLE_FREQUENCY))
    ripple = model.input_ripple(RIPPLE_AMPLITUDE, tap_gain[at_ripple], reference_gain[at_ripple])
    rate = model.false_trip_rate(RIPPLE_LEVEL, blocks, ripple, noise_input, noise_frequency)

    # the whole monitor on transistors
    vth_fall_transistors, vth_rise_transistors = spice.monitor_threshold(folder)

    figures = {
        "vth_error": abs(vth_fall - vth_fall_transistors) * 1e3,
        "vth_fall": vth_fall,
        "vth_fall_transistors": vth_fall_transistors,
        "vth_rise": model.vth_rise(blocks),
        "vth_rise_transistors": vth_rise_transistors,
        "hysteresis": model.hysteresis(blocks) * 1e3,
        "vref0": vref0,
        "s": s * 1e3,
        "vos_fall": parts["fall"][0] * 1e3,
        "vlag_fall": parts["fall"][1] * 1e3,
        "vos_rise": parts["rise"][0] * 1e3,
        "vlag_rise": parts["rise"][1] * 1e3,
        "k_fall": k_fall[4],
        "k_rise": k_rise[4],
        "trim_step_min": steps.min() * 1e3,
        "trim_step_max": steps.max() * 1e3,
        "trim_span_low": span[0] * 1e3,
        "trim_span_high": span[7] * 1e3,
        "sigma": sigma * 1e3,
        "trimmed": model.trimmed_threshold(blocks)[0],
        "trim_residual": model.trim_residual(blocks, sigma * (k_fall[4] - s)) * 1e3,
        "noise_reference": model.rms(frequency, reference_noise, band) * 1e6,
        "noise_comparator": model.rms(frequency, comparator_noise, band) * 1e6,
        "noise_tap": model.rms(frequency, tap_total, band) * 1e6,
        "noise_input": noise_input * 1e6,
        "noise_vdd": noise_input / (k_fall[4] - s) * 1e6,
        "tap_thermal_ratio": tap_noise[0] / thermal,
        "ripple_input": 2 * ripple * 1e3,
        "false_trips_per_year": rate * model.SECONDS_PER_YEAR,
    }
    for code in range(8):
        figures[f"vth_fall_code{code}"] = model.vth_fall(blocks, code)

    # chance of a false trip within a year, against ripple amplitude (mVpp) on 1.55 V
    for name, ripple_frequency in CURVE_FREQUENCIES.items():
        index = np.argmin(np.abs(frequency - ripple_frequency))
        for amplitude in CURVE_AMPLITUDES:
            peak = model.input_ripple(amplitude * 0.5e-3, tap_gain[index], reference_gain[index])
            curve_rate = model.false_trip_rate(CURVE_LEVEL, blocks, peak, noise_input, noise_frequency)
            figures[f"trip_year_{name}_{amplitude}"] = model.false_trip_probability(curve_rate, model.SECONDS_PER_YEAR)
    return figures


if __name__ == "__main__":
    spice.command(main, "model bench")
