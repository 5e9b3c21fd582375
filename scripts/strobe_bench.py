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
# Low-time sweep (ns)
# ----------------------------------------------------------------------------
SWEEP_WIDTHS   = np.round(np.arange(0.10, 1.001, 0.025), 3)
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
def offset_deck(corner):
    return f"""strobe receiver offset at the VDDQ common mode
{header_and_cells(corner)}
Vsupply  vdd    0  {{vdd}}
Vdiff    diff   0  0
Epos     inp    0  vol='vddq + v(diff) / 2'
Eneg     inn    0  vol='vddq - v(diff) / 2'
Xrx      inp inn out vdd 0  dqs_rx
Cload    out    0  10f
.control
dc Vdiff -0.2 0.2 0.0005
wrdata offset.txt v(out)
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
Xpad_t   pad_true  rx_true  vdd_die vddq_die vss_die  dq_pad
Xpad_c   pad_comp  rx_comp  vdd_die vddq_die vss_die  dq_pad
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


def sweep_deck(corner):
    """Two runs of DQS low pulses, one a slot with the gate re-armed in each:
    first against a driven strobe (DQS# high during the pulse), then as
    glitches of DQS alone on an undriven strobe."""
    vdd, vddq = corner.vdd, corner.vddq
    low_level = 0.4 * vddq
    true_points, complement_points, enable_points = [(0.0, vddq)], [(0.0, low_level)], [(0.0, 0.0)]
    for index, (width, driven) in enumerate(sweep_slots()):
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
    stop = len(sweep_slots()) * SWEEP_SLOT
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
wrdata sweep.txt v(gate_open) v(dqs)
.endc
.end
"""


def sweep_slots():
    return [(width, True) for width in SWEEP_WIDTHS] + [(width, False) for width in SWEEP_WIDTHS]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def receiver_offset(corner):
    ngspice.run(offset_deck(corner), "strobe_offset", corner.folder)
    sweep, signals = ngspice.read_wrdata(corner.folder / "offset.txt", ["out"])
    return measure.offset_toward_high(sweep, signals["out"], corner.vdd / 2)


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

    supply = measure.average(time, signals["sense"], PREAMBLE_AT, STOP_AT - 0.5)
    ring = measure.peak_to_peak(time, signals["vddq"], ENABLE_AT + RING_SETTLED, PREAMBLE_AT)
    return false_opens, opened, delay, supply, ring


def low_time_threshold(corner):
    """Shortest DQS low time at the gate input that opens it, and shortest
    glitch of DQS alone at the pad of an undriven strobe that opens it."""
    ngspice.run(sweep_deck(corner), "strobe_sweep", corner.folder)
    time, signals = ngspice.read_wrdata(corner.folder / "sweep.txt", ["gate_open", "dqs"])
    time = time * 1e9
    band = (0.3 * corner.vdd, 0.7 * corner.vdd)
    open_rises = measure.rising_edges(time, signals["gate_open"], *band)
    dqs_falls = measure.falling_edges(time, signals["dqs"], *band)
    dqs_rises = measure.rising_edges(time, signals["dqs"], *band)

    gate_widths, gate_opened, glitch_widths, glitch_opened = [], [], [], []
    for index, (width, driven) in enumerate(sweep_slots()):
        start, stop = index * SWEEP_SLOT, (index + 1) * SWEEP_SLOT - 0.5
        opened = int(measure.count_in(open_rises, start + SWEEP_LOW_AT - 1.0, stop) > 0)
        if driven:
            fall = measure.first_after(dqs_falls, start + 1.0)
            if fall is None or fall > stop:
                if opened:
                    raise measure.MeasureError(f"gate opened with no DQS pulse in slot {index}")
                continue
            rise = measure.first_after(dqs_rises, fall)
            if rise is None or rise > stop:
                raise measure.MeasureError(f"DQS stayed low past slot {index}")
            gate_widths.append(rise - fall)
            gate_opened.append(opened)
        else:
            glitch_widths.append(width)
            glitch_opened.append(opened)

    order = np.argsort(gate_widths)
    gate = measure.shortest_opening(np.asarray(gate_widths)[order], np.asarray(gate_opened)[order])
    glitch = measure.shortest_opening(glitch_widths, glitch_opened)
    return gate, glitch


def main():
    try:
        corner = ngspice.corner_from_environment()
        offset = receiver_offset(corner)
        false_opens, opened, delay, supply, ring = strobe_run(corner)
        low_time, glitch = low_time_threshold(corner)
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"strobe: {error}", file=sys.stderr)
        return 1

    print(f"false_opens = {false_opens}")
    print(f"opened = {opened}")
    if delay is not None:
        print(f"open_delay_ps = {delay * 1e3:.1f}")
    print(f"rx_offset_mv = {offset * 1e3:.2f}")
    print(f"supply_ua = {supply * 1e6:.1f}")
    print(f"vddq_ring_mv = {ring * 1e3:.1f}")
    print(f"low_time_ps = {low_time * 1e3:.0f}")
    print(f"glitch_open_ps = {glitch * 1e3:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
