"""Eritrip threshold, spread, noise and false-trip model."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate

BOLTZMANN = 1.380649e-23
VDD_TRIP = 1.50
SECONDS_PER_YEAR = 365.25 * 24 * 3600


@dataclass
class Blocks:
    """Parameters of one corner, each from a block run on the monitor's own netlists."""

    vref0: float
    s: float
    vos_fall: float
    vlag_fall: float
    vos_rise: float
    vlag_rise: float
    k_fall: dict
    k_rise: dict


def trip_point(vref0, s, vos, vlag, k):
    """Supply at which the tap meets the reference plus the comparator's offset and lag.

    k vth = vref(vth) + vos + vlag with vref(vdd) = vref0 + s (vdd - 1.50 V), so
    vth = (vref0 - s 1.50 V + vos + vlag) / (k - s).
    """
    return (vref0 - s * VDD_TRIP + vos + vlag) / (k - s)


def vth_fall(blocks, code=4):
    """Falling threshold, on the falling ratio k_fall(code)."""
    return trip_point(blocks.vref0, blocks.s, blocks.vos_fall, blocks.vlag_fall, blocks.k_fall[code])


def vth_rise(blocks, code=4):
    """Rising threshold, on the rising ratio k_rise(code) that reset selects."""
    return trip_point(blocks.vref0, blocks.s, blocks.vos_rise, blocks.vlag_rise, blocks.k_rise[code])


def hysteresis(blocks, code=4):
    """Rising minus falling threshold."""
    return vth_rise(blocks, code) - vth_fall(blocks, code)


def trim_steps(blocks):
    """Threshold change from each code to the next, and the span about the nominal code."""
    levels = np.array([vth_fall(blocks, code) for code in range(8)])
    return np.diff(levels), levels - levels[4]


def trim_code(nominal, step, target=VDD_TRIP):
    """Code that the trim procedure picks: 4 + round((1.50 V - vth(3'b100)) / step), within 0 to 7."""
    return min(7, max(0, 4 + round((target - nominal) / step)))


def trimmed_threshold(blocks, shift=0.0):
    """Falling threshold after the trim procedure, for an extra input difference shift (mismatch).

    The procedure measures the threshold at 3'b100 and 3'b101, takes their difference as the
    step, chooses the code and leaves the threshold of that code.
    """
    def level(code):
        return trip_point(blocks.vref0, blocks.s, blocks.vos_fall + shift, blocks.vlag_fall, blocks.k_fall[code])

    code = trim_code(level(4), level(5) - level(4))
    return level(code), code


def trim_residual(blocks, sigma_input, spread=3.0, points=601):
    """Largest |trimmed threshold - 1.50 V| over input shifts within +/- spread sigma."""
    shifts = np.linspace(-spread * sigma_input, spread * sigma_input, points)
    return max(abs(trimmed_threshold(blocks, shift)[0] - VDD_TRIP) for shift in shifts)


def threshold_sigma(blocks, sigma_vref, sigma_vos, sigma_ratio):
    """Spread of the falling threshold from the blocks' mismatch sigmas.

    A shift of the comparator input difference d moves the threshold by d / (k - s), and a
    relative ratio error e moves k by e k, so
    sigma_vth = sqrt(sigma_vref^2 + sigma_vos^2 + (k vth sigma_ratio)^2) / (k - s).
    """
    k = blocks.k_fall[4]
    vth = vth_fall(blocks)
    return math.sqrt(sigma_vref**2 + sigma_vos**2 + (k * vth * sigma_ratio) ** 2) / (k - blocks.s)


def thermal_density(resistance, temperature):
    """Thermal noise density 4 k T R of a resistor, in V^2/Hz."""
    return 4 * BOLTZMANN * (temperature + 273.15) * resistance


def tap_resistance(string, k):
    """Source resistance of the tap, k (1 - k) times the string's."""
    return k * (1 - k) * string


def rms(frequency, density, shaping=None):
    """Root of the density integrated over frequency, optionally through a power shaping."""
    weight = density if shaping is None else density * shaping
    return math.sqrt(integrate.trapezoid(weight, frequency))


def input_noise(frequency, reference, tap, comparator, gain):
    """rms noise of the comparator's input difference.

    The reference's and the tap's densities (each already shaped by its own node) add to the
    comparator's input-referred density, and the first stage's response |A(f) / A(0)|^2 limits
    the band that reaches the decision.
    """
    shaping = np.abs(gain / gain[0]) ** 2
    return rms(frequency, reference + tap + comparator, shaping)


def crossing_frequency(frequency, density):
    """Rice's zero-crossing rate sqrt(int f^2 S df / int S df) of Gaussian noise."""
    return math.sqrt(integrate.trapezoid(frequency**2 * density, frequency) / integrate.trapezoid(density, frequency))


def input_ripple(amplitude, tap_gain, reference_gain):
    """Peak ripple of the comparator's input difference for a supply sine of this peak amplitude.

    Both inputs follow the supply, the tap through the divider and its filter and vref through
    the reference's supply rejection, so their difference carries amplitude |H_tap - H_ref|.
    """
    return amplitude * abs(tap_gain - reference_gain)


def false_trip_rate(level, blocks, ripple_peak, noise_rms, noise_frequency):
    """Expected false trips per second at a supply level above the falling threshold.

    The margin left at the comparator input is (level - vth_fall) (k - s) less the ripple's
    peak, and Gaussian noise of this rms crosses it at nu0 exp(-m^2 / (2 sigma^2)) (Rice).
    """
    margin = (level - vth_fall(blocks)) * (blocks.k_fall[4] - blocks.s) - ripple_peak
    if margin <= 0:
        return math.inf
    return noise_frequency * math.exp(-(margin**2) / (2 * noise_rms**2))


def false_trip_probability(rate, duration):
    """Probability of at least one false trip over a duration, for a Poisson rate."""
    if math.isinf(rate):
        return 1.0
    return -math.expm1(-rate * duration)
