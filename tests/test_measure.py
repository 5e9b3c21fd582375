# ============================================================================
# test_measure.py   known-answer tests of the lane measurements
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import measure  # noqa: E402

NS = 1e-9
PS = 1e-12
UI = 500 * PS
VDD = 1.8


# ----------------------------------------------------------------------------
# Generators
# ----------------------------------------------------------------------------
def prbs(count, order=7, seed=0x7F):
    """PRBS-7 (x^7 + x^6 + 1) or PRBS-15 (x^15 + x^14 + 1)."""
    mask = (1 << order) - 1
    state = seed & mask
    bits = []
    for _ in range(count):
        new = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1
        state = ((state << 1) | new) & mask
        bits.append(new)
    return np.array(bits)


def nrz_with_isi(bits, ui, rise, middle, amplitude, post_cursor, t0=1 * NS):
    """Trapezoid NRZ plus a scaled copy one UI late, as exact breakpoints.

    Ramps are centred on the bit boundaries t0 + k*ui, so both terms are linear
    between the same breakpoints and the sum is a true piecewise-linear wave.
    """
    symbols = 2 * np.asarray(bits) - 1
    history = np.concatenate([[symbols[0]] * 2, symbols])
    times, values = [0.0], [history[0] * (1 + post_cursor)]
    for k in range(len(bits)):
        boundary = t0 + k * ui
        before = history[k + 1] + post_cursor * history[k]
        after = history[k + 2] + post_cursor * history[k + 1]
        times += [boundary - rise / 2, boundary + rise / 2]
        values += [before, after]
    times.append(t0 + len(bits) * ui)
    values.append(values[-1])
    return np.array(times), middle + amplitude * np.array(values)


def clock(edges, period, rise=100 * PS, high=VDD):
    """Square wave rising through VDD/2 exactly at EDGES."""
    times, values = [0.0], [0.0]
    for edge in edges:
        fall = edge + period / 2
        times += [edge - rise / 2, edge + rise / 2, fall - rise / 2, fall + rise / 2]
        values += [0.0, high, high, 0.0]
    times.append(edges[-1] + period)
    values.append(0.0)
    return np.array(times), np.array(values)


# ----------------------------------------------------------------------------
# crossings
# ----------------------------------------------------------------------------
TRIANGLE_TIME = np.array([0, 1, 2, 3, 4]) * NS
TRIANGLE = np.array([0, VDD, 0, VDD, 0])


def test_crossings_rising_and_falling_at_a_quarter():
    rising = measure.crossings(TRIANGLE_TIME, TRIANGLE, 0.45, "rising")
    falling = measure.crossings(TRIANGLE_TIME, TRIANGLE, 0.45, "falling")
    assert rising == pytest.approx(np.array([0.25, 2.25]) * NS, abs=1e-18)
    assert falling == pytest.approx(np.array([1.75, 3.75]) * NS, abs=1e-18)


def test_crossings_both_and_level_above_signal():
    both = measure.crossings(TRIANGLE_TIME, TRIANGLE, 1.35, "both")
    assert both == pytest.approx(np.array([0.75, 1.25, 2.75, 3.25]) * NS, abs=1e-18)
    assert measure.crossings(TRIANGLE_TIME, TRIANGLE, 2.0, "both").size == 0


def test_crossings_sample_on_the_level_counts_once():
    found = measure.crossings([0, 1, 2], [0.0, 0.9, 1.8], 0.9, "rising")
    assert found == pytest.approx([1.0])


@pytest.mark.parametrize("time, signal, level, direction", [
    ([], [], 0.9, "rising"),
    ([0, 1, 2], [0, 1], 0.9, "rising"),
    ([0, 1, 2], [0, np.nan, 1], 0.9, "rising"),
    ([0, 2, 1], [0, 1, 2], 0.9, "rising"),
    ([0, 1, 1], [0, 1, 2], 0.9, "rising"),
    ([0, 1, 2], [0, 1, 2], np.nan, "rising"),
    ([0, 1, 2], [0, 1, 2], 0.9, "up"),
    ([[0, 1], [2, 3]], [[0, 1], [2, 3]], 0.9, "rising"),
    ([0], [0], 0.9, "rising"),
])
def test_crossings_refuses_garbled_input(time, signal, level, direction):
    with pytest.raises(ValueError):
        measure.crossings(time, signal, level, direction)


# ----------------------------------------------------------------------------
# sample_at
# ----------------------------------------------------------------------------
def test_sample_at_interpolates():
    assert measure.sample_at(TRIANGLE_TIME, TRIANGLE, 0.5 * NS) == pytest.approx(0.9)
    values = measure.sample_at(TRIANGLE_TIME, TRIANGLE, np.array([0.25, 1.5, 4.0]) * NS)
    assert values == pytest.approx([0.45, 0.9, 0.0])


@pytest.mark.parametrize("instants", [-0.1 * NS, 4.1 * NS, [1 * NS, 5 * NS], np.nan, []])
def test_sample_at_refuses_outside_or_missing(instants):
    with pytest.raises(ValueError):
        measure.sample_at(TRIANGLE_TIME, TRIANGLE, instants)


# ----------------------------------------------------------------------------
# recover_bits
# ----------------------------------------------------------------------------
NAMES = [f"d{angle}_q{index}" for angle in (0, 90, 180, 270) for index in range(4)]
DATA_ORDER = [f"d{angle}_q{index}" for index in range(4) for angle in (0, 180)]
BEATS = 6


def demux_record(beats, values=None):
    """Demux outputs that change 0.5 ns after each 4 ns beat, RCLK rising at 2.5 ns."""
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, size=(beats, len(NAMES)))
    times = [0.0]
    for j in range(beats):
        times += [4 * j * NS + offset * NS for offset in (0.475, 0.525, 2.475, 2.525)]
    times.append(4 * beats * NS + 0.8 * NS)
    times = np.array(times)

    outputs = {}
    for column, name in enumerate(NAMES):
        levels = [0.0]
        previous = 0
        for j in range(beats):
            levels += [previous, bits[j, column], bits[j, column], bits[j, column]]
            previous = bits[j, column]
        levels.append(previous)
        outputs[name] = VDD * np.array(levels, dtype=float)
    if values:
        outputs.update({name: np.full(times.size, level) for name, level in values.items()})

    rclk = [0.0]
    for j in range(beats):
        rclk += [VDD, 0.0, 0.0, VDD]
    rclk.append(VDD)
    rclk = np.array(rclk)
    rclk[1] = 0.0
    return times, outputs, rclk, bits


def expected_stream(bits, order, beats):
    columns = [NAMES.index(name) for name in order]
    return np.concatenate([bits[j, columns] for j in beats]) if beats else np.array([])


def test_recover_bits_in_serial_order():
    time, outputs, rclk, bits = demux_record(BEATS)
    stream = measure.recover_bits(time, outputs, rclk, VDD / 2, DATA_ORDER)
    assert stream.tolist() == expected_stream(bits, DATA_ORDER, range(BEATS)).tolist()
    assert stream.size == 8 * BEATS


def test_recover_bits_order_is_obeyed():
    time, outputs, rclk, bits = demux_record(BEATS)
    reverse = DATA_ORDER[::-1]
    stream = measure.recover_bits(time, outputs, rclk, VDD / 2, reverse)
    assert stream.tolist() == expected_stream(bits, reverse, range(BEATS)).tolist()
    every = measure.recover_bits(time, outputs, rclk, VDD / 2, NAMES)
    assert every.tolist() == bits.reshape(-1).tolist()


def test_recover_bits_delay_sign():
    time, outputs, rclk, bits = demux_record(BEATS)
    late = measure.recover_bits(time, outputs, rclk, VDD / 2, DATA_ORDER, delay=2.5 * NS)
    early = measure.recover_bits(time, outputs, rclk, VDD / 2, DATA_ORDER, delay=-2.5 * NS)
    assert late.tolist() == expected_stream(bits, DATA_ORDER, range(1, BEATS)).tolist()
    assert early.tolist() == [0] * 8 + expected_stream(bits, DATA_ORDER,
                                                        range(BEATS - 1)).tolist()


def test_recover_bits_refuses_a_mid_transition_sample():
    time, outputs, rclk, _ = demux_record(BEATS)
    with pytest.raises(ValueError, match="threshold"):
        measure.recover_bits(time, outputs, rclk, VDD / 2, DATA_ORDER, delay=2.0 * NS)


def test_recover_bits_undecided_band_is_a_tenth_of_vdd():
    inside = {"d0_q1": VDD / 2 + 0.09 * VDD}
    time, outputs, rclk, _ = demux_record(BEATS, inside)
    with pytest.raises(ValueError, match="d0_q1"):
        measure.recover_bits(time, outputs, rclk, VDD / 2, DATA_ORDER)

    for offset, bit in ((0.11 * VDD, 1), (-0.11 * VDD, 0)):
        time, outputs, rclk, _ = demux_record(BEATS, {"d0_q1": VDD / 2 + offset})
        stream = measure.recover_bits(time, outputs, rclk, VDD / 2, DATA_ORDER)
        assert set(stream[DATA_ORDER.index("d0_q1")::8].tolist()) == {bit}


def test_recover_bits_refuses_garbled_input():
    time, outputs, rclk, _ = demux_record(BEATS)
    with pytest.raises(ValueError):
        measure.recover_bits(time, outputs, rclk, VDD / 2, DATA_ORDER + ["d0_q4"])
    with pytest.raises(ValueError):
        measure.recover_bits(time, outputs, rclk, VDD / 2, ["d0_q0", "d0_q0"])
    with pytest.raises(ValueError):
        measure.recover_bits(time, outputs, rclk, VDD / 2, [])
    with pytest.raises(ValueError):
        measure.recover_bits(time, outputs, rclk, VDD / 2, "d0_q0")
    with pytest.raises(ValueError):
        measure.recover_bits(time, outputs, rclk[:-1], VDD / 2, DATA_ORDER)
    with pytest.raises(ValueError):
        measure.recover_bits(time, outputs, np.zeros_like(rclk), VDD / 2, DATA_ORDER)
    with pytest.raises(ValueError):
        measure.recover_bits(time, None, rclk, VDD / 2, DATA_ORDER)

    short = dict(outputs, d180_q2=outputs["d180_q2"][:-1])
    with pytest.raises(ValueError):
        measure.recover_bits(time, short, rclk, VDD / 2, DATA_ORDER)
    garbled = dict(outputs, d0_q3=np.where(time > 5 * NS, np.nan, outputs["d0_q3"]))
    with pytest.raises(ValueError):
        measure.recover_bits(time, garbled, rclk, VDD / 2, DATA_ORDER)


# ----------------------------------------------------------------------------
# compare_bits
# ----------------------------------------------------------------------------
PRBS7 = prbs(127)
PRBS15 = prbs(3000, order=15, seed=0x1ACE)


def test_prbs_generators():
    assert PRBS7.sum() == 64
    assert np.array_equal(prbs(254)[127:], PRBS7)
    assert not np.array_equal(PRBS15[:1500], PRBS15[1500:])


def test_compare_finds_the_lag_in_a_periodic_stream():
    sent = np.tile(PRBS7, 4)
    assert measure.compare_bits(sent[37:237], sent, 127) == (0, 200, 37)
    assert measure.compare_bits(sent[150:350], sent, 127) == (0, 200, 150 - 127)


@pytest.mark.parametrize("flips", [[5], [5, 77, 150], [0, 1, 2, 60, 61, 120, 199]])
def test_compare_counts_each_flipped_bit(flips):
    sent = np.tile(PRBS7, 4)
    received = sent[37:237].copy()
    received[flips] ^= 1
    assert measure.compare_bits(received, sent, 127) == (len(flips), 200, 37)

    long_sent = PRBS15[:2000]
    received = long_sent[1234:1434].copy()
    received[flips] ^= 1
    assert measure.compare_bits(received, long_sent, 127) == (len(flips), 200, 1234)


def test_compare_refuses_an_inverted_stream():
    sent = np.tile(PRBS7, 4)
    with pytest.raises(ValueError, match="alignment"):
        measure.compare_bits(1 - sent[37:237], sent, 127)
    with pytest.raises(ValueError, match="alignment"):
        measure.compare_bits(1 - PRBS15[500:700], PRBS15[:2000], 127)


def test_compare_refuses_a_badly_broken_stream():
    received = PRBS15[500:700].copy()
    received[::3] ^= 1
    with pytest.raises(ValueError, match="alignment"):
        measure.compare_bits(received, PRBS15[:2000], 127)


def test_compare_refuses_too_few_bits():
    sent = np.tile(PRBS7, 4)
    with pytest.raises(ValueError, match="fewer"):
        measure.compare_bits(sent[:126], sent, 127)
    with pytest.raises(ValueError):
        measure.compare_bits(PRBS15[:200], PRBS15[:100], 127)


def test_compare_partial_overlap_at_either_end():
    sent = PRBS15[:1000]
    tail = PRBS15[2000:2050]
    received = np.concatenate([sent[900:], tail])
    assert measure.compare_bits(received, sent, 100) == (0, 100, 900)
    with pytest.raises(ValueError):
        measure.compare_bits(received, sent, 120)

    received = np.concatenate([tail[:30], sent[:170]])
    assert measure.compare_bits(received, sent, 150) == (0, 170, -30)


def test_compare_best_lag_in_both_orders():
    first, second = PRBS15[:500], PRBS15[1000:1500]
    received = first[100:300].copy()
    received[[10, 20]] ^= 1
    assert measure.compare_bits(received, np.concatenate([first, second]), 127) == (2, 200, 100)
    assert measure.compare_bits(received, np.concatenate([second, first]), 127) == (2, 200, 600)


def test_compare_refuses_a_near_duplicate_in_both_orders():
    copy = PRBS15[:300]
    near = copy.copy()
    near[[40, 140, 240]] ^= 1
    for sent in (np.concatenate([copy, near]), np.concatenate([near, copy])):
        with pytest.raises(ValueError, match="alignment"):
            measure.compare_bits(copy, sent, 127)


@pytest.mark.parametrize("received, sent, minimum", [
    ([], PRBS7, 1),
    (PRBS7[:50].tolist() + [2], PRBS7, 10),
    (PRBS7[:50].tolist() + [np.nan], PRBS7, 10),
    (PRBS7[:50], [], 10),
    (PRBS7[:50], PRBS7, 0),
    (PRBS7[:50], PRBS7, 2.5),
    (PRBS7[:50], PRBS7, True),
])
def test_compare_refuses_garbled_input(received, sent, minimum):
    with pytest.raises(ValueError):
        measure.compare_bits(received, sent, minimum)


# ----------------------------------------------------------------------------
# eye
# ----------------------------------------------------------------------------
RISE = 400 * PS
MIDDLE = 1.26
AMPLITUDE = 0.4
EYE_BITS = prbs(130)
START = 1 * NS + 2 * UI
WHOLE = 120


@pytest.mark.parametrize("post_cursor", [0.25, 0.5])
def test_eye_of_trapezoid_with_isi(post_cursor):
    # Every crossing lies 0 to post_cursor*rise/2 after its boundary, and the
    # flat top holds middle +- amplitude*(1 +- post_cursor).
    time, signal = nrz_with_isi(EYE_BITS, UI, RISE, MIDDLE, AMPLITUDE, post_cursor)
    spread = post_cursor * RISE / 2
    height = 2 * AMPLITUDE * (1 - post_cursor)
    width = 1 - spread / UI
    centre = (spread + UI) / 2

    stop = START + WHOLE * UI
    for bits in (EYE_BITS[2:2 + WHOLE], None):
        result = measure.eye(time, signal, UI, MIDDLE, START, stop, bits)
        assert result.height == pytest.approx(height, abs=1e-3)
        assert result.width == pytest.approx(width, abs=2e-3)
        assert result.centre == pytest.approx(centre, abs=2 * PS)


def test_eye_centre_moves_against_the_start():
    time, signal = nrz_with_isi(EYE_BITS, UI, RISE, MIDDLE, AMPLITUDE, 0.5)
    result = measure.eye(time, signal, UI, MIDDLE, START + 50 * PS, START + 100 * UI)
    assert result.centre == pytest.approx(250 * PS, abs=2 * PS)
    assert result.width == pytest.approx(0.8, abs=2e-3)


def test_eye_closed_by_isi_is_reported_not_refused():
    # With the post cursor above the main one the worst '1' and '0' meet at
    # the threshold on the bit boundary and stay apart everywhere else.
    time, signal = nrz_with_isi(EYE_BITS, UI, RISE, MIDDLE, AMPLITUDE, 1.2)
    result = measure.eye(time, signal, UI, MIDDLE, START, START + WHOLE * UI,
                         EYE_BITS[2:2 + WHOLE])
    assert abs(result.height) < 1e-6
    assert result.width == 0.0

    # without the bits the eye of the post cursor reads as open
    unlabelled = measure.eye(time, signal, UI, MIDDLE, START, START + WHOLE * UI)
    assert unlabelled.height == pytest.approx(2 * AMPLITUDE * 0.2, abs=1e-3)


def isolated(bits, value, first):
    """First index from FIRST whose bit is VALUE between two of the other."""
    for k in range(first, len(bits) - 1):
        if bits[k] == value and bits[k - 1] != value and bits[k + 1] != value:
            return k
    raise AssertionError("no isolated bit")


def test_eye_closed_by_a_weak_one():
    time, signal = nrz_with_isi(EYE_BITS, UI, 100 * PS, MIDDLE, AMPLITUDE, 0.0)
    one = isolated(EYE_BITS, 1, 40)

    # flat top of bit k is breakpoints 2k+2 and 2k+3
    signal = signal.copy()
    signal[[2 * one + 2, 2 * one + 3]] -= 2 * AMPLITUDE + 0.1
    result = measure.eye(time, signal, UI, MIDDLE, START, START + WHOLE * UI,
                         EYE_BITS[2:2 + WHOLE])
    assert result.height == pytest.approx(-0.1, abs=1e-3)
    assert result.width == 0.0


def test_eye_with_inverted_bits_is_closed():
    time, signal = nrz_with_isi(EYE_BITS, UI, RISE, MIDDLE, AMPLITUDE, 0.25)
    result = measure.eye(time, signal, UI, MIDDLE, START, START + WHOLE * UI,
                         1 - EYE_BITS[2:2 + WHOLE])
    assert result.height < -AMPLITUDE
    assert result.width == 0.0


def test_eye_off_threshold_has_height_but_no_width():
    time, signal = nrz_with_isi(EYE_BITS, UI, RISE, MIDDLE, AMPLITUDE, 0.25)
    result = measure.eye(time, signal, UI, MIDDLE + 0.5, START, START + WHOLE * UI,
                         EYE_BITS[2:2 + WHOLE])
    assert result.height == pytest.approx(0.6, abs=1e-3)
    assert result.width == 0.0


@pytest.mark.parametrize("weak_one, strong_zero", [(10, 100), (100, 10)])
def test_eye_worst_levels_in_either_order(weak_one, strong_zero):
    time, signal = nrz_with_isi(EYE_BITS, UI, 100 * PS, MIDDLE, AMPLITUDE, 0.0)
    one = isolated(EYE_BITS, 1, weak_one)
    zero = isolated(EYE_BITS, 0, strong_zero)
    assert 2 <= min(one, zero) and max(one, zero) < 2 + WHOLE

    signal = signal.copy()
    signal[[2 * one + 2, 2 * one + 3]] -= 0.10
    signal[[2 * zero + 2, 2 * zero + 3]] += 0.05
    result = measure.eye(time, signal, UI, MIDDLE, START, START + WHOLE * UI,
                         EYE_BITS[2:2 + WHOLE])
    assert result.height == pytest.approx(2 * AMPLITUDE - 0.15, abs=1e-3)


def test_eye_refuses_garbled_input():
    time, signal = nrz_with_isi(EYE_BITS, UI, RISE, MIDDLE, AMPLITUDE, 0.25)
    stop = START + WHOLE * UI
    bits = EYE_BITS[2:2 + WHOLE]
    with pytest.raises(ValueError):
        measure.eye(time, signal, UI, MIDDLE, START, stop, bits[:-1])
    with pytest.raises(ValueError):
        measure.eye(time, signal, UI, MIDDLE, START, stop, bits + 1)
    with pytest.raises(ValueError):
        measure.eye(time, signal, UI, MIDDLE, START, time[-1] + UI)
    with pytest.raises(ValueError):
        measure.eye(time, signal, UI, MIDDLE, stop, START)
    with pytest.raises(ValueError):
        measure.eye(time, signal, 0.0, MIDDLE, START, stop)
    with pytest.raises(ValueError):
        measure.eye(time, signal, UI, MIDDLE, START, START + 1.5 * UI)
    with pytest.raises(ValueError):
        measure.eye(time, np.full(time.size, MIDDLE + 0.3), UI, MIDDLE, START, stop)
    with pytest.raises(ValueError):
        measure.eye(time, signal, UI, MIDDLE, START, stop, np.ones(WHOLE))
    with pytest.raises(ValueError):
        measure.eye(time, np.where(time > 5 * NS, np.nan, signal), UI, MIDDLE, START, stop)
    with pytest.raises(ValueError):
        measure.eye(time[::-1], signal, UI, MIDDLE, START, stop)


# ----------------------------------------------------------------------------
# sampling_margin
# ----------------------------------------------------------------------------
# The difference eye with a 0.25 post cursor crosses zero 0 to 50 ps after
# each bit boundary, so it is open from 50 to 500 ps: centre 275 ps, half
# width 225 ps. The half-rate clock rises in the even bits and falls in the
# odd ones.
MARGIN_CENTRE = 275 * PS
MARGIN_HALF = 225 * PS
MARGIN_STOP = START + WHOLE * UI


def margin_record(offset, displaced=None):
    """Difference eye and a 1 ns clock whose edges sit OFFSET from its centre.

    DISPLACED = (edge index, shift) moves one rising edge by its own amount.
    """
    grid = np.arange(0.0, MARGIN_STOP + 3 * NS, 1 * PS)
    time, signal = nrz_with_isi(EYE_BITS, UI, RISE, 0.0, AMPLITUDE, 0.25)
    edges = 1 * NS + MARGIN_CENTRE + offset + 2 * UI * np.arange(WHOLE // 2 + 4)
    if displaced is not None:
        edges[displaced[0]] += displaced[1]
    clock_time, clock_wave = clock(edges, 2 * UI)
    return (grid, np.interp(grid, time, signal), np.interp(grid, clock_time, clock_wave))


@pytest.mark.parametrize("offset", [-100 * PS, 100 * PS])
def test_margin_of_an_off_centre_clock(offset):
    time, vdiff, ck = margin_record(offset)
    result = measure.sampling_margin(time, vdiff, ck, VDD / 2, UI, START, MARGIN_STOP)
    assert result.left == pytest.approx(MARGIN_HALF + offset, abs=2 * PS)
    assert result.right == pytest.approx(MARGIN_HALF - offset, abs=2 * PS)
    assert abs(result.right - result.left) == pytest.approx(200 * PS, abs=3 * PS)
    assert result.smallest == pytest.approx(MARGIN_HALF - 100 * PS, abs=2 * PS)


def test_margin_of_a_centred_clock():
    time, vdiff, ck = margin_record(0.0)
    result = measure.sampling_margin(time, vdiff, ck, VDD / 2, UI, START, MARGIN_STOP)
    assert result.left == pytest.approx(MARGIN_HALF, abs=2 * PS)
    assert result.right == pytest.approx(MARGIN_HALF, abs=2 * PS)


def test_margin_folds_the_falling_edges():
    # a duty error moves every falling edge 40 ps late, into the right side
    grid = np.arange(0.0, MARGIN_STOP + 3 * NS, 1 * PS)
    time, signal = nrz_with_isi(EYE_BITS, UI, RISE, 0.0, AMPLITUDE, 0.25)
    times, levels = [0.0], [0.0]
    for edge in 1 * NS + MARGIN_CENTRE + 2 * UI * np.arange(WHOLE // 2 + 4):
        fall = edge + UI + 40 * PS
        times += [edge - 50 * PS, edge + 50 * PS, fall - 50 * PS, fall + 50 * PS]
        levels += [0.0, VDD, VDD, 0.0]
    ck = np.interp(grid, times, levels)
    result = measure.sampling_margin(grid, np.interp(grid, time, signal), ck, VDD / 2, UI,
                                     START, MARGIN_STOP)
    assert result.left == pytest.approx(MARGIN_HALF, abs=2 * PS)
    assert result.right == pytest.approx(MARGIN_HALF - 40 * PS, abs=2 * PS)


@pytest.mark.parametrize("shift", [-30 * PS, 30 * PS])
def test_margin_takes_the_worst_instant_on_either_side(shift):
    time, vdiff, ck = margin_record(0.0, displaced=(20, shift))
    result = measure.sampling_margin(time, vdiff, ck, VDD / 2, UI, START, MARGIN_STOP)
    assert result.left == pytest.approx(MARGIN_HALF + min(shift, 0.0), abs=2 * PS)
    assert result.right == pytest.approx(MARGIN_HALF - max(shift, 0.0), abs=2 * PS)
    assert result.smallest == pytest.approx(MARGIN_HALF - 30 * PS, abs=2 * PS)


def test_margin_outside_the_eye_is_negative():
    time, vdiff, ck = margin_record(-235 * PS)
    result = measure.sampling_margin(time, vdiff, ck, VDD / 2, UI, START, MARGIN_STOP)
    assert result.left == pytest.approx(-10 * PS, abs=2 * PS)
    assert result.smallest < 0


def test_margin_refuses_missing_or_garbled_input():
    time, vdiff, ck = margin_record(0.0)
    with pytest.raises(ValueError):
        measure.sampling_margin([], [], [], VDD / 2, UI, START, MARGIN_STOP)
    with pytest.raises(ValueError):
        measure.sampling_margin(time, vdiff, ck[:-1], VDD / 2, UI, START, MARGIN_STOP)
    with pytest.raises(ValueError):
        measure.sampling_margin(time, vdiff, None, VDD / 2, UI, START, MARGIN_STOP)
    with pytest.raises(ValueError):
        measure.sampling_margin(time, vdiff, np.where(time > 5 * NS, np.nan, ck), VDD / 2,
                                UI, START, MARGIN_STOP)
    with pytest.raises(ValueError):
        measure.sampling_margin(time, vdiff, ck, "half", UI, START, MARGIN_STOP)
    with pytest.raises(ValueError):
        measure.sampling_margin(time, vdiff, ck, VDD / 2, 0.0, START, MARGIN_STOP)
    with pytest.raises(ValueError):
        measure.sampling_margin(time, vdiff, ck, VDD / 2, UI, MARGIN_STOP, START)


def test_margin_refuses_signals_without_crossings():
    time, vdiff, ck = margin_record(0.0)
    with pytest.raises(ValueError):
        measure.sampling_margin(time, vdiff, np.full(time.size, VDD), VDD / 2, UI,
                                START, MARGIN_STOP)
    with pytest.raises(ValueError):
        measure.sampling_margin(time, vdiff, ck, VDD + 0.1, UI, START, MARGIN_STOP)
    with pytest.raises(ValueError):
        measure.sampling_margin(time, vdiff + 1.0, ck, VDD / 2, UI, START, MARGIN_STOP)


def test_margin_refuses_a_closed_eye():
    # one bit held at zero for its whole UI touches the threshold at every phase
    time, vdiff, ck = margin_record(0.0)
    boundary = START + 40 * UI
    vdiff = np.where((time >= boundary) & (time < boundary + UI), 0.0, vdiff)
    with pytest.raises(ValueError, match="closed"):
        measure.sampling_margin(time, vdiff, ck, VDD / 2, UI, START, MARGIN_STOP)


def late_falling_clock(late):
    """Half-rate clock centred on the eye whose falling edges are LATE."""
    grid = np.arange(0.0, MARGIN_STOP + 3 * NS, 1 * PS)
    time, signal = nrz_with_isi(EYE_BITS, UI, RISE, 0.0, AMPLITUDE, 0.25)
    times, levels = [0.0], [0.0]
    for edge in 1 * NS + MARGIN_CENTRE + 2 * UI * np.arange(WHOLE // 2 + 4):
        fall = edge + UI + late
        times += [edge - 50 * PS, edge + 50 * PS, fall - 50 * PS, fall + 50 * PS]
        levels += [0.0, VDD, VDD, 0.0]
    return grid, np.interp(grid, time, signal), np.interp(grid, times, levels)


@pytest.mark.parametrize("late", [-40 * PS, 40 * PS])
def test_margin_on_rising_edges_ignores_the_falling_ones(late):
    time, vdiff, ck = late_falling_clock(late)
    rising = measure.sampling_margin(time, vdiff, ck, VDD / 2, UI, START, MARGIN_STOP,
                                     direction="rising")
    falling = measure.sampling_margin(time, vdiff, ck, VDD / 2, UI, START, MARGIN_STOP,
                                      direction="falling")
    assert rising.left == pytest.approx(MARGIN_HALF, abs=2 * PS)
    assert rising.right == pytest.approx(MARGIN_HALF, abs=2 * PS)
    assert falling.left == pytest.approx(MARGIN_HALF + late, abs=2 * PS)
    assert falling.right == pytest.approx(MARGIN_HALF - late, abs=2 * PS)


def test_margin_refuses_an_unknown_direction():
    time, vdiff, ck = margin_record(0.0)
    with pytest.raises(ValueError):
        measure.sampling_margin(time, vdiff, ck, VDD / 2, UI, START, MARGIN_STOP,
                                direction="up")


# ----------------------------------------------------------------------------
# edge_offset
# ----------------------------------------------------------------------------
# The crossings of the margin record lie 0 to 50 ps after each boundary, so
# their middle is 25 ps after it.
CROSSING_MIDDLE = 25 * PS


def edge_instants(offset, count=WHOLE - 4):
    return START + CROSSING_MIDDLE + offset + UI * np.arange(2, count)


@pytest.mark.parametrize("offset", [-60 * PS, 0.0, 60 * PS, 240 * PS])
def test_edge_offset_is_signed_from_the_crossings(offset):
    time, vdiff, _ = margin_record(0.0)
    found = measure.edge_offset(time, vdiff, edge_instants(offset), UI, START, MARGIN_STOP)
    assert found == pytest.approx(offset, abs=2 * PS)


def test_edge_offset_is_a_mean_over_the_instants():
    time, vdiff, _ = margin_record(0.0)
    instants = edge_instants(0.0)
    instants[::2] += 40 * PS
    instants[1::2] -= 20 * PS
    found = measure.edge_offset(time, vdiff, instants, UI, START, MARGIN_STOP)
    assert found == pytest.approx(10 * PS, abs=2 * PS)


def test_edge_offset_refuses_missing_or_garbled_input():
    time, vdiff, _ = margin_record(0.0)
    instants = edge_instants(0.0)
    with pytest.raises(ValueError):
        measure.edge_offset(time, vdiff, [], UI, START, MARGIN_STOP)
    with pytest.raises(ValueError, match="none in the window"):
        measure.edge_offset(time, vdiff, instants + 1e-6, UI, START, MARGIN_STOP)
    with pytest.raises(ValueError):
        measure.edge_offset(time, vdiff, np.where(instants > 20 * NS, np.nan, instants), UI,
                            START, MARGIN_STOP)
    with pytest.raises(ValueError):
        measure.edge_offset(time, vdiff[:-1], instants, UI, START, MARGIN_STOP)
    with pytest.raises(ValueError):
        measure.edge_offset(time, vdiff, instants, 0.0, START, MARGIN_STOP)
    with pytest.raises(ValueError):
        measure.edge_offset(time, vdiff, instants, UI, MARGIN_STOP, START)
    closed = np.where((time >= START + 40 * UI) & (time < START + 41 * UI), 0.0, vdiff)
    with pytest.raises(ValueError, match="closed"):
        measure.edge_offset(time, closed, instants, UI, START, MARGIN_STOP)


# ----------------------------------------------------------------------------
# clock_spacing and worst_signed
# ----------------------------------------------------------------------------
QUARTER = 250 * PS
PHASES = ["000", "090", "180", "270"]


def four_clocks(shifts=None, cycles=40):
    """Four 1 ns clocks a quarter period apart; SHIFTS moves a phase's edges."""
    shifts = shifts or {}
    grid = np.arange(0.0, (cycles + 2) * NS, 1 * PS)
    waves = []
    for index, phase in enumerate(PHASES):
        edges = 1 * NS + index * QUARTER + shifts.get(phase, 0.0) + NS * np.arange(cycles)
        clock_time, clock_wave = clock(edges, 1 * NS)
        waves.append((phase, np.interp(grid, clock_time, clock_wave)))
    return grid, waves


def test_spacing_of_ideal_quadrature_is_zero():
    time, waves = four_clocks()
    errors = measure.clock_spacing(time, waves, VDD / 2, 1 * NS, 2 * NS, 30 * NS)
    assert list(errors) == ["000-090", "090-180", "180-270", "270-000"]
    assert all(abs(value) < 0.5 * PS for value in errors.values())


def test_spacing_follows_a_late_clock():
    time, waves = four_clocks({"090": 20 * PS, "180": 50 * PS})
    errors = measure.clock_spacing(time, waves, VDD / 2, 1 * NS, 2 * NS, 30 * NS)
    assert errors["000-090"] == pytest.approx(20 * PS, abs=0.5 * PS)
    assert errors["090-180"] == pytest.approx(30 * PS, abs=0.5 * PS)
    assert errors["180-270"] == pytest.approx(-50 * PS, abs=0.5 * PS)
    assert errors["270-000"] == pytest.approx(0.0, abs=0.5 * PS)
    assert measure.worst_signed(errors) == pytest.approx(-50 * PS, abs=0.5 * PS)


def test_spacing_refuses_swapped_clocks():
    time, waves = four_clocks()
    swapped = [waves[0], waves[3], waves[2], waves[1]]
    with pytest.raises(ValueError, match="missed or extra"):
        measure.clock_spacing(time, swapped, VDD / 2, 1 * NS, 2 * NS, 30 * NS)


def test_spacing_refuses_a_missed_edge():
    time, waves = four_clocks()
    phase, wave = waves[1]
    gap = (time > 10.1 * NS) & (time < 10.9 * NS)
    waves[1] = (phase, np.where(gap, 0.0, wave))
    with pytest.raises(ValueError, match="missed or extra"):
        measure.clock_spacing(time, waves, VDD / 2, 1 * NS, 2 * NS, 30 * NS)


def test_spacing_refuses_missing_or_garbled_input():
    time, waves = four_clocks()
    with pytest.raises(ValueError):
        measure.clock_spacing(time, waves[:1], VDD / 2, 1 * NS, 2 * NS, 30 * NS)
    with pytest.raises(ValueError):
        measure.clock_spacing(time, [waves[0], waves[0]], VDD / 2, 1 * NS, 2 * NS, 30 * NS)
    with pytest.raises(ValueError):
        measure.clock_spacing(time, waves, VDD / 2, 0.0, 2 * NS, 30 * NS)
    with pytest.raises(ValueError):
        measure.clock_spacing(time, waves, VDD / 2, 1 * NS, 30 * NS, 2 * NS)
    with pytest.raises(ValueError):
        measure.clock_spacing(time, waves, VDD + 0.1, 1 * NS, 2 * NS, 30 * NS)
    with pytest.raises(ValueError):
        measure.clock_spacing(time, [(waves[0][0], waves[0][1][:-1])] + waves[1:], VDD / 2,
                              1 * NS, 2 * NS, 30 * NS)
    with pytest.raises(ValueError):
        measure.clock_spacing(time, [(waves[0][0], np.full(time.size, np.nan))] + waves[1:],
                              VDD / 2, 1 * NS, 2 * NS, 30 * NS)
    with pytest.raises(ValueError, match="fewer than"):
        measure.clock_spacing(time, waves, VDD / 2, 1 * NS, 2 * NS, 4 * NS)


@pytest.mark.parametrize("values, worst", [([3.0, -7.0], -7.0), ([-7.0, 3.0], -7.0),
                                           ([7.0, -3.0], 7.0), ([-3.0, 7.0], 7.0),
                                           ({"a": 1.0, "b": -2.0}, -2.0)])
def test_worst_signed_keeps_the_sign(values, worst):
    assert measure.worst_signed(values) == worst


@pytest.mark.parametrize("values", [[], {}, [1.0, np.nan], ["x"]])
def test_worst_signed_refuses_missing_or_garbled_values(values):
    with pytest.raises(ValueError):
        measure.worst_signed(values)


# ----------------------------------------------------------------------------
# jitter_pp
# ----------------------------------------------------------------------------
PERIOD = 4 * NS


def edges_with(displacement, period=PERIOD * 1.0025, phase=1.3 * NS):
    return phase + period * np.arange(len(displacement)) + np.asarray(displacement)


@pytest.mark.parametrize("sign", [1, -1])
def test_jitter_of_known_pattern(sign):
    # this pattern is orthogonal to a period and phase, so the fit leaves it whole
    displacement = sign * 5 * PS * np.tile([1, -1, -1, 1], 4)
    time, signal = clock(edges_with(displacement), PERIOD * 1.0025)
    result = measure.jitter_pp(time, signal, VDD / 2, PERIOD)
    assert result.pp == pytest.approx(10 * PS, abs=1e-15)
    assert result.edges == 16


def test_jitter_ignores_frequency_offset():
    time, signal = clock(edges_with(np.zeros(20), period=4.01 * NS), 4.01 * NS)
    result = measure.jitter_pp(time, signal, VDD / 2, PERIOD)
    assert result.pp < 1e-15
    assert result.edges == 20


@pytest.mark.parametrize("where", [1, 14])
def test_jitter_single_outlier_early_or_late(where):
    displacement = np.zeros(16)
    displacement[where] = 20 * PS
    time, signal = clock(edges_with(displacement), PERIOD * 1.0025)
    result = measure.jitter_pp(time, signal, VDD / 2, PERIOD)

    index = np.arange(16)
    residual = displacement - np.polyval(np.polyfit(index, displacement, 1), index)
    assert result.pp == pytest.approx(np.ptp(residual), abs=1e-15)
    assert 15 * PS < result.pp < 21 * PS


def test_jitter_refuses_too_few_edges_or_wrong_period():
    time, signal = clock(edges_with(np.zeros(7)), PERIOD)
    with pytest.raises(ValueError, match="edges"):
        measure.jitter_pp(time, signal, VDD / 2, PERIOD)

    time, signal = clock(edges_with(np.zeros(12)), PERIOD)
    for nominal in (PERIOD / 2, PERIOD * 2, 0.0, np.nan):
        with pytest.raises(ValueError):
            measure.jitter_pp(time, signal, VDD / 2, nominal)


def test_jitter_refuses_a_missing_pulse():
    edges = edges_with(np.zeros(12))
    time, signal = clock(np.delete(edges, 6), PERIOD)
    with pytest.raises(ValueError, match="period"):
        measure.jitter_pp(time, signal, VDD / 2, PERIOD)


def test_jitter_refuses_garbled_record():
    time, signal = clock(edges_with(np.zeros(12)), PERIOD)
    with pytest.raises(ValueError):
        measure.jitter_pp(time[:-1], signal, VDD / 2, PERIOD)
    with pytest.raises(ValueError):
        measure.jitter_pp(time[::-1], signal, VDD / 2, PERIOD)
    with pytest.raises(ValueError):
        measure.jitter_pp([], [], VDD / 2, PERIOD)


# ----------------------------------------------------------------------------
# energy_per_bit
# ----------------------------------------------------------------------------
def test_energy_of_constant_supplies():
    time = np.linspace(0, 100 * NS, 11)
    currents = {"VDD": np.full(11, 10e-3), "VDDQ": np.full(11, 5e-3)}
    voltages = {"VDD": 1.8, "VDDQ": np.full(11, 1.8)}
    result = measure.energy_per_bit(time, currents, voltages, 100, 10 * NS, 60 * NS)
    assert result.per_bit == pytest.approx(13.5e-12, rel=1e-9)
    assert result.power["VDD"] == pytest.approx(18e-3, rel=1e-9)
    assert result.power["VDDQ"] == pytest.approx(9e-3, rel=1e-9)

    half = measure.energy_per_bit(time, currents, voltages, 50, 10 * NS, 60 * NS)
    assert half.per_bit == pytest.approx(27e-12, rel=1e-9)


def test_energy_window_cuts_between_samples():
    time = np.array([0, 10, 20]) * NS
    currents = {"VDD": np.array([0, 10e-3, 0])}
    result = measure.energy_per_bit(time, currents, {"VDD": 1.0}, 10, 5 * NS, 15 * NS)
    assert result.per_bit == pytest.approx(7.5e-12, rel=1e-9)
    assert result.power["VDD"] == pytest.approx(7.5e-3, rel=1e-9)


def test_energy_multiplies_before_integrating():
    time = np.linspace(0, 60 * NS, 6001)
    late = time >= 30 * NS
    currents = {"VDD": np.where(late, 3e-3, 1e-3)}
    voltages = {"VDD": np.where(late, 2.0, 1.0)}
    result = measure.energy_per_bit(time, currents, voltages, 1, 20 * NS, 40 * NS)
    assert result.per_bit == pytest.approx(70e-12, rel=1e-3)


@pytest.mark.parametrize("flipped", [["VDD"], ["VDDQ"], ["VDD", "VDDQ"]])
def test_energy_refuses_reversed_current(flipped):
    time = np.linspace(0, 100 * NS, 11)
    currents = {"VDD": np.full(11, 10e-3), "VDDQ": np.full(11, 5e-3)}
    for name in flipped:
        currents[name] = -currents[name]
    voltages = {"VDD": 1.8, "VDDQ": 1.8}
    with pytest.raises(ValueError, match="negative"):
        measure.energy_per_bit(time, currents, voltages, 100, 10 * NS, 60 * NS)


def test_energy_refuses_garbled_input():
    time = np.linspace(0, 100 * NS, 11)
    good = {"VDD": np.full(11, 10e-3)}
    volts = {"VDD": 1.8}
    cases = [
        (time, good, {"VDDQ": 1.8}, 100, 10 * NS, 60 * NS),
        (time, {}, {}, 100, 10 * NS, 60 * NS),
        (time, good, volts, 0, 10 * NS, 60 * NS),
        (time, good, volts, 2.5, 10 * NS, 60 * NS),
        (time, good, volts, 100, 60 * NS, 10 * NS),
        (time, good, volts, 100, 10 * NS, 160 * NS),
        (time, {"VDD": np.full(10, 10e-3)}, volts, 100, 10 * NS, 60 * NS),
        (time, {"VDD": np.full(11, np.nan)}, volts, 100, 10 * NS, 60 * NS),
        (time, good, {"VDD": np.nan}, 100, 10 * NS, 60 * NS),
        (time[::-1], good, volts, 100, 10 * NS, 60 * NS),
        (time, {"VDD": np.zeros(11)}, volts, 100, 10 * NS, 60 * NS),
    ]
    for case in cases:
        with pytest.raises(ValueError):
            measure.energy_per_bit(*case)
