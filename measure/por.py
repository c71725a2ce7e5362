"""Reset level during power-up."""

import numpy as np

from .waveform import MeasurementError, crossings, first_crossing

SUPPLY = "v(vdd)"
GOOD = "v(xdut.good)"
RESET = "v(rst_n)"
VALID = 1.0
LOWEST_RISING = 1.47


def release_time(waveform):
    """Time of the last rise of reset above 90 % of the supply, or None."""
    offset = waveform[RESET] - 0.9 * waveform[SUPPLY]
    rises = crossings(waveform.time, offset, 0.0, +1)
    return float(rises[-1]) if rises.size else None


def measure(waveform):
    start = first_crossing(waveform, SUPPLY, VALID, +1)
    stop = first_crossing(waveform, SUPPLY, LOWEST_RISING, +1, after=start)
    released = release_time(waveform)
    if released is None:
        stop = float(waveform.time[-1])
    else:
        good_rises = crossings(waveform.time, waveform[GOOD] - 0.5 * waveform[SUPPLY], 0.0, +1)
        good_rises = good_rises[good_rises < released]
        if good_rises.size:
            stop = max(stop, float(good_rises[-1]))
    _, reset = waveform.window(RESET, start, stop)
    return {"rst_peak": float(np.max(reset))}


def measure_held(waveform):
    """Highest reset level from the valid supply to the end of a run held below threshold."""
    start = first_crossing(waveform, SUPPLY, VALID, +1)
    _, reset = waveform.window(RESET, start, float(waveform.time[-1]))
    return {"rst_peak": float(np.max(reset))}


SIGNALS = (SUPPLY, GOOD, RESET)
