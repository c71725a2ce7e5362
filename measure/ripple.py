"""Lowest reset level under supply ripple."""

import numpy as np

from .waveform import MeasurementError

SOURCE = "v(supply)"
SUPPLY = "v(vdd)"
RESET = "v(rst_n)"
ONSET = 0.01


def measure(waveform):
    source = waveform[SOURCE]
    moving = np.nonzero(np.abs(source - source[0]) > ONSET)[0]
    if moving.size == 0:
        raise MeasurementError(f"{waveform.source}: the supply carries no ripple")
    start = float(waveform.time[moving[0]])
    if waveform.at(RESET, start) < 0.9 * waveform.at(SUPPLY, start):
        raise MeasurementError(f"{waveform.source}: reset not released before the ripple")
    _, reset = waveform.window(RESET, start, float(waveform.time[-1]))
    return {"rst_min": float(reset.min())}


SIGNALS = (SOURCE, SUPPLY, RESET)
