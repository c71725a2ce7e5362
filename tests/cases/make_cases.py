#!/usr/bin/env python3
"""Synthetic testbench waveforms."""

import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
VDD = 1.8


def write(name, columns, false_node=None):
    supply = columns.get("v(vdd)", columns.get("v(supply)"))
    prefix = "v(" if name.startswith("startup") else "v(xdut."
    rails = {"vtap": 0.4 * supply, "vref": 0.6 * np.ones_like(supply), "vbp": np.maximum(supply - 0.45, 0.0),
             "xdivider.trim2_top": 0.03 * supply, "xdivider.hyst_top": 0.01 * supply}
    for node, values in rails.items():
        if node == "vtap" and name.startswith("startup"):
            continue
        columns.setdefault(f"{prefix}{node})", values)
    if false_node is not None:
        shift = 5.3e3 if false_node == "vtap" else -0.57
        columns[f"{prefix}{false_node})"] = columns[f"{prefix}{false_node})"] + np.where(
            np.arange(supply.size) > supply.size // 2, shift, 0.0)
    names = list(columns)
    data = np.column_stack([columns[key] for key in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.7g}" for value in row) for row in data]
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name} ({len(data)} samples)", flush=True)


def pwl(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def logic(high, condition):
    return np.where(condition, high, 0.0)


def threshold_case(name, fall_level, rise_level, fall_window=None, rise_window=None, slow_rate=200.0, chatter=False,
                   held_glitch=False, rise_delay=0.0):
    fast = 2e3
    fall_window = fall_level if fall_window is None else fall_window
    rise_window = rise_level if rise_window is None else rise_window
    levels = [VDD, fall_window + 0.02, fall_window - 0.01, fall_window - 0.04, rise_window - 0.02,
              rise_window + 0.01]
    rates = [fast, slow_rate, fast, fast, slow_rate]
    points = [(0, 0), (20e-6, VDD), (300e-6, VDD)]
    t = 300e-6
    for start, stop, rate in zip(levels, levels[1:], rates):
        t += abs(stop - start) / rate
        points.append((t, stop))
    points.append((t + 20e-6, levels[-1]))
    time = np.linspace(0, points[-1][0], 8001)
    supply = pwl(time, points)
    high = np.ones_like(time, dtype=bool)
    fell = rose = False
    for index in range(time.size):
        if not fell and time[index] > 300e-6 and supply[index] < fall_level:
            fell = True
        if fell and not rose and supply[index] > rise_level and supply[index] > supply[index - 1]:
            rose = True
        high[index] = not fell or rose
    if held_glitch:
        high[(time > 100e-6) & (time < 110e-6)] = False
    if rise_delay:
        first_rise = int(np.argmax(np.diff(high.astype(int)) > 0)) + 1
        high[first_rise:np.searchsorted(time, time[first_rise] + rise_delay)] = False
    if chatter:
        first_rise = int(np.argmax(np.diff(high.astype(int)) > 0)) + 1
        high[first_rise + 10:first_rise + 30] = False
    good = np.where(high, supply, 0.0)
    write(name, {"time": time, "v(vdd)": supply, "v(xdut.good)": good})


def quiescent_case(name, current, released=True, false_node=None):
    time = np.linspace(0, 1e-3, 2001)
    supply = pwl(time, [(0, 0), (20e-6, VDD), (1e-3, VDD)])
    reset = logic(VDD, time > (300e-6 if released else 2e-3))
    write(name, {"time": time, "v(vdd)": supply, "v(rst_n)": reset, "i(vsupply)": -current * np.ones_like(time)},
          false_node)


def dip_case(name, assert_at, bump=0.0, released=True):
    time = np.linspace(0, 60e-6, 6001)
    source = pwl(time, [(0, 1.8), (20e-6, 1.8), (21e-6, 1.35), (60e-6, 1.35)])
    reset = np.where(time < assert_at, source if released else 0.0, 0.0)
    reset = np.where(time < assert_at, reset, np.maximum(0.0, 0.05 - (time - assert_at) * 1e4))
    reset = reset + bump * np.exp(-(((time - 50e-6) / 1e-6) ** 2))
    write(name, {"time": time, "v(supply)": source, "v(vdd)": source, "v(rst_n)": reset})


def por_case(name, glitches, release_level=1.60, good_rise_level=0.5):
    time = np.linspace(0, 400e-6, 4001)
    supply = pwl(time, [(0, 0), (200e-6, 2.0), (400e-6, 2.0)])
    good = logic(1.0, supply > good_rise_level) * supply
    release = float(np.interp(release_level, supply[:2001], time[:2001])) + 50e-6
    reset = logic(1.0, time > release) * supply
    for level, height in glitches:
        centre = float(np.interp(level, supply[:2001], time[:2001]))
        reset = reset + height * np.exp(-(((time - centre) / 0.5e-6) ** 2))
    write(name, {"time": time, "v(vdd)": supply, "v(xdut.good)": good, "v(rst_n)": reset})


def recycle_case(name, bumps, released=True, stop=1200e-6):
    time = np.linspace(0, stop, int(round(stop / 0.1e-6)) + 1)
    points = [(0, 0), (20e-6, VDD), (500e-6, VDD), (501e-6, 0.3), (521e-6, 0.3), (541e-6, VDD), (1200e-6, VDD)]
    supply = pwl(time, points)
    good = logic(1.0, supply > 0.5) * supply

    # reset follows the supply from its release down through the loss and up to 0.675 V
    back = 521e-6 + 20e-6 * (1.60 - 0.3) / (VDD - 0.3)
    follows = (time > 300e-6) & (time < 526e-6) if released else (time > 501e-6) & (time < 526e-6)
    reset = logic(1.0, follows | (time > back + 250e-6)) * supply
    for offset, height in bumps:
        reset = reset + height * np.exp(-(((time - back - offset) / 0.5e-6) ** 2))
    write(name, {"time": time, "v(vdd)": supply, "v(xdut.good)": good, "v(rst_n)": reset})


def ripple_case(name, dips, released=True):
    time = np.linspace(0, 60e-6, 6001)
    source = 1.70 + np.where(time > 10e-6, 0.05 * np.sin(2 * np.pi * 10e6 * (time - 10e-6)), 0.0)
    reset = (1.70 if released else 0.0) * np.ones_like(time)
    for centre, level in dips:
        reset = reset - (1.70 - level) * np.exp(-(((time - centre) / 0.2e-6) ** 2))
    write(name, {"time": time, "v(supply)": source, "v(vdd)": source, "v(rst_n)": reset,
                 "v(xdut.vref_f)": 0.6 * np.ones_like(time)})


def function_case(name, false_release=None, margins=(0.05, 0.05)):
    time = np.linspace(0, 3700e-6, 7401)
    points = [(0, 0), (20e-6, VDD), (1000e-6, VDD), (1001e-6, 1.35), (1050e-6, 1.35), (1051e-6, VDD),
              (1800e-6, VDD), (2200e-6, 1.0), (2500e-6, 1.0), (2900e-6, VDD), (3700e-6, VDD)]
    supply = pwl(time, points)
    low = ((time < 300e-6) | ((time > 1001e-6) & (time < 1300e-6))
           | ((time > 1980e-6) & (time < 3100e-6)))
    reset = np.where(low, 0.0, supply)
    if false_release is not None:
        start, stop = false_release
        reset = np.where((time > start) & (time < stop), supply, reset)
    tap = 0.4 * supply
    reference = 0.6 * np.ones_like(time)
    dip_span = (time > 1005e-6) & (time < 1052e-6)
    fall_span = (time > 1960e-6) & (time < 2800e-6)
    reference = np.where(dip_span, tap + margins[0], reference)
    reference = np.where(fall_span, tap + margins[1], reference)
    write(name, {"time": time, "v(vdd)": supply, "v(rst_n)": reset, "v(xdut.vref)": reference,
                 "v(xdut.vtap)": tap})


def startup_case(name, early_share, settled, ramp=20e-6, startup_left=0.0):
    time = np.linspace(0, ramp + 1.1e-3, 2201)
    supply = pwl(time, [(0, 0), (ramp, VDD), (ramp + 1.1e-3, VDD)])
    tau = -50e-6 / np.log(1 - early_share)
    current = settled * np.where(time > ramp, 1 - np.exp(-(time - ramp) / tau), 0.0)
    # start-up branch: 0.5 uA until 30 us after the ramp, then startup_left
    startup = np.where(time < ramp + 30e-6, 0.5e-6, startup_left)
    write(name, {"time": time, "v(vdd)": supply, "i(vbias)": current, "v(ramp_end)": ramp * np.ones_like(time),
                 "isu": startup})


def main():
    threshold_case("threshold_known.dat", 1.500, 1.540)
    threshold_case("threshold_swapped.dat", 1.520, 1.500)
    threshold_case("threshold_chatter.dat", 1.500, 1.540, chatter=True)
    threshold_case("threshold_held_glitch.dat", 1.500, 1.540, held_glitch=True)
    threshold_case("threshold_fast.dat", 1.470, 1.540, fall_window=1.500)
    threshold_case("threshold_late_window.dat", 1.500, 1.505, rise_window=1.540, rise_delay=15e-6)
    quiescent_case("quiescent_known.dat", 0.42e-6)
    quiescent_case("quiescent_held.dat", 0.42e-6, released=False)
    quiescent_case("quiescent_false_tap.dat", 0.42e-6, false_node="vtap")
    quiescent_case("quiescent_false_string.dat", 0.42e-6, false_node="xdivider.hyst_top")
    dip_case("dip_known.dat", 24e-6)
    dip_case("dip_late_release.dat", 24e-6, bump=0.5)
    dip_case("dip_never_released.dat", 24e-6, released=False)
    por_case("por_glitch_high_first.dat", [(1.2, 0.3), (1.4, 0.2)])
    por_case("por_glitch_low_first.dat", [(1.2, 0.2), (1.4, 0.3)])
    por_case("por_glitch_before_valid.dat", [(0.8, 0.5)])
    recycle_case("por_recycle_known.dat", [(40e-6, 0.03), (95e-6, 0.08), (105e-6, 0.3)])
    recycle_case("por_recycle_never_released.dat", [], released=False)
    recycle_case("por_recycle_short.dat", [], stop=620e-6)
    ripple_case("ripple_deep_first.dat", [(20e-6, 1.10), (40e-6, 1.40)])
    ripple_case("ripple_deep_last.dat", [(20e-6, 1.40), (40e-6, 1.10)])
    ripple_case("ripple_held.dat", [], released=False)
    function_case("function_known.dat")
    function_case("function_false_release.dat", false_release=(2400e-6, 2430e-6))
    function_case("function_margin_dip.dat", margins=(0.010, 0.050))
    function_case("function_margin_fall.dat", margins=(0.050, 0.010))
    startup_case("startup_known.dat", 0.95, 40e-9)
    startup_case("startup_none.dat", 0.95, 2e-9)
    startup_case("startup_stays_on.dat", 0.95, 40e-9, startup_left=0.5e-6)
    (HERE / "garbled.dat").write_text("time v(vdd) v(rst_n) i(vsupply)\n0 1.8 x 1\n1e-6 1.8\n")
    print("wrote garbled.dat", flush=True)


if __name__ == "__main__":
    main()
