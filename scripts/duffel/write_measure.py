# ============================================================================
# write_measure.py   write bursts, strobe crossings and their eye positions
# ============================================================================
"""Slots are the serial bit positions of the gearbox's schedule, four a TCLK
cycle with D0 first. At the far-end pin slot s occupies origin + s*UI to
origin + (s+1)*UI, and a strobe edge sent between slots s-1 and s lands in
the centre of DQ slot s. Every function raises ValueError on an empty,
mismatched, non-finite or non-increasing input instead of returning a number.
"""
from collections import namedtuple

import numpy as np

from . import measure

Alignment      = namedtuple("Alignment", "origin errors compared received")
BurstEye       = namedtuple("BurstEye", "height width centre left right")
StrobeEdges    = namedtuple("StrobeEdges", "times rising")
EyePositions   = namedtuple("EyePositions", "slots left right")
EdgeComparison = namedtuple("EdgeComparison", "errors sent received")

ALIGNMENT_MARGIN = measure.ALIGNMENT_MARGIN
EYE_POINTS       = measure.EYE_POINTS


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def _slots(slots, bits=None):
    slots = measure._vector(slots, "slots")
    if not np.all(slots == np.round(slots)):
        raise ValueError("slots: not whole numbers")
    slots = slots.astype(np.int64)
    if slots.size > 1 and not np.all(np.diff(slots) > 0):
        raise ValueError("slots: not strictly increasing")
    if bits is None:
        return slots
    bits = measure._bits(bits, "bits")
    if bits.size != slots.size:
        raise ValueError(f"bits: {bits.size} bits for {slots.size} slots")
    return slots, bits


def _positive(value, name):
    value = measure._scalar(value, name)
    if value <= 0:
        raise ValueError(f"{name}: {value:g} is not positive")
    return value


# ----------------------------------------------------------------------------
# Strobe crossings
# ----------------------------------------------------------------------------
def strobe_crossings(time, positive, negative, hysteresis):
    """Zero crossings of POSITIVE - NEGATIVE that swing past +-HYSTERESIS.

    A crossing counts only when the difference goes from below -HYSTERESIS
    to above +HYSTERESIS or back, so two undriven lines near the same level
    give none. Its time is the last zero crossing before the difference
    passes the far threshold. Returns StrobeEdges(times, rising).
    """
    time, positive = measure._record(time, positive, "positive")
    negative = measure._record(time, negative, "negative")[1]
    hysteresis = _positive(hysteresis, "hysteresis")
    difference = positive - negative

    region = np.where(difference > hysteresis, 1, np.where(difference < -hysteresis, -1, 0))
    decided = np.nonzero(region)[0]
    times, rising = [], []
    if decided.size < 2:
        return StrobeEdges(np.array(times), np.array(rising, dtype=bool))
    signs = region[decided]
    for change in np.nonzero(np.diff(signs))[0]:
        first, last = decided[change], decided[change + 1]
        segment = difference[first:last + 1] >= 0
        flips = np.nonzero(segment[:-1] != segment[1:])[0]
        index = first + flips[-1]
        before, after = difference[index], difference[index + 1]
        fraction = -before / (after - before)
        times.append(time[index] + fraction * (time[index + 1] - time[index]))
        rising.append(bool(signs[change + 1] > 0))
    return StrobeEdges(np.array(times), np.array(rising, dtype=bool))


def pair_skew(time, positive, negative, level, edges, window):
    """DQS minus DQS# crossing time of LEVEL at each strobe edge.

    For every edge of EDGES (from strobe_crossings) the positive line must
    cross LEVEL in the edge's direction and the negative line in the other
    within WINDOW of it. Returns the skews in seconds.
    """
    time, positive = measure._record(time, positive, "positive")
    negative = measure._record(time, negative, "negative")[1]
    window = _positive(window, "window")
    times = measure._vector(edges.times, "edge times")
    rising = np.asarray(edges.rising, dtype=bool)
    if rising.shape != times.shape:
        raise ValueError("edges: times and directions differ in length")
    lines = {}
    for name, wave in (("positive", positive), ("negative", negative)):
        lines[name] = {True: measure.crossings(time, wave, level, "rising"),
                       False: measure.crossings(time, wave, level, "falling")}

    def nearest(candidates, instant, name):
        near = candidates[np.abs(candidates - instant) <= window]
        if near.size == 0:
            raise ValueError(f"{name} line: no crossing of {level:g} V within "
                             f"{window:g} s of the strobe edge at {instant:g} s")
        return near[np.argmin(np.abs(near - instant))]

    skews = [nearest(lines["positive"][bool(up)], instant, "positive")
             - nearest(lines["negative"][not up], instant, "negative")
             for instant, up in zip(times, rising)]
    return np.array(skews)


def preambles(time, positive, negative, hysteresis, edges, gap):
    """Driven-low time of the strobe before the first rising edge of each group.

    A group starts at a rising edge with no crossing in the GAP before it.
    Its preamble runs from the difference's last fall below -HYSTERESIS to
    the edge. Returns the preambles in seconds.
    """
    time, positive = measure._record(time, positive, "positive")
    negative = measure._record(time, negative, "negative")[1]
    hysteresis = _positive(hysteresis, "hysteresis")
    gap = _positive(gap, "gap")
    times = measure._vector(edges.times, "edge times")
    rising = np.asarray(edges.rising, dtype=bool)
    if rising.shape != times.shape:
        raise ValueError("edges: times and directions differ in length")
    difference = positive - negative
    region = np.where(difference > hysteresis, 1, np.where(difference < -hysteresis, -1, 0))

    found = []
    for number, (instant, up) in enumerate(zip(times, rising)):
        if not up or (number and instant - times[number - 1] < gap):
            continue
        index = int(np.searchsorted(time, instant)) - 1
        while index >= 0 and region[index] == 0:
            index -= 1
        if index < 0 or region[index] != -1:
            raise ValueError(f"strobe edge at {instant:g} s: no low level before it")
        while index >= 0 and region[index] == -1:
            index -= 1
        if index < 0:
            raise ValueError(f"strobe edge at {instant:g} s: low from the start of the record")
        before, after = difference[index], difference[index + 1]
        fraction = (-hysteresis - before) / (after - before)
        start = time[index] + fraction * (time[index + 1] - time[index])
        found.append(instant - start)
    if not found:
        raise ValueError("strobe: no rising edge starts a group")
    return np.array(found)


# ----------------------------------------------------------------------------
# Bits of the bursts
# ----------------------------------------------------------------------------
def sample_slots(time, pin, threshold, origin, ui, slots, phase=None):
    """Bits of PIN at PHASE (default UI/2) into each of SLOTS."""
    time, pin = measure._record(time, pin, "pin")
    ui = _positive(ui, "ui")
    phase = ui / 2 if phase is None else measure._scalar(phase, "phase")
    slots = _slots(slots)
    instants = measure._scalar(origin, "origin") + slots * ui + phase
    values = measure.sample_at(time, pin, instants)
    return (values > measure._scalar(threshold, "threshold")).astype(np.int64)


def boundary_phase(time, pin, threshold, ui):
    """Bit boundary of PIN modulo UI, the circular mean of its crossings.

    An enable switching between Hi-Z and a driven level crosses at its own
    phase, but a few of those among the data edges move the mean little.
    """
    found = measure.crossings(time, pin, threshold, "both")
    if found.size < 8:
        raise ValueError(f"pin: {found.size} threshold crossings, at least 8 needed")
    angle = 2 * np.pi * found / ui
    return (np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * ui) % ui


def align(time, pin, threshold, ui, slots, bits, earliest, latest):
    """Origin of SLOTS at PIN between EARLIEST and LATEST, by the fewest errors.

    The origin sits on a bit boundary found from the pin's crossings, and
    every whole-UI lag in the range is tried. The best must beat the
    runner-up by ALIGNMENT_MARGIN in error rate, or the stream is refused.
    Returns Alignment(origin, errors, compared, received).
    """
    time, pin = measure._record(time, pin, "pin")
    ui = _positive(ui, "ui")
    slots, bits = _slots(slots, bits)
    earliest = measure._scalar(earliest, "earliest")
    latest = measure._scalar(latest, "latest")
    if latest <= earliest:
        raise ValueError("latest: not after earliest")

    boundary = boundary_phase(time, pin, threshold, ui)
    first = int(np.ceil((earliest - boundary) / ui))
    last = int(np.floor((latest - boundary) / ui))
    trials = []
    for lag in range(first, last + 1):
        origin = boundary + lag * ui
        if origin + slots[0] * ui < time[0] or origin + (slots[-1] + 1) * ui > time[-1]:
            continue
        received = sample_slots(time, pin, threshold, origin, ui, slots)
        trials.append((int(np.count_nonzero(received != bits)), origin, received))
    if not trials:
        raise ValueError("no lag in the range puts every slot inside the record")
    trials.sort(key=lambda trial: trial[0])
    if len(trials) > 1 and (trials[1][0] - trials[0][0]) / bits.size < ALIGNMENT_MARGIN:
        raise ValueError(f"no clear alignment: {trials[0][0]} and {trials[1][0]} errors "
                         f"in {bits.size} bits at the two best lags")
    errors, origin, received = trials[0]
    return Alignment(origin, errors, int(bits.size), received)


def first_last_errors(received, bits, bursts):
    """Errors among the first and last bits of each burst.

    BURSTS holds (start, stop) index ranges into RECEIVED and BITS.
    """
    received = measure._bits(received, "received")
    bits = measure._bits(bits, "bits")
    if received.size != bits.size:
        raise ValueError(f"received: {received.size} bits against {bits.size} sent")
    if not bursts:
        raise ValueError("bursts: none")
    indices = set()
    for start, stop in bursts:
        if not (0 <= start < stop <= bits.size):
            raise ValueError(f"burst {start} to {stop} lies outside {bits.size} bits")
        indices.update((start, stop - 1))
    indices = np.array(sorted(indices))
    return int(np.count_nonzero(received[indices] != bits[indices]))


def driven_margins(time, pin, threshold, origin, ui, slots):
    """How long the pad is driven before and after each group of slots.

    Between groups the undriven pin sits above THRESHOLD, and the driver
    pulls it low when its enable arrives, because the serialiser sends
    zeros outside the bursts. The lead runs from the pin's last fall
    through THRESHOLD before a group to the group's first slot, the trail
    from the end of its last slot to the pin's first rise after it. A
    group is a run of consecutive SLOTS. Returns (leads, trails) in seconds.
    """
    time, pin = measure._record(time, pin, "pin")
    ui = _positive(ui, "ui")
    origin = measure._scalar(origin, "origin")
    slots = _slots(slots)
    falls = measure.crossings(time, pin, threshold, "falling")
    rises = measure.crossings(time, pin, threshold, "rising")

    breaks = np.nonzero(np.diff(slots) != 1)[0]
    starts = np.concatenate([[slots[0]], slots[breaks + 1]])
    stops = np.concatenate([slots[breaks], [slots[-1]]]) + 1
    begins, ends = origin + starts * ui, origin + stops * ui
    limits_before = np.concatenate([[time[0]], ends[:-1]])
    limits_after = np.concatenate([begins[1:], [time[-1]]])
    leads, trails = [], []
    for begin, end, earliest, latest in zip(begins, ends, limits_before, limits_after):
        before = falls[(falls <= begin) & (falls > earliest)]
        after = rises[(rises > end) & (rises < latest)]
        if before.size == 0 or after.size == 0:
            raise ValueError(f"group from {begin:g} to {end:g} s: the pin is not seen "
                             "undriven on both sides")
        leads.append(begin - before[-1])
        trails.append(after[0] - end)
    return np.array(leads), np.array(trails)


# ----------------------------------------------------------------------------
# Eye over the bursts
# ----------------------------------------------------------------------------
def burst_eye(time, pin, threshold, origin, ui, slots, bits):
    """Eye of PIN folded over the UI of SLOTS, each classed by its bit.

    Returns BurstEye(height, width, centre, left, right): the largest over
    phase of the lowest '1' minus the highest '0' (V), the widest open span
    at THRESHOLD (UI, 0 when closed), its middle and its edges (s from the
    slot's start; all three at the phase of the largest height when closed).
    """
    time, pin = measure._record(time, pin, "pin")
    ui = _positive(ui, "ui")
    threshold = measure._scalar(threshold, "threshold")
    origin = measure._scalar(origin, "origin")
    slots, bits = _slots(slots, bits)
    if bits.all() or not bits.any():
        raise ValueError("bits: only one value, no eye to measure")

    phase = np.linspace(0.0, ui, EYE_POINTS + 1)
    instants = origin + ui * slots[:, None] + phase[None, :]
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("slots: some lie outside the record")
    folded = np.interp(instants, time, pin)

    labels = bits.astype(bool)
    upper = folded[labels].min(axis=0)
    lower = folded[~labels].max(axis=0)
    height = upper - lower
    span = measure._open_span(phase, np.minimum(upper - threshold, threshold - lower))
    if span is None:
        centre = float(phase[np.argmax(height)])
        return BurstEye(float(height.max()), 0.0, centre, centre, centre)
    left, right = span
    return BurstEye(float(height.max()), (right - left) / ui, (left + right) / 2, left, right)


def centred_eye(time, pin, threshold, origin, ui, slots, bits, passes=3):
    """burst_eye() with the origin moved until the eye sits mid-fold.

    Returns (origin, eye); the origin moves by less than half a UI, so the
    slots keep their bits.
    """
    ui = _positive(ui, "ui")
    eye = burst_eye(time, pin, threshold, origin, ui, slots, bits)
    for _ in range(passes):
        shift = eye.centre - ui / 2
        if abs(shift) < ui / EYE_POINTS:
            break
        origin += shift
        eye = burst_eye(time, pin, threshold, origin, ui, slots, bits)
    return origin, eye


# ----------------------------------------------------------------------------
# Strobe against the data eye
# ----------------------------------------------------------------------------
def eye_positions(times, origin, ui, eye_left, eye_right):
    """DQ slot of each strobe crossing and its distance to the eye's edges.

    EYE_LEFT and EYE_RIGHT are the DQ eye's edges in s from the slot's
    start. A crossing outside the eye gives a negative distance on that
    side. Returns EyePositions(slots, left, right).
    """
    times = measure._vector(times, "crossing times")
    ui = _positive(ui, "ui")
    origin = measure._scalar(origin, "origin")
    eye_left = measure._scalar(eye_left, "eye_left")
    eye_right = measure._scalar(eye_right, "eye_right")
    if not 0 <= eye_left <= eye_right <= ui:
        raise ValueError(f"eye edges {eye_left:g} and {eye_right:g} s do not lie in one UI")
    offset = times - origin
    slots = np.floor(offset / ui).astype(np.int64)
    position = offset - slots * ui
    return EyePositions(slots, position - eye_left, eye_right - position)


def smallest_margin(positions):
    """Smallest distance of any crossing to either eye edge."""
    left = measure._vector(positions.left, "left")
    right = measure._vector(positions.right, "right")
    return float(min(left.min(), right.min()))


def compare_edges(sent_slots, sent_rising, received_slots, received_rising):
    """Strobe edges sent against those received, by slot and direction.

    Every sent edge must be received once in its slot with its direction,
    and every received crossing must belong to a sent edge. Returns
    EdgeComparison(errors, sent, received): missing plus extra edges.
    """
    sent = _slots(sent_slots)
    if received_slots is None or len(received_slots) == 0:
        received = np.array([], dtype=np.int64)
    else:
        received = np.asarray(received_slots, dtype=np.int64)
    sent_rising = np.asarray(sent_rising, dtype=bool)
    received_rising = np.asarray(received_rising, dtype=bool)
    if sent_rising.shape != sent.shape or received_rising.shape != received.shape:
        raise ValueError("edges: slots and directions differ in length")
    wanted = set(zip(sent.tolist(), sent_rising.tolist()))
    got = list(zip(received.tolist(), received_rising.tolist()))
    matched = wanted & set(got)
    extra = len(got) - len(matched)
    missing = len(wanted) - len(matched)
    return EdgeComparison(int(missing + extra), int(sent.size), int(received.size))
