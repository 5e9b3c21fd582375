# ============================================================================
# strobe_measure.py   edges, offsets and currents of the strobe bench
# ============================================================================
import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasureError("time and signal must be 1-D and of equal length")
    if time.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("non-finite samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, signal


def _crossing(time, signal, index, level):
    """Time where SIGNAL crosses LEVEL between samples INDEX and INDEX + 1."""
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    if v1 == v0:
        return t1
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def edges(time, signal, low, high, rising=True):
    """Times of the edges that go all the way from LOW to HIGH (or back).

    Each edge is timed where it crosses the middle of the band. A wiggle that
    turns back inside the band is not an edge, so supply noise on a quiet
    signal does not count. A signal that starts on the low side of the middle
    counts as low, so an undriven strobe at 0 V differential can fall.
    """
    time, signal = _checked(time, signal)
    if not low < high:
        raise MeasureError("the band needs low < high")
    middle = 0.5 * (low + high)
    if not rising:
        signal, low, high, middle = -signal, -high, -low, -middle
    found = []
    armed = signal[0] <= middle
    last_middle = None
    for index in range(signal.size - 1):
        v0, v1 = signal[index], signal[index + 1]
        if v0 < middle <= v1:
            last_middle = _crossing(time, signal, index, middle)
        if v1 <= low:
            armed = True
        elif armed and v1 >= high:
            found.append(last_middle if last_middle is not None else time[index + 1])
            armed = False
    return found


def rising_edges(time, signal, low, high):
    return edges(time, signal, low, high, rising=True)


def falling_edges(time, signal, low, high):
    return edges(time, signal, low, high, rising=False)


def count_in(times, start, stop):
    """How many of TIMES fall inside [START, STOP)."""
    if not start < stop:
        raise MeasureError("window needs start < stop")
    return int(sum(start <= t < stop for t in times))


def first_after(times, after):
    """The first of TIMES at or after AFTER, or None."""
    later = [t for t in times if t >= after]
    return min(later) if later else None


# ----------------------------------------------------------------------------
# Gate opening
# ----------------------------------------------------------------------------
def open_delay(strobe_falls, strobe_rises, open_rises, preamble_start):
    """Delay from the first strobe rise after the preamble to the gate opening.

    STROBE_FALLS and STROBE_RISES are the differential strobe edges, and
    OPEN_RISES the rising edges of GATE_OPEN. Returns (first rise, delay), with
    a negative delay when the gate opened before that rise and None when it
    never opened after the preamble began.
    """
    preamble = first_after(strobe_falls, preamble_start)
    if preamble is None:
        raise MeasureError("no strobe fall after the preamble start")
    first_rise = first_after(strobe_rises, preamble)
    if first_rise is None:
        raise MeasureError("no strobe rise after the preamble")
    opening = first_after(open_rises, preamble_start)
    if opening is None:
        return first_rise, None
    return first_rise, opening - first_rise


def opened_in_time(delay, limit):
    """1 when the gate opened within LIMIT after the first rise, else 0."""
    if limit <= 0:
        raise MeasureError("limit must be positive")
    return int(delay is not None and 0.0 <= delay <= limit)


# ----------------------------------------------------------------------------
# Receiver offset
# ----------------------------------------------------------------------------
def trip_point(sweep, output, threshold):
    """Input of a DC sweep where OUTPUT crosses THRESHOLD, taken as the one
    crossing; a sweep with none or with several is refused."""
    sweep, output = _checked(sweep, output)
    above = output >= threshold
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size == 0:
        raise MeasureError("output never crosses the threshold")
    if changes.size > 1:
        raise MeasureError(f"output crosses the threshold {changes.size} times")
    return _crossing(sweep, output, changes[0], threshold)


def offset_toward_high(sweep, output, threshold):
    """Designed offset of a receiver whose output rises with INP - INN.

    Positive when the trip point sits at a negative differential, that is,
    when 0 V differential reads high.
    """
    sweep, output = _checked(sweep, output)
    if output[-1] <= output[0]:
        raise MeasureError("output does not rise with the differential input")
    return -trip_point(sweep, output, threshold)


def falling_trip(sweep, output, threshold):
    """Input at which a receiver whose output rises with INP - INN goes low,
    from a sweep that falls. With hysteresis it sits below the rising trip.
    """
    sweep = np.asarray(sweep, dtype=float)
    output = np.asarray(output, dtype=float)
    if sweep.ndim != 1 or output.ndim != 1:
        raise MeasureError("sweep and output must be 1-D and of equal length")
    sweep, output = _checked(sweep[::-1], output[::-1])
    if output[-1] <= output[0]:
        raise MeasureError("output does not fall with the differential input")
    return trip_point(sweep, output, threshold)


# ----------------------------------------------------------------------------
# Supply and ripple
# ----------------------------------------------------------------------------
def average(time, signal, start, stop):
    """Time average of SIGNAL over [START, STOP], on uneven time steps."""
    time, signal = _checked(time, signal)
    if not start < stop:
        raise MeasureError("window needs start < stop")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("window outside the simulated time")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.trapezoid(values, points) / (stop - start))


def peak_to_peak(time, signal, start, stop):
    time, signal = _checked(time, signal)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two samples in the window")
    return float(signal[inside].max() - signal[inside].min())


# ----------------------------------------------------------------------------
# Low-time qualification
# ----------------------------------------------------------------------------
def shortest_opening(widths, opened):
    """Shortest strobe low time from which every longer one opened the gate.

    WIDTHS must rise, and the shortest must not open nor the longest fail,
    or the threshold is outside the swept range and no figure is given.
    """
    widths = np.asarray(widths, dtype=float)
    opened = np.asarray(opened)
    if widths.ndim != 1 or widths.shape != opened.shape or widths.size < 2:
        raise MeasureError("widths and results must be 1-D, equal and at least two")
    if np.any(np.diff(widths) <= 0):
        raise MeasureError("widths must rise")
    if not set(np.unique(opened)) <= {0, 1}:
        raise MeasureError("results must be 0 or 1")
    if opened[0]:
        raise MeasureError("the shortest width already opened the gate")
    if not opened[-1]:
        raise MeasureError("the longest width did not open the gate")
    last_closed = np.flatnonzero(opened == 0)[-1]
    return float(widths[last_closed + 1])


def narrowed(widths, opened, points):
    """POINTS widths evenly inside the bracket that holds the threshold of
    shortest_opening: between the last width that stayed closed and the
    next one.
    """
    if int(points) != points or points < 1:
        raise MeasureError("points must be a whole number of at least one")
    threshold = shortest_opening(widths, opened)
    widths = np.asarray(widths, dtype=float)
    below = widths[np.flatnonzero(widths == threshold)[0] - 1]
    step = (threshold - below) / (points + 1)
    return [float(below + step * index) for index in range(1, int(points) + 1)]
