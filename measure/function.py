"""Reset states of the whole-monitor function testbench."""

import numpy as np

from .waveform import MeasurementError, crossings, first_crossing

SUPPLY = "v(vdd)"
RESET = "v(rst_n)"
REFERENCE = "v(xdut.vref)"
TAP = "v(xdut.vtap)"

VALID = 1.0
ASSERTED = 0.1
LOWEST_FALLING = 1.45
LOWEST_RISING = 1.47
SETTLE = 10e-6
DIP_START = 1000e-6
DIP_END = 1051e-6

# check times of the stimulus and the reset state due at each (True is released)
CHECKS = (
    (15e-6, False), (19e-6, False), (60e-6, False), (990e-6, True),
    (1010e-6, False), (1049e-6, False), (1060e-6, False), (1790e-6, True),
    (2100e-6, False), (2150e-6, False), (2200e-6, False), (2350e-6, False),
    (2499e-6, False), (2600e-6, False), (2650e-6, False), (2750e-6, False),
    (3690e-6, True),
)


def state_errors(waveform):
    errors = 0
    for when, released in CHECKS:
        reset, supply = waveform.at(RESET, when), waveform.at(SUPPLY, when)
        if released:
            errors += reset <= 0.9 * supply
        else:
            errors += reset >= ASSERTED
    return errors


def hold_windows(waveform):
    """Spans in which reset must be asserted: power-up from the valid supply, and every fall."""
    time, supply = waveform.time, waveform[SUPPLY]
    stop_edges = crossings(time, supply, LOWEST_RISING, +1)
    windows = []
    starts = [(float(t), False) for t in crossings(time, supply, VALID, +1)[:1]]
    starts += [(float(t) + SETTLE, True) for t in crossings(time, supply, LOWEST_FALLING, -1)]
    for start, after_fall in starts:
        later = stop_edges[stop_edges > start]
        stop = float(later[0]) if later.size else float(time[-1])
        if stop > start:
            windows.append((start, stop, after_fall))
    return windows


def reset_timing(waveform):
    """Release after power-up, and assertion and release around the 1.35 V dip, in us."""
    released = crossings(waveform.time, waveform[RESET] - 0.9 * waveform[SUPPLY], 0.0, +1)
    if released.size == 0:
        raise MeasurementError(f"{waveform.source}: reset is never released")
    asserted = first_crossing(waveform, RESET, ASSERTED, -1, after=DIP_START)
    after_dip = released[released > DIP_END]
    if after_dip.size == 0:
        raise MeasurementError(f"{waveform.source}: reset is not released after the dip")
    return {
        "power_up_release": float(released[0]) * 1e6,
        "dip_assert": (asserted - DIP_START) * 1e6,
        "dip_release": (float(after_dip[0]) - DIP_END) * 1e6,
    }


def measure(waveform):
    errors = state_errors(waveform)
    margins = []
    for start, stop, after_fall in hold_windows(waveform):
        _, reset = waveform.window(RESET, start, stop)
        errors += bool(np.max(reset) >= ASSERTED)
        if after_fall:
            _, reference = waveform.window(REFERENCE, start, stop)
            _, tap = waveform.window(TAP, start, stop)
            margins.append(float(np.min(reference - tap)))
    if not margins:
        raise MeasurementError(f"{waveform.source}: the supply never falls below {LOWEST_FALLING} V")
    return {"errors": errors, "vref_margin": 1e3 * min(margins), **reset_timing(waveform)}


SIGNALS = (SUPPLY, RESET, REFERENCE, TAP)
