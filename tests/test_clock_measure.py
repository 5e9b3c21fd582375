# ============================================================================
# test_clock_measure.py   known-answer tests of the clock measurements
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import clock_measure as measure  # noqa: E402

NS = 1e-9
PS = 1e-12
VDD = 1.8


# ----------------------------------------------------------------------------
# Generators
# ----------------------------------------------------------------------------
def square(period, high, cycles, first_rise=0.3 * NS, edge=40 * PS, step=1 * PS):
    """Trapezoid clock through VDD/2 rising at first_rise + k*period, high for HIGH."""
    time = np.arange(0.0, first_rise + (cycles + 0.9) * period, step)
    phase = np.mod(time - first_rise + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high) / edge, 0, 1)
    return time, VDD * (rising - falling)


def levels(bits, change_times, stop, edge=20 * PS, step=1 * PS):
    """Logic wave holding BITS[0], then BITS[k] from CHANGE_TIMES[k-1] on."""
    points_t, points_v = [0.0], [bits[0] * VDD]
    for previous, bit, at in zip(bits[:-1], bits[1:], change_times):
        points_t += [at - edge / 2, at + edge / 2]
        points_v += [previous * VDD, bit * VDD]
    points_t.append(stop)
    points_v.append(bits[-1] * VDD)
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, points_t, points_v)


# ----------------------------------------------------------------------------
# Edges and duty
# ----------------------------------------------------------------------------
def test_edges_known_times():
    time, clock = square(1 * NS, 0.5 * NS, 5)
    rises = measure.edges(time, clock, VDD / 2, "rising")
    falls = measure.edges(time, clock, VDD / 2, "falling")
    assert rises[:3] == pytest.approx([0.3 * NS, 1.3 * NS, 2.3 * NS], abs=0.5 * PS)
    assert falls[:2] == pytest.approx([0.8 * NS, 1.8 * NS], abs=0.5 * PS)


def test_duty_known_answer():
    time, clock = square(1 * NS, 0.4 * NS, 8)
    assert measure.duty_cycle(time, clock, VDD / 2, 0.0, time[-1]) == pytest.approx(0.40, abs=0.002)


def test_duty_of_inverted_clock_is_the_complement():
    time, clock = square(1 * NS, 0.4 * NS, 8)
    inverted = measure.duty_cycle(time, VDD - clock, VDD / 2, 0.0, time[-1])
    assert inverted == pytest.approx(0.60, abs=0.002)


def test_duty_window_scales_with_period():
    time, clock = square(2 * NS, 0.5 * NS, 6)
    assert measure.duty_cycle(time, clock, VDD / 2, 0.0, time[-1]) == pytest.approx(0.25, abs=0.002)


def test_duty_needs_whole_cycles():
    time, clock = square(1 * NS, 0.5 * NS, 8)
    with pytest.raises(ValueError):
        measure.duty_cycle(time, clock, VDD / 2, 0.0, 1.5 * NS)


def test_spacing_known_answer_and_order():
    first = np.arange(10) * NS + 0.1 * NS
    second = first + 0.47 * NS
    assert measure.spacing(first, second, 1 * NS) == pytest.approx(0.47)
    assert measure.spacing(second, first, 1 * NS) == pytest.approx(0.53)


def test_spacing_error_is_signed_in_seconds():
    first = np.arange(10) * NS + 0.1 * NS
    late = first + 0.512 * NS
    early = first + 0.488 * NS
    assert measure.spacing_error(first, late, 1 * NS) == pytest.approx(12 * PS)
    assert measure.spacing_error(first, early, 1 * NS) == pytest.approx(-12 * PS)
    assert measure.spacing_error(first, late, 2 * NS) == pytest.approx(-488 * PS)


def test_spacing_error_of_clock_pair_from_duty():
    time, ck = square(1 * NS, 0.52 * NS, 8)
    ckb = VDD - ck
    rises = measure.edges(time, ck, VDD / 2, "rising")
    ckb_rises = measure.edges(time, ckb, VDD / 2, "rising")
    falls = measure.edges(time, ck, VDD / 2, "falling")
    ckb_falls = measure.edges(time, ckb, VDD / 2, "falling")
    assert measure.spacing_error(rises, ckb_rises, 1 * NS) == pytest.approx(20 * PS, abs=0.5 * PS)
    assert measure.spacing_error(falls, ckb_falls, 1 * NS) == pytest.approx(-20 * PS, abs=0.5 * PS)


def test_signed_worst_keeps_sign_in_both_orders():
    assert measure.signed_worst([3.0, -7.0]) == -7.0
    assert measure.signed_worst([-7.0, 3.0]) == -7.0
    assert measure.signed_worst([-2.0, 5.0]) == 5.0
    assert measure.signed_worst([5.0, -2.0]) == 5.0


@pytest.mark.parametrize("values", [[], [1.0, np.nan], "wide", [[1.0, 2.0]]])
def test_signed_worst_refuses_garbled(values):
    with pytest.raises(ValueError):
        measure.signed_worst(values)


def test_spacing_missing_cycle_raises():
    with pytest.raises(ValueError):
        measure.spacing(np.arange(10) * NS, np.array([0.5, 3.5]) * NS, 1 * NS)


# ----------------------------------------------------------------------------
# Margins and windows
# ----------------------------------------------------------------------------
def test_margins_known_answer():
    clocks = np.array([1.0, 2.0, 3.0]) * NS
    changes = np.array([0.2, 1.3, 2.7]) * NS
    result = measure.margins(clocks, changes)
    assert result.setup == pytest.approx(0.3 * NS)
    assert result.hold == pytest.approx(0.3 * NS)


def test_margins_setup_and_hold_not_swapped():
    clocks = np.array([1.0, 2.0, 3.0]) * NS
    changes = np.array([1.2, 2.2]) * NS
    result = measure.margins(clocks, changes)
    assert result.setup == pytest.approx(0.8 * NS)
    assert result.hold == pytest.approx(0.2 * NS)


def test_margins_pick_worst_in_both_orders():
    clocks = np.array([1.0, 2.0]) * NS
    tight_first = measure.margins(clocks, np.array([0.9, 1.5]) * NS)
    tight_last = measure.margins(clocks, np.array([0.5, 1.9]) * NS)
    assert tight_first.setup == pytest.approx(0.1 * NS)
    assert tight_last.setup == pytest.approx(0.1 * NS)
    assert tight_first.hold == pytest.approx(0.5 * NS)
    assert tight_last.hold == pytest.approx(0.9 * NS)


def test_stable_window_known_answer():
    strobes = np.array([4.2, 8.2]) * NS
    changes = np.array([2.0, 2.3, 5.8, 6.0, 6.4, 9.9]) * NS
    window = measure.stable_window(strobes, changes)
    assert window.width == pytest.approx(3.5 * NS)
    assert window.setup == pytest.approx(1.8 * NS)
    assert window.hold == pytest.approx(1.6 * NS)


def test_stable_window_worst_in_both_orders():
    changes = np.array([0.0, 3.0, 4.0, 8.0]) * NS
    narrow_first = measure.stable_window(np.array([3.5, 6.0]) * NS, changes)
    narrow_last = measure.stable_window(np.array([2.0, 3.5]) * NS, changes)
    assert narrow_first.width == pytest.approx(1.0 * NS)
    assert narrow_last.width == pytest.approx(1.0 * NS)
    assert narrow_first.setup == pytest.approx(0.5 * NS)
    assert narrow_last.hold == pytest.approx(0.5 * NS)


def test_window_without_framing_change_raises():
    with pytest.raises(ValueError):
        measure.stable_window(np.array([1.0]) * NS, np.array([2.0, 3.0]) * NS)


# ----------------------------------------------------------------------------
# Bit sampling and edge lookup
# ----------------------------------------------------------------------------
def test_sample_bits_known_pattern():
    time, signal = levels([0, 1, 0, 1], np.array([1.0, 2.0, 3.0]) * NS, 4 * NS)
    bits = measure.sample_bits(time, signal, np.array([0.5, 1.5, 2.5, 3.5]) * NS, VDD / 2, VDD)
    assert list(bits) == [0, 1, 0, 1]


def test_sample_bits_undecided():
    time, signal = levels([0, 1], np.array([1.0]) * NS, 2 * NS)
    with pytest.raises(ValueError):
        measure.sample_bits(time, signal, np.array([1.0]) * NS, VDD / 2, VDD)
    bits = measure.sample_bits(time, signal, np.array([0.5, 1.0]) * NS, VDD / 2, VDD,
                               strict=False)
    assert list(bits) == [0, -1]


def test_edge_lookup():
    edges = np.array([1.0, 2.0, 3.0]) * NS
    assert list(measure.last_before(edges, np.array([0.5, 2.0, 2.5]) * NS)) == [-1, 1, 1]
    assert list(measure.first_after(edges, np.array([0.5, 2.0, 3.5]) * NS)) == [0, 2, 3]


# ----------------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("call", [
    lambda: measure.duty_cycle([0, 1, 2], [0, 1], VDD / 2, 0, 2),
    lambda: measure.duty_cycle([0, 2, 1], [0, 1, 0], VDD / 2, 0, 2),
    lambda: measure.duty_cycle([0, 1, 2], [0, np.nan, 0], VDD / 2, 0, 2),
    lambda: measure.duty_cycle([], [], VDD / 2, 0, 2),
    lambda: measure.margins([], [1.0]),
    lambda: measure.margins([2.0, 1.0], [1.5]),
    lambda: measure.margins([1.0], ["late"]),
    lambda: measure.stable_window([1.0], []),
    lambda: measure.spacing([1.0], [1.5], 0),
    lambda: measure.sample_bits([0, 1], [0, 1], [2.0], 0.5, 1.0),
    lambda: measure.sample_bits([0, 1], [0, 1], [0.5], 0.5, -1.0),
    lambda: measure.edges([0, 1], [0, 1], 0.5, "up"),
])
def test_garbled_input_raises(call):
    with pytest.raises(ValueError):
        call()
