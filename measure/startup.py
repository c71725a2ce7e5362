"""Bias current after a supply ramp."""

from .waveform import MeasurementError

SUPPLY = "v(vdd)"
CURRENT = "i(vbias)"
RAMP_END = "v(ramp_end)"
EARLY = 50e-6
LATE = 1.05e-3
NO_START = 5e-9


def measure(waveform):
    ramp_end = float(waveform[RAMP_END][0])
    if ramp_end <= 0:
        raise MeasurementError(f"{waveform.source}: ramp end of {ramp_end:g} s")
    early = waveform.at(CURRENT, ramp_end + EARLY)
    late = waveform.at(CURRENT, ramp_end + LATE)
    ratio = 0.0 if late < NO_START else early / late
    return {"ibias_ratio": ratio, "ibias_settled": late * 1e9}


SIGNALS = (SUPPLY, CURRENT, RAMP_END)
