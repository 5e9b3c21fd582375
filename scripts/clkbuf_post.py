#!/usr/bin/env python3
# ============================================================================
# clkbuf_post.py   clk_buf figures from the clk_buf deck's run
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import clock_measure as measure      # noqa: E402
from duffel import ngspice                       # noqa: E402
from duffel.ngspice import SimulationError       # noqa: E402

# ----------------------------------------------------------------------------
# Settings of bench/clk_buf_bench.spice
# ----------------------------------------------------------------------------
PERIOD      = 1e-9
SETTLE      = 20e-9
STOP        = 28e-9
STOP_SLACK  = 1e-12
RAIL_MARGIN = 0.10        # of VDD, how close CK and CKB must come to each rail
VECTORS     = ("ck", "ckb", "inp", "inn")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figures(time, waves, vdd):
    """Signed duty errors (%), CK to CKB spacing errors (s) and the input swing (V).

    The spacing error is the delay from a CK edge to the next CKB edge of
    the same direction, less half a period, over the window after settling.
    """
    level = vdd / 2
    for name in ("ck", "ckb"):
        inside = waves[name][(time >= SETTLE) & (time <= STOP)]
        if inside.size == 0:
            raise ValueError(f"{name}: no samples after {SETTLE:g} s")
        if inside.max() < (1 - RAIL_MARGIN) * vdd or inside.min() > RAIL_MARGIN * vdd:
            raise ValueError(f"{name}: swings {inside.min():.3f} to {inside.max():.3f} V, "
                             f"not rail to rail")

    duty_ck = measure.duty_cycle(time, waves["ck"], level, SETTLE, STOP)
    duty_ckb = measure.duty_cycle(time, waves["ckb"], level, SETTLE, STOP)

    # each CK edge must have a CKB edge after it inside the record
    last = STOP - PERIOD
    spacing = {}
    for direction in ("rising", "falling"):
        ck = measure.edges(time, waves["ck"], level, direction)
        ckb = measure.edges(time, waves["ckb"], level, direction)
        first = ck[(ck >= SETTLE) & (ck <= last)]
        second = ckb[ckb >= SETTLE]
        spacing[direction] = measure.spacing_error(first, second, PERIOD)

    window = (time >= SETTLE) & (time <= STOP)
    swing = min(np.ptp(waves["inp"][window]), np.ptp(waves["inn"][window]))
    return {
        "duty_error_pct":      100 * (duty_ck - 0.5),
        "duty_error_ckb_pct":  100 * (duty_ckb - 0.5),
        "spacing_error_ps":    1e12 * measure.signed_worst([spacing["rising"],
                                                            spacing["falling"]]),
        "spacing_rise_ps":     1e12 * spacing["rising"],
        "spacing_fall_ps":     1e12 * spacing["falling"],
        "input_swing_mv":      1e3 * float(swing),
    }


def main():
    try:
        if not os.environ.get("SIGNOFF_DIR") or not os.environ.get("SIGNOFF_VDD"):
            raise SimulationError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        time, waves = ngspice.read_wrdata(folder / "clkbuf_wave.txt", VECTORS)
        if time[-1] < STOP - STOP_SLACK:
            raise SimulationError(f"the run stopped at {time[-1]:g} s, before {STOP:g}")
        values = figures(time, waves, vdd)
    except (SimulationError, ValueError) as error:
        print(f"clk_buf post: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
