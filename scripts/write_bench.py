#!/usr/bin/env python3
# ============================================================================
# write_bench.py   write bursts, DQ eye and strobe at the DRAM pins
# ============================================================================
import json
import resource
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import ngspice, stimulus, trim, tx_delay, tx_schedule  # noqa: E402
from duffel import write_measure as wm  # noqa: E402
from duffel.ngspice import SimulationError  # noqa: E402

WRITE_SLICE = ROOT / "spice" / "write_slice.spice"
CHANNEL     = ROOT / "bench" / "channel.spice"
DRAM        = ROOT / "bench" / "dram.spice"
PACKAGE     = ROOT / "bench" / "package.spice"

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
UI                = 500e-12
TCLK_PERIOD       = 2e-9
CK_PERIOD         = 1e-9
CLOCK_EDGE        = 80e-12     # 20 to 80 %
CLOCK_OHMS        = 50
CLOCK_JITTER      = 1e-12      # rms, one seeded sample an edge
DATA_EDGE         = 100e-12    # 20 to 80 %
DATA_OHMS         = 1000       # output of the logic's launching flop
LEAD_CYCLES       = 4          # ser4 flushes its idle nibbles before any enable
TAIL_CYCLES       = 2          # last enable through the driver and channel
LATENCY_RANGE     = 12e-9      # TCLK launch to far-end pin, searched
MINIMUM_BITS      = 127
VREF_RATIO        = 0.7        # mid-swing of the VDDQ-terminated pin
HYSTERESIS_RATIO  = 0.1        # of VDDQ, strobe difference
SLICERS           = 4
SLICER_LOAD_FF    = 15         # input load budget of one slicer
STROBE_RX_LOAD_FF = 30         # dqs_rx input pair, 5 um2 of gate behind its series arm
TIME_STEP         = 1e-12
MAXIMUM_STEP      = 10e-12
OPTIONS           = "klu reltol=2e-3"

SIGNALS = ["pin", "pin_dqs", "pin_dqsb"]

# Delay groups of the flow's table for each gearbox output
GROUPS = {"data": "data", "dqs": "strobe", "dqs_b": "strobe_b", "oe": "oe",
          "dqs_oe": "strobe_oe"}

# Bursts of one word: a burst alone, then three back to back. Each group of
# bursts has its preamble and postamble words. The second group's preamble
# word follows the first's postamble word at once, one word closer than the
# sequencer issues them, which also keeps the deck short.
BURST_GROUPS = (1, 3)
IDLE_WORDS   = 0

Burst = namedtuple("Burst", "words bits bursts")


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------
def burst_schedule(groups=BURST_GROUPS, idle=IDLE_WORDS):
    """Gearbox words, the data bits in serial order and each burst's range."""
    count = sum(groups)
    bits = stimulus.prbs7(32 * count)
    words, bursts = [], []
    word = 0
    for number, size in enumerate(groups):
        if number:
            words += [("none", 0)] * idle
        words.append(("preamble", 0))
        for _ in range(size):
            chunk = bits[32 * word:32 * (word + 1)]
            words.append(("data", tx_schedule.word_from_bits(chunk)))
            bursts.append((32 * word, 32 * (word + 1)))
            word += 1
        words.append(("post", 0))
    return Burst(words, bits, bursts)


Window = namedtuple("Window", "first stop data_slots sent_slots sent_rising")


def window(schedule, bits):
    """Cycles simulated and the slots of the data and strobe edges in them.

    Slots count from the first simulated cycle. The data nibbles are those
    whose strobe nibble toggles, and they must carry BITS in order.
    """
    enabled = np.nonzero(schedule.oe | schedule.dqs_oe)[0]
    if enabled.size == 0:
        raise SimulationError("the gearbox raised no enable")
    first = enabled[0] - LEAD_CYCLES
    stop = enabled[-1] + TAIL_CYCLES
    if first < 1 or stop > len(schedule.oe):
        raise SimulationError("the gearbox schedule is too short for the bench window")

    strobe = np.all(schedule.dqs == [1, 0, 1, 0], axis=1)
    data_cycles = np.nonzero(strobe)[0]
    sent = tx_schedule.serial(schedule.data[data_cycles])
    if sent.size != bits.size or np.any(sent != bits):
        raise SimulationError("the gearbox's data nibbles differ from the bits scheduled")
    if np.any(schedule.dqs_b != 1 - schedule.dqs):
        raise SimulationError("the gearbox's DQS# nibble is not the complement of DQS")

    data_slots = (4 * (data_cycles - first)[:, None] + np.arange(4)).reshape(-1)
    stream = tx_schedule.serial(schedule.dqs[first:stop])
    sent_slots, values = tx_schedule.edges(stream)
    return Window(int(first), int(stop), data_slots, sent_slots, values == 1)


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
def clock_sources(corner, stop):
    rng = np.random.default_rng(corner.seed)
    lines = []
    for name, node, period, phase in (("Vtclk", "tclk_source", TCLK_PERIOD, 0.0),
                                      ("Vcki", "cki_source", CK_PERIOD, 0.0),
                                      ("Vckq", "ckq_source", CK_PERIOD, CK_PERIOD / 4),
                                      ("Vckib", "ckib_source", CK_PERIOD, CK_PERIOD / 2),
                                      ("Vckqb", "ckqb_source", CK_PERIOD, 3 * CK_PERIOD / 4)):
        cycles = int(np.ceil(stop / period)) + 1
        lines.append(stimulus.clock_source(name, node, 0, period, CLOCK_EDGE, 0.0,
                                           corner.vdd, cycles, phase=phase,
                                           jitter=CLOCK_JITTER, rng=rng))
        lines.append(f"R{name[1:]} {node} {node.replace('_source', '')} {CLOCK_OHMS}")
    return "\n".join(lines)


def delays(corner):
    """Worst clock-to-output of each gearbox output at CORNER, in seconds."""
    found = {}
    for output, group in GROUPS.items():
        latest, _ = tx_delay.output_delay(corner.name, group)
        found[output] = latest * 1e-9
    return found


def logic_sources(corner, schedule, frame, launch):
    """One source a gearbox output, each cycle launched from its TCLK edge.

    Cycle FRAME.first rises at TCLK_PERIOD, and each output changes LAUNCH
    after its edge through the launching flop's resistance.
    """
    lines = []
    outputs = [(f"d{lane}", schedule.data[:, lane], "data") for lane in range(4)]
    outputs += [(f"q{lane}", schedule.dqs[:, lane], "dqs") for lane in range(4)]
    outputs += [(f"qb{lane}", schedule.dqs_b[:, lane], "dqs_b") for lane in range(4)]
    outputs += [("oe", schedule.oe, "oe"), ("dqs_oe", schedule.dqs_oe, "dqs_oe")]
    for node, values, output in outputs:
        bits = np.asarray(values[frame.first:frame.stop])
        idle = corner.vdd if values[frame.first - 1] else 0.0
        lines.append(stimulus.nrz_source(f"V{node}", f"{node}_source", 0, bits, TCLK_PERIOD,
                                         DATA_EDGE, 0.0, corner.vdd,
                                         delay=TCLK_PERIOD + launch[output], idle=idle))
        lines.append(f"R{node} {node}_source {node} {DATA_OHMS}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def deck(corner, schedule, frame, launch, stop, segments):
    enables = trim.code_nodes(segments, trim.DRIVER_SEGMENTS, "vdd", "vss")
    legs = trim.code_nodes(0, trim.ODT_LEGS, "vdd", "vss")
    return f"""\
* write bench, serialisers, drivers and pads into three channels, {corner.name}
.include {corner.header}
.include {corner.netlist}
.include {WRITE_SLICE}
.include {CHANNEL}
.include {DRAM}
.include {PACKAGE}

* supplies through the package
Vvdd        vdd_board  0    {corner.vdd}
Vvddq       vddq_board 0    {corner.vddq}
Xrail_vdd   vdd_board  vdd  package_rail
Xrail_vddq  vddq_board vddq package_rail
Xrail_vss   0          vss  package_rail
Xdecap_vdd  vdd        vss  die_decap
Xdecap_vddq vddq       vss  die_decap

* clocks
{clock_sources(corner, stop)}

* gearbox outputs
{logic_sources(corner, schedule, frame, launch)}

* slice, segments at the driver code, ODT off
Xslice d0 d1 d2 d3 q0 q1 q2 q3 qb0 qb1 qb2 qb3 tclk cki ckib ckq ckqb oe dqs_oe
+ {enables} {legs}
+ pad dq_in pad_dqs dqs_in pad_dqsb dqsb_in vddq vdd vss write_slice

* The slicers and the strobe receiver are not cells of this bench, so
* their input loads stand in for them behind the pads.
Cslicers  dq_in   vss {SLICERS * SLICER_LOAD_FF}f
Cdqs_rx_p dqs_in  vss {STROBE_RX_LOAD_FF}f
Cdqs_rx_n dqsb_in vss {STROBE_RX_LOAD_FF}f

* channels and DRAM pins
Vdram         vddq_dram 0         {corner.vddq}
Xchannel      pin       pad       channel
Xchannel_dqs  pin_dqs   pad_dqs   channel
Xchannel_dqsb pin_dqsb  pad_dqsb  channel
Xdram         pin       vddq_dram dram_term
Xdram_dqs     pin_dqs   vddq_dram dram_term
Xdram_dqsb    pin_dqsb  vddq_dram dram_term

.option {OPTIONS}
.control
tran {TIME_STEP:g} {stop:g} 0 {MAXIMUM_STEP:g}
wrdata write.dat v(pin) v(pin_dqs) v(pin_dqsb)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figures(time, waves, burst, frame, corner):
    threshold = VREF_RATIO * corner.vddq
    hysteresis = HYSTERESIS_RATIO * corner.vddq
    first_edge = TCLK_PERIOD

    # DQ bits in order and the eye over the bursts
    found = wm.align(time, waves["pin"], threshold, UI, frame.data_slots, burst.bits,
                     first_edge, first_edge + LATENCY_RANGE)
    origin, eye = wm.centred_eye(time, waves["pin"], threshold, found.origin, UI,
                                 frame.data_slots, burst.bits)
    received = wm.sample_slots(time, waves["pin"], threshold, origin, UI, frame.data_slots,
                               phase=eye.centre)
    errors = int(np.count_nonzero(received != burst.bits))
    edge_bits = wm.first_last_errors(received, burst.bits, burst.bursts)
    if eye.width <= 0:
        raise SimulationError(f"the DQ eye is closed at {threshold:.3f} V")
    leads, trails = wm.driven_margins(time, waves["pin"], threshold, origin, UI,
                                      frame.data_slots)

    # strobe crossings in the DQ eye
    strobe = wm.strobe_crossings(time, waves["pin_dqs"], waves["pin_dqsb"], hysteresis)
    if strobe.times.size == 0:
        raise SimulationError("no strobe crossing at the DRAM pins")
    positions = wm.eye_positions(strobe.times, origin, UI, eye.left, eye.right)
    edges = wm.compare_edges(frame.sent_slots, frame.sent_rising, positions.slots,
                             strobe.rising)
    skews = wm.pair_skew(time, waves["pin_dqs"], waves["pin_dqsb"], threshold, strobe,
                         UI / 4)
    preamble = wm.preambles(time, waves["pin_dqs"], waves["pin_dqsb"], hysteresis, strobe,
                             4 * UI)
    offsets = positions.left + eye.left - eye.centre

    summary = {
        "run": str(corner.folder), "corner": corner.name, "ui": UI, "threshold": threshold,
        "origin": origin, "slots": frame.data_slots.tolist(), "bits": burst.bits.tolist(),
        "eye": eye._asdict(),
        "crossings": [{"time": float(instant), "rising": bool(up), "slot": int(slot),
                       "left": float(left), "right": float(right)}
                      for instant, up, slot, left, right in zip(
                          strobe.times, strobe.rising, positions.slots, positions.left,
                          positions.right)],
    }
    return {
        "bit_errors": errors,
        "bits_compared": found.compared,
        "first_last_errors": edge_bits,
        "eye_height_mv": eye.height * 1e3,
        "eye_width_ui": eye.width,
        "latency_ns": (origin - first_edge) * 1e9,
        "driven_lead_ps": float(np.min(leads)) * 1e12,
        "driven_trail_ps": float(np.min(trails)) * 1e12,
        "strobe_edges_sent": edges.sent,
        "strobe_edges": edges.received,
        "strobe_edge_errors": edges.errors,
        "strobe_margin_ps": wm.smallest_margin(positions) * 1e12,
        "strobe_skew_ps": float(np.mean(offsets)) * 1e12,
        "strobe_pair_skew_ps": float(np.max(np.abs(skews))) * 1e12,
        "strobe_preamble_ps": float(np.min(preamble)) * 1e12,
    }, summary


def print_crossings(summary):
    print("strobe crossings at the DRAM pins, distance to the DQ eye's edges:")
    print("  time_ns   edge     slot  left_ps  right_ps")
    for crossing in summary["crossings"]:
        print(f"  {crossing['time'] * 1e9:8.3f}  {'rise' if crossing['rising'] else 'fall':7s}"
              f"  {crossing['slot']:4d}  {crossing['left'] * 1e12:7.1f}  "
              f"{crossing['right'] * 1e12:8.1f}")


def main():
    corner = ngspice.corner_from_environment()
    launch = delays(corner)
    print("write: launch after TCLK " + ", ".join(
        f"{output} {value * 1e9:.3f} ns" for output, value in launch.items())
        + " (flow table, max)")
    driver = trim.driver_code(corner)
    print(f"write: {trim.describe(driver=driver)}")

    burst = burst_schedule()
    schedule = tx_schedule.run(burst.words, corner.folder / "gearbox")
    frame = window(schedule, burst.bits)
    stop = (frame.stop - frame.first + 1) * TCLK_PERIOD
    ngspice.run(deck(corner, schedule, frame, launch, stop, driver.code), "write",
                corner.folder)
    time, waves = ngspice.read_wrdata(corner.folder / "write.dat", SIGNALS)
    found, summary = figures(time, waves, burst, frame, corner)
    (corner.folder / "write_eye.json").write_text(json.dumps(summary))
    print_crossings(summary)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["drv_code"] = driver.code
    found["cpu_minutes"] = (usage.ru_utime + usage.ru_stime) / 60
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"write bench failed: {error}", file=sys.stderr)
        sys.exit(1)
