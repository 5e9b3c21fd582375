# ============================================================================
# stimulus.py   PRBS patterns and PWL sources for the benches
# ============================================================================
import re

import numpy as np


class StimulusError(ValueError):
    pass


# ----------------------------------------------------------------------------
# PRBS generators
# ----------------------------------------------------------------------------
# Fibonacci registers with stage 1 newest: each step shifts in the sum of the
# two tapped stages and emits it, so b[n] = b[n-6] ^ b[n-7] for PRBS-7.
TAPS = {7: (7, 6), 15: (15, 14)}


def prbs(order, count, seed=None):
    """COUNT bits of PRBS-ORDER; SEED is the register, bit k-1 holding stage k."""
    if order not in TAPS:
        raise StimulusError(f"no PRBS-{order}; known orders are {sorted(TAPS)}")
    mask = (1 << order) - 1
    state = mask if seed is None else int(seed)
    if not 0 < state <= mask:
        raise StimulusError(f"PRBS-{order} seed must lie in 1..{mask}")
    if count < 0:
        raise StimulusError("bit count is negative")

    first, second = TAPS[order]
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        new = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | new) & mask
        bits[index] = new
    return bits


def prbs7(count, seed=0x7F):
    return prbs(7, count, seed)


def prbs15(count, seed=0x7FFF):
    return prbs(15, count, seed)


# ----------------------------------------------------------------------------
# PWL text
# ----------------------------------------------------------------------------
def _check_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise StimulusError("bits must be a non-empty sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise StimulusError("bits must be 0 or 1")
    return bits.astype(int)


def ramp_time(edge):
    """Full duration of a linear edge whose 20 to 80 % time is EDGE."""
    return edge / 0.6


def edge_points(initial, edges, edge):
    """PWL points from t = 0 for linear EDGE (20 to 80 %) transitions.

    EDGES holds (time of the 50 % crossing, new level) in time order. A ramp
    that starts before t = 0 begins at its value there.
    """
    if edge <= 0:
        raise StimulusError("edge time must be positive")
    half = ramp_time(edge) / 2.0
    level = float(initial)
    points = []
    previous_stop = -np.inf
    for centre, target in edges:
        target = float(target)
        start, stop = centre - half, centre + half
        if start < previous_stop - 1e-18:
            raise StimulusError(f"edge at {centre:g} s overlaps the one before")
        previous_stop = stop

        if stop <= 0:
            level = target
            continue
        if not points:
            if start < 0:
                points.append((0.0, level + (target - level) * (-start) / (2 * half)))
            else:
                points.append((0.0, level))
        if start > points[-1][0]:
            points.append((start, level))
        points.append((stop, target))
        level = target
    return points or [(0.0, level)]


def pwl(points, per_line=6):
    """PWL(...) text with continuation lines, times in picoseconds."""
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise StimulusError("PWL times must rise")
    pairs = [f"{time * 1e12:.4f}p {value:.6g}" for time, value in points]
    rows = [" ".join(pairs[index:index + per_line])
            for index in range(0, len(pairs), per_line)]
    return "PWL(\n" + "\n".join("+ " + row for row in rows) + " )"


def parse_pwl(text):
    """(time, value) arrays back from a PWL(...) text."""
    match = re.search(r"PWL\s*\((.*?)\)", text, re.S | re.I)
    if not match:
        raise StimulusError("no PWL(...) found")
    words = match.group(1).replace("+", " ").split()
    if not words or len(words) % 2:
        raise StimulusError("PWL needs time and value pairs")
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "f": 1e-15}
    numbers = []
    for word in words:
        suffix = word[-1].lower()
        numbers.append(float(word[:-1]) * scale[suffix] if suffix in scale else float(word))
    pairs = np.array(numbers).reshape(-1, 2)
    return pairs[:, 0], pairs[:, 1]


# ----------------------------------------------------------------------------
# NRZ data
# ----------------------------------------------------------------------------
def nrz_points(bits, ui, edge, low, high, delay=0.0, idle=None):
    """PWL points of BITS, bit i filling DELAY + i*UI to DELAY + (i+1)*UI.

    Transitions cross 50 % on the bit boundaries. Before DELAY the line sits at
    IDLE (the first bit's level unless given).
    """
    bits = _check_bits(bits)
    if ui <= 0 or delay < 0:
        raise StimulusError("UI must be positive and the delay not negative")
    if ramp_time(edge) >= ui:
        raise StimulusError("edges longer than a UI")
    levels = np.where(bits == 1, high, low).astype(float)
    initial = levels[0] if idle is None else float(idle)

    edges = []
    if initial != levels[0]:
        edges.append((delay, levels[0]))
    for index in np.nonzero(np.diff(bits))[0] + 1:
        edges.append((delay + index * ui, levels[index]))
    points = edge_points(initial, edges, edge)
    end = delay + bits.size * ui
    if end > points[-1][0]:
        points.append((end, levels[-1]))
    return points


def nrz_source(name, positive, negative, bits, ui, edge, low, high, delay=0.0,
               idle=None):
    """'V... PWL(...)' line of an NRZ bit stream."""
    points = nrz_points(bits, ui, edge, low, high, delay, idle)
    return f"{name} {positive} {negative} {pwl(points)}"


# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
def clock_points(period, edge, low, high, cycles, phase=0.0, jitter=0.0, rng=None):
    """PWL points of a 50 % clock whose rising edges sit at PHASE + k*PERIOD.

    With JITTER (rms, seconds) each edge is moved by its own Gaussian sample
    drawn from RNG, one sample an edge in time order.
    """
    if period <= 0 or cycles < 1:
        raise StimulusError("clock needs a positive period and a cycle")
    if ramp_time(edge) >= period / 2:
        raise StimulusError("edges longer than half a period")
    if jitter < 0 or (jitter > 0 and rng is None):
        raise StimulusError("jitter needs a non-negative rms and a generator")

    phase = phase % period
    nominal = []
    for cycle in range(-1, cycles + 1):
        rise = phase + cycle * period
        nominal += [(rise, high), (rise + period / 2, low)]
    nominal = [(time, level) for time, level in nominal
               if -ramp_time(edge) < time <= cycles * period]
    times = np.array([time for time, _ in nominal])
    if jitter > 0:
        times = times + rng.normal(0.0, jitter, size=times.size)

    initial = low if nominal[0][1] == high else high
    return edge_points(initial, list(zip(times, (level for _, level in nominal))), edge)


def clock_source(name, positive, negative, period, edge, low, high, cycles,
                 phase=0.0, jitter=0.0, rng=None):
    points = clock_points(period, edge, low, high, cycles, phase, jitter, rng)
    return f"{name} {positive} {negative} {pwl(points)}"


def quadrature_clock_sources(nodes, cycles, low, high, period=1e-9, edge=80e-12,
                             jitter=1e-12, seed=1, names=None):
    """Four 'V...' lines for the 0, 90, 180 and 270 degree clock phases.

    NODES are the four positive nodes in phase order, each against node 0.
    Every edge of every phase gets its own sample from one seeded generator.
    """
    if len(nodes) != 4:
        raise StimulusError("four clock nodes are needed")
    names = names or [f"Vclock{degrees:03d}" for degrees in (0, 90, 180, 270)]
    rng = np.random.default_rng(seed)
    lines = []
    for index, (name, node) in enumerate(zip(names, nodes)):
        lines.append(clock_source(name, node, 0, period, edge, low, high, cycles,
                                  phase=index * period / 4, jitter=jitter, rng=rng))
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Neighbour ODT currents
# ----------------------------------------------------------------------------
# Registers 16, 32, ... 112 steps into the sequence from 0x7F, so that no
# neighbour runs within 15 bits of a slice seeded 0x7F.
NEIGHBOUR_SEEDS = (0x0C, 0x72, 0x6A, 0x0E, 0x5A, 0x46, 0x73)


def neighbour_patterns(count, seeds=NEIGHBOUR_SEEDS):
    return [prbs7(count, seed) for seed in seeds]


def neighbour_odt_subckt(patterns, ui, delay=0.0, edge=100e-12, current=18e-3,
                         name="neighbours_vddq"):
    """Subcircuit NAME (VDDQ RETURN, parameter active=1) of the neighbours' ODT.

    Each neighbour draws CURRENT from VDDQ into RETURN while its DQ bit is
    low. RETURN is node 0 in the lane, since the current leaves through the
    neighbour's pad to the DRAM. active=0 leaves them quiet.
    """
    if not patterns:
        raise StimulusError("no neighbour patterns")
    lines = [f".subckt {name} VDDQ RETURN active=1"]
    for index, bits in enumerate(patterns, start=1):
        bits = _check_bits(bits)
        points = nrz_points(1 - bits, ui, edge, 0.0, current, delay)
        lines.append(f"Vodt{index} odt{index} 0 {pwl(points)}")
        lines.append(f"Godt{index} VDDQ RETURN odt{index} 0 {{active}}")
    lines.append(f".ends {name}")
    return "\n".join(lines)
