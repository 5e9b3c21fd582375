# ============================================================================
# test_write_measure.py   known-answer tests of the write burst measures
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import stimulus  # noqa: E402
from duffel import write_measure as wm  # noqa: E402

NS = 1e-9
PS = 1e-12
UI = 500 * PS
LOW = 0.72
HIGH = 1.80
EDGE = 100 * PS                # 20 to 80 %, 166.7 ps in all
STEP = 1 * PS
ORIGIN = 2.13 * NS


# ----------------------------------------------------------------------------
# Generators
# ----------------------------------------------------------------------------
def wave(levels, origin=ORIGIN, ui=UI, length=None):
    """Linear-edge wave holding LEVELS[s] in slot s from ORIGIN, on a 1 ps grid."""
    levels = np.asarray(levels, dtype=float)
    edges = [(origin + index * ui, levels[index])
             for index in np.nonzero(np.diff(levels))[0] + 1]
    points = stimulus.edge_points(levels[0], edges, EDGE)
    stop = origin + levels.size * ui if length is None else length
    time = np.arange(0.0, stop, STEP)
    times = np.array([point[0] for point in points] + [stop])
    values = np.array([point[1] for point in points] + [points[-1][1]])
    return time, np.interp(time, times, values)


def bursts_levels():
    """Two bursts in a Hi-Z line: slots, bits and the level of every slot."""
    bits = stimulus.prbs7(96)
    slots = np.concatenate([np.arange(20, 52), np.arange(80, 144)])
    levels = np.full(170, HIGH)
    levels[16:20] = LOW                        # driven low before the burst
    levels[52:56] = LOW
    levels[76:80] = LOW
    levels[144:148] = LOW
    levels[slots] = np.where(bits == 1, HIGH, LOW)
    return slots, bits, levels


def strobe_pair(pattern, origin=ORIGIN, shift=0.0):
    """DQS and DQS# of a 0/1/None PATTERN (None undriven), DQS# shifted by SHIFT."""
    positive = [HIGH if value is None else (HIGH if value else LOW) for value in pattern]
    negative = [HIGH if value is None else (LOW if value else HIGH) for value in pattern]
    time, dqs = wave(positive, origin)
    _, dqsb = wave(negative, origin + shift, length=time[-1] + STEP)
    return time, dqs, dqsb[:time.size]


# ----------------------------------------------------------------------------
# Strobe crossings
# ----------------------------------------------------------------------------
PATTERN = [None] * 6 + [0] * 4 + [1, 0] * 6 + [0] * 2 + [None] * 6


def test_crossings_of_a_burst_with_preamble():
    time, dqs, dqsb = strobe_pair(PATTERN)
    found = wm.strobe_crossings(time, dqs, dqsb, 0.18)
    assert found.times.size == 12
    expected = ORIGIN + UI * (10 + np.arange(12))
    assert np.allclose(found.times, expected, atol=1 * PS)
    assert found.rising.tolist() == [True, False] * 6


def test_undriven_lines_give_no_crossing():
    time = np.arange(0, 20 * NS, STEP)
    rng = np.random.default_rng(3)
    dqs = HIGH + 0.02 * rng.standard_normal(time.size)
    dqsb = HIGH + 0.02 * rng.standard_normal(time.size)
    found = wm.strobe_crossings(time, dqs, dqsb, 0.18)
    assert found.times.size == 0


def test_small_glitch_is_not_a_crossing():
    time = np.arange(0, 10 * NS, STEP)
    difference = np.full(time.size, -1.0)
    difference[(time > 4 * NS) & (time < 4.2 * NS)] = 0.1
    found = wm.strobe_crossings(time, difference, np.zeros(time.size), 0.18)
    assert found.times.size == 0


def test_inverted_pair_swaps_directions():
    time, dqs, dqsb = strobe_pair(PATTERN)
    found = wm.strobe_crossings(time, dqsb, dqs, 0.18)
    assert found.rising.tolist() == [False, True] * 6


def test_crossings_refuse_bad_input():
    time, dqs, dqsb = strobe_pair(PATTERN)
    broken = dqs.copy()
    broken[500] = np.nan
    with pytest.raises(ValueError):
        wm.strobe_crossings(time, broken, dqsb, 0.18)
    with pytest.raises(ValueError):
        wm.strobe_crossings(time, dqs, dqsb[:-10], 0.18)
    with pytest.raises(ValueError):
        wm.strobe_crossings(time, dqs, dqsb, 0.0)
    with pytest.raises(ValueError):
        wm.strobe_crossings([], [], [], 0.18)


# ----------------------------------------------------------------------------
# Pair skew and preamble
# ----------------------------------------------------------------------------
def test_pair_skew_sign_and_size():
    level = (LOW + HIGH) / 2
    time, dqs, dqsb = strobe_pair(PATTERN, shift=20 * PS)
    edges = wm.strobe_crossings(time, dqs, dqsb, 0.18)
    skews = wm.pair_skew(time, dqs, dqsb, level, edges, UI / 4)
    assert np.allclose(skews, -20 * PS, atol=1 * PS)

    time, dqs, dqsb = strobe_pair(PATTERN, shift=-30 * PS)
    edges = wm.strobe_crossings(time, dqs, dqsb, 0.18)
    skews = wm.pair_skew(time, dqs, dqsb, level, edges, UI / 4)
    assert np.allclose(skews, 30 * PS, atol=1 * PS)


def test_pair_skew_needs_both_lines():
    time, dqs, dqsb = strobe_pair(PATTERN)
    edges = wm.strobe_crossings(time, dqs, dqsb, 0.18)
    with pytest.raises(ValueError):
        wm.pair_skew(time, dqs, np.full(time.size, HIGH), (LOW + HIGH) / 2, edges, UI / 4)


def test_preamble_of_each_group_in_order():
    short = [None] * 4 + [0] * 2 + [1, 0] * 4
    long = [None] * 8 + [0] * 6 + [1, 0] * 4 + [None] * 4
    for pattern, expected in ((short + long, [2, 6]), (long + short + [None] * 2, [6, 2])):
        time, dqs, dqsb = strobe_pair(pattern)
        edges = wm.strobe_crossings(time, dqs, dqsb, 0.18)
        found = wm.preambles(time, dqs, dqsb, 0.18, edges, 4 * UI)
        # Only DQS moves into the preamble, so the difference passes -0.18 V
        # a sixth of the way down its 166.7 ps ramp, 55.6 ps before the
        # edge's centre.
        early = (0.5 - 0.18 / 1.08) * EDGE / 0.6
        assert np.allclose(found, np.array(expected) * UI + early, atol=2 * PS)


def test_preamble_missing_fails():
    pattern = [0] * 6 + [1, 0] * 4
    time, dqs, dqsb = strobe_pair(pattern)
    edges = wm.strobe_crossings(time, dqs, dqsb, 0.18)
    with pytest.raises(ValueError):
        wm.preambles(time, dqs, dqsb, 0.18, edges, 4 * UI)


# ----------------------------------------------------------------------------
# Bits of the bursts
# ----------------------------------------------------------------------------
def test_alignment_finds_the_origin():
    slots, bits, levels = bursts_levels()
    time, pin = wave(levels)
    found = wm.align(time, pin, 1.5, UI, slots, bits, 0.0, 10 * NS)
    assert found.errors == 0
    assert found.compared == bits.size
    assert found.origin == pytest.approx(ORIGIN, abs=5 * PS)


def test_alignment_later_arrival():
    slots, bits, levels = bursts_levels()
    time, pin = wave(levels, origin=ORIGIN + 7.3 * UI)
    found = wm.align(time, pin, 1.5, UI, slots, bits, 0.0, 10 * NS)
    assert found.origin == pytest.approx(ORIGIN + 7 * UI, abs=0.31 * UI)
    assert found.errors == 0


def test_alignment_counts_flipped_bits():
    slots, bits, levels = bursts_levels()
    flipped = [0, 31, 40]
    levels[slots[flipped]] = np.where(bits[flipped] == 1, LOW, HIGH)
    time, pin = wave(levels)
    found = wm.align(time, pin, 1.5, UI, slots, bits, 0.0, 10 * NS)
    assert found.errors == len(flipped)
    assert np.nonzero(found.received != bits)[0].tolist() == flipped


def test_alignment_without_a_clear_lag_fails():
    slots = np.arange(20, 60)
    bits = np.tile([1, 0], 20)
    levels = np.full(80, HIGH)
    levels[slots] = np.where(bits == 1, HIGH, LOW)
    time, pin = wave(levels)
    with pytest.raises(ValueError):
        wm.align(time, pin, 1.5, UI, slots, bits, 0.0, 10 * NS)


def test_alignment_refuses_bad_input():
    slots, bits, levels = bursts_levels()
    time, pin = wave(levels)
    with pytest.raises(ValueError):
        wm.align(time, pin, 1.5, UI, slots, bits[:-1], 0.0, 10 * NS)
    with pytest.raises(ValueError):
        wm.align(time, pin, 1.5, UI, slots[::-1], bits, 0.0, 10 * NS)
    with pytest.raises(ValueError):
        wm.align(time, np.full(time.size, HIGH), 1.5, UI, slots, bits, 0.0, 10 * NS)


def test_first_and_last_bits():
    bits = stimulus.prbs7(64)
    bursts = [(0, 32), (32, 64)]
    received = bits.copy()
    received[[31, 32]] ^= 1
    assert wm.first_last_errors(received, bits, bursts) == 2
    received = bits.copy()
    received[[5, 40]] ^= 1
    assert wm.first_last_errors(received, bits, bursts) == 0
    received = bits.copy()
    received[63] ^= 1
    assert wm.first_last_errors(received, bits, bursts) == 1


def test_first_and_last_bits_refuse_bad_bursts():
    bits = stimulus.prbs7(64)
    with pytest.raises(ValueError):
        wm.first_last_errors(bits, bits, [(0, 65)])
    with pytest.raises(ValueError):
        wm.first_last_errors(bits, bits, [])
    with pytest.raises(ValueError):
        wm.first_last_errors(bits[:10], bits, [(0, 10)])


def test_driven_lead_and_trail_of_each_group():
    slots, bits, levels = bursts_levels()
    # first group driven 4 UI before and after, second group 2 UI before
    # and 1 UI after, each group's first and last bits set to 1
    levels[76:78] = HIGH
    levels[145:148] = HIGH
    for index in (0, 31, 32, 95):
        levels[slots[index]] = HIGH
    bits = bits.copy()
    bits[[0, 31, 32, 95]] = 1
    time, pin = wave(levels)
    leads, trails = wm.driven_margins(time, pin, 1.26, ORIGIN, UI, slots)
    # a ramp through 1.26 V sits 0 ps from the boundary at mid-swing
    assert np.allclose(leads, [4 * UI, 2 * UI], atol=2 * PS)
    assert np.allclose(trails, [4 * UI, 1 * UI], atol=2 * PS)


def test_driven_margins_need_an_undriven_pin():
    slots, bits, levels = bursts_levels()
    levels[:20] = LOW
    time, pin = wave(levels)
    with pytest.raises(ValueError):
        wm.driven_margins(time, pin, 1.26, ORIGIN, UI, slots)


def test_late_enable_on_a_first_one_is_not_taken_from_the_group_before():
    # The second group's pad is never driven low before its first bit, a 1,
    # so the fall inside the first group must not count as its lead.
    slots, bits, levels = bursts_levels()
    levels[76:80] = HIGH
    levels[slots[32]] = HIGH
    time, pin = wave(levels)
    with pytest.raises(ValueError):
        wm.driven_margins(time, pin, 1.26, ORIGIN, UI, slots)


# ----------------------------------------------------------------------------
# Eye over the bursts
# ----------------------------------------------------------------------------
def test_eye_at_eighty_percent():
    # Rising edges reach 80 % 50 ps after the boundary and falling edges
    # leave it 50 ps before, so 400 ps of the 500 ps stay open.
    slots, bits, levels = bursts_levels()
    time, pin = wave(levels)
    eye = wm.burst_eye(time, pin, LOW + 0.8 * (HIGH - LOW), ORIGIN, UI, slots, bits)
    assert eye.width == pytest.approx(0.8, abs=0.01)
    assert eye.left == pytest.approx(50 * PS, abs=2 * PS)
    assert eye.right == pytest.approx(450 * PS, abs=2 * PS)
    assert eye.height == pytest.approx(HIGH - LOW, abs=2e-3)


def test_eye_recentred_from_a_late_origin():
    slots, bits, levels = bursts_levels()
    time, pin = wave(levels)
    origin, eye = wm.centred_eye(time, pin, LOW + 0.8 * (HIGH - LOW), ORIGIN + 120 * PS, UI,
                                 slots, bits)
    assert origin == pytest.approx(ORIGIN, abs=2 * PS)
    assert eye.width == pytest.approx(0.8, abs=0.01)


def test_eye_closes_on_a_wrong_bit():
    slots, bits, levels = bursts_levels()
    levels[slots[10]] = HIGH if bits[10] == 0 else LOW
    time, pin = wave(levels)
    eye = wm.burst_eye(time, pin, 1.26, ORIGIN, UI, slots, bits)
    assert eye.width == 0
    assert eye.height <= 1e-9


def test_eye_refuses_slots_outside_the_record():
    slots, bits, levels = bursts_levels()
    time, pin = wave(levels)
    with pytest.raises(ValueError):
        wm.burst_eye(time, pin, 1.26, ORIGIN, UI, slots + 40, bits)
    with pytest.raises(ValueError):
        wm.burst_eye(time, pin, 1.26, ORIGIN, UI, slots, np.ones(bits.size, int))


# ----------------------------------------------------------------------------
# Strobe in the eye
# ----------------------------------------------------------------------------
def test_position_in_the_eye():
    found = wm.eye_positions([ORIGIN + 10.25 * UI], ORIGIN, UI, 50 * PS, 450 * PS)
    assert found.slots.tolist() == [10]
    assert found.left[0] == pytest.approx(75 * PS)
    assert found.right[0] == pytest.approx(325 * PS)


def test_smallest_margin_either_side_and_order():
    near_left = ORIGIN + 3.2 * UI          # 100 ps into the UI, 50 from the left edge
    near_right = ORIGIN + 7.7 * UI         # 350 ps, 100 from the right edge
    for times in ([near_left, near_right], [near_right, near_left]):
        found = wm.eye_positions(times, ORIGIN, UI, 50 * PS, 450 * PS)
        assert wm.smallest_margin(found) == pytest.approx(50 * PS)
    late = ORIGIN + 7.95 * UI              # past the right edge
    found = wm.eye_positions([near_left, late], ORIGIN, UI, 50 * PS, 450 * PS)
    assert wm.smallest_margin(found) == pytest.approx(-25 * PS)


def test_position_refuses_bad_edges():
    with pytest.raises(ValueError):
        wm.eye_positions([ORIGIN], ORIGIN, UI, 300 * PS, 100 * PS)
    with pytest.raises(ValueError):
        wm.eye_positions([], ORIGIN, UI, 50 * PS, 450 * PS)


def test_edge_comparison():
    sent = np.arange(20, 52)
    rising = np.arange(32) % 2 == 0
    assert wm.compare_edges(sent, rising, sent, rising).errors == 0
    assert wm.compare_edges(sent, rising, sent[:-1], rising[:-1]).errors == 1
    extra = np.append(sent, 60)
    assert wm.compare_edges(sent, rising, extra, np.append(rising, True)).errors == 1
    # a strobe one UI late lands every edge in the wrong slot
    assert wm.compare_edges(sent, rising, sent + 1, rising).errors == 64
    # swapped directions
    assert wm.compare_edges(sent, rising, sent, ~rising).errors == 64


def test_edge_comparison_refuses_mismatched_input():
    sent = np.arange(20, 52)
    rising = np.arange(32) % 2 == 0
    with pytest.raises(ValueError):
        wm.compare_edges(sent, rising[:-1], sent, rising)
    with pytest.raises(ValueError):
        wm.compare_edges([], [], sent, rising)
