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
# Timing of bench/pi_pair_bench.spice and bench/pi_bench.spice (ps)
# ----------------------------------------------------------------------------
PERIOD_PS    = 1000.0
CODES        = 64
EDGE_OFFSET  = 16          # edge copy's code less the data copy's
START_PS     = 6000.0
HOLD_PS      = 8000.0
WINDOW_PS    = 1500.0      # last part of each hold, read for the phase
STOP_PS      = START_PS + CODES * HOLD_PS

PAIR_WAVE_NAMES  = ["ckd", "cke", "cki", "pd_p", "pd_n", "pe_p", "pe_n"]
ALONE_WAVE_NAMES = ["ck", "cki", "src_cki", "outp", "outn"]
COPY_NODES = {"data": ("ckd", "pd_p", "pd_n"), "edge": ("cke", "pe_p", "pe_n")}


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
def clock_phases(time, clock, reference, vdd):
    """Phase of each code in ps at CLOCK against REFERENCE, both CMOS."""
    output = pm.rising_crossings(time, clock, vdd / 2)
    reference = pm.rising_crossings(time, reference, vdd / 2)
    return pm.window_phases(output, reference, code_windows(), PERIOD_PS)


def alone_phases(time, wave, vdd):
    """Phase of each code in ps at OUTP - OUTN against CKI's source."""
    windows = code_windows()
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


def spacing_errors(time, wave, vdd):
    """Edge CK against data CK less a quarter period, for each data code, in ps."""
    data = pm.rising_crossings(time, wave["ckd"], vdd / 2)
    edge = pm.rising_crossings(time, wave["cke"], vdd / 2)
    return pm.pair_spacing_errors(data, edge, code_windows(), PERIOD_PS)


def by_own_code(phases, offset):
    """A table read in the data copy's code order, put in the order of a copy
    whose code is OFFSET ahead."""
    return np.roll(np.asarray(phases, dtype=float), offset)


def output_levels(time, wave, vdd, names=("outp", "outn")):
    """Single-ended swing and common-mode drop below VDD of the two outputs
    NAMES in each code's window, in V."""
    swings, drops = [], []
    for name in names:
        low, high = pm.window_extremes(time, wave[name], code_windows())
        swings.append(high - low)
        drops.append(vdd - (high + low) / 2)
    return np.concatenate(swings), np.concatenate(drops)


def copy_figures(phases, swings, drops):
    return {
        "codes_per_ns":       pm.codes_per_turn(phases, PERIOD_PS) / (PERIOD_PS * 1e-3),
        "nonmonotonic_steps": pm.nonmonotonic_steps(phases, PERIOD_PS),
        "inl_lsb":            pm.inl_lsb(phases, PERIOD_PS),
        "dnl_lsb":            pm.dnl_lsb(phases, PERIOD_PS),
        "swing_min_mv":       1e3 * float(np.min(swings)),
        "swing_max_mv":       1e3 * float(np.max(swings)),
        "cm_drop_min_mv":     1e3 * float(np.min(drops)),
        "cm_drop_max_mv":     1e3 * float(np.max(drops)),
    }


def read_waves(path, names):
    time, wave = ngspice.read_wrdata(path, names)
    time = time * 1e12
    if time[-1] < STOP_PS - 1.0:
        raise pm.MeasureError(f"the sweep stopped at {time[-1]:.6g} ps, before {STOP_PS:.6g}")
    return time, wave


def read_pair(folder, vdd):
    """Figures of each copy, the spacing errors and the phase tables of the
    two-copy run, each table in its copy's own code order."""
    time, wave = read_waves(Path(folder) / "pi_pair_wave.txt", PAIR_WAVE_NAMES)
    figures, tables = [], {}
    for copy, offset in (("data", 0), ("edge", EDGE_OFFSET)):
        clock, positive, negative = COPY_NODES[copy]
        phases = by_own_code(clock_phases(time, wave[clock], wave["cki"], vdd), offset)
        swings, drops = output_levels(time, wave, vdd, (positive, negative))
        figures.append(copy_figures(phases, swings, drops))
        tables[copy] = phases
    errors = spacing_errors(time, wave, vdd)
    return figures, errors, tables


def read_alone(folder, vdd):
    time, wave = read_waves(Path(folder) / "pi_wave.txt", ALONE_WAVE_NAMES)
    phases = alone_phases(time, wave, vdd)
    swings, drops = output_levels(time, wave, vdd)
    values = copy_figures(phases, swings, drops)
    values["spacing_error_ps"] = pm.spacing_error(phases, PERIOD_PS)
    return values, phases


def write_table(path, phases):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "phase_ps"])
        for code, phase in enumerate(phases):
            writer.writerow([code, f"{phase:.3f}"])


def write_pair_table(path, tables, errors):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["data_code", "data_phase_ps", "edge_code", "edge_phase_ps", "spacing_error_ps"])
        for code in range(CODES):
            edge_code = (code + EDGE_OFFSET) % CODES
            writer.writerow([code, f"{tables['data'][code]:.3f}", edge_code,
                             f"{tables['edge'][edge_code]:.3f}", f"{errors[code]:.3f}"])


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="interpolator figures from the pi deck's run")
    parser.add_argument("--alone", action="store_true",
                        help="one pi6 (bench/pi_bench.spice), phase read at OUTP - OUTN "
                             "against CKI's source")
    options = parser.parse_args(arguments)
    try:
        if not os.environ.get("SIGNOFF_DIR") or not os.environ.get("SIGNOFF_VDD"):
            raise ngspice.SimulationError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        if options.alone:
            values, phases = read_alone(folder, vdd)
            write_table(folder / "pi_table.csv", phases)
            printed = [values]
        else:
            figures, errors, tables = read_pair(folder, vdd)
            write_pair_table(folder / "pi_pair_table.csv", tables, errors)
            printed = figures + [{"spacing_error_ps": pm.largest_magnitude(errors)}]
    except (ngspice.SimulationError, pm.MeasureError, ValueError, KeyError) as error:
        print(f"pi post: {error}", file=sys.stderr)
        return 1

    # Both copies print under the same names, data copy first, so that
    # every row on a figure judges each copy.
    for values in printed:
        print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
