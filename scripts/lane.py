#!/usr/bin/env python3
# ============================================================================
# lane.py   read lane: PRBS-7 from the DRAM pin to the demux
# ============================================================================
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import measure, ngspice, pi_measure, stimulus  # noqa: E402

# ----------------------------------------------------------------------------
# Timing of the run
# ----------------------------------------------------------------------------
UI           = 500e-12
PERIOD       = 1e-9
DATA_START   = 2e-9      # first PRBS bit leaves the DRAM pin
GATE_ARM     = 10e-9     # GATE_EN rises
STROBE_START = 30e-9     # DQS driven low: one-clock preamble
COMPARE_FROM = 40e-9     # preamble and settling over
STOP         = 108e-9
MIN_BITS     = 127
PRBS_SEED    = 0x7F
CLOCK_SEED   = 1

CODE_HOLD    = 4e-9      # PI table: time at each code
CODE_SETTLE  = 2.8e-9    # PI table: two-edge update and settling
TABLE_CODES  = list(range(0, 32, 2))

# Serial order of the demux outputs within one RCLK period, oldest first.
# Data: the 0 degree stream takes the even bits, 180 degrees the odd ones.
DATA_ORDER = ["rd0", "rd1", "rd2", "rd3", "rd4", "rd5", "rd6", "rd7"]
EDGE_ORDER = ["re0", "re1", "re2", "re3", "re4", "re5", "re6", "re7"]


# Every deck runs on KLU with a 10 ps print step: the default sparse solver
# and the 2 ps step cap that a 2 ps print step sets made the lane five times
# slower for the same waveforms.
def includes(corner, extra=()):
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / path}" for path in extra]
    return "\n".join(lines)


def code_sources(prefix, node_prefix, code, vdd):
    """Static code lines from the bench, 1 kohm source resistance."""
    lines = []
    for bit in range(5, -1, -1):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append(f"V{prefix}{bit} {node_prefix}{bit}_src 0 {level}")
        lines.append(f"R{prefix}{bit} {node_prefix}{bit}_src {node_prefix}{bit} 1k")
    return "\n".join(lines)


def clock_sources(corner, cycles):
    """The four 1 GHz phases, 80 ps edges, 1 ps rms seeded jitter, through 50 ohm."""
    sources = stimulus.quadrature_clock_sources(
        ["cki_src", "ckq_src", "ckib_src", "ckqb_src"], cycles, 0.0, corner.vdd,
        period=PERIOD, edge=80e-12, jitter=1e-12, seed=CLOCK_SEED)
    resistors = "\n".join(f"Rclock_{name} {name}_src {name} 50"
                          for name in ("cki", "ckq", "ckib", "ckqb"))
    return sources + "\n" + resistors


def sent_bits():
    count = int(np.ceil((STOP - DATA_START) / UI)) + 2
    return stimulus.prbs7(count, PRBS_SEED)


# ----------------------------------------------------------------------------
# Block run 1: eye at the pad
# ----------------------------------------------------------------------------
def pad_eye(corner):
    """Eye centre at the pad, as a phase in [0, UI) from the bit grid of time 0."""
    bits = sent_bits()[:120]
    stop = DATA_START + len(bits) * UI
    deck = f"""duffel-phase pad eye, corner {corner.name}
{includes(corner, ["bench/channel.spice", "bench/dram.spice"])}

Vvddq vddq 0 {corner.vddq}
Vvdd  vdd  0 {corner.vdd}
Ven   en   0 1
{stimulus.nrz_source("Vdq", "dq_src", 0, bits, UI, 80e-12, 0.0, corner.vddq, DATA_START)}
xdram dq_pin dq_src en dram_driver
xline dq_pin dq_pad channel
xpad  dq_pad dq_in vdd vddq 0 dq_pad
xdrv  0 0 0 0 0 0 0 0 0 dq_pad vddq vdd 0 dq_drv
xvref vref vddq 0 vref_gen
xs1   dq_in vref 0 q1 q1b vdd 0 sa_slicer
xs2   dq_in vref 0 q2 q2b vdd 0 sa_slicer
xs3   dq_in vref 0 q3 q3b vdd 0 sa_slicer
xs4   dq_in vref 0 q4 q4b vdd 0 sa_slicer

.option klu
.tran 10p {stop * 1e9:.3f}n
.control
run
wrdata pad_eye.txt v(dq_in) v(vref)
.endc
.end
"""
    ngspice.run(deck, "pad_eye", corner.folder)
    time, signals = ngspice.read_wrdata(corner.folder / "pad_eye.txt", ["dq_in", "vref"])
    start = DATA_START + 20 * UI
    threshold = float(np.mean(signals["vref"][time > start]))
    # the channel delay is not a whole UI, so fold from the bit grid and let
    # the eye find its own centre
    result = measure.eye(time, signals["dq_in"], UI, threshold, start, stop - UI)
    return result, threshold


# ----------------------------------------------------------------------------
# Block run 2: PI code-to-phase table at clk_buf's CK
# ----------------------------------------------------------------------------
def pi_table(corner):
    """Phases of the even codes of the lower half turn.

    The upper half repeats the lower one 500 ps later, which samples the
    other bit of the pair, and the eye is many codes wide, so every second
    code of half a turn is enough to place the data clock. Each reading
    window is 1.2 ns, so that it holds at least one crossing even when the
    phase sits on a window edge and the clocks jitter.
    """
    codes = TABLE_CODES
    # one period past the last window, so that its crossing is inside the run
    stop = len(codes) * CODE_HOLD + PERIOD
    cycles = int(np.ceil(stop / PERIOD)) + 1
    code_lines = []
    for bit in range(5, -1, -1):
        levels = [corner.vdd if (code >> bit) & 1 else 0.0 for code in codes]
        points = []
        for index, level in enumerate(levels):
            start = index * CODE_HOLD
            if index == 0:
                points.append((0.0, level))
            elif level != levels[index - 1]:
                points += [(start, levels[index - 1]), (start + 100e-12, level)]
        points.append((stop, levels[-1]))
        code_lines.append(f"Vcode{bit} c{bit}_src 0 {stimulus.pwl(points)}")
        code_lines.append(f"Rcode{bit} c{bit}_src c{bit} 1k")
    deck = f"""duffel-phase PI table for the lane, corner {corner.name}
{includes(corner)}

Vvdd vdd 0 {corner.vdd}
{clock_sources(corner, cycles)}
{chr(10).join(code_lines)}
xpi  cki ckib ckq ckqb c5 c4 c3 c2 c1 c0 outp outn vdd 0 pi6
xbuf outp outn ck ckb vdd 0 clk_buf
Cload_ck  ck  0 60f
Cload_ckb ckb 0 60f

.option klu
.tran 10p {stop * 1e9:.3f}n
.control
run
wrdata pi_table.txt v(ck) v(cki_src)
.endc
.end
"""
    ngspice.run(deck, "pi_table", corner.folder)
    time, signals = ngspice.read_wrdata(corner.folder / "pi_table.txt", ["ck", "cki"])
    output = pi_measure.rising_crossings(time, signals["ck"], corner.vdd / 2)
    reference = pi_measure.rising_crossings(time, signals["cki"], corner.vdd / 2)
    windows = [(index * CODE_HOLD + CODE_SETTLE, (index + 1) * CODE_HOLD)
               for index in range(len(codes))]
    phases = pi_measure.window_phases(output, reference, windows, PERIOD)
    return dict(zip(codes, np.asarray(phases)))


def choose_code(table, centre):
    """Data code whose CK edge lands nearest the eye centre, modulo one UI."""
    if not table:
        raise ValueError("empty PI table")
    codes = sorted(table)
    phases = np.array([table[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(phases)) or not np.isfinite(centre):
        raise ValueError("PI table or eye centre is not finite")
    distance = np.abs(pi_measure.wrap(phases - centre, UI))
    best = int(np.argmin(distance))
    return codes[best], float(distance[best])


# ----------------------------------------------------------------------------
# Main run: the whole read lane
# ----------------------------------------------------------------------------
def lane_deck(corner, code, neighbours_active=1):
    bits = sent_bits()
    cycles = int(np.ceil(STOP / PERIOD)) + 1
    strobe_cycles = int((STOP - STROBE_START) / PERIOD)
    strobe_bits = [0, 0] + [1, 0] * strobe_cycles
    neighbour_count = int(np.ceil(STOP / UI)) + 2
    edge_code = (code + 16) % 64
    ramp = 200e-12
    return f"""duffel-phase read lane, corner {corner.name}
{includes(corner, ["bench/channel.spice", "bench/package.spice", "bench/dram.spice",
                   "bench/neighbours.spice", "spice/read_slice.spice"])}
{stimulus.neighbour_odt_subckt(stimulus.neighbour_patterns(neighbour_count), UI, DATA_START)}

* ----------------------------------------------------------------------------
* Supplies through the package
* ----------------------------------------------------------------------------
Vvdd_board  vdd_board  0 {corner.vdd}
Vvddq_board vddq_board 0 {corner.vddq}
xpkg_vdd    vdd_board  vdd_die  package_rail
xpkg_vddq   vddq_board vddq_die package_rail
xpkg_vss    0          vss_die  package_rail
xdecap_vdd  vdd_die    vss_die  die_decap
xdecap_vddq vddq_die   vss_die  die_decap
xneighbours_vdd  vdd_die vdd_slice vss_die neighbours_vdd active={neighbours_active}
xneighbours_vddq vddq_die 0 neighbours_vddq active={neighbours_active}
Vsense_vddq  vddq_die vddq_slice  0
Vsense_vdds  vdd_die  vdd_strobe  0
Vsense_vddqs vddq_die vddq_strobe 0

* ----------------------------------------------------------------------------
* Clocks, codes and enables
* ----------------------------------------------------------------------------
{clock_sources(corner, cycles)}
{code_sources("cd", "cd", code, corner.vdd)}
{code_sources("ce", "ce", edge_code, corner.vdd)}
Vodt_en  odt_en_src  0 {corner.vdd}
Rodt_en  odt_en_src  odt_en 1k
Vgate_en gate_en_src 0 PWL(0 0 {GATE_ARM * 1e12:.0f}p 0 {GATE_ARM * 1e12 + 100:.0f}p {corner.vdd})
Rgate_en gate_en_src gate_en 1k

* ----------------------------------------------------------------------------
* DRAM pin and channels
* ----------------------------------------------------------------------------
Ven_dq  en_dq  0 1
Ven_dqs en_dqs 0 PWL(0 0 {(STROBE_START - ramp) * 1e12:.0f}p 0 {STROBE_START * 1e12:.0f}p 1)
{stimulus.nrz_source("Vdq", "dq_src", 0, bits, UI, 80e-12, 0.0, corner.vddq, DATA_START)}
{stimulus.nrz_source("Vdqs", "dqs_src", 0, strobe_bits, UI, 80e-12, 0.0, corner.vddq, STROBE_START, idle=0.0)}
{stimulus.nrz_source("Vdqsb", "dqsb_src", 0, [1 - bit for bit in strobe_bits], UI, 80e-12, 0.0, corner.vddq, STROBE_START, idle=corner.vddq)}
xdram_dq   dq_pin   dq_src   en_dq  dram_driver
xdram_dqs  dqs_pin  dqs_src  en_dqs dram_driver
xdram_dqsb dqsb_pin dqsb_src en_dqs dram_driver
xline_dq   dq_pin   dq_pad   channel
xline_dqs  dqs_pin  dqs_pad  channel
xline_dqsb dqsb_pin dqsb_pad channel

* ----------------------------------------------------------------------------
* Slice and the logic's input loads
* ----------------------------------------------------------------------------
xslice dq_pad dqs_pad dqsb_pad cki ckq ckib ckqb
+ cd5 cd4 cd3 cd2 cd1 cd0 ce5 ce4 ce3 ce2 ce1 ce0 odt_en gate_en
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 re0 re1 re2 re3 re4 re5 re6 re7
+ rclk gate_open vdd_slice vddq_slice vdd_strobe vddq_strobe vss_die read_slice
{logic_loads()}

.option klu
.tran 10p {STOP * 1e9:.3f}n
.control
run
wrdata lane.txt {" ".join(f"v({name})" for name in DATA_ORDER + EDGE_ORDER)} v(rclk) v(xslice.ckd) v(dq_pad) v(xslice.dq_in) v(xslice.vref) v(gate_open) v(xslice.dqs_rx_out) v(dqs_pad) v.xneighbours_vdd.vsense#branch vsense_vddq#branch vsense_vdds#branch vsense_vddqs#branch v(vdd_die,vss_die) v(vddq_die,vss_die)
.endc
.end
"""


def logic_loads():
    """One minimum inverter of the word logic on each output."""
    nodes = DATA_ORDER + EDGE_ORDER + ["rclk", "gate_open"]
    lines = []
    for node in nodes:
        lines.append(f"Xload_p_{node} load_{node} {node} vdd_slice vdd_slice sky130_fd_pr__pfet_01v8 "
                     "w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42")
        lines.append(f"Xload_n_{node} load_{node} {node} vss_die vss_die sky130_fd_pr__nfet_01v8 "
                     "w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42")
    return "\n".join(lines)


LANE_COLUMNS = (DATA_ORDER + EDGE_ORDER
                + ["rclk", "ckd", "dq_pad", "dq_in", "vref", "gate_open", "dqs", "dqs_pad",
                   "i_vdd", "i_vddq", "i_vdd_strobe", "i_vddq_strobe", "vdd_die", "vddq_die"])


def run_lane(corner, code, name="lane", neighbours_active=1):
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ngspice.run(lane_deck(corner, code, neighbours_active), name, corner.folder, timeout=3600)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    time, signals = ngspice.read_wrdata(corner.folder / f"{name}.txt", LANE_COLUMNS)
    return time, signals, cpu


def lane_figures(corner, time, signals):
    figures = {}
    window = time >= COMPARE_FROM

    # bits
    received = measure.recover_bits(time[window], {n: signals[n][window] for n in DATA_ORDER},
                                    signals["rclk"][window], corner.vdd / 2, DATA_ORDER,
                                    vdd=corner.vdd)
    comparison = measure.compare_bits(received, sent_bits(), MIN_BITS)
    figures["bit_errors"] = comparison.errors
    figures["bits_compared"] = comparison.compared

    # eye at the pad
    threshold = float(np.mean(signals["vref"][window]))
    stop = time[-1] - UI
    eye = measure.eye(time, signals["dq_in"], UI, threshold, COMPARE_FROM, stop)
    figures["eye_height_mv"] = eye.height * 1e3
    figures["eye_width_ui"] = eye.width

    # recovered clock
    jitter = measure.jitter_pp(time[window], signals["ckd"][window], corner.vdd / 2, PERIOD)
    figures["rclk_jitter_pp_ps"] = jitter.pp * 1e12

    # energy: the slice's own read blocks, and one eighth of the strobe path
    # The sense sources sit in series from the die rail into the slice, so
    # their branch current is already positive out of the supply.
    bits = (time[-1] - COMPARE_FROM) / UI
    slice_energy = measure.energy_per_bit(
        time, {"vdd": signals["i_vdd"], "vddq": signals["i_vddq"]},
        {"vdd": signals["vdd_die"], "vddq": signals["vddq_die"]},
        bits, COMPARE_FROM, time[-1])
    strobe_energy = measure.energy_per_bit(
        time, {"vdd": signals["i_vdd_strobe"], "vddq": signals["i_vddq_strobe"]},
        {"vdd": signals["vdd_die"], "vddq": signals["vddq_die"]},
        bits, COMPARE_FROM, time[-1])
    figures["energy_pj_per_bit"] = (slice_energy.per_bit + strobe_energy.per_bit / 8) * 1e12
    figures["vdd_power_mw"] = slice_energy.power["vdd"] * 1e3
    figures["vddq_power_mw"] = slice_energy.power["vddq"] * 1e3
    figures["strobe_power_mw"] = sum(strobe_energy.power.values()) * 1e3
    return figures


def main():
    parser = argparse.ArgumentParser(description="read lane at one corner")
    parser.add_argument("--quiet", action="store_true",
                        help="neighbouring slices draw no current (jitter reference)")
    arguments = parser.parse_args()
    corner = ngspice.corner_from_environment()

    eye, threshold = pad_eye(corner)
    table = pi_table(corner)
    centre = (DATA_START + eye.centre) % UI
    code, distance = choose_code(table, centre)
    print(f"lane: eye centre at the pad {centre * 1e12:.1f} ps into the UI, "
          f"threshold {threshold:.3f} V; data code {code} puts CK "
          f"{distance * 1e12:.1f} ps from it, edge code {(code + 16) % 64}")

    neighbours = 0 if arguments.quiet else 1
    print(f"lane: neighbouring slices {'quiet' if arguments.quiet else 'switching'}")
    time, signals, cpu = run_lane(corner, code, neighbours_active=neighbours)
    figures = lane_figures(corner, time, signals)
    figures["code"] = code
    figures["cpu_seconds_per_bit"] = cpu / (STOP / UI)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
