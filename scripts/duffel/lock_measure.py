# ============================================================================
# lock_measure.py   ideal eye-centre code and lock time of training runs
# ============================================================================
"""Lock is judged modulo 32 codes against the ideal code of the model's own
eye: the data code whose sampling instant (pi_phase_ps + slicer_delay_ps)
lies nearest the eye centre modulo one UI. Every function raises ValueError
on a missing, garbled or inconsistent input instead of returning a number.
"""
import math
from collections import namedtuple
from pathlib import Path

import numpy as np

from . import measure

CODES       = 64
HALF_TURN   = 32
LOCK_WINDOW = 2

LockFigures = namedtuple("LockFigures", "worst median failed starts")
EyePhase = namedtuple("EyePhase", "centre_ps height_mv width_ui")


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
def read_params(path):
    """NAME -> value of a model parameter file; '#' lines are comments."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no parameter file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise ValueError(f"{path} line {number}: not 'name value': {line!r}")
        name, text = words
        if name in values:
            raise ValueError(f"{path} line {number}: {name} given twice")
        try:
            value = float(text)
        except ValueError as error:
            raise ValueError(f"{path} line {number}: {text!r} is not a number") from error
        if not math.isfinite(value):
            raise ValueError(f"{path} line {number}: {name} is not finite")
        values[name] = value
    return values


def _needed(params, name):
    if name not in params:
        raise ValueError(f"parameter {name} missing")
    return float(params[name])


def sampling_phases(params):
    """Sampling instant of every data code after the CKI edge, in ps."""
    delay = _needed(params, "slicer_delay_ps")
    return np.array([_needed(params, f"pi_phase_ps_{code}") for code in range(CODES)]) + delay


# ----------------------------------------------------------------------------
# Ideal code
# ----------------------------------------------------------------------------
def _wrap(value, period):
    return value - period * np.floor(value / period + 0.5)


def code_distance(code, ideal):
    """Distance in codes modulo 32."""
    for value in (code, ideal):
        if isinstance(value, bool) or int(value) != value:
            raise ValueError(f"code {value!r} is not a whole number")
    difference = (int(code) - int(ideal)) % HALF_TURN
    return min(difference, HALF_TURN - difference)


def ideal_code(params, centre_ps):
    """Data code, modulo 32, whose sampling instant lies nearest CENTRE_PS
    modulo one UI."""
    ui = _needed(params, "ui_ps")
    centre_ps = float(centre_ps)
    if ui <= 0 or not math.isfinite(centre_ps):
        raise ValueError("ui_ps must be positive and the eye centre finite")
    distance = np.abs(_wrap(sampling_phases(params) - centre_ps, ui))
    return int(np.argmin(distance)) % HALF_TURN


def eye_phase(time_ps, v_mv, ui_ps):
    """Eye of v(dq_in) - v(vref) about zero, with the lane's eye measure.

    Returns EyePhase(centre_ps, height_mv, width_ui), the centre as a time
    modulo one UI (ps after a multiple of UI_PS from time zero).
    """
    time = np.asarray(time_ps, dtype=float) * 1e-12
    signal = np.asarray(v_mv, dtype=float) * 1e-3
    ui = float(ui_ps) * 1e-12
    if time.size < 2:
        raise ValueError("waveform: fewer than two samples")
    start, stop = time[0], time[-1]
    if (stop - start) < 140 * ui:
        raise ValueError(f"waveform: {(stop - start) / ui:.0f} UI, at least 140 needed")
    result = measure.eye(time, signal, ui, 0.0, start, stop)
    centre = ((start + result.centre) % ui) * 1e12
    return EyePhase(float(centre), result.height * 1e3, result.width)


# ----------------------------------------------------------------------------
# Lock time
# ----------------------------------------------------------------------------
def _codes(codes):
    try:
        array = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("codes: not a list of numbers") from error
    if array.ndim != 1 or array.size == 0:
        raise ValueError("codes: expected a non-empty list")
    if not np.all(np.isfinite(array)) or np.any(array != np.round(array)):
        raise ValueError("codes: not whole numbers")
    if np.any((array < 0) | (array >= CODES)):
        raise ValueError(f"codes: outside 0..{CODES - 1}")
    return array.astype(int)


def lock_time(codes, ideal, failed=False):
    """First word from which every code lies within 2 of IDEAL modulo 32.

    CODES holds the applied code per word, word 0 at the gate opening. A run
    that FAILED, timed out, or ends off the ideal code gives None.
    """
    codes = _codes(codes)
    if isinstance(ideal, bool) or int(ideal) != ideal or not 0 <= int(ideal) < CODES:
        raise ValueError(f"ideal code {ideal!r} is not a code")
    if failed:
        return None
    difference = (codes - int(ideal)) % HALF_TURN
    near = np.minimum(difference, HALF_TURN - difference) <= LOCK_WINDOW
    if not near[-1]:
        return None
    off = np.nonzero(~near)[0]
    return int(off[-1] + 1) if off.size else 0


def lock_figures(results):
    """LockFigures(worst, median, failed, starts) over RESULTS.

    Each result has lock_wclk (words, or None when not locked) and run_words.
    A start that did not lock counts as its whole run, so that it fails any
    limit below the run length.
    """
    results = list(results)
    if not results:
        raise ValueError("no starts")
    times = []
    failed = 0
    for index, result in enumerate(results):
        run_words = getattr(result, "run_words", None)
        lock = getattr(result, "lock_wclk", "missing")
        if isinstance(run_words, bool) or not isinstance(run_words, int) or run_words < 1:
            raise ValueError(f"start {index}: run_words {run_words!r} is not a positive count")
        if lock is None:
            failed += 1
            times.append(run_words)
            continue
        if isinstance(lock, bool) or not isinstance(lock, (int, np.integer)) or not 0 <= lock <= run_words:
            raise ValueError(f"start {index}: lock_wclk {lock!r} is not a word count within the run")
        times.append(int(lock))
    return LockFigures(int(max(times)), float(np.median(times)), failed, len(results))
