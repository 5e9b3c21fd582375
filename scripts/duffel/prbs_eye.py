# ============================================================================
# prbs_eye.py   eye and bit check of a continuous PRBS at a pin
# ============================================================================
from collections import namedtuple

import numpy as np

from . import measure

UI           = 500e-12
MINIMUM_BITS = 127

PrbsEye = namedtuple("PrbsEye", "errors compared height width start stop bits")


def prbs_eye(time, pin, bits, threshold, t_start):
    """Bits and eye of PIN from T_START to one UI before the record ends.

    The sampling phase is the centre of the open eye. The bits sampled there
    are aligned with BITS, and the eye is then folded on the bits sent, so a
    wrong or missing bit closes it. START and STOP bound the folded window,
    which holds BITS whole UI.
    """
    time = np.asarray(time, dtype=float)
    bits = np.asarray(bits)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time: fewer than two samples")
    t_stop = time[-1] - UI

    # sampling phase from the open eye
    first = measure.eye(time, pin, UI, threshold, t_start, t_stop)
    boundary = t_start + UI + first.centre - UI / 2
    count = int(np.floor((t_stop - boundary) / UI))
    instants = boundary + UI / 2 + UI * np.arange(count)

    # bits at the eye centre
    received = (measure.sample_at(time, pin, instants) > threshold).astype(int)
    comparison = measure.compare_bits(received, bits, MINIMUM_BITS)

    # eye folded on the bits sent
    lag = comparison.lag
    low, high = max(0, -lag), min(count, len(bits) - lag)
    start, stop = boundary + low * UI, boundary + high * UI
    folded = measure.eye(time, pin, UI, threshold, start, stop,
                         bits=bits[low + lag:high + lag])
    return PrbsEye(comparison.errors, comparison.compared, folded.height, folded.width,
                   start, stop, high - low)
