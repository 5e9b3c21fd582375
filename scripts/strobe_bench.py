#!/usr/bin/env python3
# ============================================================================
# strobe_bench.py   DQS receiver and gate on a ringing VDDQ
# ============================================================================
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import ngspice                      # noqa: E402
from duffel import strobe_measure as measure    # noqa: E402

PARTS = ROOT / "bench" / "strobe_parts.spice"

# ----------------------------------------------------------------------------
# Timing (ns)
# ----------------------------------------------------------------------------
ENABLE_AT      = 10.0
UNDRIVEN       = 1000.0
PREAMBLE_AT    = ENABLE_AT + UNDRIVEN
PREAMBLE       = 1.0
HALF_PERIOD    = 0.5
TOGGLES        = 8
STOP_AT        = PREAMBLE_AT + PREAMBLE + 2 * HALF_PERIOD * TOGGLES + 2.0
EDGE           = 80e-3 / 0.6      # 80 ps from 20 to 80 %
RELEASE_LEAD   = 0.5              # driver connects this long before the preamble
OPEN_LIMIT     = 0.5

# ----------------------------------------------------------------------------
# Neighbour loads
# ----------------------------------------------------------------------------
NEIGHBOURS     = 8
LOAD_CURRENT   = 18e-3
LOAD_EDGE      = 0.1
UNIT_INTERVAL  = 0.5
RING_SETTLED   = 100.0

# ----------------------------------------------------------------------------
# Receiver trip ramps (V, ns)
# ----------------------------------------------------------------------------
TRIP_HIGH      = 0.2
TRIP_LOW       = -0.8
TRIP_HOLD      = 10.0
TRIP_RAMP      = 200.0

# ----------------------------------------------------------------------------
# Low-time sweep (ns)
# ----------------------------------------------------------------------------
SEARCH_FIRST   = np.round(np.linspace(0.15, 1.05, 7), 3)
SEARCH_POINTS  = 4
SEARCH_ROUNDS  = 3                # 6 ps between the last two widths
SWEEP_SLOT     = 6.0
SWEEP_LOW_AT   = 3.0


def pwl(points):
    return " ".join(f"{time:.4f}n {value:.6g}" for time, value in points)


def prbs15(seed, count):
    """PRBS-15 (x^15 + x^14 + 1) from a non-zero 15-bit start state."""
    state = seed & 0x7FFF
    if state == 0:
        raise ValueError("PRBS-15 seed must be non-zero")
    bits = []
    for _ in range(count):
        bit = ((state >> 14) ^ (state >> 13)) & 1
        state = ((state << 1) | bit) & 0x7FFF
        bits.append(bit)
    return bits


def load_wave(seed, stop):
    """Current of one neighbour's ODT: LOAD_CURRENT while its DQ is low."""
    bits = prbs15(seed, int(stop / UNIT_INTERVAL) + 1)
    points = [(0.0, LOAD_CURRENT * (1 - bits[0]))]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edge_at = index * UNIT_INTERVAL
            points += [(edge_at, LOAD_CURRENT * (1 - bits[index - 1])),
                       (edge_at + LOAD_EDGE, LOAD_CURRENT * (1 - bits[index]))]
    return pwl(points)


def strobe_waves(vddq):
    """DRAM levels of DQS and DQS#: high until the preamble, DQS one clock
    low, then both toggling at 1 GHz."""
    true_points = [(0.0, vddq), (PREAMBLE_AT, vddq), (PREAMBLE_AT + EDGE, 0.0)]
    complement_points = [(0.0, vddq)]
    level = 0.0
    at = PREAMBLE_AT + PREAMBLE
    for _ in range(2 * TOGGLES):
        true_points += [(at, level), (at + EDGE, vddq - level)]
        complement_points += [(at, vddq - level), (at + EDGE, level)]
        level = vddq - level
        at += HALF_PERIOD
    return pwl(true_points), pwl(complement_points)


def header_and_cells(corner):
    return (f".include {corner.header}\n"
            f".include {corner.netlist}\n"
            f".include {PARTS}\n")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def trip_ramp_times():
    """Start and end of the falling and of the rising differential ramp."""
    fall_start = TRIP_HOLD
    fall_end = fall_start + TRIP_RAMP
    rise_start = fall_end + TRIP_HOLD
    rise_end = rise_start + TRIP_RAMP
    return (fall_start, fall_end), (rise_start, rise_end)


def offset_deck(corner):
    """The receiver's two trip points, read on slow ramps at the VDDQ common
    mode, because its hysteresis makes a DC sweep jump between branches."""
    (fall_start, fall_end), (rise_start, rise_end) = trip_ramp_times()
    ramp = pwl([(0.0, TRIP_HIGH), (fall_start, TRIP_HIGH), (fall_end, TRIP_LOW),
                (rise_start, TRIP_LOW), (rise_end, TRIP_HIGH), (rise_end + TRIP_HOLD, TRIP_HIGH)])
    return f"""strobe receiver trip points at the VDDQ common mode
{header_and_cells(corner)}
Vsupply  vdd    0  {{vdd}}
Vdiff    diff   0  pwl({ramp})
Epos     inp    0  vol='vddq + v(diff) / 2'
Eneg     inn    0  vol='vddq - v(diff) / 2'
Xrx      inp inn out vdd 0  dqs_rx
Cload    out    0  10f
.tran 50p {rise_end + TRIP_HOLD}n
.control
run
wrdata offset.txt v(diff) v(out)
.endc
.end
"""


def strobe_deck(corner):
    vddq = corner.vddq
    loads = "\n".join(
        f"Iload{index}  vddq_die 0  pwl({load_wave(1 + 3001 * index, STOP_AT)})"
        for index in range(NEIGHBOURS))
    true_wave, complement_wave = strobe_waves(vddq)
    release = pwl([(0.0, 0.0), (PREAMBLE_AT - RELEASE_LEAD, 0.0),
                   (PREAMBLE_AT - RELEASE_LEAD + 0.01, 1.0)])
    enable = pwl([(0.0, 0.0), (ENABLE_AT, 0.0), (ENABLE_AT + 0.05, corner.vdd)])
    return f"""strobe path undriven on a ringing VDDQ, then the read preamble
{header_and_cells(corner)}
* board supplies and package
Vvdd     vdd_board   0  {{vdd}}
Vvddq    vddq_board  0  {{vddq}}
Xpackage vdd_board vddq_board 0 vdd_die vddq_die vss_die  strobe_package
Vsense   vdd_die     vdd_blocks  0

* neighbours' ODT on VDDQ
{loads}

* DRAM and lines
Vtrue    level_true  0  pwl({true_wave})
Vcomp    level_comp  0  pwl({complement_wave})
Vrelease release     0  pwl({release})
Xpin_t   level_true release pin_true   strobe_dram_pin
Xpin_c   level_comp release pin_comp   strobe_dram_pin
Xline_t  pin_true  pad_true   strobe_line
Xline_c  pin_comp  pad_comp   strobe_line

* pads, receiver, gate
Xpad_t   pad_true  rx_true  vss_die vdd_die vdd_die vdd_die vdd_die vddq_die vss_die  dq_pad
Xpad_c   pad_comp  rx_comp  vss_die vdd_die vdd_die vdd_die vdd_die vddq_die vss_die  dq_pad
Xrx      rx_true rx_comp dqs vdd_blocks vss_die        dqs_rx
Cw_dqs   dqs  vss_die  8f
Venable  enable_source 0  pwl({enable})
Renable  enable_source gate_en  1k
Xgate    dqs gate_en gate_open vdd_blocks vss_die      dqs_gate
Csync    gate_open vss_die  5f

.tran 10p {STOP_AT}n 0 20p
.control
run
wrdata strobe.txt v(rx_true,rx_comp) v(gate_open,vss_die) v(vddq_die,vss_die) i(Vsense) v(dqs,vss_die)
.endc
.end
"""


def sweep_deck(corner, slots, output):
    """DQS low pulses of the (width, driven) SLOTS, one a slot with the gate
    re-armed in each: driven ones against a driven strobe (DQS# high during
    the pulse), the others as glitches of DQS alone on an undriven strobe."""
    vdd, vddq = corner.vdd, corner.vddq
    low_level = 0.4 * vddq
    true_points, complement_points, enable_points = [(0.0, vddq)], [(0.0, low_level)], [(0.0, 0.0)]
    for index, (width, driven) in enumerate(slots):
        start = index * SWEEP_SLOT
        enable_points += [(start + 0.5, 0.0), (start + 0.55, vdd),
                          (start + SWEEP_SLOT - 0.5, vdd), (start + SWEEP_SLOT - 0.45, 0.0)]
        fall = start + SWEEP_LOW_AT - EDGE / 2
        rise = fall + width
        true_points += [(fall, vddq), (fall + EDGE, low_level), (rise, low_level), (rise + EDGE, vddq)]
        resting = low_level if driven else vddq
        complement_points += [(start + 0.1, complement_points[-1][1]), (start + 0.1 + EDGE, resting)]
        if driven:
            complement_points += [(fall, resting), (fall + EDGE, vddq), (rise, vddq), (rise + EDGE, resting)]
    stop = len(slots) * SWEEP_SLOT
    return f"""strobe gate low-time sweep through the receiver
{header_and_cells(corner)}
Vsupply  vdd  0  {{vdd}}
Vtrue    source_true  0  pwl({pwl(true_points)})
Vcomp    source_comp  0  pwl({pwl(complement_points)})
Rtrue    source_true  rx_true  40
Rcomp    source_comp  rx_comp  40
Ctrue    rx_true  0  250f
Ccomp    rx_comp  0  250f
Xrx      rx_true rx_comp dqs vdd 0  dqs_rx
Cw_dqs   dqs  0  8f
Venable  enable_source 0  pwl({pwl(enable_points)})
Renable  enable_source gate_en  1k
Xgate    dqs gate_en gate_open vdd 0  dqs_gate
Csync    gate_open 0  5f
.tran 5p {stop}n
.control
run
wrdata {output} v(gate_open) v(dqs)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def receiver_trips(corner):
    """Designed offset toward high (rising trip) and the falling trip."""
    ngspice.run(offset_deck(corner), "strobe_offset", corner.folder)
    time, signals = ngspice.read_wrdata(corner.folder / "offset.txt", ["diff", "out"])
    time = time * 1e9
    (fall_start, fall_end), (rise_start, rise_end) = trip_ramp_times()
    falling = (time >= fall_start) & (time <= fall_end)
    rising = (time >= rise_start) & (time <= rise_end)
    threshold = corner.vdd / 2
    offset = measure.offset_toward_high(signals["diff"][rising], signals["out"][rising], threshold)
    fall_trip = measure.falling_trip(signals["diff"][falling], signals["out"][falling], threshold)
    return offset, fall_trip


def strobe_run(corner):
    ngspice.run(strobe_deck(corner), "strobe", corner.folder)
    names = ["differential", "gate_open", "vddq", "sense", "dqs"]
    time, signals = ngspice.read_wrdata(corner.folder / "strobe.txt", names)
    time = time * 1e9
    vdd = corner.vdd
    band = (0.3 * vdd, 0.7 * vdd)

    open_rises = measure.rising_edges(time, signals["gate_open"], *band)
    false_opens = measure.count_in(open_rises, ENABLE_AT, PREAMBLE_AT)

    strobe_band = (-0.2, 0.2)
    strobe_falls = measure.falling_edges(time, signals["differential"], *strobe_band)
    strobe_rises = measure.rising_edges(time, signals["differential"], *strobe_band)
    _, delay = measure.open_delay(strobe_falls, strobe_rises, open_rises, PREAMBLE_AT)
    opened = measure.opened_in_time(delay, OPEN_LIMIT)

    dqs_fall = measure.first_after(measure.falling_edges(time, signals["dqs"], *band), PREAMBLE_AT)
    if dqs_fall is None:
        raise measure.MeasureError("DQS at the gate did not fall in the preamble")
    dqs_rise = measure.first_after(measure.rising_edges(time, signals["dqs"], *band), dqs_fall)
    if dqs_rise is None:
        raise measure.MeasureError("DQS at the gate did not rise after the preamble")

    supply = measure.average(time, signals["sense"], PREAMBLE_AT, STOP_AT - 0.5)
    ring = measure.peak_to_peak(time, signals["vddq"], ENABLE_AT + RING_SETTLED, PREAMBLE_AT)
    return false_opens, opened, delay, dqs_rise - dqs_fall, supply, ring


def sweep_round(corner, name, slots):
    """Run one sweep deck. Returns, for each slot, whether the gate opened
    and the DQS low time at the gate input (None where DQS did not go low)."""
    ngspice.run(sweep_deck(corner, slots, f"{name}.txt"), name, corner.folder)
    time, signals = ngspice.read_wrdata(corner.folder / f"{name}.txt", ["gate_open", "dqs"])
    time = time * 1e9
    band = (0.3 * corner.vdd, 0.7 * corner.vdd)
    open_rises = measure.rising_edges(time, signals["gate_open"], *band)
    dqs_falls = measure.falling_edges(time, signals["dqs"], *band)
    dqs_rises = measure.rising_edges(time, signals["dqs"], *band)

    results = []
    for index in range(len(slots)):
        start, stop = index * SWEEP_SLOT, (index + 1) * SWEEP_SLOT - 0.5
        opened = int(measure.count_in(open_rises, start + SWEEP_LOW_AT - 1.0, stop) > 0)
        fall = measure.first_after(dqs_falls, start + 1.0)
        if fall is None or fall > stop:
            if opened:
                raise measure.MeasureError(f"{name}: gate opened with no DQS low in slot {index}")
            results.append((opened, None))
            continue
        rise = measure.first_after(dqs_rises, fall)
        if rise is None or rise > stop:
            raise measure.MeasureError(f"{name}: DQS stayed low past slot {index}")
        results.append((opened, rise - fall))
    return results


def low_time_threshold(corner):
    """Shortest DQS low at the gate input that opens it, the driven low at
    the pads behind it, and the shortest glitch of DQS alone at the pad of an
    undriven strobe that opens it.

    Each is searched over the pad width: a first round spans the whole range,
    and each further round puts SEARCH_POINTS widths between the last width
    that stayed closed and the next one. Every round is a full simulation,
    and the figures are read from all rounds together.
    """
    driven, glitch = {}, {}
    driven_next = glitch_next = SEARCH_FIRST
    for round_index in range(SEARCH_ROUNDS):
        slots = [(width, True) for width in driven_next] + [(width, False) for width in glitch_next]
        results = sweep_round(corner, f"strobe_sweep{round_index}", slots)
        for (width, is_driven), result in zip(slots, results):
            (driven if is_driven else glitch)[width] = result
        if round_index + 1 < SEARCH_ROUNDS:
            driven_next = np.round(measure.narrowed(*pad_results(driven), SEARCH_POINTS), 4)
            glitch_next = np.round(measure.narrowed(*pad_results(glitch), SEARCH_POINTS), 4)

    pad_widths, pad_opened = pad_results(driven)
    pad_low = measure.shortest_opening(pad_widths, pad_opened)
    gate_low = driven[pad_low][1]
    glitch_low = measure.shortest_opening(*pad_results(glitch))
    return gate_low, pad_low, glitch_low


def pad_results(results):
    """Pad widths in rising order and whether each opened the gate."""
    widths = sorted(results)
    return widths, [results[width][0] for width in widths]


def main():
    try:
        corner = ngspice.corner_from_environment()
        offset, fall_trip = receiver_trips(corner)
        false_opens, opened, delay, preamble_low, supply, ring = strobe_run(corner)
        low_time, pad_low_time, glitch = low_time_threshold(corner)
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"strobe: {error}", file=sys.stderr)
        return 1

    print(f"false_opens = {false_opens}")
    print(f"opened = {opened}")
    if delay is not None:
        print(f"open_delay_ps = {delay * 1e3:.1f}")
    print(f"rx_offset_mv = {offset * 1e3:.2f}")
    print(f"rx_fall_trip_mv = {fall_trip * 1e3:.1f}")
    print(f"supply_ua = {supply * 1e6:.1f}")
    print(f"vddq_ring_mv = {ring * 1e3:.1f}")
    print(f"preamble_low_ps = {preamble_low * 1e3:.0f}")
    print(f"low_time_ps = {low_time * 1e3:.0f}")
    print(f"pad_low_time_ps = {pad_low_time * 1e3:.0f}")
    print(f"glitch_open_ps = {glitch * 1e3:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
