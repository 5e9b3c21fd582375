# ============================================================================
# test_slicer.py   measurement functions of the slicer bench
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import slicer_post as bench  # noqa: E402

VDD = 1.8
PS = 1e-12


def ramp(points, step=1e-12):
    """Piecewise-linear waveform through (time, value) POINTS on a uniform grid."""
    times, values = zip(*points)
    time = np.arange(times[0], times[-1] + step / 2, step)
    return time, np.interp(time, times, values)


def output_pair(edges, signs, delay, rise=40 * PS, stop=4e-9):
    """Q and QB whose rising one reaches 90 % DELAY[sign] after each flip in SIGNS."""
    q_points = [(0.0, 0.0 if signs[0] > 0 else VDD)]
    state = -signs[0]
    for edge, sign in zip(edges, signs):
        if sign != state:
            start = edge + delay[sign] - rise * 0.9
            q_from, q_to = (0.0, VDD) if sign > 0 else (VDD, 0.0)
            q_points += [(start, q_from), (start + rise, q_to)]
            state = sign
    q_points.append((stop, q_points[-1][1]))
    time, q = ramp(q_points)
    return time, q, VDD - q


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
def test_crossing_of_a_ramp():
    time, signal = ramp([(0, 0), (1e-9, 1.0), (2e-9, 0)])
    assert bench.crossings(time, signal, 0.25, "rise") == pytest.approx([0.25e-9], abs=1e-15)
    assert bench.crossings(time, signal, 0.25, "fall") == pytest.approx([1.75e-9], abs=1e-15)


def test_crossing_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 0.0, 4.0])
    assert bench.crossings(time, signal, 1.0, "rise") == pytest.approx([1.25])


def test_first_crossing_keeps_to_its_window():
    time, signal = ramp([(0, 0), (1e-9, 1), (2e-9, 0), (3e-9, 1)])
    assert bench.first_crossing(time, signal, 0.5, "rise", 1e-9, 3e-9) == pytest.approx(2.5e-9)
    with pytest.raises(ValueError):
        bench.first_crossing(time, signal, 0.5, "rise", 0.6e-9, 2.4e-9)


@pytest.mark.parametrize("time, signal, direction", [
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 1, 2], [0, np.nan, 1], "rise"),
    ([0, 2, 1], [0, 1, 2], "rise"),
    ([0, 1, 2], [0, 1, 2], "up"),
    ([0], [0], "rise"),
])
def test_crossing_rejects_bad_input(time, signal, direction):
    with pytest.raises(ValueError):
        bench.crossings(time, signal, 0.5, direction)


# ----------------------------------------------------------------------------
# Resolve and hold
# ----------------------------------------------------------------------------
EDGES = [0.5e-9, 1.5e-9, 2.5e-9]
SIGNS = [+1, -1, +1]


def test_resolve_takes_the_rising_output():
    time, q, qb = output_pair(EDGES, SIGNS, {+1: 150 * PS, -1: 220 * PS})
    delays = bench.edge_delays(time, q, qb, VDD, EDGES, SIGNS)
    assert delays == pytest.approx([150 * PS, 220 * PS, 150 * PS], abs=1 * PS)


def test_resolve_of_swapped_outputs_fails():
    time, q, qb = output_pair(EDGES, SIGNS, {+1: 150 * PS, -1: 220 * PS})
    with pytest.raises(ValueError):
        bench.edge_delays(time, qb, q, VDD, EDGES, SIGNS)


def test_hold_takes_the_falling_output():
    time, q, qb = output_pair(EDGES, SIGNS, {+1: 150 * PS, -1: 220 * PS})
    holds = bench.fall_delays(time, q, qb, VDD, EDGES, SIGNS, 0.9)
    settles = bench.fall_delays(time, q, qb, VDD, EDGES, SIGNS, 0.1)
    # 40 ps edges: the falling output leaves 90 % 32 ps before the rise gets there
    assert holds == pytest.approx([118 * PS, 188 * PS, 118 * PS], abs=1 * PS)
    assert settles == pytest.approx([150 * PS, 220 * PS, 150 * PS], abs=1 * PS)
    with pytest.raises(ValueError):
        bench.fall_delays(time, q, qb, VDD, EDGES, [+1, 0, +1], 0.9)


@pytest.mark.parametrize("delays, signs", [
    ([100 * PS, 240 * PS, 120 * PS], [+1, -1, +1]),
    ([240 * PS, 100 * PS, 120 * PS], [-1, +1, +1]),
    ([100 * PS, 120 * PS, 240 * PS], [-1, +1, +1]),
])
def test_worst_of_signs_finds_the_largest_in_any_order(delays, signs):
    assert bench.worst_of_signs(delays, signs) == pytest.approx(240 * PS)


def test_worst_of_signs_needs_both_signs():
    with pytest.raises(ValueError):
        bench.worst_of_signs([100 * PS, 200 * PS], [+1, +1])
    with pytest.raises(ValueError):
        bench.worst_of_signs([100 * PS], [+1, -1])


def test_decisions_at_full_levels():
    time, q, qb = output_pair(EDGES, SIGNS, {+1: 150 * PS, -1: 150 * PS})
    moments = [edge + 0.45e-9 for edge in EDGES]
    bench.check_decisions(time, q, qb, VDD, moments, SIGNS)
    with pytest.raises(ValueError):
        bench.check_decisions(time, q, qb, VDD, moments, [-s for s in SIGNS])
    with pytest.raises(ValueError):
        bench.check_decisions(time, 0.5 * q + 0.2, qb, VDD, moments, SIGNS)


def test_glitch_of_the_held_outputs():
    time = np.linspace(0, 2e-9, 2001)
    q = np.full_like(time, VDD)
    qb = np.zeros_like(time)
    q[(time > 0.6e-9) & (time < 0.65e-9)] = VDD - 0.07
    qb[(time > 1.6e-9) & (time < 1.62e-9)] = 0.04
    assert bench.glitch(time, q, qb, VDD, [0.5e-9, 1.5e-9], [+1, +1], 0.4e-9) == pytest.approx(0.07)
    # The same dip seen after an edge that holds QB high is a full swing
    assert bench.glitch(time, q, qb, VDD, [0.5e-9], [-1], 0.4e-9) == pytest.approx(VDD)
    assert bench.glitch(time, q, qb, VDD, [1.5e-9], [+1], 0.4e-9) == pytest.approx(0.04)


def test_glitch_rejects_bad_edges():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        bench.glitch(time, time, time, VDD, [2e-9], [+1], 0.4e-9)
    with pytest.raises(ValueError):
        bench.glitch(time, time, time, VDD, [0.5e-9], [], 0.4e-9)


# ----------------------------------------------------------------------------
# Charge and capacitance
# ----------------------------------------------------------------------------
def test_charge_of_a_constant_current():
    time = np.linspace(0, 2e-9, 201)
    current = np.full_like(time, 1e-3)
    assert bench.charge(time, current, 0.5e-9, 1.5e-9) == pytest.approx(1e-12)


def test_charge_interpolates_its_window():
    time = np.array([0.0, 1e-9, 2e-9])
    current = np.array([0.0, 1e-3, 0.0])
    # Triangle from 0.5 ns to 1.5 ns: 0.75 of the peak times 1 ns
    assert bench.charge(time, current, 0.5e-9, 1.5e-9) == pytest.approx(0.75e-12)


def test_charge_of_a_capacitor_step():
    capacitance, step = 12e-15, 0.02
    time, voltage = ramp([(0, 0), (100 * PS, 0), (110 * PS, step), (300 * PS, step)], step=0.1 * PS)
    current = capacitance * np.gradient(voltage, time)
    assert bench.charge(time, current, 80 * PS, 250 * PS) / step == pytest.approx(capacitance, rel=0.02)


def test_step_capacitance_takes_out_the_baseline():
    capacitance, step, period = 13e-15, 0.02, 1e-9
    time = np.arange(0, 3e-9, 0.5 * PS)
    voltage = np.interp(time, [0, 0.75e-9, 0.76e-9, 3e-9], [0, 0, step, step])
    kickback = 2e-4 * np.exp(-((time % period) - 0.8e-9) ** 2 / (30 * PS) ** 2)
    current = capacitance * np.gradient(voltage, time) + kickback
    value = bench.step_capacitance(time, current, 0.75e-9, step, (-20 * PS, 130 * PS), period)
    assert value == pytest.approx(capacitance, rel=0.02)
    falling = bench.step_capacitance(time, -current + 2 * kickback, 0.75e-9, -step,
                                     (-20 * PS, 130 * PS), period)
    assert falling == pytest.approx(capacitance, rel=0.02)


def test_charge_rejects_a_window_outside_the_run():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        bench.charge(time, np.zeros(11), 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        bench.charge(time, np.zeros(10), 0.1e-9, 0.5e-9)


# ----------------------------------------------------------------------------
# Offset search
# ----------------------------------------------------------------------------
def bisect(trip, steps=bench.SEARCH_STEPS, span=bench.SEARCH_RANGE):
    """The trials that the deck's search makes on a slicer tripping at TRIP."""
    decide = lambda x: 1 if x > trip else -1  # noqa: E731
    trials = [(-span, decide(-span)), (span, decide(span))]
    low, high = -span, span
    for _ in range(steps):
        x = (low + high) / 2
        trials.append((x, decide(x)))
        low, high = (low, x) if decide(x) > 0 else (x, high)
    return trials


RESOLUTION = 2 * bench.SEARCH_RANGE / 2 ** bench.SEARCH_STEPS * 1.001


@pytest.mark.parametrize("trip", [0.0133, -0.0072, 0.0])
def test_trip_point_of_a_known_slicer(trip):
    assert bench.trip_point(bisect(trip), RESOLUTION) == pytest.approx(trip, abs=RESOLUTION / 2)


def test_trip_point_keeps_the_sign():
    assert bench.trip_point(bisect(0.021), RESOLUTION) > 0.02
    assert bench.trip_point(bisect(-0.021), RESOLUTION) < -0.02


def test_trip_point_rejects_an_unbracketed_search():
    with pytest.raises(ValueError):
        bench.trip_point(bisect(0.15), RESOLUTION)
    with pytest.raises(ValueError):
        bench.trip_point([(0.0, 1), (0.01, 1)], RESOLUTION)


def test_trip_point_rejects_non_monotonic_decisions():
    trials = bisect(0.005) + [(0.02, -1)]
    with pytest.raises(ValueError):
        bench.trip_point(trials, RESOLUTION)


def test_trip_point_rejects_a_wide_bracket():
    with pytest.raises(ValueError):
        bench.trip_point(bisect(0.005, steps=4), RESOLUTION)


def test_trials_of_a_recorded_run():
    log = (ROOT / "tests" / "cases" / "slicer_offset_trials.log").read_text()
    trials = bench.parse_trials(log, 1.89)
    assert sorted(trials) == [-0.15, 0.15]
    assert all(len(runs) == bench.SEARCH_STEPS + 2 for runs in trials.values())
    after_high = bench.trip_point(trials[0.15], RESOLUTION)
    after_low = bench.trip_point(trials[-0.15], RESOLUTION)
    assert after_high == pytest.approx(-3.418e-3, abs=0.1e-3)
    assert after_low == pytest.approx(3.418e-3, abs=0.1e-3)


@pytest.mark.parametrize("log", [
    "",
    "no trials here\n",
    "trial 0.15 0.01 1.8\n",
    "trial 0.15 0.01 1.8 zero\n",
    "trial 0.15 0.01 0.95 0.85\n",
])
def test_trials_reject_garbled_logs(log):
    with pytest.raises(ValueError):
        bench.parse_trials(log, VDD)


def test_trial_decision_follows_q():
    trials = bench.parse_trials("trial 0.15 0.01 1.8 0.0\ntrial 0.15 -0.01 0.0 1.8\n", VDD)
    assert trials == {0.15: [(0.01, 1), (-0.01, -1)]}


# ----------------------------------------------------------------------------
# Deck's log and post script
# ----------------------------------------------------------------------------
def test_deck_centre_is_read_once():
    assert bench.deck_centre("trial 0.15 0.1 1.8 0\ntiming centre -0.00341797\n") \
        == pytest.approx(-3.41797e-3)
    with pytest.raises(ValueError):
        bench.deck_centre("trial 0.15 0.1 1.8 0\n")
    with pytest.raises(ValueError):
        bench.deck_centre("timing centre 0.001\ntiming centre 0.002\n")


def test_post_fails_without_its_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main() == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert bench.main() == 1


def test_post_fails_on_a_centre_that_the_trials_disagree_with(tmp_path, monkeypatch):
    log = (ROOT / "tests" / "cases" / "slicer_offset_trials.log").read_text()
    (tmp_path / "run.log").write_text(log + "timing centre 0.002\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.89")
    assert bench.main() == 1
