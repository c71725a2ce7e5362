"""Trip points of the threshold testbench."""

from .waveform import MeasurementError, crossings

SUPPLY = "v(vdd)"
GOOD = "v(xdut.good)"

# a crossing on a faster slope than this missed the slow window
WINDOW_RATE_LIMIT = 500.0
RATE_SPAN = 5e-6


def _edge(waveform, direction):
    time, supply = waveform.time, waveform[SUPPLY]
    times = crossings(time, waveform[GOOD] - 0.5 * supply, 0.0, direction)
    if times.size == 0:
        edge = "rises" if direction > 0 else "falls"
        raise MeasurementError(f"{waveform.source}: good never {edge}")
    return times


def measure(waveform):
    supply = waveform[SUPPLY]
    rises = _edge(waveform, +1)
    falls = _edge(waveform, -1)

    # take the last falling edge before the last rising edge
    rise = rises[-1]
    falls = falls[falls < rise]
    if falls.size == 0:
        raise MeasurementError(f"{waveform.source}: good has no falling edge before its last rise")
    fall = falls[-1]

    # take the ramp rate over a span, so the supply step of the switching current does not count
    first, last = float(waveform.time[0]), float(waveform.time[-1])
    for name, when in (("falling", fall), ("rising", rise)):
        early, late = max(first, when - RATE_SPAN), min(last, when + RATE_SPAN)
        rate = abs(waveform.at(SUPPLY, late) - waveform.at(SUPPLY, early)) / (late - early)
        if rate > WINDOW_RATE_LIMIT:
            raise MeasurementError(
                f"{waveform.source}: {name} edge at {rate / 1e3:.3g} V/ms lies outside the slow window")

    vth_fall = waveform.at(SUPPLY, fall)
    vth_rise = waveform.at(SUPPLY, rise)
    return {
        "vth_fall": vth_fall,
        "vth_rise": vth_rise,
        "hysteresis": 1e3 * (vth_rise - vth_fall),
    }


SIGNALS = (SUPPLY, GOOD)
