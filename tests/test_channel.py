# ============================================================================
# test_channel.py   channel loss, delay and pulse measurement
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from duffel import channel_measure as measure  # noqa: E402

TAU = 100e-12


def rc_sweep(step=10e6, stop=200e9):
    frequency = np.arange(0.0, stop + step / 2, step)
    return frequency, 1.0 / (1.0 + 2j * np.pi * frequency * TAU)


def ramp_response(time, start, edge):
    """RC output to a unit ramp that starts at START and lasts EDGE."""
    t = np.clip(time - start, 0.0, None)
    return (t - TAU * (1.0 - np.exp(-t / TAU))) / edge


def rc_pulse(time, amplitude, delay, edge, width):
    return amplitude * (ramp_response(time, delay, edge)
                        - ramp_response(time, delay + edge, edge)
                        - ramp_response(time, delay + width, edge)
                        + ramp_response(time, delay + width + edge, edge))


# ----------------------------------------------------------------------------
# S21, loss and delay
# ----------------------------------------------------------------------------
def test_s21_doubles_the_far_end_voltage():
    frequency = np.linspace(0.0, 3e9, 4)
    _, s21 = measure.s21_from_ac(frequency, np.full(4, 0.25 + 0j), source_amplitude=0.5)
    assert np.allclose(s21, 1.0)


def test_rc_loss_at_corner():
    frequency, s21 = rc_sweep()
    corner = 1.0 / (2 * np.pi * TAU)
    assert measure.loss_db(frequency, s21, corner) == pytest.approx(3.0103, abs=0.01)
    assert measure.loss_db(frequency, s21, 0.1 * corner) == pytest.approx(0.0432, abs=0.005)


# ----------------------------------------------------------------------------
# Pulse from S21
# ----------------------------------------------------------------------------
def test_rc_pulse_matches_analytic():
    frequency, s21 = rc_sweep()
    amplitude, delay, edge, width = 1.0, 100e-12, 20e-12, 500e-12
    spectrum = measure.trapezoid_spectrum(frequency, amplitude, delay, edge, width)
    time, pulse = measure.pulse_response(frequency, s21, spectrum, points=200000)

    inside = time < 5e-9
    expected = rc_pulse(time[inside], amplitude, delay, edge, width) / 2.0
    assert np.max(np.abs(pulse[inside] - expected)) < 2e-3
    assert np.max(pulse) == pytest.approx(0.5 * (1 - np.exp(-width / TAU)), abs=5e-3)


def test_through_halves_the_source():
    frequency = np.arange(0.0, 100e9 + 1, 10e6)
    spectrum = measure.trapezoid_spectrum(frequency, 2.0, 1e-9, 50e-12, 1e-9)
    time, pulse = measure.pulse_response(frequency, np.ones_like(frequency), spectrum)
    assert np.interp(1.55e-9, time, pulse) == pytest.approx(1.0, abs=5e-3)
    assert np.interp(0.5e-9, time, pulse) == pytest.approx(0.0, abs=5e-3)


def test_trapezoid_in_time_matches_its_spectrum():
    frequency = np.arange(0.0, 200e9 + 1, 10e6)
    spectrum = measure.trapezoid_spectrum(frequency, 1.0, 100e-12, 20e-12, 500e-12)
    time, pulse = measure.pulse_response(frequency, 2 * np.ones_like(frequency), spectrum,
                                         points=200000)
    inside = time < 2e-9
    wave = measure.trapezoid(time[inside], 1.0, 100e-12, 20e-12, 500e-12)
    assert np.max(np.abs(pulse[inside] - wave)) < 2e-2
    assert measure.trapezoid([110e-12, 300e-12, 610e-12], 2.0, 100e-12, 20e-12, 500e-12) \
        == pytest.approx([1.0, 2.0, 1.0])


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def test_error_finds_largest_difference_in_either_half():
    time = np.linspace(0.0, 10e-9, 1001)
    reference = np.exp(-((time - 2e-9) / 0.5e-9) ** 2)
    early = reference + 0.03 * np.exp(-((time - 1e-9) / 0.1e-9) ** 2) \
        + 0.01 * np.exp(-((time - 8e-9) / 0.1e-9) ** 2)
    late = reference + 0.01 * np.exp(-((time - 1e-9) / 0.1e-9) ** 2) \
        + 0.03 * np.exp(-((time - 8e-9) / 0.1e-9) ** 2)
    assert measure.pulse_error_pct(time, reference, time, early) == pytest.approx(3.0, abs=0.05)
    assert measure.pulse_error_pct(time, reference, time, late) == pytest.approx(3.0, abs=0.05)


def test_error_is_a_share_of_the_reference_peak():
    time = np.linspace(0.0, 10e-9, 1001)
    reference = -0.5 * np.exp(-((time - 2e-9) / 0.5e-9) ** 2)
    other = reference + 0.05
    assert measure.pulse_error_pct(time, reference, time, other) == pytest.approx(10.0, rel=1e-6)


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------
def test_sweep_not_from_zero_raises():
    frequency, s21 = rc_sweep(stop=1e9)
    with pytest.raises(measure.MeasurementError):
        measure.pulse_response(frequency[1:], s21[1:], s21[1:])


def test_uneven_sweep_raises():
    frequency, s21 = rc_sweep(stop=1e9)
    frequency = frequency.copy()
    frequency[5] += 1e6
    with pytest.raises(measure.MeasurementError):
        measure.pulse_response(frequency, s21, s21)


def test_non_finite_or_mismatched_input_raises():
    frequency, s21 = rc_sweep(stop=1e9)
    broken = s21.copy()
    broken[3] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.loss_db(frequency, broken, 0.5e9)
    with pytest.raises(measure.MeasurementError):
        measure.loss_db(frequency[:-1], s21, 0.5e9)
    with pytest.raises(measure.MeasurementError):
        measure.s21_from_ac(frequency[::-1], s21)


def test_frequency_outside_sweep_raises():
    frequency, s21 = rc_sweep(stop=1e9)
    with pytest.raises(measure.MeasurementError):
        measure.loss_db(frequency, s21, 2e9)


def test_bad_pulse_or_window_raises():
    frequency = np.linspace(0.0, 1e9, 11)
    with pytest.raises(measure.MeasurementError):
        measure.trapezoid_spectrum(frequency, 1.0, 0.0, 600e-12, 500e-12)
    with pytest.raises(measure.MeasurementError):
        measure.trapezoid([0.0, 1e-9], 1.0, 0.0, 0.0, 500e-12)
    time = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(measure.MeasurementError):
        measure.pulse_error_pct(time, np.sin(time * 1e10), time, np.sin(time * 1e10),
                                0.0, 2e-9)
    with pytest.raises(measure.MeasurementError):
        measure.pulse_error_pct(time, np.zeros_like(time), time, np.ones_like(time))
