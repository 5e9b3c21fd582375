# ============================================================================
# demux_bench.py   clock buffers, divider and demux against known bits
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import clock_measure as measure  # noqa: E402
from duffel import ngspice, stimulus  # noqa: E402
from duffel.ngspice import SimulationError  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
PERIOD          = 1e-9      # 1 GHz quadrature clocks
DATA_CROSSING   = 0.2e-9    # first data-phase zero crossing of INP - INN
EDGE_OFFSET     = 250e-12   # edge phase behind data phase
# Edge phase moves and the words checked at each
EDGE_SHIFTS     = {0.0: 16, -47e-12: 4, +47e-12: 4}
CML_OHMS        = 500       # interpolator load resistors
CML_NODE_FF     = 15        # interpolator output and wire
CML_SWING       = 0.30      # single ended, peak to peak
CML_HEADROOM    = 0.30      # common mode below VDD

CLOCK_LOAD_FF   = 35        # one slicer clock input and 25 fF of wire
LD_WIRE_FF      = 20
RCLK_LOAD_FF    = 40        # logic clock root and wire
OUTPUT_LOAD_FF  = 15        # capture flop and wire
SLICER_OHMS     = 1000      # SR latch output
SLICER_NODE_FF  = 5
SLICER_EDGE     = 40e-12    # 0 to 100 %
PATTERN_EDGE    = 20e-12
PATTERN_LAG     = 0.9e-9    # pattern changes this long after each clock phase
PATTERN_CLEAR   = 150e-12   # least allowed distance of a sample from a change

# Slicer clock to Q, by process
SLICER_DELAY    = {"tt": 150e-12, "ss": 300e-12, "ff": 100e-12}

SETTLE          = 12e-9     # div4 and demux out of their power-up states
WORD_TIME       = 4e-9
MAX_STEP        = 10e-12

# Slicer phases and the clock each demux4 runs on. The 90 degree stream is
# retimed on data CK and the 0 degree stream on edge CKB, so only two
# domains remain, 250 ps apart, and one LD edge reaches both with margin.
SLICERS = {            # name: (phase in periods, slicer clock, demux clock)
    "s000": (0.00, "ckd",  "ckeb"),
    "s090": (0.25, "cke",  "ckd"),
    "s180": (0.50, "ckdb", "ckd"),
    "s270": (0.75, "ckeb", "ckeb"),
}
CLOCKS = ["ckd", "ckdb", "cke", "ckeb"]
OUTPUTS = [f"{name}_q{i}" for name in SLICERS for i in range(4)]

# Inside each demux4: the local clock that closes its flops' master latches,
# and the LD and data nets at those latches' inputs
PROBES = {name: {"clock": f"x{name}_demux.clock_p", "load": f"x{name}_demux.load_request_n",
                 "data": f"x{name}_demux.data_n"} for name in SLICERS}
VECTORS = (CLOCKS + ["rclk", "ld"] + list(SLICERS) + OUTPUTS
           + [net for probe in PROBES.values() for net in probe.values()])

# One RCLK word in time order: (stream, output, cycle relative to the data CK
# edge that raised RCLK). The 270 degree bits are a cycle older because their
# demux loads a quarter cycle ahead of the data CK pair.
WORD = []
for i in range(4):
    WORD += [("s270", f"s270_q{i}", i - 8), ("s000", f"s000_q{i}", i - 7),
             ("s090", f"s090_q{i}", i - 7), ("s180", f"s180_q{i}", i - 7)]


# ----------------------------------------------------------------------------
# Patterns
# ----------------------------------------------------------------------------
def streams(cycles):
    """Bits each slicer stand-in takes, one a cycle: PRBS-7 data, PRBS-15 edges."""
    data = stimulus.prbs7(2 * cycles)
    edge = stimulus.prbs15(2 * cycles)
    return {"s000": data[0::2], "s180": data[1::2], "s090": edge[0::2], "s270": edge[1::2]}


def pattern_start(name, shift):
    phase = SLICERS[name][0] * PERIOD
    if name in ("s090", "s270"):
        phase += shift
    return DATA_CROSSING + phase + PATTERN_LAG - PERIOD


def pattern_value(bits, start, instants):
    """Stream bit held at each of INSTANTS; bit j lasts from start + j periods."""
    instants = np.atleast_1d(instants)
    position = (instants - start) / PERIOD
    index = np.floor(position).astype(int)
    clearance = np.minimum(position - index, index + 1 - position) * PERIOD
    if np.any(clearance < PATTERN_CLEAR):
        worst = instants[np.argmin(clearance)]
        raise SimulationError(f"a slicer clock edge at {worst:g} s lies within "
                              f"{PATTERN_CLEAR * 1e12:.0f} ps of a pattern change")
    if np.any(index < 0) or np.any(index >= len(bits)):
        raise SimulationError("a slicer clock edge lies outside the pattern")
    return bits[np.clip(index, 0, len(bits) - 1)]


def pwl(bits, start, vdd):
    points = [(0.0, bits[0] * vdd)]
    for j in range(1, len(bits)):
        if bits[j] != bits[j - 1]:
            edge = start + j * PERIOD
            points += [(edge, bits[j - 1] * vdd), (edge + PATTERN_EDGE, bits[j] * vdd)]
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def sine_phase(crossing):
    """SIN phase in degrees for a rising zero crossing at CROSSING."""
    return -360.0 * math.fmod(crossing / PERIOD, 1.0)


def deck(corner, shift, stop, patterns, slicer_delay):
    vdd = corner.vdd
    cm = vdd - CML_HEADROOM
    amplitude = CML_SWING / 2
    lines = [
        f"demux bench, edge phase moved by {shift * 1e12:+.0f} ps",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        "",
        "* supplies",
        "Vclock_data vdd_clock_data 0 {vdd}",
        "Vclock_edge vdd_clock_edge 0 {vdd}",
        "Vlogic      vdd_logic      0 {vdd}",
        "",
        "* interpolator outputs",
    ]
    for copy, crossing in (("data", DATA_CROSSING), ("edge", DATA_CROSSING + EDGE_OFFSET + shift)):
        phase = sine_phase(crossing)
        for side, extra in (("p", 0.0), ("n", 180.0)):
            lines += [
                f"V{copy}_{side} {copy}_source_{side} 0 SIN({cm:.4f} {amplitude:.4f} "
                f"{1 / PERIOD:.6g} 0 0 {phase + extra:.4f})",
                f"R{copy}_{side} {copy}_source_{side} {copy}_{side} {CML_OHMS}",
                f"C{copy}_{side} {copy}_{side} 0 {CML_NODE_FF}f",
            ]
    lines += [
        "",
        "* clock buffers and their slicer and wire loads",
        "Xbuf_data data_p data_n ckd ckdb vdd_clock_data 0 clk_buf",
        "Xbuf_edge edge_p edge_n cke ckeb vdd_clock_edge 0 clk_buf",
    ]
    lines += [f"Cload_{clock} {clock} 0 {CLOCK_LOAD_FF}f" for clock in CLOCKS]

    lines += ["", "* slicer stand-ins: a flop on the slicer's clock, then the latch's edge",
              f".model to_digital adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
              "rise_delay=1e-12 fall_delay=1e-12)",
              f".model slicer d_dff(clk_delay={slicer_delay - SLICER_EDGE / 2:.4e} "
              "set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)",
              f".model to_analog dac_bridge(out_low=0 out_high={vdd:.4f} "
              f"t_rise={SLICER_EDGE:.3e} t_fall={SLICER_EDGE:.3e})"]
    for name, (_, slicer_clock, _) in SLICERS.items():
        lines += [
            f"V{name} {name}_pattern 0 PWL({pwl(patterns[name], pattern_start(name, shift), vdd)})",
            f"A{name}_in [{name}_pattern {slicer_clock}] [{name}_d {name}_clock] to_digital",
            f"A{name}_flop {name}_d {name}_clock NULL NULL {name}_q {name}_qb slicer",
            f"A{name}_out [{name}_q] [{name}_source] to_analog",
            f"R{name} {name}_source {name} {SLICER_OHMS}",
            f"C{name} {name} 0 {SLICER_NODE_FF}f",
        ]

    lines += ["", "* divider and demux",
              "Xdiv ckd rclk ld vdd_logic 0 div4",
              f"Cw_ld ld 0 {LD_WIRE_FF}f",
              f"Crclk rclk 0 {RCLK_LOAD_FF}f"]
    for name, (_, _, demux_clock) in SLICERS.items():
        outputs = " ".join(f"{name}_q{i}" for i in range(4))
        lines.append(f"X{name}_demux {name} {demux_clock} ld {outputs} vdd_logic 0 demux4")
    lines += [f"C{output} {output} 0 {OUTPUT_LOAD_FF}f" for output in OUTPUTS]

    vectors = " ".join(f"v({name})" for name in VECTORS)
    window = f"from={SETTLE:.4e} to={stop - 2 * PERIOD:.4e}"
    lines += [
        "",
        ".control",
        f"tran 2p {stop:.4e} 0 {MAX_STEP:.1e}",
        f"meas tran clock_data_current avg i(Vclock_data) {window}",
        f"meas tran clock_edge_current avg i(Vclock_edge) {window}",
        f"wrdata demux_waves.txt {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def evaluate(time, waves, corner, shift, patterns):
    vdd = corner.vdd
    level = vdd / 2
    t_stop = time[-1] - PERIOD

    def rising(name):
        return measure.edges(time, waves[name], level, "rising")

    def changes(names):
        found = [measure.edges(time, waves[name], level, "both") for name in names]
        merged = np.sort(np.concatenate(found))
        return merged[(merged > SETTLE - 4 * PERIOD) & (merged < t_stop)]

    clock_edges = {name: rising(name) for name in CLOCKS}
    figures = {}

    # clock buffers
    duty = [abs(measure.duty_cycle(time, waves[name], level, SETTLE, t_stop) - 0.5)
            for name in CLOCKS]
    for first, second in (("ckd", "ckdb"), ("cke", "ckeb")):
        inside = [clock_edges[name][(clock_edges[name] > SETTLE) & (clock_edges[name] < t_stop)]
                  for name in (first, second)]
        duty.append(abs(measure.spacing(inside[0], inside[1], PERIOD) - 0.5))
    figures["duty"] = 100 * max(duty)

    # RCLK words
    data_edges = clock_edges["ckd"]
    strobes = rising("rclk")
    strobes = strobes[(strobes > SETTLE) & (strobes < t_stop)]
    if strobes.size < 4:
        raise SimulationError(f"only {strobes.size} RCLK edges after {SETTLE * 1e9:.0f} ns")
    cycles = np.round(np.diff(strobes) / PERIOD)
    if np.any(cycles != 4):
        raise SimulationError(f"RCLK periods of {sorted(set(cycles.astype(int)))} cycles, not 4")
    launch = measure.last_before(data_edges, strobes)
    if np.any(launch < 9) or np.any(strobes - data_edges[launch] > PERIOD):
        raise SimulationError("RCLK edge without its data CK launch edge")

    received = np.array([measure.sample_bits(time, waves[output], strobes, level, vdd,
                                             strict=False)
                         for _, output, _ in WORD])
    expected = np.empty_like(received)
    for row, (stream, _, offset) in enumerate(WORD):
        slicer_clock = SLICERS[stream][1]
        cycle_start = data_edges[launch + offset]
        sample = clock_edges[slicer_clock][measure.first_after(clock_edges[slicer_clock],
                                                               cycle_start - 1e-15)]
        expected[row] = pattern_value(patterns[stream], pattern_start(stream, shift), sample)
    figures["errors"] = int(np.count_nonzero(received != expected))
    figures["bits"] = int(received.size)

    # output window around RCLK
    window = measure.stable_window(strobes, changes(OUTPUTS))
    figures["window"] = window.width
    figures["rclk_setup"] = window.setup
    figures["rclk_hold"] = window.hold

    # LD and slicer bits at the master latches, against the local clock
    ld, capture = [], []
    for probe in PROBES.values():
        local = rising(probe["clock"])
        ld.append(measure.margins(local, changes([probe["load"]])))
        capture.append(measure.margins(local, changes([probe["data"]])))
    figures["ld_setup"] = min(margin.setup for margin in ld)
    figures["ld_hold"] = min(margin.hold for margin in ld)
    figures["capture_setup"] = min(margin.setup for margin in capture)
    figures["capture_hold"] = min(margin.hold for margin in capture)
    return figures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    corner = ngspice.corner_from_environment()
    if corner.process not in SLICER_DELAY:
        raise SimulationError(f"no slicer delay for process {corner.process}")
    longest = SETTLE + (max(EDGE_SHIFTS.values()) + 1) * WORD_TIME
    patterns = streams(int(longest / PERIOD) + 4)

    results = []
    for shift, words in EDGE_SHIFTS.items():
        name = f"demux_shift{shift * 1e12:+.0f}".replace("+", "p").replace("-", "m")
        folder = corner.folder / name
        stop = SETTLE + (words + 0.5) * WORD_TIME
        log = ngspice.run(deck(corner, shift, stop, patterns, SLICER_DELAY[corner.process]),
                          name, folder)
        currents = ngspice.measures(log, ["clock_data_current", "clock_edge_current"])
        time, waves = ngspice.read_wrdata(folder / "demux_waves.txt", VECTORS)
        try:
            figures = evaluate(time, waves, corner, shift, patterns)
        except ValueError as error:
            raise SimulationError(f"{name}: {error}") from error
        figures["supply"] = max(-value for value in currents.values())
        results.append(figures)
        print(f"# edge shift {shift * 1e12:+.0f} ps: " + ", ".join(
            f"{key} {value:.4g}" for key, value in figures.items()), file=sys.stderr)

    # signoff reads each line as demux.NAME
    print(f"bit_errors = {sum(r['errors'] for r in results)}")
    print(f"bits_checked = {sum(r['bits'] for r in results)}")
    print(f"stable_window_ns = {min(r['window'] for r in results) * 1e9:.3f}")
    print(f"rclk_setup_ps = {min(r['rclk_setup'] for r in results) * 1e12:.1f}")
    print(f"rclk_hold_ps = {min(r['rclk_hold'] for r in results) * 1e12:.1f}")
    print(f"ld_setup_ps = {min(r['ld_setup'] for r in results) * 1e12:.1f}")
    print(f"ld_hold_ps = {min(r['ld_hold'] for r in results) * 1e12:.1f}")
    print(f"capture_setup_ps = {min(r['capture_setup'] for r in results) * 1e12:.1f}")
    print(f"capture_hold_ps = {min(r['capture_hold'] for r in results) * 1e12:.1f}")
    print(f"clkbuf_duty_error_pct = {max(r['duty'] for r in results):.2f}")
    print(f"clkbuf_supply_ma = {max(r['supply'] for r in results) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"demux bench failed: {error}", file=sys.stderr)
        sys.exit(1)
