#!/usr/bin/env python3
# ============================================================================
# strobe_post.py   strobe figures from the strobe deck's run
# ============================================================================
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import ngspice                      # noqa: E402
from duffel import strobe_measure as measure    # noqa: E402

# ----------------------------------------------------------------------------
# Timing of bench/strobe_bench.spice (ns)
# ----------------------------------------------------------------------------
ENABLE_AT      = 10.0
UNDRIVEN       = 1000.0
PREAMBLE_AT    = ENABLE_AT + UNDRIVEN
PREAMBLE       = 1.0
HALF_PERIOD    = 0.5
TOGGLES        = 8
STOP_AT        = PREAMBLE_AT + PREAMBLE + 2 * HALF_PERIOD * TOGGLES + 2.0
OPEN_LIMIT     = 0.5

# ----------------------------------------------------------------------------
# Receiver trip ramps (V, ns)
# ----------------------------------------------------------------------------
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
PLACE_SLACK    = 1e-4             # ns, the deck's widths against this search


def trip_ramp_times():
    """Start and end of the falling and of the rising differential ramp."""
    fall_start = TRIP_HOLD
    fall_end = fall_start + TRIP_RAMP
    rise_start = fall_end + TRIP_HOLD
    rise_end = rise_start + TRIP_RAMP
    return (fall_start, fall_end), (rise_start, rise_end)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def receiver_trips(folder, vdd):
    """Designed offset toward high (rising trip) and the falling trip."""
    time, signals = ngspice.read_wrdata(folder / "trip.txt", ["diff", "out"])
    time = time * 1e9
    (fall_start, fall_end), (rise_start, rise_end) = trip_ramp_times()
    falling = (time >= fall_start) & (time <= fall_end)
    rising = (time >= rise_start) & (time <= rise_end)
    threshold = vdd / 2
    offset = measure.offset_toward_high(signals["diff"][rising], signals["out"][rising], threshold)
    fall_trip = measure.falling_trip(signals["diff"][falling], signals["out"][falling], threshold)
    return offset, fall_trip


def strobe_run(folder, vdd):
    names = ["differential", "gate_open", "vddq", "sense", "dqs"]
    time, signals = ngspice.read_wrdata(folder / "strobe.txt", names)
    time = time * 1e9
    if time[-1] < STOP_AT - 1e-3:
        raise measure.MeasureError(f"the strobe run stopped at {time[-1]:.4g} ns")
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
    return false_opens, opened, delay, dqs_rise - dqs_fall


def deck_slots(log):
    """(width in ns, driven) of each slot of each sweep round, from the log's
    'sweep ROUND slot INDEX width SECONDS driven 0|1' lines."""
    rounds = {}
    for line in log.splitlines():
        if not line.startswith("sweep "):
            continue
        match = re.fullmatch(r"sweep (\d+) slot (\d+) width (\S+) driven ([01])\s*", line)
        if not match:
            raise measure.MeasureError(f"garbled sweep line: {line!r}")
        round_index, slot, width, driven = match.groups()
        slots = rounds.setdefault(int(round_index), [])
        if int(slot) != len(slots):
            raise measure.MeasureError(f"sweep round {round_index}: slot {slot} out of order")
        slots.append((float(width) * 1e9, driven == "1"))
    if sorted(rounds) != list(range(SEARCH_ROUNDS)):
        raise measure.MeasureError(f"sweep rounds {sorted(rounds)} in the log, expected {SEARCH_ROUNDS}")
    return [rounds[index] for index in range(SEARCH_ROUNDS)]


def sweep_round(folder, name, slots, vdd):
    """For each of SLOTS, whether the gate opened and the DQS low time at the
    gate input (None where DQS did not go low), from NAME.txt in FOLDER."""
    time, signals = ngspice.read_wrdata(folder / f"{name}.txt", ["gate_open", "dqs"])
    time = time * 1e9
    if time[-1] < len(slots) * SWEEP_SLOT - 1e-3:
        raise measure.MeasureError(f"{name}: the run stopped at {time[-1]:.4g} ns")
    band = (0.3 * vdd, 0.7 * vdd)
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


def check_placed(expected, slots, driven):
    """Raise unless the deck's widths of one kind are the EXPECTED ones."""
    placed = [width for width, is_driven in slots if is_driven == driven]
    if len(placed) != len(expected) or \
            any(abs(a - b) > PLACE_SLACK for a, b in zip(placed, expected)):
        kind = "driven" if driven else "glitch"
        raise measure.MeasureError(f"the deck placed {kind} widths {np.round(placed, 4)}, "
                                   f"the search gives {np.round(expected, 4)}")


def low_time_threshold(folder, log, vdd):
    """Shortest DQS low at the gate input that opens it, the driven low at
    the pads behind it, and the shortest glitch of DQS alone at the pad of an
    undriven strobe that opens it.

    Each is searched over the pad width: a first round spans the whole range,
    and each further round puts SEARCH_POINTS widths between the last width
    that stayed closed and the next one. The deck places the widths of each
    round, and they must be those that this search gives.
    """
    rounds = deck_slots(log)
    driven, glitch = {}, {}
    driven_next = glitch_next = SEARCH_FIRST
    for round_index, slots in enumerate(rounds):
        check_placed(driven_next, slots, True)
        check_placed(glitch_next, slots, False)
        results = sweep_round(folder, f"strobe_sweep{round_index}", slots, vdd)
        for (width, is_driven), result in zip(slots, results):
            (driven if is_driven else glitch)[round(width, 4)] = result
        if round_index + 1 < SEARCH_ROUNDS:
            driven_next = np.round(measure.narrowed(*pad_results(driven), SEARCH_POINTS), 4)
            glitch_next = np.round(measure.narrowed(*pad_results(glitch), SEARCH_POINTS), 4)

    pad_widths, pad_opened = pad_results(driven)
    pad_low = measure.shortest_opening(pad_widths, pad_opened)
    gate_low = driven[pad_low][1]
    if gate_low is None:
        raise measure.MeasureError(f"no DQS low at the gate for the {pad_low} ns pulse")
    glitch_low = measure.shortest_opening(*pad_results(glitch))
    return gate_low, pad_low, glitch_low


def pad_results(results):
    """Pad widths in rising order and whether each opened the gate."""
    widths = sorted(results)
    return widths, [results[width][0] for width in widths]


def main():
    try:
        if not os.environ.get("SIGNOFF_DIR") or not os.environ.get("SIGNOFF_VDD"):
            raise ngspice.SimulationError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        log_path = folder / "run.log"
        if not log_path.exists():
            raise ngspice.SimulationError(f"{log_path} was not written")
        offset, fall_trip = receiver_trips(folder, vdd)
        false_opens, opened, delay, preamble_low = strobe_run(folder, vdd)
        low_time, pad_low_time, glitch = low_time_threshold(folder, log_path.read_text(), vdd)
    except (ngspice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"strobe post: {error}", file=sys.stderr)
        return 1

    print(f"false_opens = {false_opens}")
    print(f"opened = {opened}")
    if delay is not None:
        print(f"open_delay_ps = {delay * 1e3:.1f}")
    print(f"rx_offset_mv = {offset * 1e3:.2f}")
    print(f"rx_fall_trip_mv = {fall_trip * 1e3:.1f}")
    print(f"preamble_low_ps = {preamble_low * 1e3:.0f}")
    print(f"low_time_ps = {low_time * 1e3:.0f}")
    print(f"pad_low_time_ps = {pad_low_time * 1e3:.0f}")
    print(f"glitch_open_ps = {glitch * 1e3:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
