# ============================================================================
# test_prbs_eye.py   known-answer tests of the PRBS eye at a pin
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import prbs_eye  # noqa: E402
from duffel import stimulus  # noqa: E402

NS = 1e-9
PS = 1e-12
UI = prbs_eye.UI
LOW = 0.72
HIGH = 1.80
EDGE = 100 * PS                # 20 to 80 %, 166.7 ps in all
DELAY = 5.37 * NS
STEP = 1 * PS
T_START = 12 * NS


# ----------------------------------------------------------------------------
# Generators
# ----------------------------------------------------------------------------
def pin_wave(bits, delay=DELAY):
    """Linear-edge NRZ of BITS on a 1 ps grid, bit k from DELAY + k*UI."""
    points = stimulus.nrz_points(np.asarray(bits), UI, EDGE, LOW, HIGH, delay=delay)
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    time = np.arange(0.0, delay + len(bits) * UI, STEP)
    return time, np.interp(time, times, values)


def level(fraction):
    return LOW + fraction * (HIGH - LOW)


SENT = stimulus.prbs7(176)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_clean_eye_at_mid_swing():
    time, pin = pin_wave(SENT)
    found = prbs_eye.prbs_eye(time, pin, SENT, level(0.5), T_START)
    assert found.errors == 0
    assert found.compared >= prbs_eye.MINIMUM_BITS
    assert found.height == pytest.approx(HIGH - LOW, abs=2e-3)
    assert found.width > 0.98


def test_width_at_eighty_percent():
    # Rising edges reach 80 % 50 ps after the boundary and falling edges
    # leave it 50 ps before, so 400 ps of the 500 ps stay open.
    time, pin = pin_wave(SENT)
    found = prbs_eye.prbs_eye(time, pin, SENT, level(0.8), T_START)
    assert found.errors == 0
    assert found.width == pytest.approx(0.8, abs=0.01)
    assert found.height == pytest.approx(HIGH - LOW, abs=2e-3)


def test_window_lies_on_bit_boundaries():
    time, pin = pin_wave(SENT)
    found = prbs_eye.prbs_eye(time, pin, SENT, level(0.8), T_START)
    offset = (found.start - DELAY) / UI
    assert offset == pytest.approx(round(offset), abs=0.01)
    assert found.stop - found.start == pytest.approx(found.bits * UI)
    assert found.start >= T_START


def test_later_arrival_aligns_the_same():
    late = DELAY + 2.3 * UI
    time, pin = pin_wave(SENT, delay=late)
    found = prbs_eye.prbs_eye(time, pin, SENT, level(0.8), T_START)
    assert found.errors == 0
    assert found.width == pytest.approx(0.8, abs=0.01)


# ----------------------------------------------------------------------------
# Wrong bits
# ----------------------------------------------------------------------------
def test_flipped_bits_are_counted_and_close_the_eye():
    received = SENT.copy()
    flipped = [40, 77, 120]
    received[flipped] ^= 1
    time, pin = pin_wave(received)
    found = prbs_eye.prbs_eye(time, pin, SENT, level(0.5), T_START)
    assert found.errors == len(flipped)
    assert found.height < 0
    assert found.width == 0


def test_swapped_bit_order_fails():
    # D1 leaving before D0 in every word
    words = SENT.reshape(-1, 4)
    swapped = words[:, [1, 0, 2, 3]].reshape(-1)
    time, pin = pin_wave(swapped)
    try:
        found = prbs_eye.prbs_eye(time, pin, SENT, level(0.5), T_START)
    except ValueError:
        return
    assert found.errors > 10


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_nan_in_the_record_raises():
    time, pin = pin_wave(SENT)
    pin[len(pin) // 2] = np.nan
    with pytest.raises(ValueError):
        prbs_eye.prbs_eye(time, pin, SENT, level(0.5), T_START)


def test_time_going_backwards_raises():
    time, pin = pin_wave(SENT)
    time[1000], time[1001] = time[1001], time[1000]
    with pytest.raises(ValueError):
        prbs_eye.prbs_eye(time, pin, SENT, level(0.5), T_START)


def test_too_few_bits_raises():
    short = SENT[:120]
    time, pin = pin_wave(short, delay=1 * NS)
    with pytest.raises(ValueError):
        prbs_eye.prbs_eye(time, pin, short, level(0.5), 2 * NS)


def test_threshold_outside_the_swing_raises():
    time, pin = pin_wave(SENT)
    with pytest.raises(ValueError):
        prbs_eye.prbs_eye(time, pin, SENT, HIGH + 0.1, T_START)
