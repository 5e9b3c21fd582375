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


def test_charge_of_a_ringing_current_adds_up_between_time_points():
    # A 0 V source's current rings from point to point under trapezoidal
    # integration; between time points the ring cancels in the sum.
    time = np.cumsum(np.r_[0, np.full(40, 10 * PS)])
    ring = np.where(np.arange(time.size) % 2 == 0, 30e-6, -30e-6)
    current = 5e-6 + ring
    value = bench.charge(time, current, 52 * PS, 348 * PS)
    assert value == pytest.approx(5e-6 * (350 - 50) * PS, rel=1e-9)


def test_charge_needs_a_time_step_in_its_window():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(ValueError):
        bench.charge(time, np.zeros(3), 0.9e-9, 1.1e-9)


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
# Clock edges and trials
# ----------------------------------------------------------------------------
DELAY = 0.42e-9
PERIOD = bench.PERIOD


def test_edges_are_numbered_from_the_clock_delay():
    edges = [k * PERIOD + DELAY + 3 * PS for k in range(12)]
    numbered = bench.numbered_edges(edges, DELAY, PERIOD, 3, 9)
    assert sorted(numbered) == list(range(3, 10))
    assert numbered[5] == pytest.approx(5 * PERIOD + DELAY + 3 * PS)


def test_edges_leave_out_the_clock_start():
    edges = [0.31e-9] + [k * PERIOD + DELAY for k in range(1, 12)]
    assert sorted(bench.numbered_edges(edges, DELAY, PERIOD, 3, 9)) == list(range(3, 10))


@pytest.mark.parametrize("edges", [
    [k * PERIOD + DELAY for k in range(12) if k != 6],
    [k * PERIOD + DELAY for k in range(12)] + [6.5 * PERIOD + DELAY],
    [k * PERIOD + DELAY for k in range(12)] + [6.2 * PERIOD + DELAY],
])
def test_edges_missing_doubled_or_off_the_grid_fail(edges):
    with pytest.raises(ValueError):
        bench.numbered_edges(sorted(edges), DELAY, PERIOD, 3, 9)


def held_outputs(time, edges, decisions, delay=150 * PS, rise=40 * PS):
    """Q and QB that take each decision DELAY after its edge, over RISE."""
    q = np.full_like(time, VDD if decisions[0] < 0 else 0.0)
    for edge, decision in zip(edges, decisions):
        target = VDD if decision > 0 else 0.0
        late = time >= edge + delay
        q[late] = np.interp(time[late], [edge + delay, edge + delay + rise], [q[late][0], target])
    return q, VDD - q


def test_trials_read_the_input_before_the_edge_and_q_after_it():
    time = np.arange(0, 4e-9, PS)
    edges = [0.5e-9, 1.5e-9, 2.5e-9]
    # the input jumps by 10 mV at each edge, so a read after the edge would show
    difference = 0.010 * np.floor((time - 0.5e-9) / PERIOD + 1) - 0.005
    q, qb = held_outputs(time, edges, [+1, -1, +1])
    found = bench.trials(time, difference, q, qb, VDD, edges, bench.LEAD, 0.95 * PERIOD)
    assert [decision for _, decision in found] == [+1, -1, +1]
    assert [x for x, _ in found] == pytest.approx([-0.005, 0.005, 0.015], abs=1e-9)
    swapped = bench.trials(time, difference, qb, q, VDD, edges, bench.LEAD, 0.95 * PERIOD)
    assert [decision for _, decision in swapped] == [-1, +1, -1]


def test_trials_fail_on_an_undecided_output_or_a_short_run():
    time = np.arange(0, 3e-9, PS)
    half = np.full_like(time, VDD / 2)
    with pytest.raises(ValueError):
        bench.trials(time, np.zeros_like(time), half, half, VDD, [0.5e-9], bench.LEAD, 0.95 * PERIOD)
    found = bench.trials(time, np.zeros_like(time), half, half, VDD, [0.5e-9], bench.LEAD,
                         0.95 * PERIOD, undecided=True)
    assert found == [(0.0, 0)]
    q, qb = held_outputs(time, [0.5e-9, 1.5e-9, 2.5e-9], [+1, -1, +1])
    with pytest.raises(ValueError):
        bench.trials(time, np.zeros_like(time), q, qb, VDD, [2.5e-9], bench.LEAD, 0.95 * PERIOD)


# ----------------------------------------------------------------------------
# Trips, offset and hysteresis
# ----------------------------------------------------------------------------
def servo(trip_up, trip_down, start=0.0, step=3e-3, count=40):
    """Trials of a servo stepping STEP a cycle against a slicer that trips at
    TRIP_UP after a low decision and at TRIP_DOWN after a high one."""
    level, last, sequence = start, -1, []
    for _ in range(count):
        decision = 1 if level > (trip_up if last < 0 else trip_down) else -1
        sequence.append((level, decision))
        level -= step * decision
        last = decision
    return sequence


@pytest.mark.parametrize("trip_up, trip_down", [(0.0155, 0.0112), (-0.0040, -0.0135), (0.002, 0.002)])
def test_trips_of_a_known_slicer(trip_up, trip_down):
    ups, downs = bench.trip_points(servo(trip_up, trip_down), bench.MAX_STEP)
    assert np.mean(ups) == pytest.approx(trip_up, abs=bench.FINE_STEP / 2)
    assert np.mean(downs) == pytest.approx(trip_down, abs=bench.FINE_STEP / 2)
    offset, hysteresis = bench.offset_and_hysteresis(ups, downs)
    assert offset == pytest.approx((trip_up + trip_down) / 2, abs=bench.FINE_STEP / 2)
    assert hysteresis == pytest.approx(trip_down - trip_up, abs=bench.FINE_STEP)


def test_offset_and_hysteresis_in_either_order():
    assert bench.offset_and_hysteresis([0.016, 0.014], [0.010]) == pytest.approx((0.0125, -0.005))
    assert bench.offset_and_hysteresis([0.010], [0.016, 0.014]) == pytest.approx((0.0125, 0.005))
    with pytest.raises(ValueError):
        bench.offset_and_hysteresis([], [0.01])


def test_trips_leave_out_an_undecided_trial():
    sequence = servo(0.0155, 0.0112)
    turns = [index for index in range(1, len(sequence)) if sequence[index][1] != sequence[index - 1][1]]
    level, _ = sequence[turns[0]]
    sequence[turns[0]] = (level, 0)
    ups, downs = bench.trip_points(sequence, bench.MAX_STEP)
    full_ups, full_downs = bench.trip_points(servo(0.0155, 0.0112), bench.MAX_STEP)
    assert len(ups) + len(downs) == len(full_ups) + len(full_downs) - 1
    assert bench.offset_and_hysteresis(ups, downs)[0] == pytest.approx(0.01335, abs=bench.FINE_STEP / 2)


def test_trips_need_both_directions():
    with pytest.raises(ValueError):
        bench.trip_points([(0.0, -1), (0.003, -1), (0.006, 1), (0.003, 1)], bench.MAX_STEP)
    with pytest.raises(ValueError):
        bench.trip_points([(0.0, -1), (0.003, -1)], bench.MAX_STEP)


def test_trips_reject_a_coarse_bracket():
    with pytest.raises(ValueError):
        bench.trip_points(servo(0.015, 0.011, step=8e-3), bench.MAX_STEP)


def test_log_value_is_read_once():
    pattern = r"^clock delay\s+(\S+)\s*$"
    assert bench.log_value("gain 0.55 0.8\nclock delay 4.19E-10\n", pattern, "delay") == pytest.approx(4.19e-10)
    with pytest.raises(ValueError):
        bench.log_value("gain 0.55 0.8\n", pattern, "delay")
    with pytest.raises(ValueError):
        bench.log_value("clock delay 4e-10\nclock delay 5e-10\n", pattern, "delay")
    with pytest.raises(ValueError):
        bench.log_value("clock delay\n", r"^clock delay\s+(\S*)\s*$", "delay")


# ----------------------------------------------------------------------------
# A whole run of known answers through the post script
# ----------------------------------------------------------------------------
def write_run(folder, trip_up=0.0155, trip_down=0.0112, capacitance=13e-15, delay=DELAY,
              turn=None, step=2 * PS):
    """A deck's log and waveforms for a slicer of known trips and input load,
    driven by the deck's schedule. TURN, if given, is the input above the
    offset at which the slicer still says -1 in the resolution pattern."""
    ns = 1e-9
    hold = (bench.RESOLVE_FIRST - 0.25) * ns
    first, second = bench.CAP_STEPS[0][0], bench.CAP_STEPS[2][0]
    stop = (second + 2) * PERIOD
    tau = np.arange(0, stop, step)
    level = np.zeros_like(tau)
    decisions = {}
    value, last, k = 0.0, -1, 1
    trials = []
    for index, moment in enumerate(tau):
        if moment >= k * PERIOD - bench.LEAD and k <= bench.SERVO_EDGES[1]:
            trip = trip_up if last < 0 else trip_down
            last = 1 if value > trip else -1
            decisions[k] = last
            trials.append((k, value, last))
            k += 1
        rate = 0.0 if moment < 0.5 * ns or moment > hold else (8e6 if moment < 5 * ns else 3e6)
        value -= rate * step * (last if k > 1 else -1)
        level[index] = value
    servo_trials = [(x, d) for k, x, d in trials if bench.SERVO_EDGES[0] <= k <= bench.SERVO_EDGES[1]]
    ups, downs = bench.trip_points(servo_trials, bench.MAX_STEP)
    centre, _ = bench.offset_and_hysteresis(ups, downs)

    # resolution pattern and input-load steps, about the centre
    points = [(hold, 0.0)]
    for index, sign in enumerate(bench.PATTERN):
        points.append((hold + index * ns, sign * 0.020))
    points += [((first - 0.25) * ns, 0.030), ((first + 0.25) * ns, 0.010), ((first + 0.75) * ns, 0.030),
               ((second - 1.25) * ns, -0.030), ((second + 0.25) * ns, -0.010), ((second + 0.75) * ns, -0.030)]
    late = tau >= hold
    pattern = np.zeros_like(tau)
    for moment, amount in points:
        pattern[tau >= moment + 10 * PS] = amount
    level[late] = centre + pattern[late]
    for k in range(bench.SERVO_EDGES[1] + 1, second + 2):
        x = centre + pattern[np.searchsorted(tau, k * PERIOD - bench.LEAD)]
        decisions[k] = 1 if x > centre else -1
        if turn is not None and 0 < x - centre <= turn:
            decisions[k] = -1

    time = tau + delay
    numbers = range(1, second + 2)
    edges = [k * PERIOD + delay for k in numbers]
    q, qb = held_outputs(time, edges, [decisions[k] for k in numbers])
    phase = (tau % PERIOD) / PERIOD
    ck = VDD * np.clip(np.minimum((phase + 0.01) / 0.02, (0.51 - phase) / 0.02), 0, 1)
    ck[phase > 0.99] = VDD * np.clip((phase[phase > 0.99] - 0.99) / 0.02, 0, 1)
    vref = np.full_like(time, 1.26)
    dq_in = vref + level
    pulses = np.exp(-(((tau + PERIOD / 2) % PERIOD) - PERIOD / 2) ** 2 / (2 * (10 * PS) ** 2))
    pulses /= np.sum(pulses[(tau > 10.5e-9) & (tau < 11.5e-9)]) * step
    signals = {
        "ck": ck, "q": q, "qb": qb, "dq_in": dq_in, "vref": vref,
        "idd": np.full_like(time, -100e-6),
        "ick": 19e-15 * VDD * pulses,
        "iinp": capacitance * np.gradient(dq_in, time),
        "iinn": -7e-15 * pulses,
    }
    columns = []
    for name in bench.SIGNALS:
        columns += [time, signals[name]]
    np.savetxt(folder / "slicer_wave.txt", np.column_stack(columns), fmt="%.12e")
    (folder / "run.log").write_text(f"slicer: ODT code 4 (60.1 ohm)\ngain 0.5476 0.8105\n"
                                    f"clock delay {delay:.6E}\n")
    return centre


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = bench.main()
    printed = capsys.readouterr()
    figures = {}
    for line in printed.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, printed.err


def test_post_reads_a_known_slicer(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["offset_mv"] == pytest.approx(13.35, abs=1.5)
    assert figures["hysteresis_mv"] == pytest.approx(-4.3, abs=3.0)
    assert figures["input_ff"] == pytest.approx(13.0, rel=0.03)
    assert figures["supply_ua"] == pytest.approx(100.0, rel=0.01)
    assert figures["clock_ff"] == pytest.approx(19.0, rel=0.02)
    assert figures["kickback_fc"] == pytest.approx(7.0, rel=0.02)
    assert figures["resolve_ps"] == pytest.approx(186.0, abs=2.0)
    assert figures["hold_ps"] == pytest.approx(154.0, abs=2.0)


def test_post_reads_a_negative_offset(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, trip_up=-0.020, trip_down=-0.024, capacitance=9e-15)
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["offset_mv"] == pytest.approx(-22.0, abs=1.5)
    assert figures["input_ff"] == pytest.approx(9.0, rel=0.03)


def test_post_keeps_the_offset_when_the_pattern_is_not_resolved(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, turn=0.025)
    status, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert "offset_mv" in figures and "resolve_ps" not in figures and "input_ff" not in figures
    assert "not measured" in error


@pytest.mark.parametrize("spoil", ["no log line", "short wave", "garbled wave", "no wave"])
def test_post_fails_on_a_missing_or_garbled_run(tmp_path, monkeypatch, capsys, spoil):
    write_run(tmp_path)
    wave = tmp_path / "slicer_wave.txt"
    if spoil == "no log line":
        (tmp_path / "run.log").write_text("gain 0.5476 0.8105\n")
    elif spoil == "short wave":
        wave.write_text("".join(wave.read_text().splitlines(keepends=True)[:5000]))
    elif spoil == "garbled wave":
        wave.write_text("\n".join(" ".join(line.split()[:-2]) for line in wave.read_text().splitlines()))
    else:
        wave.unlink()
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}


def test_post_fails_without_its_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main() == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert bench.main() == 1
