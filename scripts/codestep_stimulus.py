#!/usr/bin/env python3
# ============================================================================
# codestep_stimulus.py   code lines and PRBS-7 data of the codestep bench
# ============================================================================
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import pi_measure as pm  # noqa: E402
from duffel import rtl_params        # noqa: E402

OUTPUT = ROOT / "bench" / "codestep_stimulus.spice"

# ----------------------------------------------------------------------------
# Timing (ps unless named)
# ----------------------------------------------------------------------------
PERIOD_PS     = 1000.0
START_NS      = 10.0       # clk_buf bias, hold register and divider settle
HOLD_NS       = 7.0        # over latency and clk_buf delay (6.1 ns at slow -40 C), whole ns to keep the phase walk
CODE_SKEW_PS  = 90.0       # from the first code bit to switch to the last
CODE_EDGE_PS  = 60.0
CODE_OHMS     = 500.0
DATA_EDGE_PS  = 100.0
DATA_OHMS     = 200.0
PHASE_LAG_NS  = 2.5        # code lines to output phase, two-edge agreement
PATTERN_BITS  = 127
QUADRANT      = 16


def step_toward(code, target, step):
    """The code stepper's next code from CODE toward TARGET, both unwrapped
    and less than half a turn apart: at most STEP codes, and a move across a
    quadrant boundary cut to one code from the quadrant's end code."""
    move = max(-step, min(step, target - code))
    after = code + move
    if after // QUADRANT != code // QUADRANT and abs(move) > 1:
        if move > 0:
            after = code + 1 if code % QUADRANT == QUADRANT - 1 else code - code % QUADRANT + QUADRANT - 1
        else:
            after = code - 1 if code % QUADRANT == 0 else code - code % QUADRANT
    return after


def path_targets(step):
    """Codes that the path heads for, each less than half a turn from the
    last: up a turn with +-1 across 15/16, 31/32, 47/48 and 63/0, a step of
    STEP on through the wrap and back, down a turn a quadrant at a time, and
    a step of STEP down through the wrap and back."""
    targets = []
    for boundary in range(QUADRANT, 64 + QUADRANT, QUADRANT):
        targets += [boundary, boundary - 1, boundary, boundary - 1, boundary]
    targets += [64 + step, 64]
    targets += list(range(64 - QUADRANT, -1, -QUADRANT))
    return targets + [-1, 0, -step, 0]


def code_path(step):
    """Unwrapped code path from 0 through the targets, one word of the code
    stepper a step."""
    if step < 1 or QUADRANT % step:
        raise ValueError(f"a step of {step} codes does not divide a quadrant")
    path = [0]
    for target in path_targets(step):
        while path[-1] != target:
            path.append(step_toward(path[-1], target, step))
    return path


# The path steps by the logic's largest code step, read from its source.
STEP_CODES = rtl_params.step_limit_codes()
PATH       = code_path(STEP_CODES)

STOP_PS = (START_NS + len(PATH) * HOLD_NS) * 1e3


def change_times_ps():
    """Code change instants, walked against the clock so that some land on its edges."""
    return [(START_NS + index * HOLD_NS) * 1e3 + (index * 137.0) % PERIOD_PS
            for index in range(1, len(PATH))]


def code_points(bit):
    """(ps, level) points of code line BIT: MSB last on even steps and first on odd ones."""
    codes = [value % 64 for value in PATH]
    level = (codes[0] >> bit) & 1
    points = [(0.0, level)]
    for index, at in enumerate(change_times_ps(), start=1):
        new = (codes[index] >> bit) & 1
        if new == level:
            continue
        rank = bit if index % 2 == 0 else 5 - bit
        start = at + CODE_SKEW_PS * rank / 5
        points += [(start, level), (start + CODE_EDGE_PS, new)]
        level = new
    points.append((STOP_PS + 1000.0, level))
    return points


def expected_offset_ps(time_ps):
    """CK edge offset from the code-0 phase at TIME_PS, plus half a period."""
    code = PATH[0]
    for at, value in zip(change_times_ps(), PATH[1:]):
        if time_ps >= at + PHASE_LAG_NS * 1e3:
            code = value
    return code * PERIOD_PS / 64 + PERIOD_PS / 2


def data_points(pattern):
    """(ps, level) points of the data before the code-0 phase delays them."""
    points = [(0.0, pattern[0])]
    level = pattern[0]
    bit = 1
    while True:
        edge = bit * PERIOD_PS + expected_offset_ps(bit * PERIOD_PS)
        if edge > STOP_PS:
            break
        new = pattern[bit % len(pattern)]
        if new != level:
            points += [(edge - DATA_EDGE_PS / 2, level), (edge + DATA_EDGE_PS / 2, new)]
            level = new
        bit += 1
    points.append((STOP_PS + 1000.0, level))
    return points


def pwl_lines(points, per_line=6):
    lines = []
    for start in range(0, len(points), per_line):
        chunk = points[start:start + per_line]
        lines.append("+ " + " ".join(f"{time:.1f}p {'{vdd}' if level else '0'}"
                                     for time, level in chunk))
    return lines


def text():
    rule = "* " + "=" * 76
    lines = ["* Generated by scripts/codestep_stimulus.py; do not edit.",
             rule,
             "* codestep_stimulus.spice   code lines and PRBS-7 data of the codestep bench",
             rule,
             "* Code lines c5 to c0 step along the code path from 16 ns, one step",
             f"* every {HOLD_NS:g} ns, each line through {CODE_OHMS:g} ohm with {CODE_EDGE_PS:g} ps edges.",
             f"* The path steps as the logic's code stepper does, by at most {STEP_CODES} codes",
             "* and across a quadrant boundary by one.",
             "* The data is PRBS-7 through 200 ohm, its edges half a period from the",
             "* CK edges that the code path gives, and the whole source is delayed by",
             "* code0_phase, the CK phase at code 0 read by the bench's first run."]
    for bit in range(5, -1, -1):
        lines.append(f"Vcode{bit} src_c{bit} 0 pwl(")
        lines += pwl_lines(code_points(bit))
        lines.append("+ )")
        lines.append(f"Rcode{bit} src_c{bit} c{bit} {CODE_OHMS:g}")
    lines.append("Vdata src_d 0 pwl(")
    lines += pwl_lines(data_points([int(bit) for bit in pm.prbs7(PATTERN_BITS)]))
    lines.append("+ ) td={code0_phase}")
    lines.append(f"Rdata src_d d {DATA_OHMS:g}")
    return "\n".join(lines) + "\n"


def main():
    OUTPUT.write_text(text())
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
