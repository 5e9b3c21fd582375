#!/usr/bin/env python3
# ============================================================================
# codestep_post.py   CK pulse and demux word order from the codestep deck
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import codestep_stimulus as stimulus           # noqa: E402
from duffel import ngspice                      # noqa: E402
from duffel import pi_measure as pm             # noqa: E402
from duffel import rtl_params                   # noqa: E402

CODE_NAMES    = ["c5", "c4", "c3", "c2", "c1", "c0"]
WAVE_NAMES    = ["ck", "rclk", "q0", "q1", "q2", "q3", "data"] + CODE_NAMES
SETTLED_PS    = stimulus.START_NS * 1e3
PLACE_SLACK   = 2.0           # ps, data edges against the code-0 phase
PHASE_WINDOW  = 1500.0        # ps, end of a hold that sets its settled phase
LEAST_STEP    = 2.0           # ps, smallest phase step that tells old from new
TIMED_CODES   = stimulus.STEP_CODES     # steps timed to the new phase
RCLK_NS       = 4 * stimulus.PERIOD_PS / 1e3

# Settle budget of rx_capture's epoch synchroniser, from its source: a beat
# takes the new epoch only if its RCLK edge comes this long after the WCLK
# edge that changed the code, and the beat holding the last old sample is
# captured CAPTURE_AFTER_NS after pi6 takes the code, plus the RCLK delay
# and the phase step.
SETTLE_BUDGET_NS  = rtl_params.settle_budget_ns(RCLK_NS)
CAPTURE_AFTER_NS  = 8.25


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def read_words(time, wave, vdd, after_ps):
    """Q0 to Q3 at each RCLK rise after AFTER_PS, oldest bit first."""
    loads = pm.rising_crossings(time, wave["rclk"], vdd / 2)
    loads = loads[loads > after_ps]
    if loads.size < 2:
        raise pm.MeasureError("RCLK gave fewer than two edges")
    return [[int(np.interp(at, time, wave[name]) > vdd / 2) for name in ("q0", "q1", "q2", "q3")]
            for at in loads]


def code0_phase(log):
    """Code-0 phase in ps that the deck's first run printed."""
    phase = ngspice.measures(log, ["code0_phase_ps"])["code0_phase_ps"]
    if not 0.0 <= phase < stimulus.PERIOD_PS:
        raise pm.MeasureError(f"code-0 phase {phase:.4g} ps lies outside one period")
    return phase


def check_data_delay(time, data, vdd, phase_ps):
    """Raise unless the data source's first rise sits PHASE_PS after the stimulus file's."""
    points = stimulus.data_points([int(bit) for bit in pm.prbs7(stimulus.PATTERN_BITS)])
    first = next(index for index in range(1, len(points)) if points[index][1] > points[index - 1][1])
    expected = (points[first - 1][0] + points[first][0]) / 2 + phase_ps
    rises = pm.rising_crossings(time, data, vdd / 2)
    if rises.size == 0 or abs(rises[0] - expected) > PLACE_SLACK:
        found = "none" if rises.size == 0 else f"{rises[0]:.1f} ps"
        raise pm.MeasureError(f"first data rise at {found}, expected {expected:.1f} ps "
                              f"from the code-0 phase")


def code_changes(time, wave, vdd):
    """Time of each code change at pi6's pins: the first code line through VDD/2."""
    crossings = [np.concatenate([pm.rising_crossings(time, wave[name], vdd / 2),
                                 pm.falling_crossings(time, wave[name], vdd / 2)])
                 for name in CODE_NAMES]
    changes = []
    for at in stimulus.change_times_ps():
        found = [edge for edges in crossings for edge in edges
                 if at <= edge < at + stimulus.HOLD_NS * 1e3 / 2]
        if not found:
            raise pm.MeasureError(f"no code line moved after {at:.1f} ps")
        changes.append(min(found))
    return changes


def settled_phase(rises, start, end):
    inside = rises[(rises >= start) & (rises < end)]
    if inside.size == 0:
        raise pm.MeasureError(f"no CK rise from {start:.1f} to {end:.1f} ps")
    return pm.circular_mean(inside % stimulus.PERIOD_PS, stimulus.PERIOD_PS)


def settle_steps(time, wave, vdd):
    """(output edges, ns, phase step in ps) from each code change at the pins
    to the first CK rise from which every rise of the hold sits nearer the new
    settled phase than the old one.

    Only the steps of the logic's largest size are timed: at slow the phase
    still drifts by up to 25 ps at the end of a 6 ns hold, which hides a
    one-code step.
    """
    period = stimulus.PERIOD_PS
    rises = pm.rising_crossings(time, wave["ck"], vdd / 2)
    changes = code_changes(time, wave, vdd)
    ends = stimulus.change_times_ps()[1:] + [stimulus.STOP_PS]
    steps = []
    for index, (change, end) in enumerate(zip(changes, ends), start=1):
        if abs(stimulus.PATH[index] - stimulus.PATH[index - 1]) != TIMED_CODES:
            continue
        old = settled_phase(rises, change - PHASE_WINDOW, change)
        new = settled_phase(rises, end - PHASE_WINDOW, end)
        step = float(pm.wrap(new - old, period))
        if abs(step) < LEAST_STEP or (step > 0) != (stimulus.PATH[index] > stimulus.PATH[index - 1]):
            raise pm.MeasureError(f"step {index} moved CK by {step:.1f} ps for code "
                                  f"{stimulus.PATH[index - 1]} to {stimulus.PATH[index]}")
        hold = rises[(rises > change) & (rises < end)]
        nearer = np.abs(pm.wrap(hold - new, period)) < np.abs(pm.wrap(hold - old, period))
        if hold.size == 0 or not nearer[-1]:
            raise pm.MeasureError(f"step {index} did not reach its new phase")
        first = int(np.nonzero(~nearer)[0][-1]) + 1 if not nearer.all() else 0
        steps.append((first + 1, (hold[first] - change) / 1e3, step))
    return steps


def rclk_delay_ns(time, wave, vdd):
    """Longest delay from a CK rise to the RCLK rise that it makes."""
    ck = pm.rising_crossings(time, wave["ck"], vdd / 2)
    rclk = pm.rising_crossings(time, wave["rclk"], vdd / 2)
    rclk = rclk[rclk > max(SETTLED_PS, ck[0] if ck.size else np.inf)]
    if rclk.size == 0:
        raise pm.MeasureError("no RCLK rise after a CK rise")
    latest = ck[np.searchsorted(ck, rclk) - 1]
    return float(np.max(rclk - latest)) / 1e3


def settle_figures(steps, rclk_delay):
    """Worst edges and ns to the new phase, and the spare of the logic's settle budget."""
    if not steps:
        raise pm.MeasureError("no code steps")
    capture = max(latency + abs(step) / 1e3 for _, latency, step in steps)
    spare = SETTLE_BUDGET_NS - capture - CAPTURE_AFTER_NS - rclk_delay
    return (max(edges for edges, _, _ in steps), max(latency for _, latency, _ in steps), spare)


def figures(folder, log, vdd):
    phase = code0_phase(log)
    time, wave = ngspice.read_wrdata(folder / "codestep_wave.txt", WAVE_NAMES)
    time = time * 1e12
    if time[-1] < stimulus.STOP_PS - 1.0:
        raise pm.MeasureError(f"the step run stopped at {time[-1]:.4g} ps")
    check_data_delay(time, wave["data"], vdd, phase)

    pattern = pm.prbs7(stimulus.PATTERN_BITS)
    min_pulse = pm.min_pulse(time, wave["ck"], vdd / 2, start=SETTLED_PS)
    words = read_words(time, wave, vdd, SETTLED_PS + 2 * 4 * stimulus.PERIOD_PS)
    delay = rclk_delay_ns(time, wave, vdd)
    edges, latency, spare = settle_figures(settle_steps(time, wave, vdd), delay)
    return {"min_pulse_ps": min_pulse, "order_errors": pm.order_errors(words, pattern),
            "words": len(words), "settle_edges": edges, "settle_ns": latency,
            "rclk_delay_ns": delay, "settle_spare_ns": spare}


def main():
    try:
        if not os.environ.get("SIGNOFF_DIR") or not os.environ.get("SIGNOFF_VDD"):
            raise ngspice.SimulationError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        log_path = folder / "run.log"
        if not log_path.exists():
            raise ngspice.SimulationError(f"{log_path} was not written")
        result = figures(folder, log_path.read_text(), vdd)
    except (ngspice.SimulationError, pm.MeasureError, ValueError) as error:
        print(f"codestep post: {error}", file=sys.stderr)
        return 1

    print(f"min_pulse_ps = {result['min_pulse_ps']:.4g}")
    print(f"order_errors = {result['order_errors']}")
    print(f"words = {result['words']}")
    print(f"settle_edges = {result['settle_edges']}")
    print(f"settle_ns = {result['settle_ns']:.4g}")
    print(f"rclk_delay_ns = {result['rclk_delay_ns']:.4g}")
    print(f"settle_spare_ns = {result['settle_spare_ns']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
