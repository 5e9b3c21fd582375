# ============================================================================
# test_pi_measure.py   phase interpolator measurement tests
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from duffel import pi_measure as pm  # noqa: E402

PERIOD = 1000.0
LSB = PERIOD / 64


def ideal(offset=100.0, step=LSB):
    return (offset + step * np.arange(64)) % PERIOD


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
def test_rising_crossings_of_a_sine():
    time = np.linspace(0, 3000, 30001)
    signal = np.sin(2 * np.pi * (time - 123.0) / PERIOD)
    crossings = pm.rising_crossings(time, signal)
    assert crossings == pytest.approx([123.0, 1123.0, 2123.0], abs=0.01)


def test_rising_crossings_swapped_sign_moves_half_a_period():
    time = np.linspace(0, 3000, 30001)
    signal = -np.sin(2 * np.pi * (time - 123.0) / PERIOD)
    crossings = pm.rising_crossings(time, signal)
    assert crossings == pytest.approx([623.0, 1623.0, 2623.0], abs=0.01)


def test_rising_crossings_at_a_level():
    time = np.array([0.0, 10.0, 20.0])
    signal = np.array([0.0, 1.8, 0.0])
    assert pm.rising_crossings(time, signal, 0.9) == pytest.approx([5.0])


@pytest.mark.parametrize("time, signal", [
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0]),
    ([0.0], [0.0]),
])
def test_rising_crossings_garbled_input_raises(time, signal):
    with pytest.raises(pm.MeasureError):
        pm.rising_crossings(time, signal)


# ----------------------------------------------------------------------------
# Window phases
# ----------------------------------------------------------------------------
def test_window_phases_known_and_across_the_wrap():
    reference = 66.6 + PERIOD * np.arange(8)
    first = reference[:4] + 200.0
    second = reference[4:] + np.array([990.0, 10.0, 990.0, 10.0])
    output = np.concatenate([first, second])
    windows = [(0.0, 4000.0), (4000.0, 8000.0)]
    phases = pm.window_phases(output, reference, windows, PERIOD)
    assert phases[0] == pytest.approx(200.0, abs=1e-6)
    assert pm.wrap(phases[1], PERIOD) == pytest.approx(0.0, abs=1e-6)


def test_window_phases_empty_window_raises():
    reference = 66.6 + PERIOD * np.arange(4)
    with pytest.raises(pm.MeasureError):
        pm.window_phases([300.0], reference, [(0.0, 1000.0), (1000.0, 2000.0)], PERIOD)


def test_window_phases_without_reference_raises():
    with pytest.raises(pm.MeasureError):
        pm.window_phases([300.0], [], [(0.0, 1000.0)], PERIOD)


def test_window_extremes_of_two_sines():
    time = np.linspace(0.0, 4000.0, 40001)
    signal = np.where(time < 2000.0, 1.5 + 0.2 * np.sin(2 * np.pi * time / PERIOD),
                      1.6 - 0.1 * np.sin(2 * np.pi * time / PERIOD))
    low, high = pm.window_extremes(time, signal, [(0.0, 2000.0), (2000.0, 4000.0)])
    assert low == pytest.approx([1.3, 1.5], abs=1e-4)
    assert high == pytest.approx([1.7, 1.7], abs=1e-4)


def test_window_extremes_empty_window_raises():
    time = np.linspace(0.0, 1000.0, 11)
    with pytest.raises(pm.MeasureError):
        pm.window_extremes(time, time, [(2000.0, 3000.0)])


# ----------------------------------------------------------------------------
# Table figures
# ----------------------------------------------------------------------------
def test_ideal_table():
    phases = ideal()
    assert pm.codes_per_turn(phases, PERIOD) == 64
    assert pm.nonmonotonic_steps(phases, PERIOD) == 0
    assert pm.inl_lsb(phases, PERIOD) == pytest.approx(0.0, abs=1e-9)
    assert pm.dnl_lsb(phases, PERIOD) == pytest.approx(0.0, abs=1e-9)
    assert pm.spacing_error(phases, PERIOD) == pytest.approx(0.0, abs=1e-9)


def test_wrap_between_63_and_0():
    phases = ideal(offset=990.0)
    assert phases[0] == pytest.approx(990.0)
    assert phases[1] == pytest.approx(5.625)
    assert pm.codes_per_turn(phases, PERIOD) == 64
    assert pm.nonmonotonic_steps(phases, PERIOD) == 0
    assert pm.inl_lsb(phases, PERIOD) == pytest.approx(0.0, abs=1e-9)
    assert pm.unwrap(phases, PERIOD)[-1] == pytest.approx(990.0 + 63 * LSB)


def test_double_speed_is_caught():
    phases = ideal(step=2 * LSB)
    assert pm.codes_per_turn(phases, PERIOD) == 32
    with pytest.raises(pm.MeasureError):
        pm.inl_lsb(phases, PERIOD)


def test_reversed_direction_is_caught():
    phases = ideal()[::-1].copy()
    assert pm.codes_per_turn(phases, PERIOD) == -64
    assert pm.nonmonotonic_steps(phases, PERIOD) == 64


def test_no_turn_raises():
    phases = np.full(64, 300.0)
    with pytest.raises(pm.MeasureError):
        pm.codes_per_turn(phases, PERIOD)


def test_bump_gives_known_inl_dnl():
    phases = ideal()
    phases[10] += 20.0
    expected_inl = (20.0 - 20.0 / 64) / LSB
    assert pm.inl_lsb(phases, PERIOD) == pytest.approx(expected_inl, rel=1e-9)
    assert pm.dnl_lsb(phases, PERIOD) == pytest.approx(20.0 / LSB, rel=1e-9)
    assert pm.nonmonotonic_steps(phases, PERIOD) == 1


def test_dip_gives_the_same_inl_with_swapped_sign():
    phases = ideal()
    phases[10] -= 20.0
    assert pm.inl_lsb(phases, PERIOD) == pytest.approx((20.0 - 20.0 / 64) / LSB, rel=1e-9)
    assert pm.nonmonotonic_steps(phases, PERIOD) == 1


def test_quadrature_skew_spacing():
    phases = ideal()
    phases[16:32] += 30.0
    phases[48:64] += 30.0
    assert pm.spacing_error(phases, PERIOD) == pytest.approx(30.0)


@pytest.mark.parametrize("first, second, worst", [(12.0, -40.0, 40.0), (-40.0, 12.0, 40.0)])
def test_spacing_picks_the_worst_in_either_order(first, second, worst):
    phases = ideal()
    phases[5] += first
    phases[50] += second
    assert pm.spacing_error(phases, PERIOD) == pytest.approx(worst)


def test_spacing_of_a_double_speed_table():
    phases = ideal(step=2 * LSB)
    assert pm.spacing_error(phases, PERIOD) == pytest.approx(250.0)


@pytest.mark.parametrize("phases", [
    [1.0, 2.0, np.nan, 4.0, 5.0],
    [1.0, 2.0],
    [[1.0, 2.0], [3.0, 4.0]],
])
def test_garbled_table_raises(phases):
    with pytest.raises(pm.MeasureError):
        pm.inl_lsb(phases, PERIOD)
    with pytest.raises(pm.MeasureError):
        pm.spacing_error(phases, PERIOD)


def test_bad_period_raises():
    with pytest.raises(pm.MeasureError):
        pm.dnl_lsb(ideal(), 0.0)


# ----------------------------------------------------------------------------
# Spacing between two copies
# ----------------------------------------------------------------------------
def test_pair_spacing_known_answer():
    data = 40.0 + PERIOD * np.arange(8)
    edge = data + np.array([250.0, 250.0, 250.0, 250.0, 262.0, 262.0, 238.0, 238.0])
    windows = [(0.0, 4000.0), (4000.0, 6000.0), (6000.0, 8000.0)]
    errors = pm.pair_spacing_errors(data, edge, windows, PERIOD)
    assert errors == pytest.approx([0.0, 12.0, -12.0], abs=1e-6)


def test_pair_spacing_swapped_copies_read_half_a_period():
    data = 40.0 + PERIOD * np.arange(8)
    edge = data + 250.0
    errors = pm.pair_spacing_errors(edge, data, [(1000.0, 8000.0)], PERIOD)
    assert np.abs(errors) == pytest.approx([PERIOD / 2], abs=1e-6)


def test_pair_spacing_without_data_clock_raises():
    with pytest.raises(pm.MeasureError):
        pm.pair_spacing_errors([], [290.0, 1290.0], [(0.0, 2000.0)], PERIOD)


@pytest.mark.parametrize("values, worst", [([3.0, -9.0, 5.0], 9.0), ([-9.0, 3.0, 5.0], 9.0),
                                           ([9.0, -3.0], 9.0), ([-3.0, 9.0], 9.0)])
def test_largest_magnitude_in_either_order(values, worst):
    assert pm.largest_magnitude(values) == pytest.approx(worst)


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [[1.0, 2.0]]])
def test_largest_magnitude_garbled_raises(values):
    with pytest.raises(pm.MeasureError):
        pm.largest_magnitude(values)


# ----------------------------------------------------------------------------
# Pulses and word order
# ----------------------------------------------------------------------------
def square(edges, stop, samples=20001):
    time = np.linspace(0.0, stop, samples)
    level = np.zeros_like(time)
    for index, edge in enumerate(edges):
        level = np.where(time >= edge, 1.8 * ((index + 1) % 2), level)
    return time, level


def test_min_pulse_finds_a_short_high_pulse():
    time, signal = square([100.0, 600.0, 1100.0, 1300.0, 2100.0, 2600.0], 3000.0)
    assert pm.min_pulse(time, signal, 0.9) == pytest.approx(200.0, abs=0.5)


def test_min_pulse_finds_a_short_low_pulse():
    time, signal = square([100.0, 600.0, 1100.0, 1600.0, 1700.0, 2600.0], 3000.0)
    assert pm.min_pulse(time, signal, 0.9) == pytest.approx(100.0, abs=0.5)


def test_min_pulse_after_start():
    time, signal = square([100.0, 150.0, 1100.0, 1600.0, 2100.0, 2600.0], 3000.0)
    assert pm.min_pulse(time, signal, 0.9, start=500.0) == pytest.approx(500.0, abs=0.5)


def test_min_pulse_without_edges_raises():
    time = np.linspace(0.0, 1000.0, 101)
    with pytest.raises(pm.MeasureError):
        pm.min_pulse(time, np.full_like(time, 1.8), 0.9)


def test_prbs7_repeats_after_127_and_is_balanced():
    bits = pm.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert int(bits[:127].sum()) == 64


def words_of(bits, start, count, width=4):
    return [[bits[(start + width * index + bit) % bits.size] for bit in range(width)]
            for index in range(count)]


def test_order_errors_clean_stream():
    pattern = pm.prbs7(127)
    assert pm.order_errors(words_of(pattern, 17, 40), pattern) == 0


def test_order_errors_slip_by_one_bit():
    pattern = pm.prbs7(127)
    words = words_of(pattern, 17, 20) + words_of(pattern, 17 + 80 + 1, 20)
    assert pm.order_errors(words, pattern) == 1


def test_order_errors_reversed_bit_order():
    pattern = pm.prbs7(127)
    words = [word[::-1] for word in words_of(pattern, 5, 30)]
    assert pm.order_errors(words, pattern) >= 10


def test_order_errors_one_bad_word_counts_once():
    pattern = pm.prbs7(127)
    words = words_of(pattern, 3, 30)
    words[12] = [1 - bit for bit in words[12]]
    assert pm.order_errors(words, pattern) == 1


@pytest.mark.parametrize("words", [[[0, 1, 0, 1]], [[0, 1, 2, 1], [0, 1, 0, 1]], [0, 1, 0, 1]])
def test_order_errors_garbled_words_raise(words):
    with pytest.raises(pm.MeasureError):
        pm.order_errors(words, pm.prbs7(127))
