# ============================================================================
# bathtub.py   estimated bit-error rate against sampling phase
# ============================================================================
"""The eye is the periodic pattern waveform built from the measured pulse
response. Each bit is sampled at the eye centre plus an offset, moved by
Gaussian random jitter and, where given, by dual-Dirac deterministic
jitter, and compared with the threshold under Gaussian voltage noise. The
rate is an estimate: it holds only the noise and jitter passed in. Every
function raises ValueError on a missing or garbled input.
"""
import math
from collections import namedtuple

import numpy as np

from . import stimulus

JITTER_SIGMAS = 10.0         # quadrature span either side
JITTER_POINTS = 301
TAIL_LIMIT    = 38.0         # Q(38) underflows a double
PHASE_POINTS  = 2000         # eye phases across one UI

Bathtub = namedtuple("Bathtub", "offset_ps ber centre_ps")


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def _finite(value, name, positive=False, allow_zero=False):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number") from error
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    if positive and not (value > 0 or (allow_zero and value == 0)):
        raise ValueError(f"{name} must be {'zero or more' if allow_zero else 'positive'}")
    return value


def _pulse(pulse_mv):
    try:
        pulse = np.asarray(pulse_mv, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("pulse: not a list of numbers") from error
    if pulse.ndim != 1 or pulse.size < 3 or not np.all(np.isfinite(pulse)):
        raise ValueError("pulse: at least three finite samples needed")
    if pulse.max() <= 0:
        raise ValueError("pulse: no positive main cursor")
    return pulse


def _bits(bits):
    bits = stimulus.prbs7(127) if bits is None else np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits: a sequence of 0 and 1 needed")
    if bits.min() == bits.max():
        raise ValueError("bits: the pattern holds one bit value only")
    return bits.astype(int)


def gaussian_tail(distance, sigma):
    """Q(distance / sigma), the chance that a Gaussian of SIGMA exceeds DISTANCE."""
    sigma = _finite(sigma, "sigma", positive=True)
    x = np.asarray(distance, dtype=float) / sigma
    if not np.all(np.isfinite(x)):
        raise ValueError("distance is not finite")
    tail = np.zeros_like(x)
    live = x < TAIL_LIMIT
    tail[live] = 0.5 * _erfc(x[live] / math.sqrt(2.0))
    return tail if tail.ndim else float(tail)


_erfc = np.frompyfunc(math.erfc, 1, 1)


# ----------------------------------------------------------------------------
# Pattern waveform
# ----------------------------------------------------------------------------
class Pattern:
    """Periodic waveform of BITS, one pulse laid for every 1, on the pulse grid.

    at(bit_offsets_ps) gives each bit's trace at its pulse peak plus the
    offsets, an array of bits by offsets.
    """

    def __init__(self, pulse_mv, step_ps, level_mv, ui_ps, bits=None):
        pulse = _pulse(pulse_mv)
        step = _finite(step_ps, "pulse step", positive=True)
        ui = _finite(ui_ps, "UI", positive=True)
        level = _finite(level_mv, "zero level")
        per_ui = ui / step
        if abs(per_ui - round(per_ui)) > 1e-9:
            raise ValueError(f"the UI is not a whole number of {step:g} ps steps")
        per_ui = int(round(per_ui))
        self.bits = _bits(bits)
        length = self.bits.size * per_ui
        if pulse.size > length:
            raise ValueError("the pulse is longer than one pattern period")

        wave = np.full(length, level)
        for index in np.nonzero(self.bits)[0]:
            np.add.at(wave, (index * per_ui + np.arange(pulse.size)) % length, pulse)
        self.wave = np.append(wave, wave[0])
        self.time = np.arange(length + 1) * step
        self.period = length * step
        self.ui = ui
        self.peak = float(np.argmax(pulse)) * step

    def at(self, offsets_ps):
        offsets = np.asarray(offsets_ps, dtype=float)
        starts = self.peak + self.ui * np.arange(self.bits.size)
        instants = (starts[:, None] + offsets.reshape(1, -1)) % self.period
        return np.interp(instants, self.time, self.wave).reshape((self.bits.size,) + offsets.shape)


def eye_centre(pattern, threshold_mv=0.0):
    """Middle of the widest open span about THRESHOLD_MV, in ps from the pulse peak."""
    threshold = _finite(threshold_mv, "threshold")
    phase = np.linspace(-pattern.ui, pattern.ui, 2 * PHASE_POINTS + 1)
    traces = pattern.at(phase) - threshold
    ones, zeros = traces[pattern.bits == 1], traces[pattern.bits == 0]
    margin = np.minimum(ones.min(axis=0), -zeros.max(axis=0))
    best = int(np.argmax(margin))
    if margin[best] <= 0:
        raise ValueError("the eye is closed")
    shut = np.nonzero(margin <= 0)[0]
    before, after = shut[shut < best], shut[shut > best]
    if before.size == 0 or after.size == 0:
        raise ValueError("the eye never closes within a UI either side")

    def edge(inside, outside):
        m0, m1 = margin[inside], margin[outside]
        return phase[inside] + (phase[outside] - phase[inside]) * m0 / (m0 - m1)

    left = edge(before[-1] + 1, before[-1])
    right = edge(after[0] - 1, after[0])
    return 0.5 * (left + right)


def pattern_from_params(params, bits=None):
    """Pattern of a model parameter set (blockruns.read_params)."""
    missing = [name for name in ("pulse_mv", "pulse_step_ps", "level_zero_mv", "ui_ps")
               if name not in params]
    if missing:
        raise ValueError("parameters missing: " + ", ".join(missing))
    return Pattern(params["pulse_mv"], params["pulse_step_ps"], params["level_zero_mv"],
                   params["ui_ps"], bits)


# ----------------------------------------------------------------------------
# Bit-error rate
# ----------------------------------------------------------------------------
def jitter_nodes(rms_ps):
    """Offsets and weights of a Gaussian of RMS_PS on a uniform grid."""
    rms = _finite(rms_ps, "random jitter", positive=True, allow_zero=True)
    if rms == 0:
        return np.zeros(1), np.ones(1)
    nodes = np.linspace(-JITTER_SIGMAS, JITTER_SIGMAS, JITTER_POINTS)
    weights = np.exp(-0.5 * nodes ** 2)
    return nodes * rms, weights / weights.sum()


def bit_error_rate(pattern, offsets_ps, threshold_mv, jitter_rms_ps, noise_rms_mv,
                   dj_pp_ps=0.0, centre_ps=None):
    """Bathtub(offset_ps, ber, centre_ps) over OFFSETS_PS from the eye centre.

    Each bit errs when its trace, at the offset moved by the jitter, lies on
    the wrong side of THRESHOLD_MV by more than the noise. DJ_PP_PS is split
    as two Diracs of half the rate each at +-DJ_PP_PS / 2. The eye centre is
    taken about zero, as the lane's eye measure, unless CENTRE_PS is given.
    """
    offsets = np.asarray(offsets_ps, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise ValueError("offsets: a non-empty list of finite phases needed")
    threshold = _finite(threshold_mv, "threshold")
    noise = _finite(noise_rms_mv, "noise", positive=True)
    dj = _finite(dj_pp_ps, "deterministic jitter", positive=True, allow_zero=True)
    centre = eye_centre(pattern) if centre_ps is None else _finite(centre_ps, "eye centre")
    shifts, weights = jitter_nodes(jitter_rms_ps)
    diracs = (0.0,) if dj == 0 else (-dj / 2, dj / 2)

    sign = np.where(pattern.bits == 1, 1.0, -1.0)[:, None]
    ber = np.zeros(offsets.size)
    for dirac in diracs:
        for shift, weight in zip(shifts, weights):
            values = pattern.at(centre + offsets + dirac + shift)
            ber += weight * gaussian_tail(sign * (values - threshold), noise).mean(axis=0)
    return Bathtub(offsets, ber / len(diracs), centre)


def opening(offset_ps, ber, target):
    """Width of the span about the lowest rate in which BER stays at or below
    TARGET, with the edges placed on a log scale between scan points."""
    offsets = np.asarray(offset_ps, dtype=float)
    rates = np.asarray(ber, dtype=float)
    target = _finite(target, "target rate", positive=True)
    if offsets.ndim != 1 or offsets.shape != rates.shape or offsets.size < 3:
        raise ValueError("offsets and rates: equal lists of three or more needed")
    if np.any(np.diff(offsets) <= 0) or not np.all(np.isfinite(rates)) or np.any(rates < 0):
        raise ValueError("offsets must rise and rates be finite and not negative")
    best = int(np.argmin(rates))
    if rates[best] > target:
        return 0.0
    above = np.nonzero(rates > target)[0]
    before, after = above[above < best], above[above > best]
    if before.size == 0 or after.size == 0:
        raise ValueError("the scan does not reach the bathtub walls at this rate")

    def edge(inside, outside):
        low = math.log10(max(rates[inside], 1e-300))
        high = math.log10(rates[outside])
        fraction = (math.log10(target) - low) / (high - low) if high > low else 0.0
        return offsets[inside] + (offsets[outside] - offsets[inside]) * fraction

    return edge(after[0] - 1, after[0]) - edge(before[-1] + 1, before[-1])
