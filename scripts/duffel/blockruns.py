# ============================================================================
# blockruns.py   block runs that set the read-path model parameters
# ============================================================================
import math
import multiprocessing
import re
import resource
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from duffel import ngspice, pi_measure, stimulus, strobe_measure, trim
from duffel.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[2]


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
UI              = 500e-12
PERIOD          = 1e-9
CODES           = 64
LSB             = PERIOD / CODES
WORKERS         = 3          # ngspice runs at once

CLOCK_EDGE      = 80e-12     # bench clocks, 20 to 80 %
CLOCK_JITTER    = 1e-12      # rms, every edge
CLOCK_OHMS      = 50
CLOCK_SEED      = 1
CODE_OHMS       = 1000
CODE_EDGE       = 100e-12

# Clock loads of the data copy, equal on CK and CKB as in read_slice: one
# slicer, two demux4, div4 (on CKB its dummy) and 15 fF of wire. Each pin is
# taken as the charge that it draws on a rising edge at typical, divided by VDD.
SLICER_CLOCK_FF = 19
DEMUX_CLOCK_FF  = 4
WIRE_CK_FF      = 15
WIRE_PI_FF      = 5
WIRE_LD_FF      = 20
LD_LOADS_FF     = 4 * 3      # LD pins of four demux4
RCLK_LOAD_FF    = 40         # logic clock root and wire

# PI table
PI_DECKS        = 1
PI_START        = 6e-9       # first code held while the bias and clk_buf coupling settle
CODE_TIME       = 6e-9       # six output edges: the drawn pi6 takes a code up to the fifth at slow
JITTER_EDGES    = 8          # last code held for the jitter
PI_OUTPUT_GUESS = 140e-12    # pi6 output crossing at code 0, typical
CLKBUF_GUESS    = 400e-12    # pi6 output to CK, typical (380 ps; 520 at slow, 280 at fast)
PI_STEP         = 20e-12
SETTLE_LIMIT    = 5e-12      # last code's edge against its held phase

# pulse response
PULSE_START     = 2e-9       # the isolated 1 leaves the DRAM source
PULSE_LENGTH    = 12e-9
PULSE_STEP      = 10e-12
DATA_EDGE       = 80e-12
WIRE_DQ_IN_FF   = 12
WIRE_VREF_FF    = 12
VREF_RATIO      = 0.7

# slicer
LINE_OHMS       = 50         # channel impedance level at the pad
SLICER_EDGE_AT  = 1.5e-9     # decision edge of the slicer under test
SLICER_STOP     = SLICER_EDGE_AT + 0.95e-9
SLICER_STEP     = "2p"
SLICER_MAX_STEP = "10p"
OFFSET_RANGE    = 0.040      # at the slicer input, either side of the DC trip point
OFFSET_STEPS    = 7
PRESET          = 0.150      # at the slicer input, before the preset edge
STEP_EDGE       = 10e-12     # 0 to 100 %, data edge of the aperture trials
APERTURE_SWING  = 0.100      # at the slicer input, whole step: its 10 % point clears the 16 to 18 mV that the two offset bisections differ by at fast
APERTURE_RANGE  = 80e-12     # either side of the decision edge
APERTURE_STEPS  = 7
RATIOS          = (0.1, 0.5, 0.9)
NET_SWING       = 0.300      # large step for the pad-to-slicer delay
RESOLVE_SWING   = 0.020
RESOLVE_FLIPS   = 4          # decisions that flip, + - + -
DECIDED         = 0.1        # of VDD between Q and QB, at least

# strobe
STROBE_ARM      = 1e-9
STROBE_START    = 3e-9
STROBE_RAMP     = 200e-12
STROBE_CYCLES   = 3
LOW_ARM         = 0.2e-9
LOW_FALL        = 1.0e-9
LOW_RANGE       = (0.2e-9, 1.0e-9)
LOW_STEPS       = 7

# pad capacitance
PAD_FREQUENCY   = 1e9


# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------
def includes(corner, extra=()):
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / path}" for path in extra]
    return "\n".join(lines)


# Bench waveforms are B-source pwl() tables, not PWL sources: each PWL corner
# is a breakpoint, and the four clocks' 16 corners a nanosecond cut the step
# to a fraction of a picosecond after each, which doubled the cost of a run.
def table_source(name, node, points, per_line=4):
    """'B...' line whose voltage follows the (time, value) POINTS."""
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SimulationError(f"{name}: table times must rise")
    pairs = [f"{time:.6e}, {value:.6g}" for time, value in points]
    rows = [", ".join(pairs[index:index + per_line])
            for index in range(0, len(pairs), per_line)]
    return f"B{name} {node} 0 V = pwl(time,\n" + ",\n".join("+ " + row for row in rows) + ")"


def clock_lines(corner, cycles, seed):
    """The four 1 GHz phases through 50 ohm, node cki at 0 degrees."""
    rng = np.random.default_rng(seed)
    lines = []
    for index, node in enumerate(["cki", "ckq", "ckib", "ckqb"]):
        points = stimulus.clock_points(PERIOD, CLOCK_EDGE, 0.0, corner.vdd, cycles,
                                       phase=index * PERIOD / 4, jitter=CLOCK_JITTER, rng=rng)
        points.append((cycles * PERIOD + PERIOD, points[-1][1]))
        lines.append(table_source(f"clock_{node}", f"{node}_src", points))
        lines.append(f"Rclock_{node} {node}_src {node} {CLOCK_OHMS}")
    return "\n".join(lines)


def code_lines(corner, prefix, changes, stop):
    """Code bits from the bench through CODE_OHMS; CHANGES holds (time, code)."""
    lines = []
    for bit in range(5, -1, -1):
        level = corner.vdd if (changes[0][1] >> bit) & 1 else 0.0
        points = [(0.0, level)]
        for moment, code in changes[1:]:
            new = corner.vdd if (code >> bit) & 1 else 0.0
            if new != level:
                points += [(moment, level), (moment + CODE_EDGE, new)]
                level = new
        points.append((stop, level))
        lines.append(table_source(f"{prefix}{bit}", f"{prefix}{bit}_src", points))
        lines.append(f"R{prefix}{bit} {prefix}{bit}_src {prefix}{bit} {CODE_OHMS}")
    return "\n".join(lines)


def subckt_ports(netlist, name):
    """Port names of subcircuit NAME in NETLIST, upper case."""
    text = Path(netlist).read_text(errors="replace")
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\s*\.subckt\s+{name}\s+([^\n]*)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise SimulationError(f"{netlist} defines no subcircuit {name}")
    return [port.upper() for port in match.group(1).split() if "=" not in port]


PORTS = {
    "dq_pad":    "PAD OUT T4 T3 T2 T1 T0 VDDQ VSS",
    "dq_drv":    "DIN OE S6 S5 S4 S3 S2 S1 S0 PAD VDDQ VDD VSS",
    "vref_gen":  "VREF VDDQ VSS",
    "sa_slicer": "INP INN CLK Q QB VDD VSS",
    "pi6":       "CKI CKIB CKQ CKQB C5 C4 C3 C2 C1 C0 OUTP OUTN VDD VSS",
    "clk_buf":   "INP INN CK CKB VDD VSS",
    "div4":      "CK RCLK LD VDD VSS",
    "dqs_rx":    "INP INN OUT VDD VSS",
    "dqs_gate":  "DQS GATE_EN GATE_OPEN VDD VSS",
}


def check_ports(netlist):
    """Fail unless every block that the runs instantiate has the ports they use."""
    for name, ports in PORTS.items():
        found = subckt_ports(netlist, name)
        if found != ports.split():
            raise SimulationError(f"{name} has ports {' '.join(found)}, the block runs use {ports}")


def pad_instance(name, pad, out, odt_code, vddq="vddq", vss="0", high="vdd"):
    """One dq_pad with the termination legs of ODT_CODE on."""
    legs = trim.code_nodes(odt_code, trim.ODT_LEGS, high, vss)
    return f"X{name} {pad} {out} {legs} {vddq} {vss} dq_pad"


def dq_pad_network(odt_code, pad="pad"):
    """Pad, driver with OE low, reference and the slicer input wires of the slice."""
    return "\n".join([
        pad_instance("pad", pad, "dq_in", odt_code),
        f"Xdrv 0 0 0 0 0 0 0 0 0 {pad} vddq vdd 0 dq_drv",
        "Xvref vref vddq 0 vref_gen",
        f"Cw_dq_in dq_in 0 {WIRE_DQ_IN_FF}f",
        f"Cw_vref  vref  0 {WIRE_VREF_FF}f",
    ])


def supplies(corner):
    return (f"Vvdd  vdd  0 {corner.vdd}\n"
            f"Vvddq vddq 0 {corner.vddq}")


# ----------------------------------------------------------------------------
# Run 1: PI table at clk_buf's CK
# ----------------------------------------------------------------------------
def pi_schedule(codes):
    """Code changes (time, code), the window of each code's CK edge, and the tail.

    The code before the first is held while the deck settles, so that every
    code is entered by a one-code step as in a sweep over the whole turn.
    A code is applied half a cycle after an expected output edge of the code
    before it. The next two output edges sample it, and pi6 takes it up
    between the third and, drawn and at slow, the fifth. The next code
    follows CODE_TIME later, and the CK edge that samples the next code the
    second time still belongs wholly to this one: pi6 never takes a code
    before its third edge.
    The last code is held for JITTER_EDGES more edges.
    """
    sequence = [(codes[0] - 1) % CODES] + list(codes)
    changes = [(0.0, sequence[0])]
    for index, code in enumerate(sequence[:-1]):
        unwrapped = code if code < sequence[index + 1] else code - CODES
        moment = PI_START + index * CODE_TIME + PI_OUTPUT_GUESS + unwrapped * LSB + PERIOD / 2
        changes.append((moment, sequence[index + 1]))
    ends = [moment for moment, _ in changes[2:]]
    ends.append(changes[-1][0] + CODE_TIME + LSB)
    windows = [(end + PERIOD + CLKBUF_GUESS, end + 2 * PERIOD + CLKBUF_GUESS) for end in ends]
    tail = (windows[-1][1], windows[-1][1] + JITTER_EDGES * PERIOD)
    # a period after the last held edge, for its CK fall and CKB rise
    return changes, windows, tail, tail[1] + PERIOD


def pi_deck(corner, index, codes):
    changes, _, _, stop = pi_schedule(codes)
    cycles = int(np.ceil(stop / PERIOD)) + 1
    ck_load = SLICER_CLOCK_FF + 2 * DEMUX_CLOCK_FF + WIRE_CK_FF
    return f"""duffel-phase block run: PI table, codes {codes[0]} to {codes[-1]}, corner {corner.name}
{includes(corner)}

Vvdd vdd 0 {corner.vdd}
{clock_lines(corner, cycles, CLOCK_SEED + index)}
{code_lines(corner, "c", changes, stop)}

Xpi  cki ckib ckq ckqb c5 c4 c3 c2 c1 c0 pd_p pd_n vdd 0 pi6
Xbuf pd_p pd_n ck ckb vdd 0 clk_buf
Xdiv ck rclk ld vdd 0 div4
Cw_pd_p    pd_p 0 {WIRE_PI_FF}f
Cw_pd_n    pd_n 0 {WIRE_PI_FF}f
Cload_ck   ck   0 {ck_load:g}f
Cload_ckb  ckb  0 {ck_load:g}f
Xdummy_ckb ckb vdd 0 div4_dummy
Cload_ld   ld   0 {WIRE_LD_FF + LD_LOADS_FF:g}f
Cload_rclk rclk 0 {RCLK_LOAD_FF:g}f

.option klu
{ngspice.held_clocks(corner.vdd, buffers=['xbuf'], interpolators=['xpi'])}
.tran {PI_STEP * 1e12:.0f}p {stop * 1e9:.3f}n
.control
run
wrdata pi_table_{index}.txt v(ck) v(ckb) v(cki_src) v(pd_p) v(pd_n) v(rclk)
.endc
.end
"""


def pi_decks(corner):
    size = CODES // PI_DECKS
    return [(f"pi_table_{index}", pi_deck(corner, index, list(range(index * size, (index + 1) * size))))
            for index in range(PI_DECKS)]


def _record(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be 1-D arrays of one length, at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("time or signal holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    return time, signal


def grid_offset(crossings, period):
    """Offset of a clock's rising crossings from the grid k x PERIOD, least squares."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or crossings.size < 2 or not np.all(np.isfinite(crossings)):
        raise MeasureError("need at least two finite reference crossings")
    cycles = np.round(crossings / period)
    if np.any(np.diff(cycles) != 1):
        raise MeasureError("reference crossings skip or repeat a cycle")
    return float(np.mean(crossings - cycles * period))


def edges_in_windows(edges, windows):
    """The one edge inside each (start, end] window."""
    edges = np.asarray(edges, dtype=float)
    found = []
    for start, end in windows:
        inside = edges[(edges > start) & (edges <= end)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} CK edges between {start * 1e9:.3f} and "
                               f"{end * 1e9:.3f} ns, expected one")
        found.append(inside[0])
    return np.array(found)


def update_edges(ck_rises, changes, edges, phases, offset, period):
    """Most output edges that still show the old code after a code change.

    CHANGES holds the times at which each code after the first was applied,
    EDGES and PHASES each code's own CK edge and phase. An edge between a
    change and the new code's own edge shows the old code when its phase
    lies nearer the old code's.
    """
    most = 0
    for index in range(1, len(edges)):
        between = ck_rises[(ck_rises > changes[index] + CLKBUF_GUESS) & (ck_rises < edges[index])]
        if between.size < 2:
            raise MeasureError(f"{between.size} CK edges between a code change and its edge")
        phase = (between - offset) % period
        old = np.abs(pi_measure.wrap(phase - phases[index - 1], period))
        new = np.abs(pi_measure.wrap(phase - phases[index], period))
        most = max(most, int(np.count_nonzero(old < new)))
    return most


def tie_residuals(edges, period):
    """Edge times less their own mean phase on the PERIOD grid."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)):
        raise MeasureError("need at least three finite edges")
    cycles = np.round((edges - edges[0]) / period)
    if np.any(np.diff(cycles) != 1):
        raise MeasureError("edges skip or repeat a cycle")
    error = edges - cycles * period
    return error - np.mean(error)


def pooled_rms(groups):
    """Rms of residual groups, each about its own mean (one degree lost a group)."""
    groups = [np.asarray(group, dtype=float) for group in groups]
    count = sum(group.size for group in groups) - len(groups)
    if count < 2:
        raise MeasureError("too few edges for an rms")
    return float(math.sqrt(sum(np.sum(group ** 2) for group in groups) / count))


def following(first, then):
    """For each time in FIRST, the earliest time in THEN after it."""
    then = np.sort(np.asarray(then, dtype=float))
    first = np.asarray(first, dtype=float)
    index = np.searchsorted(then, first, side="right")
    if np.any(index >= then.size):
        raise MeasureError("an edge has no later edge to pair with")
    return then[index]


def preceding(later, first):
    """For each time in LATER, the latest time in FIRST before it."""
    first = np.sort(np.asarray(first, dtype=float))
    later = np.asarray(later, dtype=float)
    index = np.searchsorted(first, later, side="left") - 1
    if np.any(index < 0):
        raise MeasureError("an edge has no earlier edge to pair with")
    return first[index]


def transition_times(time, signal, low, high, rising=True):
    """20 to 80 % times of every full transition between LOW and HIGH."""
    span = high - low
    bottom, top = low + 0.2 * span, low + 0.8 * span
    if rising:
        start = pi_measure.rising_crossings(time, signal, bottom)
        end = pi_measure.rising_crossings(time, signal, top)
    else:
        start = pi_measure.falling_crossings(time, signal, top)
        end = pi_measure.falling_crossings(time, signal, bottom)
    if start.size == 0 or end.size == 0:
        raise MeasureError("no transition")
    start = start[start < end.max()]
    return following(start, end) - start


def pi_figures(corner, folder):
    """Table, duty, delays, jitter and CK edge rates from the PI decks."""
    level = corner.vdd / 2
    size = CODES // PI_DECKS
    phases, high, spacing, delay, rclk, rises, falls, tails = [], [], [], [], [], [], [], []
    updates = 0
    for index in range(PI_DECKS):
        codes = list(range(index * size, (index + 1) * size))
        changes, windows, tail, _ = pi_schedule(codes)
        time, wave = ngspice.read_wrdata(Path(folder) / f"pi_table_{index}.txt",
                                         ["ck", "ckb", "cki", "pd_p", "pd_n", "rclk"])
        ck_rises = pi_measure.rising_crossings(time, wave["ck"], level)
        ck_falls = pi_measure.falling_crossings(time, wave["ck"], level)
        ckb_rises = pi_measure.rising_crossings(time, wave["ckb"], level)
        pi_rises = pi_measure.rising_crossings(time, wave["pd_p"] - wave["pd_n"], 0.0)

        # The CKI reference is the grid fitted to its crossings, so that the
        # source's own jitter stays out of the table.
        offset = grid_offset(pi_measure.rising_crossings(time, wave["cki"], level), PERIOD)

        # one edge a code, and the last code held
        edges = edges_in_windows(ck_rises, windows)
        own = (edges - offset) % PERIOD
        phases.extend(own)
        updates = max(updates, update_edges(ck_rises, [moment for moment, _ in changes[1:]],
                                            edges, own, offset, PERIOD))
        held = ck_rises[(ck_rises > tail[0]) & (ck_rises <= tail[1])]
        if held.size != JITTER_EDGES:
            raise MeasureError(f"pi_table_{index}: {held.size} CK edges while the last code "
                               f"is held, expected {JITTER_EDGES}")
        residual = tie_residuals(np.append(edges[-1], held), PERIOD)
        if abs(residual[0]) > SETTLE_LIMIT:
            raise MeasureError(f"pi_table_{index}: code {codes[-1]} reads {residual[0] * 1e12:+.1f} ps "
                               "from its own held phase, so its edge was not settled")
        tails.append(tie_residuals(held, PERIOD))

        # buffer and divider
        high.extend((following(held, ck_falls) - held) / PERIOD)
        spacing.extend((following(held, ckb_rises) - held) / PERIOD)
        delay.extend(edges - preceding(edges, pi_rises))
        rclk_rises = pi_measure.rising_crossings(time, wave["rclk"], level)
        rclk_rises = rclk_rises[rclk_rises > PI_START]
        if rclk_rises.size < 4:
            raise MeasureError(f"pi_table_{index}: {rclk_rises.size} RCLK edges after the start")
        rclk.extend(rclk_rises - preceding(rclk_rises, ck_rises))
        steady = time > PI_START
        rises.extend(transition_times(time[steady], wave["ck"][steady], 0.0, corner.vdd, True))
        falls.extend(transition_times(time[steady], wave["ck"][steady], 0.0, corner.vdd, False))

    # The model raises CKB at the duty, and CKB clocks the odd samples, so the
    # duty is taken from CK's rise to CKB's rise. CK's own high time differs
    # from it in clk_buf and is kept beside it.
    table = np.array(phases) * 1e12
    period_ps = PERIOD * 1e12
    return {
        "pi_phase_ps":           table,
        "pi_update_edges":       updates,
        "clkbuf_duty_pct":       100 * float(np.mean(spacing)),
        "ck_high_pct":           100 * float(np.mean(high)),
        "clkbuf_delay_ps":       1e12 * float(np.mean(delay)),
        "clock_jitter_rms_ps":   1e12 * pooled_rms(tails),
        "rclk_delay_ps":         1e12 * float(np.mean(rclk)),
        "ck_rise_ps":            1e12 * float(np.mean(rises)),
        "ck_fall_ps":            1e12 * float(np.mean(falls)),
        "pi_spacing_error_ps":   pi_measure.spacing_error(table, period_ps),
        "pi_inl_lsb":            pi_measure.inl_lsb(table, period_ps),
        "pi_nonmonotonic_steps": pi_measure.nonmonotonic_steps(table, period_ps),
    }


# ----------------------------------------------------------------------------
# Run 2: pulse response at the slicer input, and the pad capacitance
# ----------------------------------------------------------------------------
def slicers(clock_nodes):
    return "\n".join(f"Xs{index} dq_in vref {clock} s{index} s{index}b vdd 0 sa_slicer"
                     for index, clock in enumerate(clock_nodes))


def pulse_bits():
    """Zeros, one 1 at PULSE_START, zeros to the end of the record."""
    count = int(round((PULSE_START + PULSE_LENGTH) / UI)) + 2
    bits = np.zeros(count, dtype=int)
    bits[int(round(PULSE_START / UI))] = 1
    return bits


def admittance_readout(label):
    lines = [f"let pad_{part}_{label} = {expression}"
             for part, expression in [("ire", "real(-i(vpad))"), ("iim", "imag(-i(vpad))"),
                                      ("vre", "real(v(pad))"), ("vim", "imag(v(pad))")]]
    lines.append(f"print pad_ire_{label} pad_iim_{label} pad_vre_{label} pad_vim_{label}")
    return "\n".join(lines) + "\n"


def capacitance_from_log(log, label):
    names = [f"pad_{part}_{label}" for part in ("ire", "iim", "vre", "vim")]
    found = ngspice.measures(log, names)
    current = complex(found[names[0]], found[names[1]])
    voltage = complex(found[names[2]], found[names[3]])
    return capacitance_from_admittance(PAD_FREQUENCY, current, voltage)


# The slicer clocks are held low: clocked, their kickback would put their own
# decisions into the response, and their input load moves by a few
# femtofarads behind the pad's series resistor.
def pulse_deck(corner, odt_code):
    stop = PULSE_START + PULSE_LENGTH + 2 * PULSE_STEP
    bias = VREF_RATIO * corner.vddq
    return f"""duffel-phase block run: pulse response and pad capacitance, corner {corner.name}
{includes(corner, ["bench/channel.spice", "bench/dram.spice"])}

{supplies(corner)}
Ven en 0 1
{stimulus.nrz_source("Vdq", "dq_src", 0, pulse_bits(), UI, DATA_EDGE, 0.0, corner.vddq)}
Xdram dq_pin dq_src en dram_driver
Xline dq_pin line_out channel
Rlink line_out pad 1m

{dq_pad_network(odt_code)}
Vsclk sclk 0 0
{slicers(["sclk"] * 4)}

* the pad alone for the .ac runs
Vpad pad_ac 0 DC {bias:.6g} AC 1
Rac  pad_ac pad 1e12

.option klu
.control
tran {PULSE_STEP * 1e12:.0f}p {stop * 1e9:.3f}n
wrdata pulse.txt v(dq_in) v(vref)
alter Rlink = 1e12
alter Rac = 1m
ac lin 1 {PAD_FREQUENCY:g} {PAD_FREQUENCY:g}
{admittance_readout("low")}alter Vsclk dc = {corner.vdd}
ac lin 1 {PAD_FREQUENCY:g} {PAD_FREQUENCY:g}
{admittance_readout("high")}.endc
.end
"""


def pulse_response(time, difference, start, step, count, zero_window):
    """Level before the pulse, and the pulse sampled every STEP from START.

    DIFFERENCE is v(dq_in) - v(vref); ZERO_WINDOW (start, end) lies in the
    long run of zeros before the pulse reaches the pad.
    """
    time, difference = _record(time, difference)
    low, high = zero_window
    inside = (time >= low) & (time <= high)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two samples in the zero window")
    instants = start + step * np.arange(count)
    if low < time[0] or instants[-1] > time[-1]:
        raise MeasureError("the zero window or the pulse record lies outside the run")
    zero = float(np.mean(difference[inside]))
    return zero, np.interp(instants, time, difference) - zero


def capacitance_from_admittance(frequency, current, voltage):
    """C = Im(I/V)/omega for the complex CURRENT driven into a node at VOLTAGE."""
    if not np.isfinite(frequency) or not frequency > 0:
        raise MeasureError(f"frequency must be positive, not {frequency}")
    if voltage == 0 or not (np.isfinite(current) and np.isfinite(voltage)):
        raise MeasureError("current and voltage must be finite, the voltage non-zero")
    return (complex(current) / complex(voltage)).imag / (2 * math.pi * frequency)


def pulse_figures(corner, folder, log):
    time, wave = ngspice.read_wrdata(Path(folder) / "pulse.txt", ["dq_in", "vref"])
    count = int(round(PULSE_LENGTH / PULSE_STEP))
    zero, samples = pulse_response(time, wave["dq_in"] - wave["vref"], PULSE_START, PULSE_STEP,
                                   count, (0.2e-9, PULSE_START))
    peak = int(np.argmax(samples))
    tail = float(np.max(np.abs(samples[-count // 10:])))
    if samples[peak] <= 0:
        raise MeasureError("the pulse response has no positive main cursor")

    capacitance = [capacitance_from_log(log, state) for state in ("low", "high")]
    return {
        "level_zero_mv":    zero * 1e3,
        "pulse_step_ps":    PULSE_STEP * 1e12,
        "pulse_count":      count,
        "pulse_mv":         samples * 1e3,
        "pulse_main_mv":    samples[peak] * 1e3,
        "pulse_peak_ps":    peak * PULSE_STEP * 1e12,
        "pulse_tail_mv":    tail * 1e3,
        "pad_cap_ff":       max(capacitance) * 1e15,
    }


# ----------------------------------------------------------------------------
# Run 3: slicer offset, sampling instant, aperture and resolution
# ----------------------------------------------------------------------------
def slicer_clock_sources(corner, rise, fall):
    """The four slicer clocks through 50 ohm with CK's own edges; the slicer
    under test (ck000) rises at SLICER_EDGE_AT and a whole period before."""
    ramp_up, ramp_down = rise / 0.6, fall / 0.6
    width = PERIOD / 2 - (ramp_up + ramp_down) / 2
    lines = []
    for index, node in enumerate(["ck000", "ck090", "ck180", "ck270"]):
        crossing = (SLICER_EDGE_AT + index * PERIOD / 4) % PERIOD
        lines.append(f"Vclock{index} {node}_src 0 PULSE(0 {corner.vdd} {crossing - ramp_up / 2:.6g} "
                     f"{ramp_up:.6g} {ramp_down:.6g} {width:.6g} {PERIOD:.6g})")
        lines.append(f"Rclock{index} {node}_src {node} {CLOCK_OHMS}")
    return "\n".join(lines)


def trial_block(kind, label, variable, update):
    """Control lines of one bisection trial: run, read the decision of the
    slicer under test, echo it, and move the bracket.

    Vectors made after a tran live in its plot, so each result is carried
    back to the const plot through a string variable before it is tested.
    """
    return (f"    tran {SLICER_STEP} {SLICER_STOP:.6g} 0 {SLICER_MAX_STEP}\n"
            "    let qend = v(s0)[length(v(s0)) - 1]\n"
            "    let qbend = v(s0b)[length(v(s0b)) - 1]\n"
            "    set qtext = \"$&qend\"\n"
            "    set qbtext = \"$&qbend\"\n"
            "    setplot const\n"
            "    let qlast = $qtext\n"
            "    let qblast = $qbtext\n"
            f"    echo trial {kind} {label} $&{variable} $&qlast $&qblast\n"
            f"{update}"
            "    destroy all\n"
            "    let step = step + 1\n"
            "  end\n")


def driver_deck(corner):
    """The driver alone with OE low, for its capacitance at the pad."""
    return f"""duffel-phase block run: driver capacitance with OE low, corner {corner.name}
{includes(corner)}

{supplies(corner)}
Vpad pad 0 DC {VREF_RATIO * corner.vddq:.6g} AC 1
Xdrv 0 0 0 0 0 0 0 0 0 pad vddq vdd 0 dq_drv

.control
ac lin 1 {PAD_FREQUENCY:g} {PAD_FREQUENCY:g}
{admittance_readout("driver")}.endc
.end
"""


# The driver is static with OE low, and 116 transistors evaluated at every
# step cost half of each slicer trial, so it stands here as its own
# capacitance at the pad, measured at the corner by the driver deck.
def slicer_deck(corner, odt_code, rise, fall, driver_ff):
    vq = corner.vddq
    # source level that puts the pad at VREF against the ODT's target
    guess = VREF_RATIO * vq - (1 - VREF_RATIO) * vq * LINE_OHMS / trim.ODT_TARGET
    probe_low, probe_high = guess - 0.1, guess + 0.1
    preset_end = SLICER_EDGE_AT - PERIOD * 3 / 4
    net_at = SLICER_EDGE_AT + PERIOD / 8
    pulse_tail = "10n 20n"
    resolve_stop = SLICER_STOP + (RESOLVE_FLIPS - 1) * PERIOD
    return f"""duffel-phase block run: slicer with the slice's input networks, corner {corner.name}
{includes(corner)}

{supplies(corner)}
{slicer_clock_sources(corner, rise, fall)}

* pad source at the channel's impedance level: trip level, preset and step
Vtrip trip_a 0 DC {guess:.6g}
Vpre  trip_b trip_a PULSE(0 0 {preset_end:.6g} 50p 50p {pulse_tail})
Vstep src    trip_b PULSE(0 0 0 {STEP_EDGE:.6g} {STEP_EDGE:.6g} {pulse_tail})
Rline src pad {LINE_OHMS}

{pad_instance("pad", "pad", "dq_in", odt_code)}
Cdriver pad 0 {driver_ff:.4g}f
Xvref vref vddq 0 vref_gen
Cw_dq_in dq_in 0 {WIRE_DQ_IN_FF}f
Cw_vref  vref  0 {WIRE_VREF_FF}f
{slicers(["ck000", "ck090", "ck180", "ck270"])}
Cw_q  s0  0 3f
Cw_qb s0b 0 3f

.option klu
.control
* DC transfer of the pad network
dc Vtrip {guess - 0.45:.6g} {guess + 0.45:.6g} 0.005
wrdata slicer_dc.txt v(dq_in) v(vref)

* gain and zero crossing from two operating points
alter Vtrip dc = {probe_low:.6g}
op
let below = v(dq_in) - v(vref)
set belowtext = "$&below"
alter Vtrip dc = {probe_high:.6g}
op
let above = v(dq_in) - v(vref)
set abovetext = "$&above"
setplot const
let below = $belowtext
let above = $abovetext
let gain = (above - below) / {probe_high - probe_low:.6g}
let centre = {probe_low:.6g} - below / gain
echo gain $&gain $&centre
destroy all

* offset: bisection on the pad level after a preset of either sign
let tripsum = 0
foreach sign 1 -1
  let preset = $sign * {PRESET} / gain
  alter @Vpre[pulse] = [ $&preset 0 {preset_end:.6g} 50p 50p {pulse_tail} ]
  let low = centre - {OFFSET_RANGE} / gain
  let high = centre + {OFFSET_RANGE} / gain
  let step = 0
  while step < {OFFSET_STEPS}
    let level = (low + high) / 2
    alter Vtrip dc = $&level
{trial_block("offset", "$sign", "level", '''    if qlast > qblast
      let high = level
    else
      let low = level
    end
''')}  let tripsum = tripsum + (low + high) / 2
end
let trip = tripsum / 2
alter @Vpre[pulse] = [ 0 0 {preset_end:.6g} 50p 50p {pulse_tail} ]
alter Vtrip dc = $&trip
echo trip $&trip

* sampling instant and aperture: bisection on the time of a step that puts
* the given fraction of its swing above the trip level
foreach ratio {" ".join(f"{ratio:g}" for ratio in RATIOS)}
  let rise = $ratio * {APERTURE_SWING} / gain
  let fall = ($ratio - 1) * {APERTURE_SWING} / gain
  let low = {SLICER_EDGE_AT - APERTURE_RANGE:.6g}
  let high = {SLICER_EDGE_AT + APERTURE_RANGE:.6g}
  let step = 0
  while step < {APERTURE_STEPS}
    let at = (low + high) / 2
    let start = at - {STEP_EDGE / 2:.6g}
    alter @Vstep[pulse] = [ $&fall $&rise $&start {STEP_EDGE:.6g} {STEP_EDGE:.6g} {pulse_tail} ]
{trial_block("aperture", "$ratio", "at", '''    if qlast > qblast
      let low = at
    else
      let high = at
    end
''')}end

* a large step between clock edges for the pad-to-slicer delay
let rise = {NET_SWING / 2} / gain
let fall = -{NET_SWING / 2} / gain
alter @Vstep[pulse] = [ $&fall $&rise {net_at - STEP_EDGE / 2:.6g} {STEP_EDGE:.6g} {STEP_EDGE:.6g} {pulse_tail} ]
tran {SLICER_STEP} {SLICER_STOP:.6g} 0 {SLICER_MAX_STEP}
wrdata slicer_net.txt v(src) v(dq_in) v(vref) v(ck000)
setplot const
destroy all

* resolution: the input steps across the trip level every period
let rise = {RESOLVE_SWING} / gain
let fall = -{RESOLVE_SWING} / gain
alter @Vstep[pulse] = [ $&fall $&rise {SLICER_EDGE_AT - PERIOD / 2 - 25e-12:.6g} 50p 50p {PERIOD - 50e-12:.6g} {2 * PERIOD:.6g} ]
tran {SLICER_STEP} {resolve_stop:.6g} 0 {SLICER_MAX_STEP}
wrdata slicer_resolve.txt v(ck000) v(s0) v(s0b) v(dq_in) v(vref)
.endc
.end
"""


def parse_trials(log, vdd):
    """Trials from the log as {(kind, label): [(value, decision), ...]}.

    Each line reads 'trial KIND LABEL VALUE Q QB'. The decision is +1 for Q
    high and -1 for QB high; outputs closer than DECIDED x VDD fail.
    """
    trials = {}
    for line in log.splitlines():
        if not line.startswith("trial "):
            continue
        fields = line.split()
        if len(fields) != 6:
            raise MeasureError(f"garbled trial line: {line!r}")
        try:
            value, q, qb = (float(text) for text in fields[3:])
        except ValueError as error:
            raise MeasureError(f"garbled trial line: {line!r}") from error
        if abs(q - qb) < DECIDED * vdd:
            raise MeasureError(f"undecided trial at {value:.6g}: Q {q:.3g} V, QB {qb:.3g} V")
        trials.setdefault((fields[1], fields[2]), []).append((value, 1 if q > qb else -1))
    if not trials:
        raise MeasureError("no trials in the log")
    return trials


def flip_point(trials, resolution, rising=True):
    """Value at which the decision flips, from the trials of a bisection.

    RISING: -1 below the flip and +1 above it, else the other way round. The
    last value of each decision must bracket the flip within RESOLUTION.
    """
    sign = 1 if rising else -1
    below = [value for value, decision in trials if decision == -sign]
    above = [value for value, decision in trials if decision == sign]
    if not below or not above:
        raise MeasureError("the bisection did not bracket the flip")
    low, high = max(below), min(above)
    if low >= high:
        raise MeasureError(f"decisions not monotonic between {low:.6g} and {high:.6g}")
    if high - low > resolution:
        raise MeasureError(f"bracket {high - low:.3g} is wider than {resolution:.3g}")
    return (low + high) / 2


def probability_points(times, fractions, levels=(0.1, 0.5, 0.9)):
    """Times at which a monotonic probability curve passes LEVELS, interpolated.

    The curve may rise or fall with time; it must span every level.
    """
    times = np.asarray(times, dtype=float)
    fractions = np.asarray(fractions, dtype=float)
    if times.ndim != 1 or times.shape != fractions.shape or times.size < 2:
        raise MeasureError("times and fractions must be 1-D arrays of one length, at least 2")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(fractions))):
        raise MeasureError("a time or fraction is not finite")
    order = np.argsort(fractions)
    fractions, times = fractions[order], times[order]
    if np.any(np.diff(fractions) <= 0):
        raise MeasureError("the fractions repeat")
    steps = np.diff(times)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("the probability curve is not monotonic in time")
    if min(levels) < fractions[0] or max(levels) > fractions[-1]:
        raise MeasureError("the curve does not span the levels")
    return [float(np.interp(level, fractions, times)) for level in levels]


def step_crossing(time, signal, before, after, start):
    """First crossing after START of the midpoint between BEFORE and AFTER,
    and the 10 to 90 % time of the transition."""
    time, signal = _record(time, signal)
    if after == before:
        raise MeasureError("the step has no height")
    normal = (signal - before) / (after - before)
    keep = time >= start
    marks = []
    for level in (0.1, 0.5, 0.9):
        found = pi_measure.rising_crossings(time[keep], normal[keep], level)
        if found.size == 0:
            raise MeasureError(f"the step never reaches {level:.0%} of its height")
        marks.append(found[0])
    return marks[1], marks[2] - marks[0]


def output_delays(time, clock, q, qb, vdd, edges, signs):
    """Clock crossing to the rising output at 90 % of VDD, for each decision.

    EDGES are approximate clock edge times; SIGNS the decision at each (+1
    Q high, -1 QB high).
    """
    if len(edges) != len(signs) or not edges:
        raise MeasureError("one sign is needed for each edge")
    crossings = pi_measure.rising_crossings(time, clock, vdd / 2)
    delays = []
    for edge, sign in zip(edges, signs):
        near = crossings[np.abs(crossings - edge) < PERIOD / 4]
        if near.size != 1:
            raise MeasureError(f"{near.size} clock crossings near {edge * 1e9:.3f} ns")
        output = q if sign > 0 else qb
        rises = pi_measure.rising_crossings(time, output, 0.9 * vdd)
        rises = rises[(rises > near[0]) & (rises < near[0] + PERIOD / 2)]
        if rises.size == 0:
            raise MeasureError(f"no full output within half a period of {near[0] * 1e9:.3f} ns")
        delays.append(rises[0] - near[0])
    return delays


def slicer_figures(corner, folder, log):
    folder = Path(folder)
    vdd = corner.vdd
    trials = parse_trials(log, vdd)
    gains = re.findall(r"^gain\s+(\S+)\s+(\S+)", log, re.MULTILINE)
    if len(gains) != 1:
        raise MeasureError("no gain line in the slicer log")
    gain = float(gains[0][0])
    if not 0.2 < gain < 1:
        raise MeasureError(f"pad-to-slicer gain {gain:.3g} is implausible")

    # offset, on the pad network's DC transfer
    sweep, wave = ngspice.read_wrdata(folder / "slicer_dc.txt", ["dq_in", "vref"])
    difference = wave["dq_in"] - wave["vref"]
    if np.any(np.diff(difference) <= 0):
        raise MeasureError("the pad network's DC transfer is not monotonic")
    resolution = 2 * OFFSET_RANGE / gain / 2 ** OFFSET_STEPS * 1.05
    trips = {}
    for label in ("1", "-1"):
        if len(trials.get(("offset", label), [])) != OFFSET_STEPS:
            raise MeasureError(f"expected {OFFSET_STEPS} offset trials after preset {label}")
        level = flip_point(trials[("offset", label)], resolution, rising=True)
        trips[label] = float(np.interp(level, sweep, difference))
    offset = (trips["1"] + trips["-1"]) / 2
    source_trip = float(np.interp(offset, difference, sweep))

    # sampling instant and aperture, in source time
    resolution = 2 * APERTURE_RANGE / 2 ** APERTURE_STEPS * 1.05
    flips = []
    for ratio in RATIOS:
        key = ("aperture", f"{ratio:g}")
        if len(trials.get(key, [])) != APERTURE_STEPS:
            raise MeasureError(f"expected {APERTURE_STEPS} aperture trials at {ratio:g}")
        flips.append(flip_point(trials[key], resolution, rising=False))
    early, middle, late = probability_points(flips, RATIOS)

    # pad-to-slicer delay and the input edge
    time, wave = ngspice.read_wrdata(folder / "slicer_net.txt", ["src", "dq_in", "vref", "ck000"])
    swing = NET_SWING / 2 / gain
    before = float(np.interp(source_trip - swing, sweep, difference))
    after = float(np.interp(source_trip + swing, sweep, difference))
    net_at = SLICER_EDGE_AT + PERIOD / 8
    arrival, input_edge = step_crossing(time, wave["dq_in"] - wave["vref"], before, after,
                                        net_at - PERIOD / 8)
    clock = pi_measure.rising_crossings(time, wave["ck000"], vdd / 2)
    clock = clock[np.abs(clock - SLICER_EDGE_AT) < PERIOD / 4]
    if clock.size != 1:
        raise MeasureError("no clock crossing of the slicer under test at its decision edge")
    raw = late - early
    if raw <= 0:
        raise MeasureError(f"the 90 % point lies {-raw * 1e12:.1f} ps before the 10 % point")

    # resolution
    time, wave = ngspice.read_wrdata(folder / "slicer_resolve.txt", ["ck000", "q", "qb", "dq_in", "vref"])
    edges = [SLICER_EDGE_AT + index * PERIOD for index in range(RESOLVE_FLIPS)]
    signs = [1 if index % 2 == 0 else -1 for index in range(RESOLVE_FLIPS)]
    delays = output_delays(time, wave["ck000"], wave["q"], wave["qb"], vdd, edges, signs)
    return {
        "slicer_offset_mv":       offset * 1e3,
        "slicer_hysteresis_mv":   (trips["1"] - trips["-1"]) * 1e3,
        "slicer_delay_ps":        (middle + arrival - net_at - clock[0]) * 1e12,
        "slicer_aperture_ps":     math.sqrt(max(raw ** 2 - input_edge ** 2, 0.0)) * 1e12,
        "slicer_aperture_raw_ps": raw * 1e12,
        "slicer_input_edge_ps":   input_edge * 1e12,
        "slicer_resolve_ps":      max(delays) * 1e12,
        "pad_to_slicer_gain":     gain,
    }


# ----------------------------------------------------------------------------
# Run 4: strobe path, opening delay and shortest opening low
# ----------------------------------------------------------------------------
def strobe_bits():
    return [0, 0] + [1, 0] * STROBE_CYCLES


def strobe_path(prefix, true_pin, comp_pin, enable, odt_code):
    return "\n".join([
        pad_instance(f"pad_{prefix}t", true_pin, f"{prefix}_true", odt_code),
        pad_instance(f"pad_{prefix}c", comp_pin, f"{prefix}_comp", odt_code),
        f"Xrx_{prefix} {prefix}_true {prefix}_comp {prefix}_dqs vdd 0 dqs_rx",
        f"Cw_{prefix}_dqs {prefix}_dqs 0 8f",
        f"Xgate_{prefix} {prefix}_dqs {enable} {prefix}_open vdd 0 dqs_gate",
        f"Cload_{prefix}_open {prefix}_open 0 5f",
    ])


def strobe_open_deck(corner, odt_code):
    """DRAM pins through the channels, undriven until the preamble."""
    vq, vdd = corner.vddq, corner.vdd
    bits = strobe_bits()
    stop = STROBE_START + len(bits) * UI + 1e-9
    return f"""duffel-phase block run: strobe opening delay, corner {corner.name}
{includes(corner, ["bench/channel.spice", "bench/dram.spice"])}

{supplies(corner)}
Ven_dqs en_dqs 0 PWL(0 0 {(STROBE_START - STROBE_RAMP) * 1e12:.0f}p 0 {STROBE_START * 1e12:.0f}p 1)
{stimulus.nrz_source("Vdqs", "dqs_src", 0, bits, UI, CLOCK_EDGE, 0.0, vq, STROBE_START, idle=0.0)}
{stimulus.nrz_source("Vdqsb", "dqsb_src", 0, [1 - bit for bit in bits], UI, CLOCK_EDGE, 0.0, vq, STROBE_START, idle=vq)}
Xdram_dqs  dqs_pin  dqs_src  en_dqs dram_driver
Xdram_dqsb dqsb_pin dqsb_src en_dqs dram_driver
Xline_dqs  dqs_pin  dqs_pad  channel
Xline_dqsb dqsb_pin dqsb_pad channel
Ven_open en_open_src 0 PWL(0 0 {STROBE_ARM * 1e12:.0f}p 0 {STROBE_ARM * 1e12 + 100:.0f}p {vdd})
Ren_open en_open_src en_open 1k
{strobe_path("open", "dqs_pad", "dqsb_pad", "en_open", odt_code)}

.option klu
.control
tran 5p {stop:.6g}
wrdata strobe_open.txt v(open_true,open_comp) v(open_open) v(open_dqs)
.endc
.end
"""


def strobe_low_deck(corner, odt_code):
    """Bisection on one low of a driven strobe (DQS# high meanwhile), from
    40 ohm pins, judged by the low time at the gate's input."""
    vq, vdd = corner.vddq, corner.vdd
    ramp = CLOCK_EDGE / 0.6
    fall = LOW_FALL - ramp / 2
    stop = LOW_FALL + LOW_RANGE[1] + 1.2e-9
    period = 40e-9

    def sources(hold):
        return (f"alter @Vlow_t[pulse] = [ {vq} 0 {fall:.6g} {ramp:.6g} {ramp:.6g} {hold} {period:.6g} ]\n"
                f"alter @Vlow_c[pulse] = [ 0 {vq} {fall:.6g} {ramp:.6g} {ramp:.6g} {hold} {period:.6g} ]\n")

    def final(side):
        return (f"let hold = {side} - {ramp:.6g}\n"
                + sources("$&hold")
                + f"tran 5p {stop:.6g}\n"
                f"wrdata strobe_low_{side}.txt v(low_dqs) v(low_open)\n"
                "setplot const\n"
                "destroy all\n")

    return f"""duffel-phase block run: strobe low time, corner {corner.name}
{includes(corner)}

{supplies(corner)}
Vlow_t low_t_src 0 PULSE({vq} {vq} {fall:.6g} {ramp:.6g} {ramp:.6g} 1n {period:.6g})
Vlow_c low_c_src 0 PULSE(0 0 {fall:.6g} {ramp:.6g} {ramp:.6g} 1n {period:.6g})
Rlow_t low_t_src low_t_pin 40
Rlow_c low_c_src low_c_pin 40
Clow_t low_t_pin 0 250f
Clow_c low_c_pin 0 250f
Ven_low en_low_src 0 PULSE(0 {vdd} {LOW_ARM:.6g} 50p 50p {period / 2:.6g} {period:.6g})
Ren_low en_low_src en_low 1k
{strobe_path("low", "low_t_pin", "low_c_pin", "en_low", odt_code)}

.option klu
.control
let low = {LOW_RANGE[0]:.6g}
let high = {LOW_RANGE[1]:.6g}
let step = 0
while step < {LOW_STEPS}
  let width = (low + high) / 2
  let hold = width - {ramp:.6g}
{sources("$&hold")}  tran 5p {stop:.6g}
  let oend = v(low_open)[length(v(low_open)) - 1]
  set otext = "$&oend"
  setplot const
  let olast = $otext
  echo trial strobe low $&width $&olast {vdd / 2:.6g}
  if olast > {vdd / 2:.6g}
    let high = width
  else
    let low = width
  end
  destroy all
  let step = step + 1
end
{final("low")}{final("high")}.endc
.end
"""


def strobe_figures(corner, folder, low_log):
    folder = Path(folder)
    vdd = corner.vdd
    band = (0.3 * vdd, 0.7 * vdd)

    # opening delay
    time, wave = ngspice.read_wrdata(folder / "strobe_open.txt", ["differential", "open", "dqs"])
    open_rises = strobe_measure.rising_edges(time, wave["open"], *band)
    falls = strobe_measure.falling_edges(time, wave["differential"], -0.2, 0.2)
    rises = strobe_measure.rising_edges(time, wave["differential"], -0.2, 0.2)
    if strobe_measure.count_in(open_rises, 0.0, STROBE_START - STROBE_RAMP):
        raise MeasureError("the gate opened before the strobe was driven")
    _, delay = strobe_measure.open_delay(falls, rises, open_rises, STROBE_START - STROBE_RAMP)
    if delay is None or delay < 0:
        raise MeasureError("the gate did not open on the first strobe rise after the preamble")

    # shortest opening low, at the gate's input
    trials = parse_trials(low_log, vdd)
    steps = trials.get(("strobe", "low"), [])
    if len(steps) != LOW_STEPS:
        raise MeasureError(f"expected {LOW_STEPS} low-time trials, found {len(steps)}")
    flip_point(steps, (LOW_RANGE[1] - LOW_RANGE[0]) / 2 ** LOW_STEPS * 1.05, rising=True)
    widths, opened = [], []
    for side in ("low", "high"):
        time, wave = ngspice.read_wrdata(folder / f"strobe_low_{side}.txt", ["dqs", "open"])
        fall = strobe_measure.first_after(strobe_measure.falling_edges(time, wave["dqs"], *band), LOW_ARM)
        if fall is None:
            raise MeasureError(f"no DQS low at the gate in the {side} trial")
        rise = strobe_measure.first_after(strobe_measure.rising_edges(time, wave["dqs"], *band), fall)
        if rise is None:
            raise MeasureError(f"DQS stays low at the gate in the {side} trial")
        widths.append(rise - fall)
        opened.append(int(strobe_measure.count_in(strobe_measure.rising_edges(time, wave["open"], *band),
                                                   fall, time[-1] + 1) > 0))
    return {
        "strobe_open_delay_ps": delay * 1e12,
        "strobe_low_min_ps":    strobe_measure.shortest_opening(widths, opened) * 1e12,
    }


# ----------------------------------------------------------------------------
# All runs at one corner
# ----------------------------------------------------------------------------
def _run(name, deck, folder):
    """One deck in a worker; returns its log and the CPU seconds of its ngspice."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = ngspice.run(deck, name, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return log, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def block_runs(corner, report=print, workers=WORKERS):
    """Every block run at CORNER, at most WORKERS ngspice runs at once.

    Returns the figures and the CPU seconds of each run. The slicer run
    takes CK's edge rates from the PI run, so it starts when that ends.
    """
    check_ports(corner.netlist)
    folder = corner.folder
    cpu = {}

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    odt = trim.odt_code(corner)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu["trim_odt"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    report(f"blockruns: {trim.describe(odt=odt)}")
    report(f"blockruns: {'trim_odt':<14} {cpu['trim_odt']:7.1f} CPU s")

    figures = {"ui_ps": UI * 1e12, "odt_code": odt.code}
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        def submit(name, deck):
            return name, pool.submit(_run, name, deck, folder)

        def collect(job):
            name, future = job
            try:
                log, seconds = future.result()
            except BaseException:
                pool.shutdown(wait=False, cancel_futures=True)
                raise
            cpu[name] = seconds
            report(f"blockruns: {name:<14} {seconds:7.1f} CPU s")
            return log

        driver_job = submit("driver", driver_deck(corner))
        pi_jobs = [submit(name, deck) for name, deck in pi_decks(corner)]
        pulse_job = submit("pulse", pulse_deck(corner, odt.code))
        open_job = submit("strobe_open", strobe_open_deck(corner, odt.code))
        low_job = submit("strobe_low", strobe_low_deck(corner, odt.code))

        figures["driver_cap_ff"] = capacitance_from_log(collect(driver_job), "driver") * 1e15
        for job in pi_jobs:
            collect(job)
        figures.update(pi_figures(corner, folder))
        slicer_job = submit("slicer", slicer_deck(corner, odt.code, figures["ck_rise_ps"] * 1e-12,
                                                  figures["ck_fall_ps"] * 1e-12,
                                                  figures["driver_cap_ff"]))
        figures.update(pulse_figures(corner, folder, collect(pulse_job)))
        collect(open_job)
        figures.update(strobe_figures(corner, folder, collect(low_job)))
        figures.update(slicer_figures(corner, folder, collect(slicer_job)))

    figures["blockruns_cpu_seconds"] = sum(cpu.values())
    report(f"blockruns: total          {figures['blockruns_cpu_seconds']:7.1f} CPU s")
    return figures, cpu


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
SCALARS = ["ui_ps", "pi_update_edges", "clkbuf_duty_pct", "clkbuf_delay_ps",
           "clock_jitter_rms_ps", "slicer_offset_mv", "slicer_delay_ps", "slicer_aperture_ps",
           "slicer_resolve_ps", "level_zero_mv", "pulse_step_ps", "pulse_count",
           "strobe_open_delay_ps", "strobe_low_min_ps", "rclk_delay_ps", "pad_cap_ff"]
WHOLE = {"pi_update_edges", "pulse_count"}
GENERATOR = "# generated by scripts/duffel/blockruns.py"


def write_params(path, figures, note=None):
    """The model parameter file from the block-run FIGURES."""
    missing = [name for name in SCALARS + ["pi_phase_ps", "pulse_mv"] if name not in figures]
    if missing:
        raise MeasureError("figures missing: " + ", ".join(missing))
    lines = [GENERATOR] + ([f"# {note}"] if note else [])
    for name in SCALARS:
        value = float(figures[name])
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        if name in WHOLE:
            if value != round(value) or value < 0:
                raise MeasureError(f"{name} = {value} is not a whole number")
            lines.append(f"{name:<24} {int(round(value))}")
        else:
            lines.append(f"{name:<24} {value:.6g}")
    phases = np.asarray(figures["pi_phase_ps"], dtype=float)
    if phases.shape != (CODES,) or not np.all((phases >= 0) & (phases < PERIOD * 1e12)):
        raise MeasureError(f"the PI table needs {CODES} phases in [0, {PERIOD * 1e12:g}) ps")
    lines += [f"pi_phase_ps_{code:<12} {phase:.3f}" for code, phase in enumerate(phases)]
    pulse = np.asarray(figures["pulse_mv"], dtype=float)
    if pulse.ndim != 1 or pulse.size != int(figures["pulse_count"]) or not np.all(np.isfinite(pulse)):
        raise MeasureError("pulse_mv does not hold pulse_count finite samples")
    lines += [f"pulse_mv_{index:<15} {value:.6f}" for index, value in enumerate(pulse)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """The scalars, 'pi_phase_ps' (64) and 'pulse_mv' (pulse_count) of a parameter file."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} does not exist")
    scalars, phases, pulse = {}, {}, {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path} line {number} is not 'name value': {line!r}")
        name, text = fields
        try:
            value = float(text)
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {text!r} is not a number") from error
        if not math.isfinite(value):
            raise MeasureError(f"{path} line {number}: {name} is not finite")
        match = re.fullmatch(r"(pi_phase_ps|pulse_mv)_(0|[1-9]\d*)", name)
        if match:
            table = phases if match.group(1) == "pi_phase_ps" else pulse
            index = int(match.group(2))
            if index in table:
                raise MeasureError(f"{path}: {name} given twice")
            table[index] = value
        elif name in SCALARS:
            if name in scalars:
                raise MeasureError(f"{path}: {name} given twice")
            scalars[name] = value
        else:
            raise MeasureError(f"{path}: unknown parameter {name}")
    missing = [name for name in SCALARS if name not in scalars]
    if missing:
        raise MeasureError(f"{path}: missing " + ", ".join(missing))
    count = int(scalars["pulse_count"])
    if sorted(phases) != list(range(CODES)):
        raise MeasureError(f"{path}: the PI table must hold codes 0 to {CODES - 1}")
    if sorted(pulse) != list(range(count)):
        raise MeasureError(f"{path}: the pulse must hold samples 0 to {count - 1}")
    scalars["pi_phase_ps"] = np.array([phases[code] for code in range(CODES)])
    scalars["pulse_mv"] = np.array([pulse[index] for index in range(count)])
    return scalars
