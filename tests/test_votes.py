# ============================================================================
# test_votes.py   early and late votes of the received bits
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import stimulus, votes  # noqa: E402

E, L, N = votes.EARLY, votes.LATE, votes.NONE
REFERENCE = stimulus.prbs7(2 * 127)


# ----------------------------------------------------------------------------
# bang_bang
# ----------------------------------------------------------------------------
def test_votes_of_a_short_stream():
    # transitions into bits 1, 3 and 5; edge bit 1 still holds the old
    # value, edge bits 3 and 5 already the new one
    data = [0, 1, 1, 0, 0, 1]
    edge = [1, 0, 0, 0, 1, 1]
    assert list(votes.bang_bang(data, edge)) == [E, N, L, N, L]


def test_edge_before_the_crossing_votes_early_and_after_it_late():
    data = REFERENCE[:100].astype(int)
    transitions = np.count_nonzero(data[1:] != data[:-1])
    before = np.concatenate([[0], data[:-1]])
    early = votes.bang_bang(data, before)
    late = votes.bang_bang(data, data)
    assert np.count_nonzero(early == E) == transitions
    assert np.count_nonzero(early == L) == 0
    assert np.count_nonzero(late == L) == transitions
    assert np.count_nonzero(late == E) == 0


def test_a_stream_without_transitions_has_no_votes():
    assert not np.any(votes.bang_bang([1] * 20, [0] * 20))


@pytest.mark.parametrize("data, edge", [([0, 1, 0], [0, 1]), ([0, 1, 2], [0, 1, 0]),
                                        ([0], [0]), ([], []), ([0, np.nan], [0, 1]),
                                        (None, [0, 1])])
def test_votes_refuse_garbled_streams(data, edge):
    with pytest.raises(ValueError):
        votes.bang_bang(data, edge)


# ----------------------------------------------------------------------------
# by_phase
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("start", [0, 30, 126])
def test_votes_are_keyed_by_the_phase_of_the_reference(start):
    data = np.roll(REFERENCE[:127], -start)[:60]
    before = np.concatenate([[0], data[:-1]])
    found, comparison = votes.by_phase(data, before, REFERENCE, 40)
    assert comparison.errors == 0
    assert comparison.lag == start
    expected = {(index + start) % 127 for index in range(1, 60) if data[index] != data[index - 1]}
    assert set(found) == expected
    assert set(found.values()) == {E}


def test_a_phase_seen_twice_keeps_its_first_vote():
    # the first period votes early, the second late; phase 0 has no vote
    # in the first period, since its bit opens the stream
    data = np.concatenate([REFERENCE[:127], REFERENCE[:40]])
    edge = np.concatenate([np.concatenate([[0], data[:126]]), data[127:]])
    found, _ = votes.by_phase(data, edge, REFERENCE, 40)
    assert data[127] != data[126]
    assert found.pop(0) == L
    assert set(found.values()) == {E}
    assert len(found) == np.count_nonzero(np.diff(REFERENCE[:127]))


def test_by_phase_refuses_unaligned_or_non_repeating_input():
    noise = np.random.default_rng(5).integers(0, 2, 80)
    with pytest.raises(ValueError):
        votes.by_phase(noise, noise, REFERENCE, 40)
    with pytest.raises(ValueError):
        votes.by_phase(REFERENCE[:60], REFERENCE[:60], REFERENCE[:127], 40)
    with pytest.raises(ValueError):
        votes.by_phase(REFERENCE[:30], REFERENCE[:30], REFERENCE, 40)


# ----------------------------------------------------------------------------
# agreement
# ----------------------------------------------------------------------------
def test_agreement_counts_each_lane_vote():
    lane = {1: E, 5: L, 9: L, 12: E}
    model = {1: E, 5: E, 9: L, 12: E, 40: L}
    result = votes.agreement(lane, model)
    assert result.transitions == 4
    assert result.disagreements == 1
    assert (result.lane_early, result.lane_late) == (2, 2)
    assert (result.model_early, result.model_late) == (3, 1)


def test_agreement_in_both_orders():
    lane = {1: L, 2: L, 3: L}
    model = {1: E, 2: L, 3: E}
    forward = votes.agreement(lane, model)
    backward = votes.agreement(model, lane)
    assert forward.disagreements == backward.disagreements == 2
    assert (forward.lane_early, forward.lane_late) == (0, 3)
    assert (forward.model_early, forward.model_late) == (2, 1)
    assert (backward.lane_early, backward.lane_late) == (2, 1)
    assert (backward.model_early, backward.model_late) == (0, 3)


def test_a_phase_the_model_has_no_vote_for_disagrees():
    result = votes.agreement({1: E, 2: L}, {1: E})
    assert result.disagreements == 1
    assert (result.model_early, result.model_late) == (1, 0)


@pytest.mark.parametrize("lane, model", [({}, {1: E}), ({1: E}, {}), ({1: 0}, {1: E}),
                                         ({1: E}, {1: 2})])
def test_agreement_refuses_missing_or_garbled_votes(lane, model):
    with pytest.raises(ValueError):
        votes.agreement(lane, model)
