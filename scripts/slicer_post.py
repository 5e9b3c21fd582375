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
PERIOD         = 1e-9      # 1 GHz sampling clock, rising at PERIOD/2

# Signs of the differential input, one per rising clock edge
PATTERN        = [-1, +1, -1, +1, +1, -1, -1, +1]
SUPPLY_WINDOW  = (1.0e-9, 4.0e-9)      # three cycles, each a flip

# Capacitance: INP steps in the middle of CLK high (latched) and low (reset)
CAP_STEP       = 0.020
CAP_WINDOW     = (-20e-12, 130e-12)
CAP_STEPPED    = [1, 5]    # the cycle after each is its baseline

SEARCH_RANGE   = 0.100     # the offset search starts at +-100 mV
SEARCH_STEPS   = 10        # halvings, 0.2 mV final bracket
PRESET         = 0.150     # differential of the edge before each trial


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
    """Integral of CURRENT from START to STOP (trapezoids, ends interpolated)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or len(time) < 2 or not np.all(np.diff(time) > 0):
        raise ValueError("time and current must be equal arrays, time increasing")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum(np.diff(points) * (values[:-1] + values[1:]) / 2))


def parse_trials(log, vdd):
    """Offset trials from the log, as {preset: [(differential, decision), ...]}.

    Each trial line reads 'trial PRESET DIFFERENTIAL Q QB'. The decision is +1
    for Q high and -1 for QB high; a trial whose outputs are less than 10 % of
    VDD apart raises.
    """
    trials = {}
    for line in log.splitlines():
        if not line.startswith("trial"):
            continue
        fields = line.split()
        if len(fields) != 5:
            raise ValueError(f"garbled trial line: {line!r}")
        preset, differential, q, qb = (float(text) for text in fields[1:])
        if abs(q - qb) < 0.1 * vdd:
            raise ValueError(f"undecided trial at {differential:.6g} V: Q {q:.3g}, QB {qb:.3g}")
        trials.setdefault(preset, []).append((differential, 1 if q > qb else -1))
    if not trials:
        raise ValueError("no offset trials in the log")
    return trials


def trip_point(trials, resolution):
    """Input at which the decision flips, from trials of a bounded search.

    The highest input that gave -1 and the lowest that gave +1 must bracket the
    flip within RESOLUTION, and no -1 may lie above a +1.
    """
    low = [x for x, decision in trials if decision < 0]
    high = [x for x, decision in trials if decision > 0]
    if not low or not high:
        raise ValueError("the search did not bracket the offset")
    below, above = max(low), min(high)
    if below >= above:
        raise ValueError(f"decisions not monotonic: -1 at {below:.6g} V, +1 at {above:.6g} V")
    if above - below > resolution:
        raise ValueError(f"bracket {1e3 * (above - below):.3g} mV is wider than {1e3 * resolution:.3g} mV")
    return (below + above) / 2


def step_capacitance(time, current, step_time, step, window, period):
    """Charge that a step of STEP volts draws in WINDOW around STEP_TIME, over STEP.

    The same window one PERIOD later, with no step, is the baseline that takes
    out the clock's own kickback.
    """
    start, stop = step_time + window[0], step_time + window[1]
    stepped = charge(time, current, start, stop)
    baseline = charge(time, current, start + period, stop + period)
    return (stepped - baseline) / step


def edge_times(count):
    return [PERIOD / 2 + k * PERIOD for k in range(count)]


def deck_centre(log):
    """Differential centre that the deck's timing runs used, from its log."""
    found = re.findall(r"^timing centre\s+(\S+)\s*$", log, flags=re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} 'timing centre' lines in the log, expected 1")
    return float(found[0])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def measure_timing(folder, vdd):
    time, wave = ngspice.read_wrdata(folder / "timing.dat", ["ck", "q", "qb", "idd", "ick", "in"])
    edges = edge_times(len(PATTERN))
    flips = [(edges[k], PATTERN[k]) for k in range(1, len(PATTERN)) if PATTERN[k] != PATTERN[k - 1]]
    flip_edges = [first_crossing(time, wave["ck"], vdd / 2, "rise", t - PERIOD / 4, t + PERIOD / 4)
                  for t, _ in flips]
    flip_signs = [sign for _, sign in flips]
    check_decisions(time, wave["q"], wave["qb"], vdd,
                    [t + PERIOD - PERIOD / 20 for t in edges], PATTERN)
    repeats = [(edges[k], PATTERN[k]) for k in range(1, len(PATTERN)) if PATTERN[k] == PATTERN[k - 1]]
    disturbance = glitch(time, wave["q"], wave["qb"], vdd, [t for t, _ in repeats],
                         [sign for _, sign in repeats], PERIOD - PERIOD / 20)
    resolve = edge_delays(time, wave["q"], wave["qb"], vdd, flip_edges, flip_signs)
    hold = fall_delays(time, wave["q"], wave["qb"], vdd, flip_edges, flip_signs, 0.9)
    settle = fall_delays(time, wave["q"], wave["qb"], vdd, flip_edges, flip_signs, 0.1)
    valid = [max(rise, fall) for rise, fall in zip(resolve, settle)]
    supply = -charge(time, wave["idd"], *SUPPLY_WINDOW) / (SUPPLY_WINDOW[1] - SUPPLY_WINDOW[0])
    clock_charges = [-charge(time, wave["ick"], t - PERIOD / 4, t + PERIOD / 4) for t in flip_edges]
    kickback = [abs(charge(time, wave["in"], t - PERIOD / 4, t + PERIOD / 4)) for t in flip_edges]
    return {
        "resolve_ps": 1e12 * worst_of_signs(resolve, flip_signs),
        "valid_ps": 1e12 * max(valid),
        "hold_ps": 1e12 * min(hold),
        "glitch_mv": 1e3 * disturbance,
        "supply_ua": 1e6 * supply,
        "clock_ff": 1e15 * float(np.mean(clock_charges)) / vdd,
        "kickback_fc": 1e15 * max(kickback),
    }


def measure_capacitance(folder):
    time, wave = ngspice.read_wrdata(folder / "capacitance.dat", ["ip"])
    drawn = -wave["ip"]
    values = []
    for k in CAP_STEPPED:
        values.append(step_capacitance(time, drawn, k * PERIOD + 3 * PERIOD / 4, CAP_STEP, CAP_WINDOW, PERIOD))
        values.append(step_capacitance(time, drawn, (k + 1) * PERIOD + PERIOD / 4, -CAP_STEP, CAP_WINDOW, PERIOD))
    if min(values) <= 0:
        raise SimulationError(f"non-positive input capacitance {min(values):.3g} F")
    return {"input_ff": 1e15 * max(values)}


def measure_offset(log, vdd):
    trials = parse_trials(log, vdd)
    resolution = 2 * SEARCH_RANGE / 2 ** SEARCH_STEPS * 1.001
    if sorted(trials) != sorted([PRESET, -PRESET]):
        raise SimulationError(f"offset trials for presets {sorted(trials)}")
    for preset, runs in trials.items():
        if len(runs) != SEARCH_STEPS + 2:
            raise SimulationError(f"{len(runs)} offset trials after preset {preset}")
    after_high = trip_point(trials[PRESET], resolution)
    after_low = trip_point(trials[-PRESET], resolution)

    # Negative hysteresis means the slicer leans toward its last decision
    return {
        "offset_mv": 1e3 * (after_high + after_low) / 2,
        "hysteresis_mv": 1e3 * (after_high - after_low),
    }


def main():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR") or "")
        vdd = float(os.environ.get("SIGNOFF_VDD") or "nan")
        if not os.environ.get("SIGNOFF_DIR") or not vdd > 0:
            raise SimulationError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
        log_path = folder / "run.log"
        if not log_path.exists():
            raise SimulationError(f"{log_path} was not written")
        log = log_path.read_text()
        figures = measure_offset(log, vdd)

        # the deck centres its timing runs on the offset that it found itself
        centre = deck_centre(log)
        if abs(centre - 1e-3 * figures["offset_mv"]) > 1e-6:
            raise ValueError(f"deck centred on {1e3 * centre:.4g} mV, trials give "
                             f"{figures['offset_mv']:.4g} mV")
        figures.update(measure_timing(folder, vdd))
        figures.update(measure_capacitance(folder))
    except (SimulationError, ValueError) as error:
        print(f"slicer post failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
