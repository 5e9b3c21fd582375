# ============================================================================
# test_bathtub.py   estimated bit-error rate against sampling phase
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import budget  # noqa: E402
from duffel import bathtub, stimulus  # noqa: E402

UI = 500.0
STEP = 2.0
SWING = 100.0                # either side of zero


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def trapezoid(ramp=100.0):
    """Pulse of 2 SWING rising and falling linearly over RAMP ps, one UI
    apart, so that the pattern is NRZ with linear edges centred on the bit
    boundaries and crossings half a UI either side of the eye centre."""
    time = np.arange(0.0, 2 * UI, STEP)
    rise = np.clip(time / ramp, 0, 1)
    fall = np.clip((UI + ramp - time) / ramp, 0, 1)
    return 2 * SWING * np.minimum(rise, fall)


def pattern(ramp=100.0, bits=None):
    return bathtub.Pattern(trapezoid(ramp), STEP, -SWING, UI, bits)


def transitions(bits):
    return int(np.sum(bits != np.roll(bits, -1)))


# ----------------------------------------------------------------------------
# Gaussian tail
# ----------------------------------------------------------------------------
def test_gaussian_tail_known_points():
    assert bathtub.gaussian_tail(3.0, 1.0) == pytest.approx(1.3498980e-3, rel=1e-6)
    assert bathtub.gaussian_tail(6.0, 2.0) == pytest.approx(1.3498980e-3, rel=1e-6)
    assert bathtub.gaussian_tail(7.034484, 1.0) == pytest.approx(1e-12, rel=1e-4)
    assert bathtub.gaussian_tail(-3.0, 1.0) == pytest.approx(1 - 1.3498980e-3, rel=1e-9)
    assert bathtub.gaussian_tail(3.0, 2.0) > 40 * bathtub.gaussian_tail(3.0, 1.0)
    assert bathtub.gaussian_tail(40.0, 1.0) == 0.0


@pytest.mark.parametrize("sigma", [0.0, -1.0, float("nan"), None])
def test_gaussian_tail_needs_a_positive_sigma(sigma):
    with pytest.raises(ValueError):
        bathtub.gaussian_tail(1.0, sigma)


# ----------------------------------------------------------------------------
# Eye centre
# ----------------------------------------------------------------------------
def test_eye_centre_lies_between_the_crossings():
    ramp = 100.0
    tub = pattern(ramp)
    # the first flat sample is the peak, a ramp after the rise starts
    assert bathtub.eye_centre(tub) == pytest.approx(UI / 2 - ramp / 2, abs=1.0)
    eye = budget.eye_about_zero(trapezoid(ramp), STEP, -SWING, UI)
    assert bathtub.eye_centre(tub) == pytest.approx((eye.left_ps + eye.right_ps) / 2, abs=1.0)


def test_closed_eye_fails():
    # a post-cursor of 0.6 lifts a 0 after a 1 above zero
    pulse = np.append(trapezoid(), np.zeros(250))
    pulse[250:] += 0.6 * pulse[:-250]
    with pytest.raises(ValueError):
        bathtub.eye_centre(bathtub.Pattern(pulse, STEP, -SWING, UI))


# ----------------------------------------------------------------------------
# Bit-error rate
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("threshold", [20.0, -20.0])
def test_noise_only_at_the_centre(threshold):
    tub = pattern()
    bits = tub.bits
    noise = 30.0
    result = bathtub.bit_error_rate(tub, [0.0], threshold, 0.0, noise)
    ones, zeros = int(bits.sum()), int(bits.size - bits.sum())
    expected = (ones * q((SWING - threshold) / noise) + zeros * q((SWING + threshold) / noise)) / bits.size
    assert result.ber[0] == pytest.approx(expected, rel=1e-6)


def test_noise_only_sees_more_ones_than_zeros():
    # PRBS-7 holds 64 ones and 63 zeros, so a high threshold costs more
    tub = pattern()
    high = bathtub.bit_error_rate(tub, [0.0], 20.0, 0.0, 30.0).ber[0]
    low = bathtub.bit_error_rate(tub, [0.0], -20.0, 0.0, 30.0).ber[0]
    assert high > low


@pytest.mark.parametrize("side", [1.0, -1.0])
def test_jitter_on_a_linear_edge(side):
    tub = pattern(ramp=100.0)
    jitter, noise = 4.0, 4.0
    slope = 2 * SWING / 100.0
    sigma = math.hypot(jitter, noise / slope)
    distance = 3 * sigma
    offset = side * (UI / 2 - distance)
    result = bathtub.bit_error_rate(tub, [offset], 0.0, jitter, noise)
    expected = transitions(tub.bits) / tub.bits.size * q(3.0)
    assert result.ber[0] == pytest.approx(expected, rel=0.02)


def test_dual_dirac_splits_the_edge():
    tub = pattern(ramp=100.0)
    jitter, noise, dj = 4.0, 4.0, 20.0
    sigma = math.hypot(jitter, noise / 2.0)
    distance = 5 * sigma
    result = bathtub.bit_error_rate(tub, [UI / 2 - distance], 0.0, jitter, noise, dj_pp_ps=dj)
    expected = transitions(tub.bits) / tub.bits.size * 0.5 * (
        q((distance - dj / 2) / sigma) + q((distance + dj / 2) / sigma))
    assert result.ber[0] == pytest.approx(expected, rel=0.02)


def test_alternating_bits_err_at_every_edge():
    bits = np.array([1, 0] * 20)
    tub = pattern(bits=bits)
    sigma = math.hypot(4.0, 2.0)
    result = bathtub.bit_error_rate(tub, [UI / 2 - 3 * sigma], 0.0, 4.0, 4.0)
    assert result.ber[0] == pytest.approx(q(3.0), rel=0.02)


@pytest.mark.parametrize("change", [
    {"noise_rms_mv": 0.0}, {"noise_rms_mv": float("nan")}, {"jitter_rms_ps": -1.0},
    {"dj_pp_ps": -5.0}, {"offsets_ps": []}, {"offsets_ps": [float("inf")]},
])
def test_bad_bit_error_rate_inputs_fail(change):
    arguments = {"offsets_ps": [0.0], "threshold_mv": 0.0, "jitter_rms_ps": 1.0,
                 "noise_rms_mv": 2.0}
    arguments.update(change)
    with pytest.raises(ValueError):
        bathtub.bit_error_rate(pattern(), **arguments)


@pytest.mark.parametrize("pulse,step,bits", [
    ([0.0, 1.0], STEP, None),
    ([0.0, float("nan"), 1.0, 0.0], STEP, None),
    ([0.0, -1.0, -2.0, 0.0], STEP, None),
    (trapezoid(), 3.0, None),
    (trapezoid(), STEP, [1, 1, 1, 1]),
    (np.ones(200000), STEP, None),
])
def test_garbled_pattern_fails(pulse, step, bits):
    with pytest.raises(ValueError):
        bathtub.Pattern(pulse, step, -SWING, UI, bits)


def test_parameters_missing_fail():
    params = {"pulse_mv": trapezoid(), "pulse_step_ps": STEP, "ui_ps": UI}
    with pytest.raises(ValueError):
        bathtub.pattern_from_params(params)
    params["level_zero_mv"] = -SWING
    assert bathtub.pattern_from_params(params).bits.size == 127


# ----------------------------------------------------------------------------
# Opening at a target rate
# ----------------------------------------------------------------------------
def tub_curve(left, right, sigma, offsets):
    return np.array([q((right - offset) / sigma) + q((offset - left) / sigma)
                     for offset in offsets])


@pytest.mark.parametrize("left,right", [(-150.0, 200.0), (-200.0, 150.0)])
def test_opening_between_unequal_walls(left, right):
    offsets = np.arange(-250.0, 251.0, 1.0)
    sigma = 5.0
    rates = tub_curve(left, right, sigma, offsets)
    expected = (right - left) - 2 * sigma * 7.034484
    assert bathtub.opening(offsets, rates, 1e-12) == pytest.approx(expected, abs=0.5)


def test_opening_of_a_closed_tub_is_zero():
    offsets = np.arange(-10.0, 11.0, 1.0)
    assert bathtub.opening(offsets, np.full(offsets.size, 1e-3), 1e-12) == 0.0


@pytest.mark.parametrize("offsets,rates", [
    (np.arange(-5.0, 6.0), np.full(11, 1e-20)),
    (np.arange(-5.0, 6.0), np.full(10, 1e-20)),
    (np.arange(5.0, -6.0, -1.0), np.full(11, 1e-20)),
    (np.arange(-5.0, 6.0), np.append(np.full(10, 1e-20), np.nan)),
])
def test_opening_needs_a_whole_scan(offsets, rates):
    with pytest.raises(ValueError):
        bathtub.opening(offsets, rates, 1e-12)


def test_prbs7_pattern_is_the_default():
    assert np.array_equal(pattern().bits, stimulus.prbs7(127))
