"""Reset level during power-up."""

import numpy as np

from .waveform import MeasurementError, Waveform, crossings, first_crossing

SUPPLY = "v(vdd)"
GOOD = "v(xdut.good)"
RESET = "v(rst_n)"
VALID = 1.0
LOWEST_RISING = 1.47
RETURNED = 1.60
RECYCLE_WINDOW = 100e-6


def release_times(waveform):
    """Times at which reset rises above 90 % of the supply."""
    offset = waveform[RESET] - 0.9 * waveform[SUPPLY]
    return crossings(waveform.time, offset, 0.0, +1)


def release_time(waveform):
    """Time of the last rise of reset above 90 % of the supply, or None."""
    rises = release_times(waveform)
    return float(rises[-1]) if rises.size else None


def supply_loss(waveform):
    """Start of the first fall below the valid supply after power-up, or None.

    The fall starts where the supply last crossed the lowest rising threshold
    on its way down, so that the power-up part of the run ends there.
    """
    time, supply = waveform.time, waveform[SUPPLY]
    powered = crossings(time, supply, LOWEST_RISING, +1)
    if powered.size == 0:
        return None
    lost = crossings(time, supply, VALID, -1)
    lost = lost[lost > powered[0]]
    if lost.size == 0:
        return None
    leaving = crossings(time, supply, LOWEST_RISING, -1)
    return float(leaving[leaving < lost[0]][-1])


def before(waveform, stop):
    """The part of a run up to stop."""
    inside = waveform.time <= stop
    signals = {name: values[inside] for name, values in waveform.signals.items()}
    return Waveform(waveform.time[inside], signals, source=waveform.source)


def power_up_peak(waveform):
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
    return float(np.max(reset))


def recycle(waveform, fall):
    """Reset after a supply loss: highest level from the valid supply on the return
    until 100 us after the supply is back, and the release time from its return."""
    rises = release_times(waveform)
    if not np.any(rises < fall):
        raise MeasurementError(f"{waveform.source}: reset was not released before the supply loss at {fall:g} s")
    start = first_crossing(waveform, SUPPLY, VALID, +1, after=fall)
    back = first_crossing(waveform, SUPPLY, RETURNED, +1, after=start)
    stop = back + RECYCLE_WINDOW
    if stop > waveform.time[-1]:
        raise MeasurementError(f"{waveform.source}: the run ends before {stop:g} s, 100 us after the supply is back")
    _, reset = waveform.window(RESET, start, stop)
    later = rises[rises > back]
    if later.size == 0:
        raise MeasurementError(f"{waveform.source}: reset is not released after the supply loss")
    return {"recycle_peak": float(np.max(reset)), "recycle_release": (float(later[0]) - back) * 1e6}


def measure(waveform):
    fall = supply_loss(waveform)
    if fall is None:
        return {"rst_peak": power_up_peak(waveform)}
    figures = {"rst_peak": power_up_peak(before(waveform, fall))}
    figures.update(recycle(waveform, fall))
    return figures


def measure_held(waveform):
    """Highest reset level from the valid supply to the end of a run held below threshold."""
    start = first_crossing(waveform, SUPPLY, VALID, +1)
    _, reset = waveform.window(RESET, start, float(waveform.time[-1]))
    return {"rst_peak": float(np.max(reset))}


SIGNALS = (SUPPLY, GOOD, RESET)
