# ============================================================================
# pi_measure.py   phase interpolator code-to-phase measurements
# ============================================================================
import numpy as np


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Crossings and phases
# ----------------------------------------------------------------------------
def rising_crossings(time, signal, level=0.0):
    """Times at which SIGNAL rises through LEVEL, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be 1-D arrays of one length, at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("time or signal holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def wrap(value, period):
    """VALUE folded into [-period/2, period/2)."""
    return (np.asarray(value, dtype=float) + period / 2) % period - period / 2


def circular_mean(phases, period):
    phases = np.asarray(phases, dtype=float)
    angle = 2 * np.pi * phases / period
    mean = np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    return (mean * period / (2 * np.pi)) % period


def window_phases(output_crossings, reference_crossings, windows, period):
    """Phase of the output against the reference in each (start, end) window.

    Each window's phase is the circular mean over the output crossings inside
    it, each taken against the latest reference crossing before it.
    """
    output_crossings = np.asarray(output_crossings, dtype=float)
    reference_crossings = np.asarray(reference_crossings, dtype=float)
    if period <= 0:
        raise MeasureError("period must be positive")
    if reference_crossings.size == 0:
        raise MeasureError("no reference crossings")
    phases = []
    for start, end in windows:
        inside = output_crossings[(output_crossings >= start) & (output_crossings < end)]
        if inside.size == 0:
            raise MeasureError(f"no output crossing in window {start:.4g} to {end:.4g}")
        position = np.searchsorted(reference_crossings, inside, side="right") - 1
        if np.any(position < 0):
            raise MeasureError(f"output crossing before the first reference in window {start:.4g}")
        offsets = inside - reference_crossings[position]
        phases.append(circular_mean(offsets, period))
    return np.array(phases)


def window_extremes(time, signal, windows):
    """Lowest and highest sample of SIGNAL in each (start, end) window."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasureError("time and signal must be 1-D arrays of one length")
    lows, highs = [], []
    for start, end in windows:
        inside = signal[(time >= start) & (time < end)]
        if inside.size < 2:
            raise MeasureError(f"fewer than two samples in window {start:.4g} to {end:.4g}")
        lows.append(inside.min())
        highs.append(inside.max())
    return np.array(lows), np.array(highs)


# ----------------------------------------------------------------------------
# Code-to-phase figures
# ----------------------------------------------------------------------------
def _check_table(phases, period):
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 4:
        raise MeasureError("need a 1-D table of at least 4 phases")
    if not np.all(np.isfinite(phases)):
        raise MeasureError("phase table holds a non-finite value")
    if period <= 0:
        raise MeasureError("period must be positive")
    return phases


def steps(phases, period):
    """Phase step from each code to the next, the last one closing the turn."""
    phases = _check_table(phases, period)
    return wrap(np.roll(phases, -1) - phases, period)


def turns(phases, period):
    """Whole turns that the table makes over all its codes (exactly 1 when healthy)."""
    total = np.sum(steps(phases, period)) / period
    count = int(round(total))
    if abs(total - count) > 1e-6:
        raise MeasureError(f"steps do not close the turn ({total} turns)")
    return count


def codes_per_turn(phases, period):
    """Count of codes over the measured turn, in codes per period."""
    count = turns(phases, period)
    if count == 0:
        raise MeasureError("the phase makes no turn over the codes")
    return len(phases) / count


def unwrap(phases, period):
    """Phases made continuous from the first code on."""
    phases = _check_table(phases, period)
    return phases[0] + np.concatenate([[0.0], np.cumsum(steps(phases, period)[:-1])])


def nonmonotonic_steps(phases, period):
    """Steps, the turn-closing one included, that go backwards."""
    return int(np.sum(steps(phases, period) < 0))


def dnl_lsb(phases, period):
    """Largest step error in LSB, one LSB being a period over the code count."""
    lsb = period / len(phases)
    return float(np.max(np.abs(steps(phases, period) / lsb - 1)))


def inl_lsb(phases, period):
    """Largest distance from the best-fit line, in LSB.

    The line's slope is held at one turn over the codes, because the turn
    closes; only its offset is fitted (least squares).
    """
    count = turns(phases, period)
    if count != 1:
        raise MeasureError(f"INL needs exactly one turn, found {count}")
    lsb = period / len(phases)
    unwrapped = unwrap(phases, period)
    ideal = np.arange(len(phases)) * lsb
    residual = unwrapped - ideal
    residual -= np.mean(residual)
    return float(np.max(np.abs(residual)) / lsb)


def spacing_error(phases, period, offset_codes=None):
    """Largest |phi(c + N/4) - phi(c) - period/4| over the codes."""
    phases = _check_table(phases, period)
    if offset_codes is None:
        if len(phases) % 4:
            raise MeasureError("code count is not a multiple of 4")
        offset_codes = len(phases) // 4
    spacing = np.roll(phases, -offset_codes) - phases
    error = wrap(spacing - period * offset_codes / len(phases), period)
    return float(np.max(np.abs(error)))


def pair_spacing_errors(data_crossings, edge_crossings, windows, period):
    """Edge clock against the data clock less a quarter period, in each window.

    Each edge crossing is taken against the latest data crossing before it,
    so an edge clock that leads the data clock reads near three quarters of
    a period late, not a quarter early.
    """
    phases = window_phases(edge_crossings, data_crossings, windows, period)
    return wrap(phases - period / 4, period)


def largest_magnitude(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("need a non-empty 1-D set of finite values")
    return float(np.max(np.abs(values)))


# ----------------------------------------------------------------------------
# Clock pulses and word order
# ----------------------------------------------------------------------------
def falling_crossings(time, signal, level=0.0):
    """Times at which SIGNAL falls through LEVEL, linearly interpolated."""
    return rising_crossings(time, -np.asarray(signal, dtype=float), -level)


def min_pulse(time, signal, level, start=None):
    """Shortest high or low pulse between crossings of LEVEL after START."""
    rising = rising_crossings(time, signal, level)
    falling = falling_crossings(time, signal, level)
    edges = np.sort(np.concatenate([rising, falling]))
    if start is not None:
        edges = edges[edges >= start]
    if edges.size < 2:
        raise MeasureError("fewer than two clock crossings")
    return float(np.min(np.diff(edges)))


def prbs7(length, seed=0x7F):
    """PRBS-7 (x^7 + x^6 + 1) bits, first bit first."""
    if not 0 < seed < 128:
        raise MeasureError("PRBS-7 seed must be 1 to 127")
    state = seed
    bits = []
    for _ in range(length):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits, dtype=int)


def order_errors(words, pattern):
    """Words that are not the next four bits of the repeating PATTERN.

    Each word lists its bits oldest first. The alignment is found from the
    words themselves: a word that no alignment carried over from the words
    before it can explain counts as an error. The carried alignments are
    kept next to those that the bad word fits, so one garbled word counts
    once and a slip counts once.
    """
    pattern = np.asarray(pattern, dtype=int)
    period = pattern.size
    if period < 8 or not np.all((pattern == 0) | (pattern == 1)):
        raise MeasureError("pattern must hold at least 8 bits of 0 and 1")
    words = np.asarray(words, dtype=int)
    if words.ndim != 2 or words.shape[1] < 1 or words.shape[0] < 2:
        raise MeasureError("need at least two words of bits")
    if not np.all((words == 0) | (words == 1)):
        raise MeasureError("words must hold bits of 0 and 1")
    width = words.shape[1]
    windows = np.array([[pattern[(start + bit) % period] for bit in range(width)]
                        for start in range(period)])

    def matching(word):
        return {start for start in range(period) if np.array_equal(windows[start], word)}

    errors = 0
    candidates = matching(words[0])
    if not candidates:
        errors += 1
    for word in words[1:]:
        advanced = {(start + width) % period for start in candidates}
        candidates = {start for start in advanced if np.array_equal(windows[start], word)}
        if not candidates:
            errors += 1
            candidates = advanced | matching(word)
    return errors
