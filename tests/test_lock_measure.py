# ============================================================================
# test_lock_measure.py   ideal code and lock time of training runs
# ============================================================================
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from duffel import lock_measure  # noqa: E402

Start = namedtuple("Start", "lock_wclk run_words")


def linear_params(delay=120.0, slicer=20.0):
    params = {"ui_ps": 500.0, "slicer_delay_ps": slicer}
    for code in range(64):
        params[f"pi_phase_ps_{code}"] = (delay + code * 15.625) % 1000.0
    return params


# ----------------------------------------------------------------------------
# Lock time
# ----------------------------------------------------------------------------
def test_settling_at_word_20_gives_20():
    codes = [25] * 8 + [17] * 6 + [13] * 6 + [10] * 40
    assert lock_measure.lock_time(codes, 10) == 20


def test_window_is_two_codes():
    codes = [13] * 10 + [12] * 10 + [10] * 20
    assert lock_measure.lock_time(codes, 10) == 10


def test_wrap_31_to_0_counts_as_within_two():
    codes = [20] * 5 + [31, 0, 63, 32, 1, 62] * 5
    assert lock_measure.lock_time(codes, 0) == 5
    assert lock_measure.lock_time([30, 31, 0, 1, 33], 31) == 0


def test_lock_is_judged_modulo_32():
    assert lock_measure.lock_time([4, 44, 41, 9, 41], 9) == 2


def test_failed_or_off_run_is_not_locked():
    codes = [10] * 30
    assert lock_measure.lock_time(codes, 10, failed=True) is None
    assert lock_measure.lock_time([10] * 29 + [14], 10) is None


def test_one_failed_start_raises_the_worst_in_either_order():
    locked, failed = Start(17, 72), Start(None, 72)
    for results in ([locked, failed], [failed, locked]):
        figures = lock_measure.lock_figures(results)
        assert figures.worst == 72
        assert figures.failed == 1
        assert figures.starts == 2


def test_worst_and_median_in_either_order():
    results = [Start(12, 72), Start(40, 72), Start(20, 72)]
    for ordered in (results, results[::-1]):
        figures = lock_measure.lock_figures(ordered)
        assert figures.worst == 40
        assert figures.median == 20
        assert figures.failed == 0


@pytest.mark.parametrize("codes", [[], [3, 64, 2], [3, -1], [1.5, 2], ["a", 2], [[1, 2]]])
def test_garbled_codes_fail(codes):
    with pytest.raises(ValueError):
        lock_measure.lock_time(codes, 3)


@pytest.mark.parametrize("results", [[], [Start(80, 72)], [Start(-1, 72)], [Start(5, 0)],
                                     [Start("5", 72)], [Start(True, 72)]])
def test_garbled_results_fail(results):
    with pytest.raises(ValueError):
        lock_measure.lock_figures(results)


# ----------------------------------------------------------------------------
# Ideal code and eye
# ----------------------------------------------------------------------------
def test_ideal_code_of_a_linear_table():
    params = linear_params()
    centre = 120.0 + 20.0 + 9 * 15.625
    assert lock_measure.ideal_code(params, centre) == 9
    assert lock_measure.ideal_code(params, centre + 500.0) == 9
    assert lock_measure.ideal_code(params, centre + 7.0) == 9
    assert lock_measure.ideal_code(params, centre + 9.0) == 10
    assert lock_measure.ideal_code(linear_params(slicer=-20.0), centre) == 12


def test_ideal_code_needs_every_phase():
    params = linear_params()
    del params["pi_phase_ps_17"]
    with pytest.raises(ValueError):
        lock_measure.ideal_code(params, 200.0)


def nrz(bits, crossing_ps, step_ps=10.0, edge_ps=40.0, swing_mv=300.0):
    time = np.arange(0.0, len(bits) * 500.0, step_ps)
    value = np.full(time.size, -swing_mv)
    for index, bit in enumerate(bits):
        start = crossing_ps + index * 500.0
        target = swing_mv if bit else -swing_mv
        rise = np.clip((time - start + edge_ps / 2) / edge_ps, 0.0, 1.0)
        if index:
            previous = swing_mv if bits[index - 1] else -swing_mv
        else:
            previous = -swing_mv
        inside = time >= start - edge_ps / 2
        value[inside] = previous + (target - previous) * rise[inside]
    return time, value


def test_eye_centre_opposite_the_crossings():
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, 200)
    time, value = nrz(bits, 100.0)
    eye = lock_measure.eye_phase(time, value, 500.0)
    assert eye.centre_ps == pytest.approx(350.0, abs=2.0)
    assert eye.height_mv == pytest.approx(600.0, rel=0.02)
    time, value = nrz(bits, 400.0)
    assert lock_measure.eye_phase(time, value, 500.0).centre_ps == pytest.approx(150.0, abs=2.0)


def test_short_waveform_fails():
    time, value = nrz([0, 1] * 40, 100.0)
    with pytest.raises(ValueError):
        lock_measure.eye_phase(time, value, 500.0)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
def test_parameter_file(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("# generated by a test\nui_ps 500\n\nslicer_delay_ps -3.5\n")
    assert lock_measure.read_params(path) == {"ui_ps": 500.0, "slicer_delay_ps": -3.5}


@pytest.mark.parametrize("text", ["ui_ps 500 ps\n", "ui_ps five\n", "ui_ps 500\nui_ps 500\n",
                                  "ui_ps nan\n"])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "p.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        lock_measure.read_params(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ValueError):
        lock_measure.read_params(tmp_path / "none.txt")
