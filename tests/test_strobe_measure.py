# ============================================================================
# test_strobe_measure.py   strobe bench measurements on known signals
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from duffel import strobe_measure as measure    # noqa: E402

# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------
def ramp_wave(points, step=0.001):
    """Piecewise-linear wave through (time, value) POINTS."""
    times, values = zip(*points)
    time = np.arange(times[0], times[-1] + step / 2, step)
    return time, np.interp(time, times, values)


def pulse_train():
    # rises at 1.05 and 5.1, falls at 3.05 (all middle crossings of 0..1.8)
    return ramp_wave([(0, 0), (1, 0), (1.1, 1.8), (3, 1.8), (3.1, 0),
                      (5, 0), (5.2, 1.8), (6, 1.8)])


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def test_rising_edges_are_timed_at_the_middle():
    time, signal = pulse_train()
    assert measure.rising_edges(time, signal, 0.54, 1.26) == pytest.approx([1.05, 5.1], abs=2e-3)


def test_falling_edges_are_not_rising_edges():
    time, signal = pulse_train()
    assert measure.falling_edges(time, signal, 0.54, 1.26) == pytest.approx([3.05], abs=2e-3)


def test_wiggle_inside_the_band_is_no_edge():
    time, signal = ramp_wave([(0, 0), (1, 0), (1.1, 1.0), (1.2, 0.2), (1.3, 1.0), (2, 0.1)])
    assert measure.rising_edges(time, signal, 0.54, 1.26) == []


def test_start_at_zero_differential_can_fall():
    time, signal = ramp_wave([(0, 0.005), (1, 0.005), (1.1, -1.0), (2, -1.0), (2.1, 1.0), (3, 1.0)])
    assert measure.falling_edges(time, signal, -0.2, 0.2) == pytest.approx([1.0005], abs=2e-3)
    assert measure.rising_edges(time, signal, -0.2, 0.2) == pytest.approx([2.05], abs=2e-3)


def test_edges_refuse_a_swapped_band():
    time, signal = pulse_train()
    with pytest.raises(measure.MeasureError):
        measure.rising_edges(time, signal, 1.26, 0.54)


@pytest.mark.parametrize("time, signal", [
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
])
def test_edges_refuse_garbled_input(time, signal):
    with pytest.raises(measure.MeasureError):
        measure.rising_edges(time, signal, 0.3, 0.7)


def test_count_in_window():
    assert measure.count_in([1.0, 2.0, 3.0], 1.5, 3.0) == 1
    assert measure.count_in([], 0.0, 1.0) == 0
    with pytest.raises(measure.MeasureError):
        measure.count_in([1.0], 2.0, 1.0)


def test_first_after_takes_the_earliest_later_time():
    assert measure.first_after([3.0, 1.0, 2.0], 1.5) == 2.0
    assert measure.first_after([1.0], 1.5) is None


# ----------------------------------------------------------------------------
# Gate opening
# ----------------------------------------------------------------------------
def test_open_delay_from_first_rise_after_the_preamble():
    falls = [5.0, 12.0, 13.0]
    rises = [4.0, 11.5, 12.5]
    first_rise, delay = measure.open_delay(falls, rises, [11.8], preamble_start=10.0)
    assert first_rise == 12.5
    assert delay == pytest.approx(-0.7)
    first_rise, delay = measure.open_delay([10.2], [11.2, 11.7], [11.45], preamble_start=10.0)
    assert first_rise == 11.2
    assert delay == pytest.approx(0.25)


def test_open_delay_when_the_gate_never_opens():
    assert measure.open_delay([10.2], [11.2], [3.0], preamble_start=10.0) == (11.2, None)


def test_open_delay_needs_a_preamble_and_a_rise():
    with pytest.raises(measure.MeasureError):
        measure.open_delay([], [11.2], [11.4], preamble_start=10.0)
    with pytest.raises(measure.MeasureError):
        measure.open_delay([10.2], [9.0], [11.4], preamble_start=10.0)


def test_opened_in_time_limits():
    assert measure.opened_in_time(0.3, 0.5) == 1
    assert measure.opened_in_time(0.6, 0.5) == 0
    assert measure.opened_in_time(-0.1, 0.5) == 0
    assert measure.opened_in_time(None, 0.5) == 0
    with pytest.raises(measure.MeasureError):
        measure.opened_in_time(0.1, 0.0)


# ----------------------------------------------------------------------------
# Receiver offset
# ----------------------------------------------------------------------------
def comparator(trip, rising=True):
    sweep = np.linspace(-0.2, 0.2, 401)
    output = 0.9 + 0.9 * np.tanh((sweep - trip) / 0.005)
    return sweep, output if rising else output[::-1]


def test_offset_toward_high_is_minus_the_trip():
    assert measure.offset_toward_high(*comparator(-0.050), 0.9) == pytest.approx(0.050, abs=1e-4)
    assert measure.offset_toward_high(*comparator(0.020), 0.9) == pytest.approx(-0.020, abs=1e-4)


def test_offset_refuses_an_inverted_receiver():
    with pytest.raises(measure.MeasureError):
        measure.offset_toward_high(*comparator(-0.05, rising=False), 0.9)


def test_falling_trip_of_a_receiver_with_hysteresis():
    sweep = np.linspace(0.2, -0.8, 1001)
    output = 0.9 + 0.9 * np.tanh((sweep + 0.36) / 0.005)
    assert measure.falling_trip(sweep, output, 0.9) == pytest.approx(-0.36, abs=1e-3)


def test_falling_trip_refuses_an_inverted_receiver_or_a_rising_sweep():
    sweep = np.linspace(0.2, -0.8, 1001)
    output = 0.9 + 0.9 * np.tanh((sweep + 0.36) / 0.005)
    with pytest.raises(measure.MeasureError):
        measure.falling_trip(sweep, output[::-1], 0.9)
    with pytest.raises(measure.MeasureError):
        measure.falling_trip(sweep[::-1], output[::-1], 0.9)
    with pytest.raises(measure.MeasureError):
        measure.falling_trip(np.array(0.2), np.array(1.8), 0.9)


def test_trip_point_refuses_none_or_several_crossings():
    sweep = np.linspace(-0.2, 0.2, 41)
    with pytest.raises(measure.MeasureError):
        measure.trip_point(sweep, np.full_like(sweep, 1.8), 0.9)
    with pytest.raises(measure.MeasureError):
        measure.trip_point(sweep, 0.9 + np.sin(sweep * 60), 0.9)


# ----------------------------------------------------------------------------
# Supply and ripple
# ----------------------------------------------------------------------------
def test_average_on_uneven_steps():
    time = np.array([0.0, 1.0, 1.1, 4.0])
    current = np.array([2.0, 2.0, 4.0, 4.0])
    # 2 for 1, a ramp from 2 to 4 over 0.1, 4 for 2.9: (2 + 0.3 + 11.6) / 4
    assert measure.average(time, current, 0.0, 4.0) == pytest.approx(13.9 / 4)
    assert measure.average(time, current, 2.0, 3.0) == pytest.approx(4.0)


def test_average_refuses_a_window_outside_the_run():
    with pytest.raises(measure.MeasureError):
        measure.average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.average([0.0, 1.0], [1.0, 1.0], 0.8, 0.2)


def test_peak_to_peak_of_a_sine():
    time = np.linspace(0.0, 100.0, 10001)
    signal = 1.8 + 0.05 * np.sin(2 * np.pi * 0.159 * time)
    assert measure.peak_to_peak(time, signal, 10.0, 100.0) == pytest.approx(0.1, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak(time, signal, 200.0, 300.0)


# ----------------------------------------------------------------------------
# Low-time qualification
# ----------------------------------------------------------------------------
def test_shortest_opening_after_the_last_failure():
    widths = [0.3, 0.4, 0.5, 0.6, 0.7]
    assert measure.shortest_opening(widths, [0, 0, 1, 1, 1]) == 0.5
    assert measure.shortest_opening(widths, [0, 1, 0, 1, 1]) == 0.6


def test_shortest_opening_refuses_a_threshold_out_of_range():
    with pytest.raises(measure.MeasureError):
        measure.shortest_opening([0.3, 0.4], [1, 1])
    with pytest.raises(measure.MeasureError):
        measure.shortest_opening([0.3, 0.4], [0, 0])


def test_shortest_opening_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.shortest_opening([0.4, 0.3, 0.5], [0, 1, 1])
    with pytest.raises(measure.MeasureError):
        measure.shortest_opening([0.3, 0.4], [0, 2])
    with pytest.raises(measure.MeasureError):
        measure.shortest_opening([0.3, 0.4, 0.5], [0, 1])


def test_narrowed_fills_the_bracket_of_the_threshold():
    widths = [0.1, 0.25, 0.4, 0.55]
    assert measure.narrowed(widths, [0, 0, 1, 1], 4) == pytest.approx([0.28, 0.31, 0.34, 0.37])
    assert measure.narrowed(widths, [0, 1, 0, 1], 2) == pytest.approx([0.45, 0.5])


def test_narrowed_refuses_bad_points_or_a_threshold_out_of_range():
    with pytest.raises(measure.MeasureError):
        measure.narrowed([0.1, 0.25], [0, 1], 0)
    with pytest.raises(measure.MeasureError):
        measure.narrowed([0.1, 0.25], [0, 1], 1.5)
    with pytest.raises(measure.MeasureError):
        measure.narrowed([0.1, 0.25], [1, 1], 3)
    with pytest.raises(measure.MeasureError):
        measure.narrowed([0.25, 0.1], [0, 1], 3)
