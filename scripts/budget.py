#!/usr/bin/env python3
# ============================================================================
# budget.py   read timing budget from one run's model parameters
# ============================================================================
import argparse
import math
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import blockruns, pi_measure, stimulus  # noqa: E402

Term = namedtuple("Term", "name ps source")
Eye = namedtuple("Eye", "width_ps left_ps right_ps slope_mv_per_ps")

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
UI_PS         = 500.0
TURN_PS       = 1000.0
CODES         = 64
LSB_PS        = TURN_PS / CODES
EDGE_OFFSET   = 16           # edge code above the data code
DITHER_CODES  = 1            # loop dither either side
PHASE_POINTS  = 2000         # eye phases across one UI
LIMITS        = ROOT / "signoff" / "duffel.limits.toml"
JITTER_ROW    = "rclk_jitter"

# booked share of each term, printed beside it
BOOKED = {
    "isi":        150,
    "jitter":     50,
    "pi_spacing": 47,
    "duty":       30,
    "dither":     31,
    "aperture":   30,
    "offset":     20,
}


class BudgetError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Terms
# ----------------------------------------------------------------------------
def spacing_error_from_iq_skew(skew_lsb):
    """Data-to-edge spacing error from an I/Q skew in LSB.

    The skew bends the table by half of itself either way, and the edge code
    sits a quadrant away, so the spacing moves by the whole skew.
    """
    skew = float(skew_lsb)
    if not math.isfinite(skew):
        raise BudgetError("skew must be finite")
    return abs(skew) * LSB_PS


def spacing_error_ps(phases):
    """Largest |phi(c+16) - phi(c) - 250 ps| over the 64 codes."""
    phases = np.asarray(phases, dtype=float)
    if phases.shape != (CODES,) or not np.all(np.isfinite(phases)):
        raise BudgetError(f"the PI table needs {CODES} finite phases")
    return pi_measure.spacing_error(phases, TURN_PS, EDGE_OFFSET)


def duty_error_ps(duty_pct):
    """Duty error as a time error of the odd samples."""
    duty = float(duty_pct)
    if not 0 < duty < 100:
        raise BudgetError(f"duty {duty} % is outside 0 to 100")
    return abs(duty - 50.0) / 100.0 * TURN_PS


def dither_ps(codes=DITHER_CODES):
    return 2 * codes * LSB_PS


def prbs_wave(pulse_mv, per_ui, level_mv, bits):
    """One period of the periodic PRBS waveform by superposition of the pulse."""
    pulse = np.asarray(pulse_mv, dtype=float)
    length = len(bits) * per_ui
    if pulse.size > length:
        raise BudgetError("the pulse is longer than one pattern period")
    wave = np.full(length, float(level_mv))
    for index in np.nonzero(bits)[0]:
        positions = (index * per_ui + np.arange(pulse.size)) % length
        np.add.at(wave, positions, pulse)
    return wave


def _edge(phase, margin, inside, outside):
    """Phase where MARGIN crosses zero between grid points INSIDE and OUTSIDE."""
    m0, m1 = margin[inside], margin[outside]
    return phase[inside] + (phase[outside] - phase[inside]) * m0 / (m0 - m1)


def eye_about_zero(pulse_mv, step_ps, level_mv, ui_ps=UI_PS, bits=None):
    """Eye width of the PRBS-7 waveform about zero, and its slope at the edges.

    The pulse is laid once for every 1 of the pattern, which repeats. Each
    bit's trace runs a UI either side of its pulse peak, the eye is the open
    span around the widest margin, and the slope is the smaller of those of
    the two traces that close it, in mV/ps. Edges are in ps from the peak.
    """
    pulse = np.asarray(pulse_mv, dtype=float)
    if pulse.ndim != 1 or pulse.size < 3 or not np.all(np.isfinite(pulse)):
        raise BudgetError("the pulse needs at least three finite samples")
    if not (step_ps > 0 and math.isfinite(level_mv)):
        raise BudgetError("pulse step must be positive and the zero level finite")
    per_ui = ui_ps / step_ps
    if abs(per_ui - round(per_ui)) > 1e-9:
        raise BudgetError(f"the UI is not a whole number of {step_ps} ps steps")
    per_ui = int(round(per_ui))
    bits = stimulus.prbs7(127) if bits is None else np.asarray(bits, dtype=int)

    wave = prbs_wave(pulse, per_ui, level_mv, bits)
    period = wave.size * step_ps
    time = np.arange(wave.size + 1) * step_ps
    closed = np.append(wave, wave[0])

    # each bit's trace from one UI before its pulse peak to one UI after
    phase = np.linspace(-ui_ps, ui_ps, 2 * PHASE_POINTS + 1)
    peak = np.argmax(pulse) * step_ps
    instants = (peak + ui_ps * np.arange(bits.size)[:, None] + phase[None, :]) % period
    traces = np.interp(instants, time, closed)
    ones, zeros = traces[bits == 1], traces[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise BudgetError("the pattern holds one bit value only")
    margin = np.minimum(ones.min(axis=0), -zeros.max(axis=0))

    # opening around the widest margin
    centre = int(np.argmax(margin))
    if margin[centre] <= 0:
        raise BudgetError("the eye is closed")
    shut = np.nonzero(margin <= 0)[0]
    before, after = shut[shut < centre], shut[shut > centre]
    if before.size == 0 or after.size == 0:
        raise BudgetError("the waveform never closes the eye: no crossing")
    first, last = before[-1] + 1, after[0] - 1
    left = _edge(phase, margin, first, first - 1)
    right = _edge(phase, margin, last, last + 1)

    # slope of the trace that closes each edge
    slopes = []
    for at, inside in ((left, first), (right, last)):
        if ones[:, inside].min() < -zeros[:, inside].max():
            trace = ones[np.argmin(ones[:, inside])]
        else:
            trace = zeros[np.argmax(zeros[:, inside])]
        slopes.append(abs(float(np.interp(at, phase, np.gradient(trace, phase)))))
    if min(slopes) <= 0:
        raise BudgetError("the eye edge has no slope")
    return Eye(right - left, left, right, min(slopes))


def offset_ps(offset_mv, slope_mv_per_ps):
    if not (math.isfinite(offset_mv) and slope_mv_per_ps > 0):
        raise BudgetError("offset must be finite and the slope positive")
    return abs(offset_mv) / slope_mv_per_ps


def jitter_term(jitter_rms_ps, row_limit_ps, sigmas=14.069):
    """Recovered-clock jitter term and the part measured in the run.

    The run's clock jitter is Gaussian, so its peak to peak is taken at
    SIGMAS (1e-12). The supply-driven jitter that the lane row bounds is not
    in the block runs, so the row's limit stands for the whole term unless
    the measured part alone exceeds it.
    """
    rms = float(jitter_rms_ps)
    if not (math.isfinite(rms) and rms >= 0 and row_limit_ps > 0):
        raise BudgetError("jitter must be finite and not negative, the limit positive")
    measured = sigmas * rms
    return max(measured, float(row_limit_ps)), measured


def row_limit(name, path=LIMITS, bound="max"):
    """The BOUND of the locked row NAME."""
    path = Path(path)
    if not path.exists():
        raise BudgetError(f"{path} does not exist")
    with open(path, "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or bound not in rows[0]:
        raise BudgetError(f"{path} has no single row {name} with a {bound}")
    return float(rows[0][bound])


# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------
def budget(params, jitter_limit_ps):
    """Terms of the read timing budget and the margin left in the UI."""
    ui = float(params["ui_ps"])
    if ui != UI_PS:
        raise BudgetError(f"ui_ps is {ui}, the budget is kept for {UI_PS}")
    eye = eye_about_zero(params["pulse_mv"], float(params["pulse_step_ps"]),
                         float(params["level_zero_mv"]), ui)
    jitter, measured = jitter_term(params["clock_jitter_rms_ps"], jitter_limit_ps)
    aperture = float(params["slicer_aperture_ps"])
    if not (math.isfinite(aperture) and aperture >= 0):
        raise BudgetError("slicer aperture must be finite and not negative")
    terms = [
        Term("isi",        ui - eye.width_ps,                                 "measured"),
        Term("jitter",     jitter,                                            "row limit"),
        Term("pi_spacing", spacing_error_ps(params["pi_phase_ps"]),           "measured"),
        Term("duty",       duty_error_ps(params["clkbuf_duty_pct"]),          "measured"),
        Term("dither",     dither_ps(),                                       "design"),
        Term("aperture",   aperture,                                          "measured"),
        Term("offset",     offset_ps(float(params["slicer_offset_mv"]),
                                     eye.slope_mv_per_ps),                    "measured"),
    ]
    if measured > jitter_limit_ps:
        terms[1] = Term("jitter", jitter, "measured")
    margin = ui - sum(term.ps for term in terms)
    return terms, margin, eye, measured


def report(terms, margin, eye, measured_jitter, jitter_limit_ps, out=print):
    out("budget: term         ps   booked  source")
    for term in terms:
        out(f"budget: {term.name:<10} {term.ps:7.1f}  {BOOKED[term.name]:5d}   {term.source}")
    out(f"budget: margin     {margin:7.1f}  {UI_PS - sum(BOOKED.values()):5.0f}")
    measured = ", ".join(term.name for term in terms if term.source == "measured")
    limited = ", ".join(term.name for term in terms if term.source == "row limit")
    out(f"budget: measured in this run: {measured}; loop dither is +-{DITHER_CODES} code by design")
    if limited:
        out(f"budget: from a row's limit: {limited} ({JITTER_ROW}, {jitter_limit_ps:g} ps), because the "
            f"block runs hold no supply noise; their clock jitter gives {measured_jitter:.1f} ps "
            "peak to peak at 1e-12")
    out(f"budget: model eye {eye.width_ps:.1f} ps wide about zero, "
        f"{eye.slope_mv_per_ps:.2f} mV/ps at its edges")


def main():
    parser = argparse.ArgumentParser(description="read timing budget of a model parameter file")
    parser.add_argument("params", type=Path)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    arguments = parser.parse_args()
    try:
        params = blockruns.read_params(arguments.params)
        limit = row_limit(JITTER_ROW, arguments.limits)
        terms, margin, eye, measured = budget(params, limit)
    except (BudgetError, blockruns.MeasureError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    report(terms, margin, eye, measured, limit)
    for term in terms:
        print(f"budget_{term.name}_ps = {term.ps:.2f}")
    print(f"budget_margin_ps = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
