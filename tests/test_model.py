"""Tests of the threshold and false-trip model."""

import math

import numpy as np
import pytest

from model import eritrip_model as model

K_FALL = {code: 0.4172 - 0.0043 * code for code in range(8)}
K_RISE = {code: k - 0.011 for code, k in K_FALL.items()}


@pytest.fixture
def blocks():
    return model.Blocks(vref0=0.6029, s=0.0019, vos_fall=-0.0009, vlag_fall=-0.0005,
                        vos_rise=-0.0006, vlag_rise=0.0004, k_fall=K_FALL, k_rise=K_RISE)


def test_trip_point_solves_the_implicit_equation(blocks):
    vth = model.vth_fall(blocks)
    vref = blocks.vref0 + blocks.s * (vth - model.VDD_TRIP)
    assert K_FALL[4] * vth == pytest.approx(vref + blocks.vos_fall + blocks.vlag_fall, abs=1e-12)


def test_reference_taken_at_the_trip_not_at_the_corner_supply(blocks):
    offset = blocks.vos_fall + blocks.vlag_fall
    at_corner_supply = (blocks.vref0 + blocks.s * (1.8 - model.VDD_TRIP) + offset) / K_FALL[4]
    assert at_corner_supply - model.vth_fall(blocks) > 1e-3


def test_hysteresis_is_rise_minus_fall(blocks):
    assert model.hysteresis(blocks) == pytest.approx(model.vth_rise(blocks) - model.vth_fall(blocks))
    assert model.hysteresis(blocks) > 0


def test_higher_codes_raise_the_threshold(blocks):
    steps, span = model.trim_steps(blocks)
    assert np.all(steps > 0)
    assert span[4] == 0


def test_trim_code_rounds_and_clamps():
    assert model.trim_code(1.500, 0.016) == 4
    assert model.trim_code(1.525, 0.016) == 2
    assert model.trim_code(1.300, 0.016) == 7
    assert model.trim_code(1.700, 0.016) == 0


def test_trim_brings_a_shifted_threshold_back(blocks):
    shifted, code = model.trimmed_threshold(blocks, shift=0.008)
    assert code < 4
    assert abs(shifted - model.VDD_TRIP) < 0.010


def test_threshold_sigma_adds_in_quadrature(blocks):
    gain = K_FALL[4] - blocks.s
    assert model.threshold_sigma(blocks, 0.003, 0.004, 0.0) == pytest.approx(0.005 / gain)


def test_thermal_density():
    assert model.thermal_density(1e6, 27) == pytest.approx(1.657e-14, rel=1e-3)


def test_rms_of_white_noise():
    frequency = np.linspace(0, 1e4, 1001)
    assert model.rms(frequency, np.full(frequency.size, 1e-12)) == pytest.approx(1e-4)


def test_crossing_rate_of_flat_band():
    frequency = np.linspace(0, 1e3, 10001)
    nu = model.crossing_frequency(frequency, np.ones(frequency.size))
    assert nu == pytest.approx(1e3 / math.sqrt(3), rel=1e-3)


def test_false_trip_rate_grows_with_ripple(blocks):
    quiet = model.false_trip_rate(1.51, blocks, 0.0, 2e-4, 1e4)
    rippled = model.false_trip_rate(1.51, blocks, 2e-3, 2e-4, 1e4)
    assert rippled > quiet > 0


def test_ripple_beyond_the_margin_trips(blocks):
    assert math.isinf(model.false_trip_rate(1.51, blocks, 0.1, 2e-4, 1e4))
    assert model.false_trip_probability(math.inf, 1.0) == 1.0


def test_input_ripple_is_the_difference_of_both_paths():
    assert model.input_ripple(0.05, 0.4 + 0.1j, 0.4 + 0.1j) == 0
    assert model.input_ripple(0.05, 0.01, -0.01) == pytest.approx(0.001)
