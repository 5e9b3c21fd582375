#!/usr/bin/env python3
# ============================================================================
# pi_bench.py   phase interpolator code sweep over one turn
# ============================================================================
import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import ngspice  # noqa: E402
from duffel import pi_measure as pm  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
PERIOD_PS     = 1000.0
EDGE_PS       = 133.0      # 80 ps from 20 to 80 %
CODES         = 64
START_NS      = 6.0        # hold register comes out of its power-up state
HOLD_NS       = 8.0        # two-edge agreement, hold load and settling: up to 5.4 ns on the drawn pi6 at slow
WINDOW_NS     = 1.5        # last part of each hold, read for the phase
CODE_EDGE_PS  = 60.0
CODE_OHMS     = 500.0
OUTPUT_LOAD_F = 20e-15
CLOCK_BUFFER  = ROOT / "spice" / "clk_buf.spice"


def has_subckt(netlist, name, seen=None):
    """True when NAME is defined in NETLIST or a file it includes."""
    seen = seen or set()
    netlist = Path(netlist).resolve()
    if netlist in seen or not netlist.exists():
        return False
    seen.add(netlist)
    text = netlist.read_text(errors="replace")
    if re.search(rf"^\s*\.subckt\s+{name}\s", text, re.IGNORECASE | re.MULTILINE):
        return True
    for match in re.finditer(r"^\s*\.include\s+\"?([^\"\s]+)", text, re.IGNORECASE | re.MULTILINE):
        if has_subckt(netlist.parent / match.group(1), name, seen):
            return True
    return False


def clock_sources(vdd):
    lines = []
    for name, port, delay in (("i", "cki", 0.0), ("q", "ckq", 250.0),
                              ("ib", "ckib", 500.0), ("qb", "ckqb", 750.0)):
        high = PERIOD_PS / 2 - EDGE_PS
        lines.append(f"Vck{name} src_{port} 0 pulse(0 {vdd} {delay}p {EDGE_PS}p {EDGE_PS}p "
                     f"{high}p {PERIOD_PS}p)")
        lines.append(f"Rck{name} src_{port} {port} 50")
    return "\n".join(lines)


def code_sources(codes, vdd, start_ns, hold_ns):
    """PWL code lines: CODES[n] applied from start + n hold, bit 5 first."""
    lines = []
    for bit in range(5, -1, -1):
        points = []
        level = (codes[0] >> bit) & 1
        points.append((0.0, level))
        for index, code in enumerate(codes[1:], start=1):
            new = (code >> bit) & 1
            if new != level:
                at = (start_ns + index * hold_ns) * 1e3
                points.append((at, level))
                points.append((at + CODE_EDGE_PS, new))
                level = new
        points.append(((start_ns + len(codes) * hold_ns + 1.0) * 1e3, level))
        text = " ".join(f"{time:.1f}p {value * vdd:.4g}" for time, value in points)
        lines.append(f"Vcode{bit} src_c{bit} 0 pwl({text})")
        lines.append(f"Rcode{bit} src_c{bit} c{bit} {CODE_OHMS:g}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Setups
# ----------------------------------------------------------------------------
# buffer      pi6 drives clk_buf from the netlist, CK timed against node CKI
# capacitors  pi6 drives 20 fF a side, OUTP - OUTN timed against node CKI
# alone       pi6 drives clk_buf's input, OUTP - OUTN timed against CKI's source
WAVE_NAMES = {
    "buffer":     ["ck", "cki", "outp", "outn"],
    "capacitors": ["outp", "outn", "cki"],
    "alone":      ["outp", "outn", "src_cki"],
}


def choose_setup(alone, netlist):
    if alone:
        return "alone"
    return "buffer" if has_subckt(netlist, "clk_buf") else "capacitors"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def deck(corner, setup):
    codes = list(range(CODES))
    stop_ns = START_NS + CODES * HOLD_NS
    includes = f".include {corner.header}\n.include {corner.netlist}"
    if setup in ("buffer", "alone"):
        load = (f"Vbuf vbuf 0 {corner.vdd}\n"
                "Xbuf outp outn ck ckb vbuf 0 clk_buf\n"
                "Cck  ck  0 20f\n"
                "Cckb ckb 0 20f")
    else:
        load = (f"Coutp outp 0 {OUTPUT_LOAD_F:g}\n"
                f"Coutn outn 0 {OUTPUT_LOAD_F:g}")
    if setup == "alone" and not has_subckt(corner.netlist, "clk_buf"):
        includes += f"\n.include {CLOCK_BUFFER}"
    probes = " ".join(f"v({name})" for name in WAVE_NAMES[setup])
    return f"""pi6 code sweep
{includes}

Vdd vdd 0 {corner.vdd}
{clock_sources(corner.vdd)}
{code_sources(codes, corner.vdd, START_NS, HOLD_NS)}

Xpi cki ckib ckq ckqb c5 c4 c3 c2 c1 c0 outp outn vdd 0 pi6
{load}

.control
tran 20p {stop_ns}n
meas tran supply_a avg i(Vdd) from={START_NS}n to={stop_ns}n
wrdata pi_wave.txt {probes}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def code_windows():
    """The (start, end) window in ps read for each code's phase."""
    windows = []
    for code in range(CODES):
        end = (START_NS + (code + 1) * HOLD_NS) * 1e3
        windows.append((end - WINDOW_NS * 1e3, end))
    return windows


def code_phases(time, wave, setup, vdd):
    """Phase of each code in ps against the CKI clock, TIME in ps."""
    if setup == "buffer":
        output = pm.rising_crossings(time, wave["ck"], vdd / 2)
    else:
        output = pm.rising_crossings(time, wave["outp"] - wave["outn"])
    reference_name = "src_cki" if setup == "alone" else "cki"
    reference = pm.rising_crossings(time, wave[reference_name], vdd / 2)
    windows = code_windows()

    # A differential crossing near its common mode can chatter, and the
    # circular mean would then average the extra crossings in silently.
    if setup != "buffer":
        for start, end in windows:
            gaps = np.diff(output[(output >= start) & (output < end)])
            if np.any(np.abs(gaps - PERIOD_PS) > 0.1 * PERIOD_PS):
                raise pm.MeasureError(f"output crossings {np.round(gaps, 1)} ps apart in window "
                                      f"{start:.4g} to {end:.4g}")
    return pm.window_phases(output, reference, windows, PERIOD_PS)


def measure(folder, corner, setup, log):
    time, wave = ngspice.read_wrdata(folder / "pi_wave.txt", WAVE_NAMES[setup])
    time = time * 1e12
    windows = code_windows()
    phases = code_phases(time, wave, setup, corner.vdd)

    swings, drops = [], []
    for name in ("outp", "outn"):
        low, high = pm.window_extremes(time, wave[name], windows)
        swings.append(high - low)
        drops.append(corner.vdd - (high + low) / 2)
    swings = np.concatenate(swings)
    drops = np.concatenate(drops)

    supply = ngspice.measures(log, ["supply_a"])["supply_a"]
    return phases, swings, drops, -supply * 1e3


def main():
    parser = argparse.ArgumentParser(description="pi6 code sweep over one turn")
    parser.add_argument("--alone", action="store_true",
                        help="pi6 alone, loaded by clk_buf's input, phase read at OUTP - OUTN")
    arguments = parser.parse_args()

    corner = ngspice.corner_from_environment()
    folder = corner.folder
    setup = choose_setup(arguments.alone, corner.netlist)
    log = ngspice.run(deck(corner, setup), "pi_sweep", folder)
    phases, swings, drops, supply_ma = measure(folder, corner, setup, log)

    with open(folder / "pi_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "phase_ps"])
        for code, phase in enumerate(phases):
            writer.writerow([code, f"{phase:.3f}"])

    figures = {
        "codes_per_ns":       pm.codes_per_turn(phases, PERIOD_PS) / (PERIOD_PS * 1e-3),
        "nonmonotonic_steps": pm.nonmonotonic_steps(phases, PERIOD_PS),
        "inl_lsb":            pm.inl_lsb(phases, PERIOD_PS),
        "dnl_lsb":            pm.dnl_lsb(phases, PERIOD_PS),
        "spacing_error_ps":   pm.spacing_error(phases, PERIOD_PS),
        "supply_ma":          supply_ma,
        "swing_min_mv":       1e3 * float(np.min(swings)),
        "swing_max_mv":       1e3 * float(np.max(swings)),
        "cm_drop_min_mv":     1e3 * float(np.min(drops)),
        "cm_drop_max_mv":     1e3 * float(np.max(drops)),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, pm.MeasureError) as error:
        print(f"pi bench failed: {error}", file=sys.stderr)
        sys.exit(1)
