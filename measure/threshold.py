"""Trip points of the threshold testbench."""

from .waveform import MeasurementError, crossings

SUPPLY = "v(vdd)"
GOOD = "v(xdut.good)"

# a crossing on a faster slope than this missed the slow window
WINDOW_RATE_LIMIT = 500.0
# a crossing on a flatter slope happened while the supply was held
WINDOW_RATE_FLOOR = 10.0
RATE_SPAN = 5e-6


def _rate(waveform, when):
    """Ramp rate of the supply over a span, so the step of the switching current does not count."""
    first, last = float(waveform.time[0]), float(waveform.time[-1])
    early, late = max(first, when - RATE_SPAN), min(last, when + RATE_SPAN)
    return (waveform.at(SUPPLY, late) - waveform.at(SUPPLY, early)) / (late - early)


def measure(waveform):
    offset = waveform[GOOD] - 0.5 * waveform[SUPPLY]

    # take the first falling edge on the slow part of a falling ramp
    falls = [when for when in crossings(waveform.time, offset, 0.0, -1)
             if -WINDOW_RATE_LIMIT <= _rate(waveform, when) <= -WINDOW_RATE_FLOOR]
    if not falls:
        raise MeasurementError(f"{waveform.source}: good has no falling edge in the slow window")
    fall = falls[0]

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

    vth_fall = waveform.at(SUPPLY, fall)
    vth_rise = waveform.at(SUPPLY, rise)
    return {
        "vth_fall": vth_fall,
        "vth_rise": vth_rise,
        "hysteresis": 1e3 * (vth_rise - vth_fall),
    }


SIGNALS = (SUPPLY, GOOD)
