"""Bias current after a supply ramp, and the start-up branch current once settled."""

import numpy as np

from .waveform import MeasurementError

SUPPLY = "v(vdd)"
CURRENT = "i(vbias)"
STARTUP = "isu"
RAMP_END = "v(ramp_end)"
EARLY = 50e-6
LATE = 1.05e-3
NO_START = 5e-9
AVERAGE = 5e-6


def average_current(waveform, when, signal=CURRENT):
    """A current averaged over a short span centred on when."""
    start, stop = when - AVERAGE / 2, when + AVERAGE / 2
    if stop > waveform.time[-1]:
        start, stop = waveform.time[-1] - AVERAGE, waveform.time[-1]
    times, current = waveform.window(signal, start, stop)
    return float(np.trapezoid(current, times) / (stop - start))


def measure(waveform):
    ramp_end = float(waveform[RAMP_END][0])
    if ramp_end <= 0:
        raise MeasurementError(f"{waveform.source}: ramp end of {ramp_end:g} s")
    early = average_current(waveform, ramp_end + EARLY)
    late = average_current(waveform, ramp_end + LATE)
    ratio = 0.0 if late < NO_START else early / late
    # the start-up branch's two port currents, summed as magnitudes by the deck
    startup_settled = average_current(waveform, ramp_end + LATE, STARTUP)
    return {"ibias_ratio": ratio, "ibias_settled": late * 1e9, "isu_settled": startup_settled * 1e9}


SIGNALS = (SUPPLY, CURRENT, RAMP_END, STARTUP)
