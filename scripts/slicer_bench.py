# ============================================================================
# slicer_bench.py   resolution, offset and loads of sa_slicer
# ============================================================================
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import ngspice  # noqa: E402
from duffel.ngspice import SimulationError  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
PERIOD         = 1e-9      # 1 GHz sampling clock
CLOCK_EDGE     = 80e-12    # 20 to 80 %
CLOCK_OHMS     = 50
INPUT_OHMS     = 50
DATA_EDGE      = 50e-12
LOAD_FF        = 3         # demux flop input on Q and QB
VREF_RATIO     = 0.7
SWING          = 0.020     # differential input of the resolve test
TIME_STEP      = 2e-12

# Signs of the differential input, one per rising clock edge
PATTERN        = [-1, +1, -1, +1, +1, -1, -1, +1]
SUPPLY_WINDOW  = (1.0e-9, 4.0e-9)      # three cycles, each a flip

# Capacitance: INP steps in the middle of CLK high (latched) and low (reset)
CAP_BASE       = 0.030     # differential beyond the trip point, either sign
CAP_STEP       = 0.020
CAP_EDGE       = 10e-12
CAP_WINDOW     = (-20e-12, 130e-12)
CAP_SIGNS      = [+1, +1, +1, +1, -1, -1, -1]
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


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def clock_source(vdd):
    rise = CLOCK_EDGE / 0.6
    delay = PERIOD / 2 - rise / 2
    width = PERIOD / 2 - rise
    return (f"VCK ckx 0 PULSE(0 {vdd} {delay:.6g} {rise:.6g} {rise:.6g} {width:.6g} {PERIOD:.6g})\n"
            f"RCK ckx ck {CLOCK_OHMS}\n")


def edge_times(count):
    return [PERIOD / 2 + k * PERIOD for k in range(count)]


def pwl(level, changes):
    """PWL text from a start LEVEL and (time, new level, edge) CHANGES."""
    points = [(0.0, level)]
    for moment, new, edge in sorted(changes):
        points += [(moment, level), (moment + edge, new)]
        level = new
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def data_changes(vcm, center, signs, amplitude, sign_of_side):
    """Start level and changes of one input, moving in the middle of CLK low."""
    def level(k):
        return vcm + sign_of_side * (center + signs[k] * amplitude) / 2
    changes = [(k * PERIOD + PERIOD / 4 - DATA_EDGE / 2, level(k), DATA_EDGE)
               for k in range(1, len(signs)) if signs[k] != signs[k - 1]]
    return level(0), changes


def header(corner):
    return (f"* sa_slicer bench, {corner.name}\n"
            f".include {corner.header}\n"
            f".include {corner.netlist}\n")


def timing_deck(corner, vcm, center):
    stop = len(PATTERN) * PERIOD + PERIOD / 2
    return (header(corner)
            + f"VDD vdd 0 {corner.vdd}\n"
            + clock_source(corner.vdd)
            + f"VP inpx 0 PWL({pwl(*data_changes(vcm, center, PATTERN, SWING, +1))})\n"
            + f"VN innx 0 PWL({pwl(*data_changes(vcm, center, PATTERN, SWING, -1))})\n"
            + f"RP inpx inp {INPUT_OHMS}\nRN innx inn {INPUT_OHMS}\n"
            + "XDUT inp inn ck q qb vdd 0 sa_slicer\n"
            + f"CQ q 0 {LOAD_FF}f\nCQB qb 0 {LOAD_FF}f\n"
            + f".tran 1p {stop:.6g} 0 {TIME_STEP:.6g}\n"
            + ".control\nrun\n"
            + "wrdata timing.dat v(ck) v(q) v(qb) i(vdd) i(vck) i(vn)\n"
            + ".endc\n.end\n")


def capacitance_changes(vcm, center, sign_of_side):
    """Start level and changes of one input, with steps on INP alone."""
    start, changes = data_changes(vcm, center, CAP_SIGNS, CAP_BASE, sign_of_side)
    if sign_of_side > 0:
        for k in CAP_STEPPED:
            base = vcm + (center + CAP_SIGNS[k] * CAP_BASE) / 2
            changes.append((k * PERIOD + 3 * PERIOD / 4, base + CAP_STEP, CAP_EDGE))
            changes.append(((k + 1) * PERIOD + PERIOD / 4, base, CAP_EDGE))
    return start, changes


def capacitance_deck(corner, vcm, center):
    stop = len(CAP_SIGNS) * PERIOD + PERIOD / 2
    positive = pwl(*capacitance_changes(vcm, center, +1))
    negative = pwl(*capacitance_changes(vcm, center, -1))
    return (header(corner)
            + f"VDD vdd 0 {corner.vdd}\n"
            + clock_source(corner.vdd)
            + f"VP inpx 0 PWL({positive})\n"
            + f"VN innx 0 PWL({negative})\n"
            + f"RP inpx inp {INPUT_OHMS}\nRN innx inn {INPUT_OHMS}\n"
            + "XDUT inp inn ck q qb vdd 0 sa_slicer\n"
            + f"CQ q 0 {LOAD_FF}f\nCQB qb 0 {LOAD_FF}f\n"
            + f".tran 1p {stop:.6g} 0 1e-12\n"
            + ".control\nrun\nwrdata capacitance.dat i(vp)\n.endc\n.end\n")


def step_capacitance(time, current, step_time, step, window, period):
    """Charge that a step of STEP volts draws in WINDOW around STEP_TIME, over STEP.

    The same window one PERIOD later, with no step, is the baseline that takes
    out the clock's own kickback.
    """
    start, stop = step_time + window[0], step_time + window[1]
    stepped = charge(time, current, start, stop)
    baseline = charge(time, current, start + period, stop + period)
    return (stepped - baseline) / step


def offset_deck(corner, vcm):
    """Bisection inside one ngspice run, so that the sample's mismatch stays put."""
    stop = 2 * PERIOD + PERIOD / 2 - 50e-12
    preset_end = PERIOD + PERIOD / 4
    return (header(corner)
            + f"VDD vdd 0 {corner.vdd}\n"
            + clock_source(corner.vdd)
            + f"VTP inpa 0 DC {vcm}\n"
            + f"VPRE inpx inpa PULSE({PRESET} 0 {preset_end:.6g} {DATA_EDGE:.6g} {DATA_EDGE:.6g} 10n 20n)\n"
            + f"VTN innx 0 DC {vcm}\n"
            + f"RP inpx inp {INPUT_OHMS}\nRN innx inn {INPUT_OHMS}\n"
            + "XDUT inp inn ck q qb vdd 0 sa_slicer\n"
            + f"CQ q 0 {LOAD_FF}f\nCQB qb 0 {LOAD_FF}f\n"
            + f".tran 1p {stop:.6g} 0 {TIME_STEP:.6g}\n"
            + ".control\n"
            # Vectors made after a tran live in its plot, so each result is carried
            # back to the const plot through a string variable before it is tested.
            + f"foreach preset {PRESET} {-PRESET}\n"
            + f"  alter @VPRE[pulse] = [ $preset 0 {preset_end:.6g} {DATA_EDGE:.6g} {DATA_EDGE:.6g} 10n 20n ]\n"
            + f"  let low = {-SEARCH_RANGE}\n"
            + f"  let high = {SEARCH_RANGE}\n"
            + "  let step = 0\n"
            + f"  while step < {SEARCH_STEPS + 2}\n"
            + "    if step = 0\n      let x = low\n    else\n"
            + "      if step = 1\n        let x = high\n      else\n"
            + "        let x = (low + high) / 2\n      end\n    end\n"
            + f"    let vpos = {vcm} + x / 2\n"
            + f"    let vneg = {vcm} - x / 2\n"
            + "    alter VTP dc = $&vpos\n"
            + "    alter VTN dc = $&vneg\n"
            + f"    tran 1p {stop:.6g} 0 {TIME_STEP:.6g}\n"
            + "    let qend = v(q)[length(v(q)) - 1]\n"
            + "    let qbend = v(qb)[length(v(qb)) - 1]\n"
            + "    set qtext = $&qend\n    set qbtext = $&qbend\n"
            + "    setplot const\n"
            + "    let qlast = $qtext\n    let qblast = $qbtext\n"
            + "    echo trial $preset $&x $&qlast $&qblast\n"
            + "    if step > 1\n"
            + "      if qlast > qblast\n        let high = x\n      else\n        let low = x\n      end\n"
            + "    end\n"
            + "    destroy all\n"
            + "    let step = step + 1\n"
            + "  end\n"
            + "end\n"
            + ".endc\n.end\n")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def measure_timing(corner, vcm, center):
    folder = corner.folder
    ngspice.run(timing_deck(corner, vcm, center), "slicer_timing", folder)
    time, wave = ngspice.read_wrdata(folder / "timing.dat", ["ck", "q", "qb", "idd", "ick", "in"])
    edges = edge_times(len(PATTERN))
    flips = [(edges[k], PATTERN[k]) for k in range(1, len(PATTERN)) if PATTERN[k] != PATTERN[k - 1]]
    flip_edges = [first_crossing(time, wave["ck"], corner.vdd / 2, "rise", t - PERIOD / 4, t + PERIOD / 4)
                  for t, _ in flips]
    flip_signs = [sign for _, sign in flips]
    check_decisions(time, wave["q"], wave["qb"], corner.vdd,
                    [t + PERIOD - PERIOD / 20 for t in edges], PATTERN)
    repeats = [(edges[k], PATTERN[k]) for k in range(1, len(PATTERN)) if PATTERN[k] == PATTERN[k - 1]]
    disturbance = glitch(time, wave["q"], wave["qb"], corner.vdd, [t for t, _ in repeats],
                         [sign for _, sign in repeats], PERIOD - PERIOD / 20)
    resolve = edge_delays(time, wave["q"], wave["qb"], corner.vdd, flip_edges, flip_signs)
    hold = fall_delays(time, wave["q"], wave["qb"], corner.vdd, flip_edges, flip_signs, 0.9)
    settle = fall_delays(time, wave["q"], wave["qb"], corner.vdd, flip_edges, flip_signs, 0.1)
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
        "clock_ff": 1e15 * float(np.mean(clock_charges)) / corner.vdd,
        "kickback_fc": 1e15 * max(kickback),
    }


def measure_capacitance(corner, vcm, center):
    folder = corner.folder
    ngspice.run(capacitance_deck(corner, vcm, center), "slicer_capacitance", folder)
    time, wave = ngspice.read_wrdata(folder / "capacitance.dat", ["ip"])
    drawn = -wave["ip"]
    values = []
    for k in CAP_STEPPED:
        values.append(step_capacitance(time, drawn, k * PERIOD + 3 * PERIOD / 4, CAP_STEP, CAP_WINDOW, PERIOD))
        values.append(step_capacitance(time, drawn, (k + 1) * PERIOD + PERIOD / 4, -CAP_STEP, CAP_WINDOW, PERIOD))
    if min(values) <= 0:
        raise SimulationError(f"non-positive input capacitance {min(values):.3g} F")
    return {"input_ff": 1e15 * max(values)}


def measure_offset(corner, vcm):
    log = ngspice.run(offset_deck(corner, vcm), "slicer_offset", corner.folder)
    trials = parse_trials(log, corner.vdd)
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
        corner = ngspice.corner_from_environment()
        vcm = round(VREF_RATIO * corner.vddq, 6)
        figures = measure_offset(corner, vcm)

        # A mismatch sample is judged on 20 mV beyond its own trip point
        figures.update(measure_timing(corner, vcm, 1e-3 * figures["offset_mv"]))
        figures.update(measure_capacitance(corner, vcm, 1e-3 * figures["offset_mv"]))
    except (SimulationError, ValueError) as error:
        print(f"slicer bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
