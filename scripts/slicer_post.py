# ============================================================================
# slicer_post.py   slicer figures from the slicer deck's run
# ============================================================================
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import ngspice  # noqa: E402
from duffel.ngspice import SimulationError  # noqa: E402

# ----------------------------------------------------------------------------
# Settings of bench/slicer_bench.spice
# ----------------------------------------------------------------------------
PERIOD         = 1e-9      # 1 GHz sampling clock; edge k at k x PERIOD + the clock delay
LEAD           = 100e-12   # the input is read this long before each clock edge
DECISION_AT    = 0.95      # of a period after the edge, Q and QB must be full

# Servo: the trials of edges 6 to 28 fall in its fine part, 3 mV a cycle, and
# a pair of trials on either side of a trip may differ by at most MAX_STEP
SERVO_EDGES    = (6, 28)
FINE_STEP      = 3e-3
MAX_STEP       = 1.5 * FINE_STEP

# Resolution: 20 mV about the held level on edges 29 to 36
RESOLVE_FIRST  = 29
RESOLVE_SWING  = 0.020
PATTERN        = [-1, +1, -1, +1, +1, -1, -1, +1]
CENTRE_LIMIT   = 1.5e-3    # held level against the offset that the trips give
SUPPLY_EDGES   = (30, 33)  # three cycles, each a flip

# Input load: (edge, time after it, step at the input); each step's
# baseline is the same window one period later
CAP_STEPS      = [(37, 0.25e-9, -0.020), (37, 0.75e-9, +0.020),
                  (41, 0.25e-9, +0.020), (41, 0.75e-9, -0.020)]
CAP_WINDOW     = (-20e-12, 130e-12)
STEP_TOLERANCE = 0.15      # of the nominal step, at dq_in


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def crossings(time, signal, level, direction):
    """Times at which SIGNAL crosses LEVEL going 'rise' or 'fall', interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise ValueError("time and signal must be equal 1-D arrays of two or more samples")
    if not np.all(np.isfinite(signal)) or not np.all(np.diff(time) > 0):
        raise ValueError("signal must be finite and time strictly increasing")
    above = signal >= level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(time, signal, level, direction, start, stop):
    """First crossing between START and STOP; raises when there is none."""
    found = [t for t in crossings(time, signal, level, direction) if start <= t <= stop]
    if not found:
        raise ValueError(f"no {direction} through {level:.3g} between {start:.4g} and {stop:.4g} s")
    return found[0]


def edge_delays(time, q, qb, vdd, edges, signs, fraction=0.9):
    """Clock 50 % to the rising output at FRACTION of VDD, for each edge in EDGES.

    SIGNS gives the decision expected at each edge: +1 is Q high, -1 is QB high.
    """
    if len(edges) != len(signs) or not edges:
        raise ValueError("one sign is needed for each edge")
    delays = []
    for edge, sign in zip(edges, signs):
        if sign not in (-1, 1):
            raise ValueError(f"sign must be +1 or -1, not {sign}")
        output = q if sign > 0 else qb
        delays.append(first_crossing(time, output, fraction * vdd, "rise", edge, edge + PERIOD) - edge)
    return delays


def fall_delays(time, q, qb, vdd, edges, signs, fraction):
    """Clock 50 % to the falling output crossing FRACTION of VDD, for each flip in EDGES."""
    if len(edges) != len(signs) or not edges:
        raise ValueError("one sign is needed for each edge")
    delays = []
    for edge, sign in zip(edges, signs):
        if sign not in (-1, 1):
            raise ValueError(f"sign must be +1 or -1, not {sign}")
        output = qb if sign > 0 else q
        delays.append(first_crossing(time, output, fraction * vdd, "fall", edge, edge + PERIOD) - edge)
    return delays


def check_decisions(time, q, qb, vdd, times, signs):
    """Raise unless Q and QB sit at full opposite levels, as SIGNS says, at TIMES."""
    if len(times) != len(signs) or not times:
        raise ValueError("one sign is needed for each time")
    for moment, sign in zip(times, signs):
        if not time[0] <= moment <= time[-1]:
            raise ValueError(f"{moment:.4g} s is outside the run")
        high, low = (q, qb) if sign > 0 else (qb, q)
        high_level = float(np.interp(moment, time, high))
        low_level = float(np.interp(moment, time, low))
        if high_level < 0.9 * vdd or low_level > 0.1 * vdd:
            raise ValueError(f"at {moment:.4g} s the outputs read {high_level:.3g} V and "
                             f"{low_level:.3g} V, not a full {'+' if sign > 0 else '-'} decision")


def glitch(time, q, qb, vdd, edges, signs, span):
    """Largest excursion of the output that must hold, over SPAN after each edge.

    Each edge in EDGES repeats the decision before it, as SIGNS gives it: the
    high output must not dip and the low one must not rise.
    """
    if len(edges) != len(signs) or not edges:
        raise ValueError("one sign is needed for each edge")
    worst = 0.0
    for edge, sign in zip(edges, signs):
        inside = (time >= edge) & (time <= edge + span)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"no samples after the edge at {edge:.4g} s")
        high, low = (q, qb) if sign > 0 else (qb, q)
        worst = max(worst, vdd - float(np.min(high[inside])), float(np.max(low[inside])))
    return worst


def worst_of_signs(delays, signs):
    """Largest delay of each sign, then the larger of the two; both signs must occur."""
    if len(delays) != len(signs):
        raise ValueError("one sign is needed for each delay")
    rising = [d for d, s in zip(delays, signs) if s > 0]
    falling = [d for d, s in zip(delays, signs) if s < 0]
    if not rising or not falling:
        raise ValueError("the worst needs decisions of both signs")
    return max(max(rising), max(falling))


def charge(time, current, start, stop):
    """Integral of CURRENT between the time points nearest START and STOP.

    The current of a 0 V source into a capacitive node rings from one time
    point to the next under trapezoidal integration, while its trapezoidal
    sum between time points adds up to the charge exactly; a window cut
    between time points would take half a ring with it.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or len(time) < 2 or not np.all(np.diff(time) > 0):
        raise ValueError("time and current must be equal arrays, time increasing")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    first, last = int(np.argmin(np.abs(time - start))), int(np.argmin(np.abs(time - stop)))
    if last <= first:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s holds no time step")
    span, values = time[first:last + 1], current[first:last + 1]
    return float(np.sum(np.diff(span) * (values[:-1] + values[1:]) / 2))


def step_capacitance(time, current, step_time, step, window, period):
    """Charge that a step of STEP volts draws in WINDOW around STEP_TIME, over STEP.

    The same window one PERIOD later, with no step, is the baseline that takes
    out the clock's own kickback.
    """
    start, stop = step_time + window[0], step_time + window[1]
    stepped = charge(time, current, start, stop)
    baseline = charge(time, current, start + period, stop + period)
    return (stepped - baseline) / step


# ----------------------------------------------------------------------------
# Clock edges, trials and trips
# ----------------------------------------------------------------------------
def numbered_edges(edges, delay, period, first, last):
    """{k: time} of edges FIRST to LAST, where edge k lies near k x PERIOD + DELAY.

    Every edge from FIRST - 1 on must lie within a quarter period of its
    place, and each of the range must be there exactly once. Edges before
    that, while the clock starts, are left out.
    """
    numbered = {}
    for edge in edges:
        k = int(round((edge - delay) / period))
        if k < first - 1:
            continue
        if abs(edge - delay - k * period) > period / 4:
            raise ValueError(f"clock edge at {edge:.4g} s is off the {period:.3g} s grid")
        if first <= k <= last:
            if k in numbered:
                raise ValueError(f"two clock edges near edge {k}")
            numbered[k] = edge
    missing = [k for k in range(first, last + 1) if k not in numbered]
    if missing:
        raise ValueError(f"clock edges {missing} are missing")
    return numbered


def trials(time, difference, q, qb, vdd, edges, lead, decide_at, undecided=False):
    """(input, decision) for each edge: the input LEAD before it, the decision
    from Q and QB DECIDE_AT after it, +1 for Q high and -1 for QB high.

    Outputs short of full levels raise, or with UNDECIDED give decision 0.
    """
    results = []
    for edge in edges:
        moment = edge + decide_at
        if not (time[0] <= edge - lead and moment <= time[-1]):
            raise ValueError(f"edge at {edge:.4g} s leaves the run")
        high = float(np.interp(moment, time, q))
        low = float(np.interp(moment, time, qb))
        if high >= 0.9 * vdd and low <= 0.1 * vdd:
            decision = 1
        elif low >= 0.9 * vdd and high <= 0.1 * vdd:
            decision = -1
        elif undecided:
            decision = 0
        else:
            raise ValueError(f"undecided at {moment:.4g} s: Q {high:.3g} V, QB {low:.3g} V")
        results.append((float(np.interp(edge - lead, time, difference)), decision))
    return results


def trip_points(sequence, max_step):
    """Trips passed going up and going down in a sequence of (input, decision).

    A -1 followed by a +1 is a trip passed going up, taken halfway between
    the two inputs, which may differ by no more than MAX_STEP; a +1 followed
    by a -1 is one passed going down. Both kinds must occur. Near a trip a
    slow decision can come a cycle late, so the input may have moved either
    way between the two. An undecided trial (decision 0) sat on a trip
    and brackets nothing, so the pairs it belongs to are left out.
    """
    ups, downs = [], []
    for (before, first), (after, second) in zip(sequence, sequence[1:]):
        if first == second or 0 in (first, second):
            continue
        if abs(after - before) > max_step:
            raise ValueError(f"decision turned from {first:+d} to {second:+d} between inputs "
                             f"{1e3 * before:.3f} and {1e3 * after:.3f} mV")
        (ups if second > 0 else downs).append((before + after) / 2)
    if not ups or not downs:
        raise ValueError(f"{len(ups)} trips passed going up and {len(downs)} going down")
    return ups, downs


def offset_and_hysteresis(ups, downs):
    """Offset, the mean of the two trips, and hysteresis, the trip after a
    high decision less the trip after a low one."""
    if not ups or not downs:
        raise ValueError("both trips are needed")
    up, down = float(np.mean(ups)), float(np.mean(downs))
    return (up + down) / 2, down - up


def log_value(log, pattern, name):
    """The one number that PATTERN's group reads from the deck's log."""
    found = re.findall(pattern, log, flags=re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} {name} lines in the log, expected 1")
    return float(found[0])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
SIGNALS = ["ck", "q", "qb", "dq_in", "vref", "idd", "ick", "iinp", "iinn"]


def read_run(folder, log, vdd):
    delay = log_value(log, r"^clock delay\s+(\S+)\s*$", "clock delay")
    if not 0 <= delay < PERIOD:
        raise ValueError(f"clock delay {delay:.4g} s is outside a period")
    time, wave = ngspice.read_wrdata(folder / "slicer_wave.txt", SIGNALS)
    rises = crossings(time, wave["ck"], vdd / 2, "rise")
    falls = crossings(time, wave["ck"], vdd / 2, "fall")
    edge = numbered_edges(rises, delay, PERIOD, SERVO_EDGES[0], CAP_STEPS[-1][0] + 1)
    return delay, time, wave, np.concatenate([rises, falls]), edge


def measure_offset(time, wave, edge, vdd):
    """Offset and hysteresis from the servo's trips."""
    servo = [edge[k] for k in range(SERVO_EDGES[0], SERVO_EDGES[1] + 1)]
    sequence = trials(time, wave["dq_in"] - wave["vref"], wave["q"], wave["qb"], vdd, servo,
                      LEAD, DECISION_AT * PERIOD, undecided=True)
    ups, downs = trip_points(sequence, MAX_STEP)
    return offset_and_hysteresis(ups, downs)


def measure_timing(time, wave, edge, clock_edges, delay, offset, vdd):
    """Resolution, hold, supply, clock and reference charge, input load."""
    difference = wave["dq_in"] - wave["vref"]

    # resolution pattern, centred on the held level
    pattern_edges = [edge[RESOLVE_FIRST + index] for index in range(len(PATTERN))]
    inputs = trials(time, difference, wave["q"], wave["qb"], vdd, pattern_edges, LEAD,
                    DECISION_AT * PERIOD)
    for (level, decision), sign in zip(inputs, PATTERN):
        if abs(sign * (level - offset) - RESOLVE_SWING) > CENTRE_LIMIT:
            raise ValueError(f"resolution input {1e3 * (level - offset):.2f} mV from the offset, "
                             f"not {sign * 1e3 * RESOLVE_SWING:+.0f} mV")
        if decision != sign:
            raise ValueError(f"decision {decision:+d} at {1e3 * (level - offset):+.2f} mV from the "
                             f"offset, where the pattern asks {sign:+d}")
    flips = [(pattern_edges[k], PATTERN[k]) for k in range(1, len(PATTERN)) if PATTERN[k] != PATTERN[k - 1]]
    repeats = [(pattern_edges[k], PATTERN[k]) for k in range(1, len(PATTERN)) if PATTERN[k] == PATTERN[k - 1]]
    flip_edges = [moment for moment, _ in flips]
    flip_signs = [sign for _, sign in flips]
    disturbance = glitch(time, wave["q"], wave["qb"], vdd, [moment for moment, _ in repeats],
                         [sign for _, sign in repeats], PERIOD - PERIOD / 20)
    resolve = edge_delays(time, wave["q"], wave["qb"], vdd, flip_edges, flip_signs)
    hold = fall_delays(time, wave["q"], wave["qb"], vdd, flip_edges, flip_signs, 0.9)
    settle = fall_delays(time, wave["q"], wave["qb"], vdd, flip_edges, flip_signs, 0.1)
    valid = [max(rise, fall) for rise, fall in zip(resolve, settle)]
    start, stop = edge[SUPPLY_EDGES[0]] - PERIOD / 2, edge[SUPPLY_EDGES[1]] - PERIOD / 2
    supply = -charge(time, wave["idd"], start, stop) / (stop - start)
    clock_charges = [charge(time, wave["ick"], moment - PERIOD / 4, moment + PERIOD / 4)
                     for moment in flip_edges]
    kickback = [abs(charge(time, wave["iinn"], moment - PERIOD / 4, moment + PERIOD / 4))
                for moment in flip_edges]

    # input load: no clock edge may fall in a step's window or its baseline's
    values = []
    for k, after, step in CAP_STEPS:
        moment = k * PERIOD + delay + after
        moved = []
        for start in (moment, moment + PERIOD):
            window = (start + CAP_WINDOW[0], start + CAP_WINDOW[1])
            if np.any((clock_edges > window[0]) & (clock_edges < window[1])):
                raise ValueError(f"a clock edge falls in the input-load window at {start:.4g} s")
            ends = np.interp(window, time, wave["dq_in"])
            moved.append(ends[1] - ends[0])
        applied = moved[0] - moved[1]
        if abs(applied - step) > STEP_TOLERANCE * abs(step):
            raise ValueError(f"input step of {1e3 * applied:.2f} mV at {moment:.4g} s, "
                             f"expected {1e3 * step:+.0f} mV")
        values.append(step_capacitance(time, wave["iinp"], moment, applied, CAP_WINDOW, PERIOD))
    if min(values) <= 0:
        raise ValueError(f"non-positive input capacitance {min(values):.3g} F")

    return {
        "resolve_ps": 1e12 * worst_of_signs(resolve, flip_signs),
        "valid_ps": 1e12 * max(valid),
        "hold_ps": 1e12 * min(hold),
        "glitch_mv": 1e3 * disturbance,
        "supply_ua": 1e6 * supply,
        "clock_ff": 1e15 * float(np.mean(clock_charges)) / vdd,
        "kickback_fc": 1e15 * max(kickback),
        "input_ff": 1e15 * max(values),
    }


def main():
    """Print the offset, then the rest; a failed offset fails the run, while a
    failed resolution or load measurement leaves its figures out, so that
    every row that reads them fails and the sample's offset still counts."""
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR") or "")
        vdd = float(os.environ.get("SIGNOFF_VDD") or "nan")
        if not os.environ.get("SIGNOFF_DIR") or not vdd > 0:
            raise SimulationError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
        log_path = folder / "run.log"
        if not log_path.exists():
            raise SimulationError(f"{log_path} was not written")
        delay, time, wave, clock_edges, edge = read_run(folder, log_path.read_text(), vdd)
        offset, hysteresis = measure_offset(time, wave, edge, vdd)
    except (SimulationError, ValueError) as error:
        print(f"slicer post failed: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {1e3 * offset:.4g}")
    print(f"hysteresis_mv = {1e3 * hysteresis:.4g}")
    try:
        figures = measure_timing(time, wave, edge, clock_edges, delay, offset, vdd)
    except ValueError as error:
        print(f"slicer post: resolution and input load not measured: {error}", file=sys.stderr)
        return 0
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
