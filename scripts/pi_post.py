#!/usr/bin/env python3
# ============================================================================
# pi_post.py   interpolator figures from the pi deck's run
# ============================================================================
import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import ngspice  # noqa: E402
from duffel import pi_measure as pm  # noqa: E402

# ----------------------------------------------------------------------------
# Timing of bench/pi_bench.spice (ps)
# ----------------------------------------------------------------------------
PERIOD_PS  = 1000.0
CODES      = 64
START_PS   = 6000.0
HOLD_PS    = 8000.0
WINDOW_PS  = 1500.0        # last part of each hold, read for the phase
STOP_PS    = START_PS + CODES * HOLD_PS

WAVE_NAMES = ["ck", "cki", "src_cki", "outp", "outn"]


def code_windows():
    """The (start, end) window in ps read for each code's phase."""
    windows = []
    for code in range(CODES):
        end = START_PS + (code + 1) * HOLD_PS
        windows.append((end - WINDOW_PS, end))
    return windows


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def code_phases(time, wave, vdd, alone):
    """Phase of each code in ps, TIME in ps: CK against CKI, or when ALONE,
    OUTP - OUTN against CKI's source."""
    windows = code_windows()
    if not alone:
        output = pm.rising_crossings(time, wave["ck"], vdd / 2)
        reference = pm.rising_crossings(time, wave["cki"], vdd / 2)
        return pm.window_phases(output, reference, windows, PERIOD_PS)

    output = pm.rising_crossings(time, wave["outp"] - wave["outn"])
    reference = pm.rising_crossings(time, wave["src_cki"], vdd / 2)

    # A differential crossing near its common mode can chatter, and the
    # circular mean would then average the extra crossings in silently.
    for start, end in windows:
        gaps = np.diff(output[(output >= start) & (output < end)])
        if np.any(np.abs(gaps - PERIOD_PS) > 0.1 * PERIOD_PS):
            raise pm.MeasureError(f"output crossings {np.round(gaps, 1)} ps apart in window "
                                  f"{start:.4g} to {end:.4g}")
    return pm.window_phases(output, reference, windows, PERIOD_PS)


def output_levels(time, wave, vdd):
    """Single-ended swing and common-mode drop below VDD of OUTP and OUTN in
    each code's window, in V."""
    swings, drops = [], []
    for name in ("outp", "outn"):
        low, high = pm.window_extremes(time, wave[name], code_windows())
        swings.append(high - low)
        drops.append(vdd - (high + low) / 2)
    return np.concatenate(swings), np.concatenate(drops)


def figures(phases, swings, drops):
    return {
        "codes_per_ns":       pm.codes_per_turn(phases, PERIOD_PS) / (PERIOD_PS * 1e-3),
        "nonmonotonic_steps": pm.nonmonotonic_steps(phases, PERIOD_PS),
        "inl_lsb":            pm.inl_lsb(phases, PERIOD_PS),
        "dnl_lsb":            pm.dnl_lsb(phases, PERIOD_PS),
        "spacing_error_ps":   pm.spacing_error(phases, PERIOD_PS),
        "swing_min_mv":       1e3 * float(np.min(swings)),
        "swing_max_mv":       1e3 * float(np.max(swings)),
        "cm_drop_min_mv":     1e3 * float(np.min(drops)),
        "cm_drop_max_mv":     1e3 * float(np.max(drops)),
    }


def read_run(folder, vdd, alone):
    time, wave = ngspice.read_wrdata(Path(folder) / "pi_wave.txt", WAVE_NAMES)
    time = time * 1e12
    if time[-1] < STOP_PS - 1.0:
        raise pm.MeasureError(f"the sweep stopped at {time[-1]:.6g} ps, before {STOP_PS:.6g}")
    phases = code_phases(time, wave, vdd, alone)
    swings, drops = output_levels(time, wave, vdd)
    return phases, swings, drops


def write_table(path, phases):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "phase_ps"])
        for code, phase in enumerate(phases):
            writer.writerow([code, f"{phase:.3f}"])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="interpolator figures from the pi deck's run")
    parser.add_argument("--alone", action="store_true",
                        help="phase read at OUTP - OUTN against CKI's source, not at CK")
    options = parser.parse_args(arguments)
    try:
        if not os.environ.get("SIGNOFF_DIR") or not os.environ.get("SIGNOFF_VDD"):
            raise ngspice.SimulationError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        phases, swings, drops = read_run(folder, vdd, options.alone)
        values = figures(phases, swings, drops)
        write_table(folder / "pi_table.csv", phases)
    except (ngspice.SimulationError, pm.MeasureError, ValueError, KeyError) as error:
        print(f"pi post: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
