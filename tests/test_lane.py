# ============================================================================
# test_lane.py   code choice and figures of the lane bench
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import lane  # noqa: E402


# ----------------------------------------------------------------------------
# Code choice
# ----------------------------------------------------------------------------
def ideal_table(offset=0.0):
    return {code: (offset + code * 15.625e-12) % 1e-9 for code in lane.TABLE_CODES}


def test_code_lands_on_the_centre():
    table = ideal_table()
    code, distance = lane.choose_code(table, 250e-12)
    assert code == 16
    assert distance == pytest.approx(0.0, abs=1e-15)


def test_centre_is_taken_modulo_one_ui():
    table = ideal_table()
    code, _ = lane.choose_code(table, 250e-12 + lane.UI)
    assert code == 16
    code, _ = lane.choose_code(table, 31.25e-12)
    assert code == 2


def test_nearest_code_wins_in_both_orders():
    table = {4: 100e-12, 6: 120e-12}
    assert lane.choose_code(table, 112e-12)[0] == 6
    table = {4: 120e-12, 6: 100e-12}
    assert lane.choose_code(table, 112e-12)[0] == 4


def test_distance_wraps_across_the_ui():
    table = {0: 490e-12, 2: 300e-12}
    code, distance = lane.choose_code(table, 5e-12)
    assert code == 0
    assert distance == pytest.approx(15e-12, abs=1e-15)


def test_empty_table_fails():
    with pytest.raises(ValueError):
        lane.choose_code({}, 100e-12)


def test_garbled_phase_fails():
    with pytest.raises(ValueError):
        lane.choose_code({0: float("nan"), 2: 100e-12}, 100e-12)


# ----------------------------------------------------------------------------
# Stimulus of the lane deck
# ----------------------------------------------------------------------------
def test_code_lines_follow_the_bits():
    text = lane.code_sources("cd", "cd", 0b100101, 1.8)
    levels = {line.split()[0]: float(line.split()[3]) for line in text.splitlines()
              if line.startswith("V")}
    assert levels == {"Vcd5": 1.8, "Vcd4": 0.0, "Vcd3": 0.0, "Vcd2": 1.8,
                      "Vcd1": 0.0, "Vcd0": 1.8}


def test_sent_bits_cover_the_run():
    bits = lane.sent_bits()
    assert len(bits) * lane.UI >= lane.STOP - lane.DATA_START
    assert set(np.unique(bits)) == {0, 1}
