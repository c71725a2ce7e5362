"""Assert time of the supply dip testbench."""

from .waveform import MeasurementError, first_crossing

SOURCE = "v(supply)"
SUPPLY = "v(vdd)"
RESET = "v(rst_n)"
ASSERTED = 0.1
HOLD_DELAY = 1e-6


def edge_start(waveform, name):
    """Start of the first falling edge, from its 10 % and 90 % points."""
    values = waveform[name]
    high, low = float(values[0]), float(values.min())
    if high - low < 0.1:
        raise MeasurementError(f"{waveform.source}: {name} has no falling edge")
    early = first_crossing(waveform, name, high - 0.1 * (high - low), -1)
    late = first_crossing(waveform, name, high - 0.9 * (high - low), -1, after=early)
    return early - 0.125 * (late - early)


def measure(waveform):
    start = edge_start(waveform, SOURCE)
    if waveform.at(RESET, start) < 0.9 * waveform.at(SUPPLY, start):
        raise MeasurementError(f"{waveform.source}: reset not released before the dip")
    asserted = first_crossing(waveform, RESET, ASSERTED, -1, after=start)
    _, reset = waveform.window(RESET, asserted + HOLD_DELAY, float(waveform.time[-1]))
    return {
        "assert_time": (asserted - start) * 1e6,
        "hold_peak": float(reset.max()),
    }


SIGNALS = (SOURCE, SUPPLY, RESET)
