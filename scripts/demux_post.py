#!/usr/bin/env python3
# ============================================================================
# demux_post.py   demux figures from the demux deck's runs
# ============================================================================
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import demux_streams as streams_file             # noqa: E402
from demux_streams import PERIOD, SETTLE         # noqa: E402
from duffel import clock_measure as measure      # noqa: E402
from duffel import ngspice                       # noqa: E402
from duffel.ngspice import SimulationError       # noqa: E402

# ----------------------------------------------------------------------------
# Settings of bench/demux_bench.spice
# ----------------------------------------------------------------------------
PATTERN_CLEAR  = 150e-12    # least allowed distance of a sample from a change
INPUT_SWING    = 0.3        # differential, each way
STOP_SLACK     = 1e-12

# Slicer clock and demux clock of each stream
SLICERS = {
    "s000": ("ckd",  "ckeb"),
    "s090": ("cke",  "ckd"),
    "s180": ("ckdb", "ckd"),
    "s270": ("ckeb", "ckeb"),
}
CLOCKS = ["ckd", "ckdb", "cke", "ckeb"]
OUTPUTS = [f"{name}_q{i}" for name in SLICERS for i in range(4)]
DEMUX = {"s000": "xm000", "s090": "xm090", "s180": "xm180", "s270": "xm270"}

# Inside each demux4: the local clock that closes its flops' master latches,
# the LD and data nets at those latches' inputs, and the inverted local clock
# whose fall shuts the latches' NMOS pass gates one inverter earlier
PROBES = {name: {"clock": f"{name}_clock", "load": f"{name}_load", "data": f"{name}_data",
                 "shut": f"{name}_shut"}
          for name in SLICERS}

# Columns of each run's wrdata file, in the deck's order
VECTORS = (CLOCKS + ["rclk", "ld"] + list(SLICERS) + OUTPUTS
           + [net for probe in PROBES.values() for net in probe.values()]
           + [f"{name}_in" for name in SLICERS])

# One RCLK word in time order: (stream, output, cycle relative to the data CK
# edge that raised RCLK). The 270 degree bits are a cycle older because their
# demux loads a quarter cycle ahead of the data CK pair.
WORD = []
for i in range(4):
    WORD += [("s270", f"s270_q{i}", i - 8), ("s000", f"s000_q{i}", i - 7),
             ("s090", f"s090_q{i}", i - 7), ("s180", f"s180_q{i}", i - 7)]


# ----------------------------------------------------------------------------
# Patterns and the deck's runs
# ----------------------------------------------------------------------------
def pattern_value(bits, start, instants):
    """Stream bit held at each of INSTANTS; bit j lasts from start + j periods."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    position = (instants - start) / PERIOD
    index = np.floor(position).astype(int)
    clearance = np.minimum(position - index, index + 1 - position) * PERIOD
    if np.any(clearance < PATTERN_CLEAR):
        worst = instants[np.argmin(clearance)]
        raise SimulationError(f"a slicer clock edge at {worst:g} s lies within "
                              f"{PATTERN_CLEAR * 1e12:.0f} ps of a pattern change")
    if np.any(index < 0) or np.any(index >= len(bits)):
        raise SimulationError("a slicer clock edge lies outside the pattern")
    return np.asarray(bits)[index]


def deck_runs(log):
    """(name, shift, stop) of each run, from the log's 'demux run' lines,
    which must be the runs of demux_streams.RUNS in order."""
    found = []
    for line in log.splitlines():
        if not line.startswith("demux run"):
            continue
        match = re.fullmatch(r"demux run (\w+) shift (\S+) stop (\S+)\s*", line)
        if not match:
            raise SimulationError(f"garbled run line: {line!r}")
        try:
            found.append((match.group(1), float(match.group(2)), float(match.group(3))))
        except ValueError as error:
            raise SimulationError(f"garbled run line: {line!r}") from error
    expected = [(name, shift, streams_file.stop_time(words))
                for name, shift, words in streams_file.RUNS]
    if len(found) != len(expected) or any(
            a[0] != b[0] or abs(a[1] - b[1]) > 1e-15 or abs(a[2] - b[2]) > STOP_SLACK
            for a, b in zip(found, expected)):
        raise SimulationError(f"the deck ran {found}, expected {expected}")
    return found


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------
def evaluate(time, waves, vdd, shift, patterns):
    """Figures of one run: duty, bit errors and count, output window and
    the LD and capture margins at the demux master latches (seconds), setup
    both to the local clock's rise and to the fall of its inverse."""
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
        slicer_clock = SLICERS[stream][0]
        cycle_start = data_edges[launch + offset]
        sample = clock_edges[slicer_clock][measure.first_after(clock_edges[slicer_clock],
                                                               cycle_start - 1e-15)]
        start = streams_file.pattern_start(stream, shift)
        expected[row] = pattern_value(patterns[stream], start, sample)

        # the slicer's input must carry the pattern at its sampling edge
        driven = measure.sample_bits(time, waves[f"{stream}_in"], sample, 0.0, INPUT_SWING)
        if np.any(driven != expected[row]):
            raise SimulationError(f"the {stream} input does not carry its pattern "
                                  f"at {sample[np.argmax(driven != expected[row])]:g} s")
    figures["errors"] = int(np.count_nonzero(received != expected))
    figures["bits"] = int(received.size)

    # output window around RCLK
    window = measure.stable_window(strobes, changes(OUTPUTS))
    figures["window"] = window.width
    figures["rclk_setup"] = window.setup
    figures["rclk_hold"] = window.hold

    # LD and slicer bits at the master latches, against the local clock
    ld, capture, ld_close, capture_close = [], [], [], []
    for probe in PROBES.values():
        local = rising(probe["clock"])
        ld.append(measure.margins(local, changes([probe["load"]])))
        capture.append(measure.margins(local, changes([probe["data"]])))

        # A falling input passes the master only through its NMOS, which is
        # off once the inverted clock has fallen, so setup is taken there too.
        shut = measure.edges(time, waves[probe["shut"]], level, "falling")
        ld_close.append(measure.margins(shut, changes([probe["load"]])))
        capture_close.append(measure.margins(shut, changes([probe["data"]])))
    figures["ld_setup"] = min(margin.setup for margin in ld)
    figures["ld_hold"] = min(margin.hold for margin in ld)
    figures["capture_setup"] = min(margin.setup for margin in capture)
    figures["capture_hold"] = min(margin.hold for margin in capture)
    figures["ld_close_setup"] = min(margin.setup for margin in ld_close)
    figures["capture_close_setup"] = min(margin.setup for margin in capture_close)
    return figures


# ----------------------------------------------------------------------------
# Figures over the runs
# ----------------------------------------------------------------------------
def combine(results):
    """Printed figures: errors and bits summed, margins at their worst."""
    if not results:
        raise SimulationError("no run to combine")
    return {
        "bit_errors": str(sum(r["errors"] for r in results)),
        "bits_checked": str(sum(r["bits"] for r in results)),
        "stable_window_ns": f"{min(r['window'] for r in results) * 1e9:.3f}",
        "rclk_setup_ps": f"{min(r['rclk_setup'] for r in results) * 1e12:.1f}",
        "rclk_hold_ps": f"{min(r['rclk_hold'] for r in results) * 1e12:.1f}",
        "ld_setup_ps": f"{min(r['ld_setup'] for r in results) * 1e12:.1f}",
        "ld_hold_ps": f"{min(r['ld_hold'] for r in results) * 1e12:.1f}",
        "capture_setup_ps": f"{min(r['capture_setup'] for r in results) * 1e12:.1f}",
        "capture_hold_ps": f"{min(r['capture_hold'] for r in results) * 1e12:.1f}",
        "ld_close_setup_ps": f"{min(r['ld_close_setup'] for r in results) * 1e12:.1f}",
        "capture_close_setup_ps": f"{min(r['capture_close_setup'] for r in results) * 1e12:.1f}",
        "clkbuf_duty_error_pct": f"{max(r['duty'] for r in results):.2f}",
    }


def main():
    try:
        if not os.environ.get("SIGNOFF_DIR") or not os.environ.get("SIGNOFF_VDD"):
            raise SimulationError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        log_path = folder / "run.log"
        if not log_path.exists():
            raise SimulationError(f"{log_path} was not written")
        patterns = streams_file.streams()
        results = []
        for name, shift, stop in deck_runs(log_path.read_text()):
            time, waves = ngspice.read_wrdata(folder / f"demux_{name}.txt", VECTORS)
            if time[-1] < stop - STOP_SLACK:
                raise SimulationError(f"run {name} stopped at {time[-1]:g} s")
            try:
                figures = evaluate(time, waves, vdd, shift, patterns)
            except ValueError as error:
                raise SimulationError(f"{name}: {error}") from error
            results.append(figures)
            print(f"# run {name}: " + ", ".join(f"{key} {value:.4g}"
                                               for key, value in figures.items()),
                  file=sys.stderr)
        printed = combine(results)
    except (SimulationError, ValueError) as error:
        print(f"demux post: {error}", file=sys.stderr)
        return 1

    # signoff reads each line as demux.NAME
    for key, value in printed.items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
