"""Supply current of the quiescent testbench."""

import numpy as np

from .waveform import MeasurementError

SUPPLY = "v(vdd)"
RESET = "v(rst_n)"
CURRENT = "i(vsupply)"
SPAN = 20e-6


def measure(waveform):
    stop = float(waveform.time[-1])
    start = stop - SPAN
    if start < waveform.time[0]:
        raise MeasurementError(f"{waveform.source}: run shorter than the {SPAN * 1e6:g} us average")
    times, reset = waveform.window(RESET, start, stop)
    _, supply = waveform.window(SUPPLY, start, stop)
    if np.any(reset < 0.9 * supply):
        raise MeasurementError(f"{waveform.source}: reset not released during the average")

    # source current flows into the positive node, so the supply draws its negative
    times, current = waveform.window(CURRENT, start, stop)
    average = -np.trapezoid(current, times) / SPAN
    return {"iq": average * 1e6}


SIGNALS = (SUPPLY, RESET, CURRENT)
