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

WAVE_NAMES    = ["ck", "rclk", "q0", "q1", "q2", "q3", "data"]
SETTLED_PS    = stimulus.START_NS * 1e3
PLACE_SLACK   = 2.0           # ps, data edges against the code-0 phase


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
    return min_pulse, pm.order_errors(words, pattern), len(words)


def main():
    try:
        if not os.environ.get("SIGNOFF_DIR") or not os.environ.get("SIGNOFF_VDD"):
            raise ngspice.SimulationError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        log_path = folder / "run.log"
        if not log_path.exists():
            raise ngspice.SimulationError(f"{log_path} was not written")
        min_pulse, errors, words = figures(folder, log_path.read_text(), vdd)
    except (ngspice.SimulationError, pm.MeasureError, ValueError) as error:
        print(f"codestep post: {error}", file=sys.stderr)
        return 1

    print(f"min_pulse_ps = {min_pulse:.4g}")
    print(f"order_errors = {errors}")
    print(f"words = {words}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
