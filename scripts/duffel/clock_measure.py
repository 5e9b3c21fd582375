# ============================================================================
# clock_measure.py   clock edges, duty, timing margins and bit sampling
# ============================================================================
"""Every function takes plain arrays (times in seconds, signals in volts) and
raises ValueError on an empty, mismatched, non-finite or unordered input
rather than return a number.
"""
import math
from collections import namedtuple

import numpy as np

from duffel.measure import crossings

Margins = namedtuple("Margins", "setup hold")
Window = namedtuple("Window", "width setup hold")

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
UNDECIDED_FRACTION = 0.10      # of the swing, either side of the level
MINIMUM_CYCLES     = 2


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def _vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a numeric vector") from error
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: expected a non-empty 1-D vector")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinite values")
    return array


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a number") from error
    if not math.isfinite(number):
        raise ValueError(f"{name}: not finite")
    return number


def _record(time, signal):
    time = _vector(time, "time")
    signal = _vector(signal, "signal")
    if time.size != signal.size:
        raise ValueError(f"signal: {signal.size} samples against {time.size} time points")
    if time.size < 2 or not np.all(np.diff(time) > 0):
        raise ValueError("time: fewer than two points or not strictly increasing")
    return time, signal


def _times(values, name):
    """An increasing vector of event times, possibly empty."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a numeric vector") from error
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D vector of times")
    if array.size and not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinite times")
    if np.any(np.diff(array) < 0):
        raise ValueError(f"{name}: times out of order")
    return array


def _inside(edges, t_start, t_stop):
    return edges[(edges >= t_start) & (edges <= t_stop)]


# ----------------------------------------------------------------------------
# Edges and duty
# ----------------------------------------------------------------------------
def edges(time, signal, level, direction="rising"):
    """Crossing times of SIGNAL through LEVEL ('rising', 'falling' or 'both')."""
    return crossings(time, signal, level, direction)


def duty_cycle(time, signal, level, t_start, t_stop):
    """Mean high fraction of SIGNAL over whole cycles inside T_START..T_STOP.

    A cycle runs from one rising crossing to the next; at least two whole
    cycles must lie in the window.
    """
    time, signal = _record(time, signal)
    t_start, t_stop = _scalar(t_start, "t_start"), _scalar(t_stop, "t_stop")
    rises = _inside(crossings(time, signal, level, "rising"), t_start, t_stop)
    falls = _inside(crossings(time, signal, level, "falling"), t_start, t_stop)
    if rises.size < MINIMUM_CYCLES + 1:
        raise ValueError(f"signal: {rises.size} rising edges in the window, "
                         f"need {MINIMUM_CYCLES + 1}")

    highs = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise ValueError(f"signal: {inside.size} falling edges in the cycle at {begin:g} s")
        highs.append(inside[0] - begin)
    return float(np.sum(highs) / (rises[-1] - rises[0]))


def spacing(first, second, period):
    """Mean delay from each edge of FIRST to the next edge of SECOND, over PERIOD.

    For CK and CKB rising edges this is 0.5 when the two are exactly in
    antiphase.
    """
    first = _times(first, "first")
    second = _times(second, "second")
    period = _scalar(period, "period")
    if period <= 0:
        raise ValueError("period: not positive")
    if first.size == 0 or second.size == 0:
        raise ValueError("spacing: no edges")

    index = np.searchsorted(second, first, side="right")
    usable = index < second.size
    if not np.any(usable):
        raise ValueError("spacing: no edge of SECOND follows an edge of FIRST")
    delays = second[index[usable]] - first[usable]
    if np.any(delays > period):
        raise ValueError("spacing: SECOND misses a cycle")
    return float(np.mean(delays) / period)


def spacing_error(first, second, period):
    """Signed mean delay from FIRST's edges to SECOND's next edges, less half a PERIOD."""
    period = _scalar(period, "period")
    return (spacing(first, second, period) - 0.5) * period


def signed_worst(values):
    """The value of VALUES with the largest magnitude, sign kept; the first on a tie."""
    values = _vector(values, "values")
    return float(values[np.argmax(np.abs(values))])


# ----------------------------------------------------------------------------
# Timing margins
# ----------------------------------------------------------------------------
def margins(clock_edges, changes):
    """Worst setup and hold of CHANGES around CLOCK_EDGES.

    Setup is the time from the latest change at or before a clock edge to that
    edge, hold the time from the edge to the first change after it; each is
    the smallest over the clock edges that have a change on that side.
    """
    clock_edges = _times(clock_edges, "clock_edges")
    changes = _times(changes, "changes")
    if clock_edges.size == 0:
        raise ValueError("clock_edges: empty")
    if changes.size == 0:
        raise ValueError("changes: empty")

    before = np.searchsorted(changes, clock_edges, side="right") - 1
    after = before + 1
    has_before = before >= 0
    has_after = after < changes.size
    if not np.any(has_before) or not np.any(has_after):
        raise ValueError("margins: no clock edge has changes on both sides")
    setup = np.min(clock_edges[has_before] - changes[before[has_before]])
    hold = np.min(changes[after[has_after]] - clock_edges[has_after])
    return Margins(float(setup), float(hold))


def stable_window(strobes, changes):
    """Narrowest gap between changes that holds a strobe, with its two sides.

    Only strobes with a change on each side count. Returns the width and the
    worst setup and hold over those strobes.
    """
    strobes = _times(strobes, "strobes")
    changes = _times(changes, "changes")
    if strobes.size == 0:
        raise ValueError("strobes: empty")
    if changes.size == 0:
        raise ValueError("changes: empty")

    before = np.searchsorted(changes, strobes, side="right") - 1
    after = before + 1
    framed = (before >= 0) & (after < changes.size)
    if not np.any(framed):
        raise ValueError("stable_window: no strobe has changes on both sides")
    previous = changes[before[framed]]
    following = changes[after[framed]]
    inner = strobes[framed]
    return Window(float(np.min(following - previous)),
                  float(np.min(inner - previous)),
                  float(np.min(following - inner)))


# ----------------------------------------------------------------------------
# Bit sampling
# ----------------------------------------------------------------------------
def sample_bits(time, signal, instants, level, swing, strict=True):
    """SIGNAL sliced at LEVEL at each of INSTANTS, as 0 and 1.

    A sample within UNDECIDED_FRACTION of SWING of the level raises, or with
    STRICT false reads as -1, which matches no bit. An instant outside the
    record always raises.
    """
    time, signal = _record(time, signal)
    level = _scalar(level, "level")
    swing = _scalar(swing, "swing")
    if swing <= 0:
        raise ValueError("swing: not positive")
    points = _vector(np.atleast_1d(instants), "instants")
    outside = (points < time[0]) | (points > time[-1])
    if np.any(outside):
        raise ValueError(f"instants: {np.count_nonzero(outside)} outside the record")

    values = np.interp(points, time, signal)
    bits = (values > level).astype(np.int64)
    band = UNDECIDED_FRACTION * swing
    undecided = np.abs(values - level) < band
    if np.any(undecided) and strict:
        first = np.argmax(undecided)
        raise ValueError(f"sample at {points[first]:g} s is {values[first]:.3f} V, "
                         f"within {band:.3f} V of {level:.3f} V")
    bits[undecided] = -1
    return bits


def last_before(edges_, instants):
    """Index of the last of EDGES_ at or before each of INSTANTS (-1 when none)."""
    edges_ = _times(edges_, "edges")
    instants = _times(np.atleast_1d(instants), "instants")
    return np.searchsorted(edges_, instants, side="right") - 1


def first_after(edges_, instants):
    """Index of the first of EDGES_ after each of INSTANTS (len(EDGES_) when none)."""
    edges_ = _times(edges_, "edges")
    instants = _times(np.atleast_1d(instants), "instants")
    return np.searchsorted(edges_, instants, side="right")
