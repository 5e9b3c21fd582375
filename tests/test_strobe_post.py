# ============================================================================
# test_strobe_post.py   strobe deck's log, search placement and loads
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import strobe_loads  # noqa: E402
import strobe_post as post  # noqa: E402
from duffel import strobe_measure as measure  # noqa: E402

VDD = 1.8


def sweep_log(rounds):
    lines = []
    for round_index, slots in enumerate(rounds):
        for slot, (width, driven) in enumerate(slots):
            lines.append(f"sweep {round_index} slot {slot} width {width * 1e-9:.6g} driven {int(driven)}")
    return "\n".join(lines) + "\n"


FIRST = [(width, True) for width in post.SEARCH_FIRST] + [(width, False) for width in post.SEARCH_FIRST]


# ----------------------------------------------------------------------------
# Slots from the deck's log
# ----------------------------------------------------------------------------
def test_slots_of_each_round_in_nanoseconds():
    rounds = [FIRST, [(0.5, True), (0.6, False)], [(0.52, True), (0.58, False)]]
    parsed = post.deck_slots("noise\n" + sweep_log(rounds))
    assert [len(slots) for slots in parsed] == [14, 2, 2]
    assert parsed[1][0] == (pytest.approx(0.5), True)
    assert parsed[2][1] == (pytest.approx(0.58), False)


@pytest.mark.parametrize("log", [
    "",
    sweep_log([FIRST, FIRST]),
    "sweep 0 slot 0 width 1.5E-10 driven 2\n",
    "sweep 0 slot 1 width 1.5E-10 driven 1\n",
])
def test_slots_reject_missing_or_garbled_rounds(log):
    with pytest.raises(measure.MeasureError):
        post.deck_slots(log)


# ----------------------------------------------------------------------------
# Placement against the search
# ----------------------------------------------------------------------------
def test_placement_is_checked_for_each_kind():
    slots = [(0.48, True), (0.51, True), (0.6, False)]
    post.check_placed([0.48, 0.51], slots, True)
    post.check_placed([0.6], slots, False)
    with pytest.raises(measure.MeasureError):
        post.check_placed([0.48, 0.52], slots, True)
    with pytest.raises(measure.MeasureError):
        post.check_placed([0.6, 0.63], slots, False)


def test_round_of_a_known_gate(tmp_path):
    """A gate that opens from 0.5 ns: slot results and the low time at the gate."""
    slots = [(0.3, True), (0.6, True), (0.3, False)]
    time = np.arange(0.0, 18.0 + 0.0005, 0.001)
    dqs = np.full_like(time, VDD)
    gate = np.zeros_like(time)
    for index, (width, _) in enumerate(slots):
        fall = index * post.SWEEP_SLOT + post.SWEEP_LOW_AT
        dqs[(time >= fall) & (time < fall + width)] = 0.0
        if width > 0.5:
            gate[(time >= fall + width + 0.2) & (time < (index + 1) * post.SWEEP_SLOT - 0.6)] = VDD
    np.savetxt(tmp_path / "round.txt", np.column_stack([time * 1e-9, gate, time * 1e-9, dqs]))
    results = post.sweep_round(tmp_path, "round", slots, VDD)
    assert [opened for opened, _ in results] == [0, 1, 0]
    assert results[1][1] == pytest.approx(0.6, abs=0.002)


def test_post_fails_without_its_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main() == 1
    monkeypatch.delenv("SIGNOFF_VDD")
    assert post.main() == 1


# ----------------------------------------------------------------------------
# Neighbour loads
# ----------------------------------------------------------------------------
def test_committed_loads_are_those_generated():
    assert (ROOT / "bench" / "strobe_loads.spice").read_text() == strobe_loads.text()


def test_load_follows_its_prbs():
    bits = strobe_loads.prbs15(1, 40)
    points = strobe_loads.load_points(1, 20.0)
    assert points[0] == (0.0, strobe_loads.LOAD_CURRENT * (1 - bits[0]))
    changes = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    assert points[1][0] == pytest.approx(changes[0] * strobe_loads.UNIT_INTERVAL)
    with pytest.raises(ValueError):
        strobe_loads.prbs15(0, 4)
