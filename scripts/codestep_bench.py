#!/usr/bin/env python3
# ============================================================================
# codestep_bench.py   code steps through pi6 into div4 and demux4
# ============================================================================
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import ngspice  # noqa: E402
from duffel import pi_measure as pm  # noqa: E402
from pi_bench import clock_sources, PERIOD_PS  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
START_NS     = 10.0       # clk_buf bias, hold register and divider settle
HOLD_NS      = 6.0
CODE_SKEW_PS = 90.0       # from the first code bit to switch to the last
CODE_EDGE_PS = 60.0
CODE_OHMS    = 500.0
DATA_EDGE_PS = 100.0
DATA_OHMS    = 200.0
PHASE_LAG_NS = 2.5        # code lines to output phase, two-edge agreement
PROBE_NS     = 12.0

# Unwrapped code path: +-1 across 15/16, 31/32, 47/48 and 63/0, and jumps
# of 8 in both directions, through the wrap too.
PATH = [0, 8, 16, 15, 16, 15, 16, 24, 32, 31, 32, 31, 32, 40, 48, 47, 48, 47,
        48, 56, 64, 63, 64, 63, 64, 72, 64, 56, 48, 40, 32, 24, 16, 8, 0, -1,
        0, -8, 0]


def change_times_ps():
    """Code change instants, walked against the clock so that some land on its edges."""
    return [(START_NS + index * HOLD_NS) * 1e3 + (index * 137.0) % PERIOD_PS
            for index in range(1, len(PATH))]


def code_sources(vdd):
    """Skewed code lines: MSB last on even steps and first on odd ones."""
    codes = [value % 64 for value in PATH]
    changes = change_times_ps()
    lines = []
    for bit in range(5, -1, -1):
        level = (codes[0] >> bit) & 1
        points = [(0.0, level)]
        for index, at in enumerate(changes, start=1):
            new = (codes[index] >> bit) & 1
            if new == level:
                continue
            rank = bit if index % 2 == 0 else 5 - bit
            start = at + CODE_SKEW_PS * rank / 5
            points += [(start, level), (start + CODE_EDGE_PS, new)]
            level = new
        points.append(((START_NS + len(PATH) * HOLD_NS + 1.0) * 1e3, level))
        text = " ".join(f"{time:.1f}p {value * vdd:.4g}" for time, value in points)
        lines.append(f"Vcode{bit} src_c{bit} 0 pwl({text})")
        lines.append(f"Rcode{bit} src_c{bit} c{bit} {CODE_OHMS:g}")
    return "\n".join(lines)


def data_source(vdd, phase_ps, stop_ps, pattern):
    """PRBS data whose transitions sit half a period from the expected CK edges."""
    changes = change_times_ps()
    shifts = [(at + PHASE_LAG_NS * 1e3, value) for at, value in zip(changes, PATH[1:])]

    def offset(time):
        code = PATH[0]
        for at, value in shifts:
            if time >= at:
                code = value
        return phase_ps + code * PERIOD_PS / 64 + PERIOD_PS / 2

    points = [(0.0, pattern[0])]
    level = pattern[0]
    bit = 1
    while True:
        edge = bit * PERIOD_PS + offset(bit * PERIOD_PS)
        if edge > stop_ps:
            break
        new = pattern[bit % pattern.size]
        if new != level:
            points += [(edge - DATA_EDGE_PS / 2, level), (edge + DATA_EDGE_PS / 2, new)]
            level = new
        bit += 1
    points.append((stop_ps + 1000.0, level))
    text = " ".join(f"{time:.1f}p {value * vdd:.4g}" for time, value in points)
    return f"Vdata src_d 0 pwl({text})\nRdata src_d d {DATA_OHMS:g}"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def probe_deck(corner):
    codes = "\n".join(f"Vcode{bit} c{bit} 0 0" for bit in range(6))
    return f"""pi6 and clk_buf phase at code 0
.include {corner.header}
.include {corner.netlist}

Vdd vdd 0 {corner.vdd}
{clock_sources(corner.vdd)}
{codes}

Xpi  cki ckib ckq ckqb c5 c4 c3 c2 c1 c0 outp outn vdd 0 pi6
Xbuf outp outn ck ckb vdd 0 clk_buf
Cck  ck  0 40f
Cckb ckb 0 20f

.control
tran 20p {PROBE_NS}n
wrdata probe_wave.txt v(ck) v(cki)
.endc
.end
"""


def step_deck(corner, phase_ps, pattern):
    stop_ps = (START_NS + len(PATH) * HOLD_NS) * 1e3
    return f"""pi6 code steps into div4 and demux4
.include {corner.header}
.include {corner.netlist}

Vdd vdd 0 {corner.vdd}
{clock_sources(corner.vdd)}
{code_sources(corner.vdd)}
{data_source(corner.vdd, phase_ps, stop_ps, pattern)}

Xpi    cki ckib ckq ckqb c5 c4 c3 c2 c1 c0 outp outn vdd 0 pi6
Xbuf   outp outn ck ckb vdd 0 clk_buf
Xdiv   ck rclk ld vdd 0 div4
Xdemux d ck ld q0 q1 q2 q3 vdd 0 demux4
Crclk  rclk 0 20f
Cckb   ckb  0 20f

.control
tran 20p {stop_ps}p
wrdata step_wave.txt v(ck) v(rclk) v(q0) v(q1) v(q2) v(q3)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def code_zero_phase(folder, corner):
    time, wave = ngspice.read_wrdata(folder / "probe_wave.txt", ["ck", "cki"])
    time = time * 1e12
    output = pm.rising_crossings(time, wave["ck"], corner.vdd / 2)
    reference = pm.rising_crossings(time, wave["cki"], corner.vdd / 2)
    window = [(PROBE_NS * 1e3 - 3 * PERIOD_PS, PROBE_NS * 1e3)]
    return float(pm.window_phases(output, reference, window, PERIOD_PS)[0])


def read_words(time, wave, vdd, after_ps):
    loads = pm.rising_crossings(time, wave["rclk"], vdd / 2)
    loads = loads[loads > after_ps]
    if loads.size < 2:
        raise pm.MeasureError("RCLK gave fewer than two edges")
    words = []
    for at in loads:
        words.append([int(np.interp(at, time, wave[name]) > vdd / 2)
                      for name in ("q0", "q1", "q2", "q3")])
    return words


def main():
    corner = ngspice.corner_from_environment()
    folder = corner.folder
    pattern = pm.prbs7(127)

    ngspice.run(probe_deck(corner), "codestep_probe", folder)
    phase_ps = code_zero_phase(folder, corner)

    ngspice.run(step_deck(corner, phase_ps, pattern), "codestep", folder)
    names = ["ck", "rclk", "q0", "q1", "q2", "q3"]
    time, wave = ngspice.read_wrdata(folder / "step_wave.txt", names)
    time = time * 1e12

    settled = START_NS * 1e3
    min_pulse = pm.min_pulse(time, wave["ck"], corner.vdd / 2, start=settled)
    words = read_words(time, wave, corner.vdd, settled + 2 * 4 * PERIOD_PS)
    errors = pm.order_errors(words, pattern)

    print(f"min_pulse_ps = {min_pulse:.4g}")
    print(f"order_errors = {errors}")
    print(f"words = {len(words)}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, pm.MeasureError) as error:
        print(f"codestep bench failed: {error}", file=sys.stderr)
        sys.exit(1)
