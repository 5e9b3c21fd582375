# ============================================================================
# votes.py   early and late votes of the received bits
# ============================================================================
"""Streams are serial, oldest bit first. Edge bit i is the sample taken
between data bits i-1 and i, as the demultiplexers deliver them (RE(k)
just before RD(k)) and as the model's RX_EDGE[k] lies between RX_DATA[k-1]
and RX_DATA[k].
"""
from collections import namedtuple

import numpy as np

from . import measure

EARLY = 1
LATE  = -1
NONE  = 0

Agreement = namedtuple("Agreement", "transitions disagreements lane_early lane_late "
                                    "model_early model_late")


def _stream(values, name):
    array = measure._bits(values, name)
    if array.size < 2:
        raise ValueError(f"{name}: fewer than two bits")
    return array


# ----------------------------------------------------------------------------
# Votes
# ----------------------------------------------------------------------------
def bang_bang(data, edge):
    """Vote of every bit from the second on: EARLY, LATE or NONE.

    Same rule as rx_fifo's early_bits and late_bits: a transition between
    data bits i-1 and i votes early when edge bit i still equals data bit
    i-1 (the edge clock sampled before the crossing) and late when it
    differs. Returns an int array of len(data) - 1, entry i-1 for bit i.
    """
    data = _stream(data, "data")
    edge = _stream(edge, "edge")
    if data.size != edge.size:
        raise ValueError(f"edge: {edge.size} bits against {data.size} data bits")
    before = data[:-1]
    transition = before != data[1:]
    early = transition & (edge[1:] == before)
    late = transition & (edge[1:] != before)
    return np.where(early, EARLY, np.where(late, LATE, NONE)).astype(np.int64)


def by_phase(data, edge, reference, min_compared):
    """Votes keyed by the bit's index in one period of the cyclic REFERENCE.

    DATA is aligned with REFERENCE (measure.compare_bits with MIN_COMPARED),
    and every bit whose vote is not NONE is entered under its index in
    REFERENCE's period. A phase seen twice keeps its first vote. Returns
    (votes, comparison), votes a dict of phase to EARLY or LATE.
    """
    reference = measure._bits(reference, "reference")
    period = measure._period(reference)
    if period is None:
        raise ValueError("reference: does not repeat, no phase to key votes by")
    comparison = measure.compare_bits(data, reference, min_compared)
    votes = {}
    for index, vote in enumerate(bang_bang(data, edge), start=1):
        if vote == NONE:
            continue
        votes.setdefault((index + comparison.lag) % period, int(vote))
    return votes, comparison


def agreement(lane, model):
    """Lane votes against the model's at the same phases.

    LANE and MODEL are dicts of phase to EARLY or LATE from by_phase(). Every
    lane vote is compared, and a phase where the model saw no transition
    counts as a disagreement. The model's counts are taken over the same
    phases.
    """
    if not lane:
        raise ValueError("lane: no votes to compare")
    if not model:
        raise ValueError("model: no votes to compare")
    for name, votes in (("lane", lane), ("model", model)):
        bad = [vote for vote in votes.values() if vote not in (EARLY, LATE)]
        if bad:
            raise ValueError(f"{name}: vote {bad[0]!r} is neither early nor late")
    matched = [model.get(phase, NONE) for phase in lane]
    own = list(lane.values())
    return Agreement(transitions=len(own),
                     disagreements=sum(1 for a, b in zip(own, matched) if a != b),
                     lane_early=own.count(EARLY), lane_late=own.count(LATE),
                     model_early=matched.count(EARLY), model_late=matched.count(LATE))
