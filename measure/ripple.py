"""Lowest reset level under supply ripple."""

import numpy as np

from .waveform import MeasurementError

SOURCE = "v(supply)"
SUPPLY = "v(vdd)"
RESET = "v(rst_n)"
TAP = "v(xdut.vtap)"
REFERENCE = "v(xdut.vref_f)"
ONSET = 0.01
SETTLE = 1e-6


def measure(waveform):
    source = waveform[SOURCE]
    moving = np.nonzero(np.abs(source - source[0]) > ONSET)[0]
    if moving.size == 0:
        raise MeasurementError(f"{waveform.source}: the supply carries no ripple")
    start = float(waveform.time[moving[0]])
    if waveform.at(RESET, start) < 0.9 * waveform.at(SUPPLY, start):
        raise MeasurementError(f"{waveform.source}: reset not released before the ripple")
    end = float(waveform.time[-1])
    _, reset = waveform.window(RESET, start, end)

    # peak-to-peak ripple of the comparator's input difference, less its slow drift
    times, tap = waveform.window(TAP, start + SETTLE, end)
    _, reference = waveform.window(REFERENCE, start + SETTLE, end)
    difference = tap - reference
    difference = difference - np.polyval(np.polyfit(times, difference, 1), times)
    return {"rst_min": float(reset.min()), "input_ripple": float(np.ptp(difference)) * 1e3}


SIGNALS = (SOURCE, SUPPLY, RESET, TAP, REFERENCE)
