# ============================================================================
# measure.py   waveform measurements of the read lane
# ============================================================================
"""Every function takes plain arrays (time in seconds, signals in volts or
amperes) and raises ValueError on an empty, mismatched, non-finite or
non-increasing input instead of returning a number.
"""
import math
from collections import namedtuple
from collections.abc import Mapping

import numpy as np

Comparison = namedtuple("Comparison", "errors compared lag")
Eye = namedtuple("Eye", "height width centre")
Margin = namedtuple("Margin", "left right smallest")
Jitter = namedtuple("Jitter", "pp edges")
Energy = namedtuple("Energy", "per_bit power")

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
UNDECIDED_FRACTION = 0.10      # of VDD, either side of the slicing threshold
ALIGNMENT_MARGIN   = 0.25      # runner-up error rate above the best lag
EYE_POINTS         = 500       # phase steps per UI
OPENING_FLOOR      = 1e-9      # V
MINIMUM_EDGES      = 8         # for a period and phase fit
PERIOD_TOLERANCE   = 0.25      # of the nominal period, edge to edge


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def _vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a numeric vector") from error
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D vector, got {array.ndim}-D")
    if array.size == 0:
        raise ValueError(f"{name}: empty")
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


def _record(time, signal, name="signal"):
    time = _vector(time, "time")
    signal = _vector(signal, name)
    if time.size != signal.size:
        raise ValueError(f"{name}: {signal.size} samples against {time.size} time points")
    if time.size < 2:
        raise ValueError(f"{name}: fewer than two samples")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time: not strictly increasing")
    return time, signal


def _bits(values, name):
    array = _vector(values, name)
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name}: values other than 0 and 1")
    return array.astype(np.int64)


def _window(time, t_start, t_stop):
    t_start = _scalar(t_start, "t_start")
    t_stop = _scalar(t_stop, "t_stop")
    if t_stop <= t_start:
        raise ValueError(f"window: t_stop {t_stop:g} not after t_start {t_start:g}")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s lies outside the record "
                         f"{time[0]:g} to {time[-1]:g} s")
    return t_start, t_stop


# ----------------------------------------------------------------------------
# Crossings and sampling
# ----------------------------------------------------------------------------
def crossings(time, signal, level, direction):
    """Times where SIGNAL crosses LEVEL, linearly interpolated.

    DIRECTION is 'rising', 'falling' or 'both'. A sample exactly at the level
    counts as above it. Returns a float array, empty when nothing crosses.
    """
    time, signal = _record(time, signal)
    level = _scalar(level, "level")
    if direction not in ("rising", "falling", "both"):
        raise ValueError(f"direction: {direction!r} is not 'rising', 'falling' or 'both'")

    above = signal >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    selected = {"rising": rising, "falling": falling, "both": rising | falling}[direction]
    index = np.nonzero(selected)[0]

    before = signal[index]
    after = signal[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_at(time, signal, instants):
    """SIGNAL linearly interpolated at INSTANTS (a scalar or a vector).

    Raises for an instant outside the record rather than holding the end value.
    """
    time, signal = _record(time, signal)
    scalar = np.ndim(instants) == 0
    points = _vector(np.atleast_1d(instants), "instants")
    outside = (points < time[0]) | (points > time[-1])
    if np.any(outside):
        raise ValueError(f"instants: {np.count_nonzero(outside)} outside the record "
                         f"{time[0]:g} to {time[-1]:g} s, first at {points[outside][0]:g} s")
    values = np.interp(points, time, signal)
    return float(values[0]) if scalar else values


# ----------------------------------------------------------------------------
# Bit recovery and comparison
# ----------------------------------------------------------------------------
def recover_bits(time, outputs, rclk, threshold, order, delay=0.0, vdd=1.8):
    """Serial bit stream from the demux outputs, sampled on RCLK.

    OUTPUTS maps output names (d0_q0 ... d270_q3) to waveforms. At each rising
    crossing of RCLK through THRESHOLD, plus DELAY, every output named in ORDER
    is sampled and sliced at THRESHOLD. The bits of one RCLK period are laid
    out in ORDER, oldest first. Edges whose sampling instant falls outside the
    record are left out. Returns an int array of 0 and 1.
    """
    time, rclk = _record(time, rclk, "rclk")
    threshold = _scalar(threshold, "threshold")
    delay = _scalar(delay, "delay")
    vdd = _scalar(vdd, "vdd")
    if vdd <= 0:
        raise ValueError(f"vdd: {vdd:g} V is not positive")
    if not isinstance(outputs, Mapping):
        raise ValueError("outputs: expected a dict of waveforms by output name")
    if isinstance(order, str):
        raise ValueError("order: expected a list of output names, got one string")
    order = list(order)
    if not order:
        raise ValueError("order: empty")
    if len(set(order)) != len(order):
        raise ValueError("order: names an output twice")
    missing = [name for name in order if name not in outputs]
    if missing:
        raise ValueError("outputs: missing " + ", ".join(missing))
    waves = [_record(time, outputs[name], name)[1] for name in order]

    # sampling instants
    instants = crossings(time, rclk, threshold, "rising") + delay
    instants = instants[(instants >= time[0]) & (instants <= time[-1])]
    if instants.size == 0:
        raise ValueError("rclk: no rising edge whose sampling instant lies in the record")

    # sample and slice
    values = np.array([np.interp(instants, time, wave) for wave in waves])
    band = UNDECIDED_FRACTION * vdd
    undecided = np.abs(values - threshold) < band
    if np.any(undecided):
        row, column = np.argwhere(undecided)[0]
        raise ValueError(f"{order[row]} = {values[row, column]:.3f} V at {instants[column]:g} s "
                         f"is within {band:.3f} V of the threshold "
                         f"({np.count_nonzero(undecided)} undecided samples)")
    return (values > threshold).T.reshape(-1).astype(np.int64)


def _period(bits):
    """Smallest period of BITS when it repeats at least twice, else None."""
    # prefix function: longest proper prefix that is also a suffix
    bits = bits.tolist()
    border = [0] * len(bits)
    for i in range(1, len(bits)):
        k = border[i - 1]
        while k and bits[i] != bits[k]:
            k = border[k - 1]
        if bits[i] == bits[k]:
            k += 1
        border[i] = k
    period = len(bits) - border[-1]
    return period if 2 * period <= len(bits) else None


def compare_bits(received, sent, min_compared):
    """Errors of RECEIVED at its best alignment within SENT.

    Every lag with at least MIN_COMPARED overlapping bits is tried, and the
    one with the lowest error rate is kept. A SENT stream that repeats at
    least twice is treated as cyclic, so lags are taken modulo its period.
    Returns Comparison(errors, compared, lag), where received[i] lines up
    with sent[i + lag].
    """
    received = _bits(received, "received")
    sent = _bits(sent, "sent")
    if isinstance(min_compared, bool) or int(min_compared) != min_compared or min_compared < 1:
        raise ValueError(f"min_compared: {min_compared!r} is not a positive integer")
    min_compared = int(min_compared)
    count = received.size
    if count < min_compared:
        raise ValueError(f"received: {count} bits, fewer than the {min_compared} to compare")

    # overlap of every lag
    period = _period(sent)
    if period is not None:
        repeats = -(-(count + period) // period)
        reference = np.tile(sent[:period], repeats)[:count + period - 1]
        valid = np.ones_like(reference)
        lags = np.arange(period)
    else:
        pad = count - min_compared
        reference = np.concatenate([np.zeros(pad, np.int64), sent, np.zeros(pad, np.int64)])
        valid = np.concatenate([np.zeros(pad, np.int64), np.ones_like(sent),
                                np.zeros(pad, np.int64)])
        lags = np.arange(reference.size - count + 1) - pad
        if lags.size < 1:
            raise ValueError(f"sent: {sent.size} bits, fewer than the {min_compared} to compare")

    # errors as XOR sums, r + s - 2rs over the overlap
    ones = np.ones(count, np.int64)
    compared = np.correlate(valid, ones, "valid")
    errors = (np.correlate(valid, received, "valid") + np.correlate(reference, ones, "valid")
              - 2 * np.correlate(reference, received, "valid"))
    usable = compared >= min_compared
    if not np.any(usable):
        raise ValueError(f"sent: no lag overlaps {min_compared} bits of received")
    compared, errors, lags = compared[usable], errors[usable], lags[usable]

    # best lag and its runner-up
    rate = errors / compared
    ranking = np.lexsort((-compared, rate))
    best = ranking[0]
    if ranking.size > 1:
        runner_up = ranking[1]
        # A wrong lag of a PRBS disagrees on about half the bits. Refusing a
        # runner-up closer than a quarter keeps an inverted or badly broken
        # stream from being scored at a chance alignment.
        if rate[runner_up] - rate[best] < ALIGNMENT_MARGIN:
            raise ValueError(f"no clear alignment: lag {lags[best]} has {errors[best]} errors "
                             f"in {compared[best]}, lag {lags[runner_up]} has "
                             f"{errors[runner_up]} in {compared[runner_up]}")
    return Comparison(int(errors[best]), int(compared[best]), int(lags[best]))


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------
def _open_span(phase, margin):
    """Longest run of positive MARGIN over PHASE, ends interpolated."""
    # A nanovolt floor keeps rounding at a touching boundary from reading
    # as an opening.
    margin = margin - OPENING_FLOOR
    positive = margin > 0
    if not np.any(positive):
        return None
    edges = np.diff(np.concatenate([[0], positive.astype(np.int8), [0]]))
    starts = np.nonzero(edges == 1)[0]
    stops = np.nonzero(edges == -1)[0] - 1
    longest = np.argmax(phase[stops] - phase[starts])
    first, last = starts[longest], stops[longest]

    left = phase[first]
    if first > 0:
        m0, m1 = margin[first - 1], margin[first]
        left = phase[first - 1] + (phase[first] - phase[first - 1]) * (-m0) / (m1 - m0)
    right = phase[last]
    if last < phase.size - 1:
        m0, m1 = margin[last], margin[last + 1]
        right = phase[last] + (phase[last + 1] - phase[last]) * m0 / (m0 - m1)
    return left, right


def eye(time, signal, ui, threshold, t_start, t_stop, bits=None):
    """Eye of SIGNAL folded modulo UI over the window T_START to T_STOP.

    With BITS, bit k is the one sent in [t_start + k*ui, t_start + (k+1)*ui),
    so T_START must sit on a bit boundary of the observed signal and BITS must
    hold one bit for each whole UI of the window. Without BITS the fold is
    centred on the widest gap between threshold crossings and each UI is
    classed by its value there; a bit that never reaches the threshold then
    goes unseen, so pass BITS wherever the eye may be closed.

    Returns Eye(height, width, centre): the largest over phase of the lowest
    '1' minus the highest '0' (V, negative when closed), the widest span of
    phases where every '1' is above and every '0' below the threshold (UI,
    0 when closed), and the middle of that span (s after t_start, modulo UI;
    the phase of the largest height when closed).
    """
    time, signal = _record(time, signal)
    ui = _scalar(ui, "ui")
    if ui <= 0:
        raise ValueError(f"ui: {ui:g} s is not positive")
    threshold = _scalar(threshold, "threshold")
    t_start, t_stop = _window(time, t_start, t_stop)

    # fold origin
    if bits is None:
        inside = crossings(time, signal, threshold, "both")
        inside = inside[(inside >= t_start) & (inside <= t_stop)]
        if inside.size < 2:
            raise ValueError(f"signal: {inside.size} threshold crossings in the window, "
                             "no eye to fold")
        phases = np.sort((inside - t_start) % ui)
        gaps = np.diff(np.append(phases, phases[0] + ui))
        widest = np.argmax(gaps)
        centre_guess = phases[widest] + gaps[widest] / 2
        origin = t_start + (centre_guess - ui / 2) % ui
    else:
        origin = t_start
    count = int(math.floor((t_stop - origin) / ui + 1e-9))
    if count < 2:
        raise ValueError(f"window: {count} whole UI, at least 2 needed")

    # fold
    phase = np.linspace(0.0, ui, EYE_POINTS + 1)
    instants = origin + ui * np.arange(count)[:, None] + phase[None, :]
    folded = np.interp(np.minimum(instants, time[-1]), time, signal)

    # classes
    if bits is None:
        labels = folded[:, EYE_POINTS // 2] >= threshold
    else:
        labels = _bits(bits, "bits")
        if labels.size != count:
            raise ValueError(f"bits: {labels.size} bits for {count} whole UI in the window")
        labels = labels.astype(bool)
    if labels.all() or not labels.any():
        raise ValueError("window: only one bit value, no eye to measure")

    # height and opening
    upper = folded[labels].min(axis=0)
    lower = folded[~labels].max(axis=0)
    height = upper - lower
    margin = np.minimum(upper - threshold, threshold - lower)
    span = _open_span(phase, margin)
    if span is None:
        width = 0.0
        centre = phase[np.argmax(height)]
    else:
        width = (span[1] - span[0]) / ui
        centre = (span[0] + span[1]) / 2
    centre = (origin - t_start + centre) % ui
    return Eye(float(height.max()), float(width), float(centre))


# ----------------------------------------------------------------------------
# Sampling margin
# ----------------------------------------------------------------------------
def sampling_margin(time, vdiff, clock, clock_level, ui, t_start, t_stop, direction="both"):
    """Distances from a clock's sampling instants to the eye edges.

    VDIFF is the difference that the slicers resolve, so the eye is folded
    modulo UI over T_START to T_STOP and its edges are taken at zero. The
    instants are the crossings of CLOCK_LEVEL in DIRECTION: 'rising' for
    one slicer on its own clock, 'both' for a data clock whose falling
    edges stand for the 180 degree slicer's. Every instant in the window is
    placed in the fold within half a UI of the eye centre. Returns
    Margin(left, right, smallest) in seconds: the worst instant's distance
    to the left edge, the worst instant's distance to the right edge, and
    the smaller of the two. An instant outside the eye gives a negative
    distance.
    """
    time, vdiff = _record(time, vdiff, "vdiff")
    clock = _record(time, clock, "clock")[1]
    instants = crossings(time, clock, clock_level, direction)
    window = (instants >= t_start) & (instants <= t_stop)
    if not np.any(window):
        raise ValueError(f"clock: no crossing of {clock_level:g} V in the window")
    return sampling_margin_at(time, vdiff, instants[window], ui, t_start, t_stop)


def _folded_instants(time, vdiff, instants, ui, t_start, t_stop):
    """(eye, instants in the window, ui, t_start) after checking every input."""
    time, vdiff = _record(time, vdiff, "vdiff")
    instants = _vector(instants, "instants")
    ui = _scalar(ui, "ui")
    if ui <= 0:
        raise ValueError(f"ui: {ui:g} s is not positive")
    t_start, t_stop = _window(time, t_start, t_stop)
    opening = eye(time, vdiff, ui, 0.0, t_start, t_stop)
    if opening.width <= 0:
        raise ValueError("vdiff: the eye is closed at zero, no edges to measure from")
    instants = instants[(instants >= t_start) & (instants <= t_stop)]
    if instants.size == 0:
        raise ValueError("instants: none in the window")
    return opening, instants, ui, t_start


def sampling_margin_at(time, vdiff, instants, ui, t_start, t_stop):
    """sampling_margin() for sampling INSTANTS given as times, such as a model's."""
    opening, instants, ui, t_start = _folded_instants(time, vdiff, instants, ui, t_start, t_stop)
    half = opening.width * ui / 2

    # distances in the fold
    offset = (instants - t_start - opening.centre + ui / 2) % ui - ui / 2
    left = float(np.min(half + offset))
    right = float(np.min(half - offset))
    return Margin(left, right, min(left, right))


def edge_offset(time, vdiff, instants, ui, t_start, t_stop):
    """Mean signed distance of INSTANTS from the middle of the data crossings.

    The eye of VDIFF is folded modulo UI over T_START to T_STOP as in
    sampling_margin_at(), and the middle of its crossings at zero lies half
    a UI from the eye centre. Each instant in the window is placed within
    half a UI of that middle. Returns seconds, positive when the instants
    fall after the crossings (an edge slicer that votes late).
    """
    opening, instants, ui, t_start = _folded_instants(time, vdiff, instants, ui, t_start, t_stop)
    middle = opening.centre + ui / 2
    offset = (instants - t_start - middle + ui / 2) % ui - ui / 2
    return float(np.mean(offset))


def clock_spacing(time, clocks, level, period, t_start, t_stop):
    """Mean spacing of successive clocks' rising edges against a quarter PERIOD.

    CLOCKS is a sequence of (name, waveform) in phase order (0, 90, 180 and
    270 degrees). For each pair of neighbours, the last one paired with the
    first, every rising crossing of LEVEL of the earlier clock in the window
    is matched with the next rising crossing of the later one. Returns a
    dict of 'first-second' to the mean spacing minus PERIOD / len(CLOCKS),
    in seconds. A spacing outside (0, PERIOD / 2) is a missed or extra edge
    and fails.
    """
    period = _scalar(period, "period")
    if period <= 0:
        raise ValueError(f"period: {period:g} s is not positive")
    level = _scalar(level, "level")
    clocks = list(clocks)
    if len(clocks) < 2:
        raise ValueError("clocks: at least two are needed")
    names = [name for name, _ in clocks]
    if len(set(names)) != len(names):
        raise ValueError("clocks: a name is given twice")
    time = _vector(time, "time")
    t_start, t_stop = _window(time, t_start, t_stop)
    edges = {}
    for name, wave in clocks:
        rising = crossings(time, wave, level, "rising")
        edges[name] = rising[rising >= t_start]
        if np.count_nonzero(edges[name] <= t_stop) < MINIMUM_EDGES:
            raise ValueError(f"{name}: fewer than {MINIMUM_EDGES} rising edges in the window")

    nominal = period / len(clocks)
    errors = {}
    for index, (first, _) in enumerate(clocks):
        second = names[(index + 1) % len(names)]
        starts = edges[first][edges[first] <= t_stop]
        following = np.searchsorted(edges[second], starts, side="right")
        if following[-1] >= edges[second].size:
            raise ValueError(f"{second}: no rising edge after {first}'s at {starts[-1]:g} s")
        spacing = edges[second][following] - starts
        wrong = (spacing <= 0) | (spacing >= period / 2)
        if np.any(wrong):
            at = np.nonzero(wrong)[0][0]
            raise ValueError(f"{first} to {second}: spacing {spacing[at]:g} s after the edge "
                             f"at {starts[at]:g} s, a missed or extra edge")
        errors[f"{first}-{second}"] = float(np.mean(spacing) - nominal)
    return errors


def worst_signed(values):
    """The value of largest magnitude in VALUES (a dict or a sequence), sign kept.

    Of two with equal magnitude the first is kept.
    """
    items = list(values.values()) if isinstance(values, Mapping) else list(values)
    if not items:
        raise ValueError("values: empty")
    numbers = [_scalar(value, "value") for value in items]
    return max(numbers, key=abs)


# ----------------------------------------------------------------------------
# Clock jitter
# ----------------------------------------------------------------------------
def jitter_pp(time, clock, level, nominal_period):
    """Peak-to-peak time-interval error of the rising edges of CLOCK.

    The ideal clock is fitted to the edges by least squares in period and
    phase, so a frequency offset is not read as jitter. Returns Jitter(pp, edges)
    with pp in seconds.
    """
    nominal_period = _scalar(nominal_period, "nominal_period")
    if nominal_period <= 0:
        raise ValueError(f"nominal_period: {nominal_period:g} s is not positive")
    edges = crossings(time, clock, level, "rising")
    if edges.size < MINIMUM_EDGES:
        raise ValueError(f"clock: {edges.size} rising edges, at least {MINIMUM_EDGES} needed")

    # A runt or a missed edge would be fitted as a slipped phase, so a
    # period far from the nominal one stops the measurement instead.
    periods = np.diff(edges)
    wrong = np.abs(periods - nominal_period) > PERIOD_TOLERANCE * nominal_period
    if np.any(wrong):
        first = np.nonzero(wrong)[0][0]
        raise ValueError(f"clock: period {periods[first]:g} s after the edge at "
                         f"{edges[first]:g} s, nominal {nominal_period:g} s")

    # fit and error
    index = np.arange(edges.size, dtype=float)
    index -= index.mean()
    centred = edges - edges.mean()
    design = np.column_stack([index, np.ones_like(index)])
    solution = np.linalg.lstsq(design, centred, rcond=None)[0]
    error = centred - design @ solution
    return Jitter(float(error.max() - error.min()), int(edges.size))


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------
def _integral(time, values, t_start, t_stop):
    inner = (time > t_start) & (time < t_stop)
    points = np.concatenate([[t_start], time[inner], [t_stop]])
    samples = np.interp(points, time, values)
    return float(np.sum(np.diff(points) * (samples[:-1] + samples[1:]) / 2))


def energy_per_bit(time, currents, voltages, bits, t_start, t_stop):
    """Supply energy per bit over the window T_START to T_STOP.

    CURRENTS and VOLTAGES are dicts by supply name (a voltage may be a
    constant). A current flowing out of the supply into the circuit is
    positive. ngspice reports i(Vname) into the source's positive terminal,
    so a supply source's current must be negated before it is passed here.
    BITS is the number of bits in the window. Returns Energy(per_bit, power)
    with per_bit in joules and power a dict of average watts by supply.
    """
    time = _vector(time, "time")
    if time.size < 2 or not np.all(np.diff(time) > 0):
        raise ValueError("time: fewer than two points or not strictly increasing")
    t_start, t_stop = _window(time, t_start, t_stop)
    if isinstance(bits, bool) or int(_scalar(bits, "bits")) != bits or bits < 1:
        raise ValueError(f"bits: {bits!r} is not a positive integer")
    if not isinstance(currents, Mapping) or not isinstance(voltages, Mapping):
        raise ValueError("currents and voltages: expected dicts by supply name")
    if not currents:
        raise ValueError("currents: no supply")
    if set(currents) != set(voltages):
        raise ValueError(f"supplies differ: currents {sorted(currents)}, "
                         f"voltages {sorted(voltages)}")

    # power of each supply
    power = {}
    for name in currents:
        current = _record(time, currents[name], f"current {name}")[1]
        voltage = voltages[name]
        if np.ndim(voltage) == 0:
            voltage = np.full(time.size, _scalar(voltage, f"voltage {name}"))
        else:
            voltage = _record(time, voltage, f"voltage {name}")[1]
        power[name] = _integral(time, voltage * current, t_start, t_stop) / (t_stop - t_start)

    # A supply never returns net energy in this slice, so a negative figure
    # is a reversed current and must not pass as a low energy.
    reversed_supplies = [name for name, value in power.items() if value < 0]
    if reversed_supplies:
        raise ValueError("negative average power from " + ", ".join(sorted(reversed_supplies))
                         + ": current taken into the supply instead of out of it")
    total = sum(power.values()) * (t_stop - t_start)
    if total <= 0:
        raise ValueError("no energy drawn in the window")
    return Energy(total / int(bits), power)
