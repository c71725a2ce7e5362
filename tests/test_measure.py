"""Measurement code against synthetic waveforms."""

import math
import pathlib
import subprocess
import sys

import pytest

from measure import dip, function, por, quiescent, ripple, startup, threshold
from measure.waveform import MeasurementError, read

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def load(name, module, signals=None):
    return read(CASES / name, signals or module.SIGNALS)


# threshold

def test_threshold_known_trip_points():
    figures = threshold.measure(load("threshold_known.dat", threshold))
    assert figures["vth_fall"] == pytest.approx(1.500, abs=0.5e-3)
    assert figures["vth_rise"] == pytest.approx(1.540, abs=0.5e-3)
    assert figures["hysteresis"] == pytest.approx(40.0, abs=1.0)


def test_threshold_swapped_edges_give_negative_hysteresis():
    figures = threshold.measure(load("threshold_swapped.dat", threshold))
    assert figures["vth_fall"] == pytest.approx(1.520, abs=0.5e-3)
    assert figures["vth_rise"] == pytest.approx(1.500, abs=0.5e-3)
    assert figures["hysteresis"] == pytest.approx(-20.0, abs=1.0)


def test_threshold_takes_first_edge_through_chatter():
    figures = threshold.measure(load("threshold_chatter.dat", threshold))
    assert figures["vth_fall"] == pytest.approx(1.500, abs=0.5e-3)
    assert figures["vth_rise"] == pytest.approx(1.540, abs=0.5e-3)


def test_threshold_ignores_glitch_while_supply_is_held():
    figures = threshold.measure(load("threshold_held_glitch.dat", threshold))
    assert figures["vth_fall"] == pytest.approx(1.500, abs=0.5e-3)
    assert figures["hysteresis"] == pytest.approx(40.0, abs=1.0)


def test_threshold_crossing_outside_slow_window_fails():
    with pytest.raises(MeasurementError, match="slow window"):
        threshold.measure(load("threshold_fast.dat", threshold))


def test_threshold_late_answer_at_window_start_fails():
    with pytest.raises(MeasurementError, match="rising edge only"):
        threshold.measure(load("threshold_late_window.dat", threshold))


# quiescent

def test_quiescent_known_current():
    figures = quiescent.measure(load("quiescent_known.dat", quiescent))
    assert figures["iq"] == pytest.approx(0.42, rel=0.01)


def test_quiescent_needs_release():
    with pytest.raises(MeasurementError, match="not released"):
        quiescent.measure(load("quiescent_held.dat", quiescent))


# dip

def test_dip_known_assert_time():
    figures = dip.measure(load("dip_known.dat", dip))
    assert figures["assert_time"] == pytest.approx(4.0, abs=0.02)
    assert figures["hold_peak"] < 0.06


def test_dip_sees_release_after_assertion():
    figures = dip.measure(load("dip_late_release.dat", dip))
    assert figures["assert_time"] == pytest.approx(4.0, abs=0.02)
    assert figures["hold_peak"] == pytest.approx(0.5, abs=0.01)


def test_dip_needs_release_before_step():
    with pytest.raises(MeasurementError, match="not released"):
        dip.measure(load("dip_never_released.dat", dip))


# power-up

@pytest.mark.parametrize("name", ["por_glitch_high_first.dat", "por_glitch_low_first.dat"])
def test_por_takes_highest_glitch_in_either_order(name):
    figures = por.measure(load(name, por))
    assert figures["rst_peak"] == pytest.approx(0.3, abs=0.005)


def test_por_ignores_supply_below_valid():
    figures = por.measure(load("por_glitch_before_valid.dat", por))
    assert figures["rst_peak"] < 0.01


def test_por_held_run_counts_to_the_end():
    figures = por.measure_held(load("por_glitch_low_first.dat", por))
    assert figures["rst_peak"] > 1.9


def test_por_without_loss_gives_no_recycle_figures():
    figures = por.measure(load("por_glitch_low_first.dat", por))
    assert set(figures) == {"rst_peak"}


def test_por_recycle_known_peak_and_release():
    figures = por.measure(load("por_recycle_known.dat", por))
    assert figures["rst_peak"] < 0.01
    assert figures["recycle_peak"] == pytest.approx(0.08, abs=0.002)
    assert figures["recycle_release"] == pytest.approx(250.0, abs=0.5)


def test_por_recycle_needs_release_before_loss():
    with pytest.raises(MeasurementError, match="not released before the supply loss"):
        por.measure(load("por_recycle_never_released.dat", por))


def test_por_recycle_needs_the_whole_window():
    with pytest.raises(MeasurementError, match="run ends before"):
        por.measure(load("por_recycle_short.dat", por))


def test_por_command_fails_on_garbled_file():
    result = subprocess.run([sys.executable, "-m", "measure", "por", str(CASES / "garbled.dat")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "=" not in result.stdout


# ripple

@pytest.mark.parametrize("name", ["ripple_deep_first.dat", "ripple_deep_last.dat"])
def test_ripple_takes_lowest_dip_in_either_order(name):
    figures = ripple.measure(load(name, ripple))
    assert figures["rst_min"] == pytest.approx(1.10, abs=0.01)


def test_ripple_at_the_comparator_inputs():
    figures = ripple.measure(load("ripple_deep_first.dat", ripple))
    # the case samples the 10 MHz sine ten times a cycle, so its peaks read sin(72 deg) of 40 mVpp
    assert figures["input_ripple"] == pytest.approx(40.0 * math.sin(math.radians(72)), abs=0.3)


def test_ripple_needs_release():
    with pytest.raises(MeasurementError, match="not released"):
        ripple.measure(load("ripple_held.dat", ripple))


# function

def test_function_clean_sequence():
    figures = function.measure(load("function_known.dat", function))
    assert figures["errors"] == 0
    assert figures["vref_margin"] == pytest.approx(50.0, abs=0.5)


def test_function_reset_timing():
    figures = function.measure(load("function_known.dat", function))
    assert figures["power_up_release"] == pytest.approx(300.0, abs=1.0)
    assert figures["dip_assert"] == pytest.approx(1.0, abs=0.6)
    assert figures["dip_release"] == pytest.approx(249.0, abs=1.0)


def test_function_catches_release_between_check_times():
    figures = function.measure(load("function_false_release.dat", function))
    assert figures["errors"] == 1


@pytest.mark.parametrize("name", ["function_margin_dip.dat", "function_margin_fall.dat"])
def test_function_takes_least_margin_in_either_order(name):
    figures = function.measure(load(name, function))
    assert figures["vref_margin"] == pytest.approx(10.0, abs=0.5)


# start-up

def test_startup_known_ratio():
    figures = startup.measure(load("startup_known.dat", startup))
    assert figures["ibias_ratio"] == pytest.approx(0.95, abs=0.005)
    assert figures["ibias_settled"] == pytest.approx(40.0, rel=0.01)


def test_startup_branch_off_once_settled():
    figures = startup.measure(load("startup_known.dat", startup))
    assert figures["isu_settled"] == pytest.approx(0.0, abs=1e-6)


def test_startup_branch_left_on_is_seen():
    figures = startup.measure(load("startup_stays_on.dat", startup))
    assert figures["isu_settled"] == pytest.approx(500.0, rel=0.01)


def test_startup_without_current_gives_zero():
    figures = startup.measure(load("startup_none.dat", startup))
    assert figures["ibias_ratio"] == 0.0


# bad input

def test_missing_file_fails():
    with pytest.raises(MeasurementError, match="no such waveform file"):
        read(CASES / "absent.dat", quiescent.SIGNALS)


def test_garbled_file_fails():
    with pytest.raises(MeasurementError, match="not a number|fields"):
        read(CASES / "garbled.dat", quiescent.SIGNALS)


def test_missing_signal_fails():
    with pytest.raises(MeasurementError, match="missing v\\(xdut.good\\)"):
        read(CASES / "quiescent_known.dat", threshold.SIGNALS)


def test_command_fails_without_figure():
    result = subprocess.run([sys.executable, "-m", "measure", "quiescent", str(CASES / "garbled.dat")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "=" not in result.stdout
    assert "measure quiescent" in result.stderr


@pytest.mark.parametrize("name", ["quiescent_false_tap.dat", "quiescent_false_string.dat"])
def test_command_fails_on_node_outside_rails(name):
    result = subprocess.run([sys.executable, "-m", "measure", "quiescent", str(CASES / name)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "outside the rails" in result.stderr
    assert "=" not in result.stdout


def test_command_prints_figure():
    result = subprocess.run([sys.executable, "-m", "measure", "dip", str(CASES / "dip_known.dat")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    name, value = result.stdout.splitlines()[0].split(" = ")
    assert name == "assert_time"
    assert float(value) == pytest.approx(4.0, abs=0.02)
