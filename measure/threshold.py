"""Trip points of the threshold testbench."""

from .waveform import MeasurementError, crossings

SUPPLY = "v(vdd)"
GOOD = "v(xdut.good)"

# a crossing on a faster slope than this missed the slow window
WINDOW_RATE_LIMIT = 500.0
# a crossing on a flatter slope happened while the supply was held
WINDOW_RATE_FLOOR = 10.0
RATE_SPAN = 5e-6
# a crossing this close to the start of its slow window began on the fast pass
SLOW_SPAN_MIN = 5e-3


def _rate(waveform, when):
    """Ramp rate of the supply over a span, so the step of the switching current does not count."""
    first, last = float(waveform.time[0]), float(waveform.time[-1])
    early, late = max(first, when - RATE_SPAN), min(last, when + RATE_SPAN)
    return (waveform.at(SUPPLY, late) - waveform.at(SUPPLY, early)) / (late - early)


def _slow_span(waveform, when):
    """Supply change between the start of the slow window and a crossing in it."""
    times = waveform.time[waveform.time < when]
    supply = waveform[SUPPLY][waveform.time < when]
    for index in range(times.size - 1, 0, -1):
        early = times[index] - RATE_SPAN
        if early < times[0]:
            break
        rate = (supply[index] - waveform.at(SUPPLY, early)) / RATE_SPAN
        if abs(rate) > WINDOW_RATE_LIMIT:
            return abs(waveform.at(SUPPLY, when) - supply[index])
    return abs(waveform.at(SUPPLY, when) - supply[0])


def _check_window(waveform, when, edge):
    """Fail a crossing that the comparator began before its slow window."""
    span = _slow_span(waveform, when)
    if span < SLOW_SPAN_MIN:
        raise MeasurementError(
            f"{waveform.source}: {edge} edge only {span * 1e3:.2f} mV into its slow window, "
            "so the window began past the trip point")


def measure(waveform):
    offset = waveform[GOOD] - 0.5 * waveform[SUPPLY]

    # take the first falling edge on the slow part of a falling ramp
    falls = [when for when in crossings(waveform.time, offset, 0.0, -1)
             if -WINDOW_RATE_LIMIT <= _rate(waveform, when) <= -WINDOW_RATE_FLOOR]
    if not falls:
        raise MeasurementError(f"{waveform.source}: good has no falling edge in the slow window")
    fall = falls[0]
    _check_window(waveform, fall, "falling")

    # take the first rising edge after it, which must lie on the slow window too
    rises = crossings(waveform.time, offset, 0.0, +1)
    rises = rises[rises > fall]
    if rises.size == 0:
        raise MeasurementError(f"{waveform.source}: good never rises after its falling edge")
    rise = float(rises[0])
    rate = _rate(waveform, rise)
    if not WINDOW_RATE_FLOOR <= rate <= WINDOW_RATE_LIMIT:
        raise MeasurementError(
            f"{waveform.source}: rising edge at {rate / 1e3:.3g} V/ms lies outside the slow window")
    _check_window(waveform, rise, "rising")

    vth_fall = waveform.at(SUPPLY, fall)
    vth_rise = waveform.at(SUPPLY, rise)
    return {
        "vth_fall": vth_fall,
        "vth_rise": vth_rise,
        "hysteresis": 1e3 * (vth_rise - vth_fall),
    }


SIGNALS = (SUPPLY, GOOD)
