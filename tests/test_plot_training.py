# ============================================================================
# test_plot_training.py   choice of the starts in the training trace
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plot_training  # noqa: E402
from duffel import model_run  # noqa: E402


def start(index, lock, first_code=10, ideal=10):
    status = "locked" if lock is not None else "FAIL: lock time-out"
    return model_run.StartResult(index, 0.0, first_code, ideal, lock, status, 72,
                                 [first_code] * 5, ideal, 30 if lock is not None else 0)


def labels(picked):
    return {label: result.index for label, result in picked}


@pytest.mark.parametrize("reverse", [False, True])
def test_slowest_median_fastest_in_either_order(reverse):
    results = [start(0, 20), start(1, 5), start(2, 26), start(3, 13), start(4, 9, first_code=26)]
    if reverse:
        results = results[::-1]
    chosen = labels(plot_training.pick_starts(results))
    assert chosen["slowest"] == 2
    assert chosen["median"] == 3
    assert chosen["fastest"] == 1
    assert chosen["farthest at the opening"] == 4


def test_a_start_that_never_locks_is_the_slowest():
    results = [start(0, 20), start(1, None), start(2, 26), start(3, 13)]
    assert labels(plot_training.pick_starts(results))["slowest"] == 1


def test_every_pick_is_a_different_start():
    results = [start(index, 13) for index in range(4)]
    chosen = labels(plot_training.pick_starts(results))
    assert sorted(chosen.values()) == [0, 1, 2, 3]


def test_distance_is_taken_modulo_32():
    # code 42 is 0 from 10 modulo 32, code 20 is 10 away
    results = [start(0, 20), start(1, 5), start(2, 26), start(3, 13, first_code=42),
               start(4, 22, first_code=20), start(5, 14)]
    assert labels(plot_training.pick_starts(results))["farthest at the opening"] == 4


@pytest.mark.parametrize("results", [
    [start(0, 20), start(1, 5), start(2, 26)],
    [start(0, 20), start(1, 5), start(2, 26),
     model_run.StartResult(3, 0.0, 0, 0, None, "no gate opening", 72, [], 0, 0)],
])
def test_too_few_starts_or_no_codes_fail(results):
    with pytest.raises(ValueError):
        plot_training.pick_starts(results)
