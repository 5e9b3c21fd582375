# ============================================================================
# test_codestep_post.py   codestep stimulus, deck log and waves
# ============================================================================
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import codestep_post as post  # noqa: E402
import codestep_stimulus as stimulus  # noqa: E402
from duffel import ngspice  # noqa: E402
from duffel import pi_measure as pm  # noqa: E402
from duffel import rtl_params  # noqa: E402

VDD    = 1.8
PERIOD = stimulus.PERIOD_PS
STEP   = 5.0          # ps


def level_at(points, time):
    """Level of a (ps, level) PWL at TIME, halfway along a ramp counting as the new level."""
    times = [at for at, _ in points]
    levels = [level for _, level in points]
    return int(np.interp(time, times, levels) >= 0.5)


# ----------------------------------------------------------------------------
# Stimulus file and its generator
# ----------------------------------------------------------------------------
def test_stimulus_file_is_the_generator_output():
    assert (ROOT / "bench" / "codestep_stimulus.spice").read_text() == stimulus.text()


def test_code_lines_follow_the_path():
    changes = stimulus.change_times_ps()
    settle = stimulus.CODE_SKEW_PS + stimulus.CODE_EDGE_PS
    for index, value in enumerate(stimulus.PATH):
        at = changes[index] - 1.0 if index < len(changes) else stimulus.STOP_PS
        if index:
            assert at - 1.0 > changes[index - 1] + settle
        code = sum(level_at(stimulus.code_points(bit), at) << bit for bit in range(6))
        assert code == value % 64


def test_code_skew_puts_the_msb_last_on_even_steps():
    changes = stimulus.change_times_ps()
    codes = [value % 64 for value in stimulus.PATH]
    checked = 0
    for index in range(1, len(codes)):
        moved = [bit for bit in range(6) if (codes[index] ^ codes[index - 1]) >> bit & 1]
        if len(moved) < 2:
            continue
        low, high = moved[0], moved[-1]
        starts = {bit: min(at for at, _ in stimulus.code_points(bit)[1:] if at >= changes[index - 1])
                  for bit in (low, high)}
        skew = stimulus.CODE_SKEW_PS * (high - low) / 5
        if index % 2 == 0:
            assert starts[high] - starts[low] == pytest.approx(skew)
        else:
            assert starts[low] - starts[high] == pytest.approx(skew)
        checked += 1
    assert checked > 20


def test_data_edges_sit_half_a_period_from_the_ck_edges():
    points = stimulus.data_points(list(pm.prbs7(stimulus.PATTERN_BITS)))
    edges = [(points[index][0] + points[index + 1][0]) / 2
             for index in range(1, len(points) - 1, 2)]
    bits = range(1, int(stimulus.STOP_PS / PERIOD) + 1)
    expected = {round(bit * PERIOD + stimulus.expected_offset_ps(bit * PERIOD), 6) for bit in bits}
    assert edges[0] == pytest.approx(6 * PERIOD + PERIOD / 2)
    assert all(round(edge, 6) in expected for edge in edges)
    assert len(edges) > 100


def test_expected_offset_follows_the_code_after_its_lag():
    lag = stimulus.PHASE_LAG_NS * 1e3
    first = stimulus.change_times_ps()[0]
    assert stimulus.expected_offset_ps(first + lag - 1.0) == PERIOD / 2
    step = stimulus.PATH[1] - stimulus.PATH[0]
    assert step == stimulus.STEP_CODES
    assert stimulus.expected_offset_ps(first + lag) == PERIOD / 2 + step * PERIOD / 64


# ----------------------------------------------------------------------------
# Code path and settle budget from the logic's source
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("code, target, after", [
    (5, 7, 7),          # within the limit
    (0, 20, 4),         # by the limit
    (20, 0, 16),        # down to the quadrant's first code, 4 codes
    (12, 20, 15),       # up to the quadrant's last code
    (15, 20, 16),       # across by one code
    (16, 8, 15),
    (2, -4, 0),
    (0, -4, -1),        # down through the wrap by one code
    (-1, -4, -4),
    (62, 70, 63),
    (63, 70, 64),
])
def test_step_toward_known_answers(code, target, after):
    assert stimulus.step_toward(code, target, 4) == after


def test_code_path_walks_every_target():
    for step in (1, 2, 4, 8):
        path = stimulus.code_path(step)
        targets = stimulus.path_targets(step)
        assert path[0] == 0 and path[-1] == targets[-1] == 0
        want = iter(targets)
        wanted = next(want)
        visited = 0
        for code in path[1:]:
            assert abs(code - wanted) < 32
            if code == wanted:
                visited += 1
                wanted = next(want, None)
        assert visited == len(targets)


@pytest.mark.parametrize("step", [0, 3, 5, 32])
def test_code_path_of_a_step_that_misses_the_quadrants_fails(step):
    with pytest.raises(ValueError):
        stimulus.code_path(step)


def test_path_follows_the_logic():
    limit = rtl_params.step_limit_codes()
    assert stimulus.STEP_CODES == limit
    assert stimulus.PATH == stimulus.code_path(limit)
    moves = list(zip(stimulus.PATH, stimulus.PATH[1:]))
    sizes = [abs(new - old) for old, new in moves]
    assert max(sizes) == limit and min(sizes) == 1
    assert sizes.count(limit) >= 24
    crossing = [abs(new - old) for old, new in moves if new // 16 != old // 16]
    assert len(crossing) >= 24 and set(crossing) == {1}


def test_settle_budget_follows_the_logic():
    assert post.RCLK_NS == pytest.approx(4.0)
    assert post.SETTLE_BUDGET_NS == pytest.approx(rtl_params.settle_budget_ns(4.0))
    assert post.TIMED_CODES == rtl_params.step_limit_codes()


def test_deck_runs_to_the_end_of_the_path():
    text = (ROOT / "bench" / "codestep_bench.spice").read_text()
    stops = re.findall(r"^tran\s+\S+\s+(\d+)n\s*$", text, re.MULTILINE)
    assert len(stops) == 2
    assert float(stops[-1]) * 1e3 == pytest.approx(stimulus.STOP_PS)


# ----------------------------------------------------------------------------
# Code-0 phase from the log
# ----------------------------------------------------------------------------
def test_code0_phase_in_picoseconds():
    log = "cki_rise = 9.06e-09\ncode0_phase_ps = 3.2533866667e+02\n"
    assert post.code0_phase(log) == pytest.approx(325.34, abs=0.01)


@pytest.mark.parametrize("log", [
    "",
    "code0_phase_ps = \n",
    "code0_phase_ps = -1.2e+01\n",
    "code0_phase_ps = 1.0e+03\n",
])
def test_code0_phase_missing_or_out_of_range_fails(log):
    with pytest.raises((ngspice.SimulationError, pm.MeasureError)):
        post.code0_phase(log)


# ----------------------------------------------------------------------------
# Waves
# ----------------------------------------------------------------------------
def data_wave(time, phase):
    points = stimulus.data_points(list(pm.prbs7(stimulus.PATTERN_BITS)))
    return VDD * np.interp(time - phase, [at for at, _ in points], [level for _, level in points])


def test_data_delay_accepts_the_phase_and_no_other():
    time = np.arange(0.0, 20000.0, STEP)
    data = data_wave(time, 300.0)
    post.check_data_delay(time, data, VDD, 300.0)
    for wrong in (0.0, -300.0, 310.0):
        with pytest.raises(pm.MeasureError):
            post.check_data_delay(time, data_wave(time, wrong), VDD, 300.0)
    with pytest.raises(pm.MeasureError):
        post.check_data_delay(time, np.zeros_like(time), VDD, 300.0)


def test_words_at_each_rclk_rise_oldest_first():
    time = np.arange(0.0, 20000.0, STEP)
    rclk = VDD * ((time % 4000) >= 2000)
    wave = {"rclk": rclk}
    bits = {"q0": 1, "q1": 0, "q2": 0, "q3": 1}
    for name, bit in bits.items():
        wave[name] = np.full_like(time, VDD * bit)
    words = post.read_words(time, wave, VDD, 1000.0)
    assert words == [[1, 0, 0, 1]] * 5
    assert len(post.read_words(time, wave, VDD, 7000.0)) == 3
    with pytest.raises(pm.MeasureError):
        post.read_words(time, wave, VDD, 17000.0)


PHASE0       = 420.0      # ps, CK phase at code 0
LATENCY      = 2500.0     # ps, code change to the new phase
RCLK_DELAY   = 300.0      # ps, CK rise to RCLK rise


def ck_wave(time, latency=LATENCY, scale=1.0):
    """CK high or low along the code path: each rise one period after the
    last, moved by the code step in force LATENCY after its change, each
    fall half a period after its rise."""
    changes = list(zip(stimulus.change_times_ps(), stimulus.PATH[1:]))
    rises = [PHASE0]
    code = stimulus.PATH[0]
    while rises[-1] < time[-1]:
        nominal = rises[-1] + PERIOD
        step = 0
        while changes and nominal >= changes[0][0] + latency:
            step += changes[0][1] - code
            code = changes.pop(0)[1]
        rises.append(nominal + scale * step * PERIOD / 64)
    rises = np.array(rises)
    since = time - rises[np.maximum(np.searchsorted(rises, time, side="right") - 1, 0)]
    return (since >= 0) & (since < PERIOD / 2)


def write_run(folder, phase, short_pulses=(), slip=False, stop=stimulus.STOP_PS,
              latency=LATENCY, scale=1.0, codes=True):
    """Waves of a healthy run: CK at 1 GHz following the code path, pulses
    shortened at given times, RCLK on every fourth CK rise, demux words of
    the PRBS-7 (one of them slipped if asked) and the code lines."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    ck_high = ck_wave(time, latency, scale)
    ck_rises = pm.rising_crossings(time, ck_high * VDD, VDD / 2)
    for at, width in short_pulses:
        start, end = ck_rises[ck_rises >= at][:2]
        inside = (time >= start) & (time < end)
        ck_high[inside] = (time[inside] - start) < width
    rises = pm.rising_crossings(time, ck_high * VDD, VDD / 2)[3::4] + RCLK_DELAY
    since_rise = time[:, None] - rises[None, :]
    rclk = np.any((since_rise >= 0) & (since_rise < 2 * PERIOD), axis=1)
    word_index = np.searchsorted(rises + 2 * PERIOD, time, side="right")
    pattern = pm.prbs7(stimulus.PATTERN_BITS)
    columns = []
    for bit in range(4):
        values = pattern[(4 * word_index + bit) % pattern.size].astype(float)
        if slip:
            values[word_index == 30] = 1 - values[word_index == 30]
        columns.append(values)
    signals = [ck_high * VDD, rclk * VDD] + [column * VDD for column in columns] + [data_wave(time, phase)]
    if codes:
        for bit in range(5, -1, -1):
            points = stimulus.code_points(bit)
            signals.append(VDD * np.interp(time, [at for at, _ in points], [level for _, level in points]))
    data = np.column_stack([column for signal in signals for column in (time * 1e-12, signal)])
    np.savetxt(folder / "codestep_wave.txt", data)
    return f"code0_phase_ps = {phase:.10e}\n"


def test_figures_of_a_clean_run(tmp_path):
    log = write_run(tmp_path, 420.0)
    result = post.figures(tmp_path, log, VDD)
    # a step back of the largest size shortens a pulse by its phase step
    shortest = PERIOD / 2 - stimulus.STEP_CODES * PERIOD / 64
    assert result["min_pulse_ps"] == pytest.approx(shortest, abs=2 * STEP)
    assert result["order_errors"] == 0
    assert result["words"] == pytest.approx((stimulus.STOP_PS - 18000.0) / 4000, abs=1)


@pytest.mark.parametrize("pulses, shortest", [
    ([(30000.0, 250.0), (90000.0, 360.0)], 250.0),
    ([(30000.0, 360.0), (90000.0, 250.0)], 250.0),
    ([(5000.0, 100.0), (90000.0, 360.0)], 360.0),
])
def test_figures_pick_the_shortest_settled_pulse(tmp_path, pulses, shortest):
    log = write_run(tmp_path, 420.0, short_pulses=pulses)
    assert post.figures(tmp_path, log, VDD)["min_pulse_ps"] == pytest.approx(shortest, abs=2 * STEP)


def test_figures_count_a_broken_word(tmp_path):
    log = write_run(tmp_path, 420.0, slip=True)
    assert post.figures(tmp_path, log, VDD)["order_errors"] == 1


# ----------------------------------------------------------------------------
# Code-to-phase latency, RCLK delay and settle spare
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("latency", [1200.0, 2500.0])
def test_latency_to_the_new_phase(tmp_path, latency):
    log = write_run(tmp_path, 420.0, latency=latency)
    result = post.figures(tmp_path, log, VDD)
    # from the first code line at the pins, which moves 30 ps after the change
    assert latency - 30.0 - STEP < 1e3 * result["settle_ns"] < latency + PERIOD
    assert result["settle_edges"] in (np.ceil(latency / PERIOD), np.ceil(latency / PERIOD) + 1)
    assert result["rclk_delay_ns"] == pytest.approx(RCLK_DELAY / 1e3, abs=STEP / 1e3)
    left = post.SETTLE_BUDGET_NS - post.CAPTURE_AFTER_NS - RCLK_DELAY / 1e3
    phase_step = stimulus.STEP_CODES * PERIOD / 64
    assert left - (latency + PERIOD + phase_step) / 1e3 < result["settle_spare_ns"] < left - latency / 1e3


def test_settle_steps_time_each_step_from_the_pins(tmp_path):
    write_run(tmp_path, 420.0)
    time, wave = ngspice.read_wrdata(tmp_path / "codestep_wave.txt", post.WAVE_NAMES)
    steps = post.settle_steps(time * 1e12, wave, VDD)
    moves = [(new - old) * PERIOD / 64 for old, new in zip(stimulus.PATH, stimulus.PATH[1:])
             if abs(new - old) == stimulus.STEP_CODES]
    assert len(steps) == len(moves) >= 24
    # the wave grid rounds each edge to the nearest STEP
    assert [step for _, _, step in steps] == pytest.approx(moves, abs=STEP / 2 + 0.1)
    assert all(2 <= edges <= 4 and 1.5 < latency < 3.5 for edges, latency, _ in steps)


@pytest.mark.parametrize("order", [1, -1])
def test_settle_figures_pick_the_worst_step(order):
    steps = [(2, 1.5, 15.625), (4, 3.2, -125.0), (3, 2.9, 125.0)][::order]
    edges, latency, spare = post.settle_figures(steps, 0.4)
    assert (edges, latency) == (4, 3.2)
    assert spare == pytest.approx(post.SETTLE_BUDGET_NS - 3.325 - 8.25 - 0.4)
    with pytest.raises(pm.MeasureError):
        post.settle_figures([], 0.4)


@pytest.mark.parametrize("delays", [(200.0, 450.0), (450.0, 200.0)])
def test_rclk_delay_is_the_longest(delays):
    time = np.arange(0.0, 30000.0, STEP)
    ck = VDD * ((time % PERIOD) < PERIOD / 2)
    rclk = np.zeros_like(time)
    for number, rise in enumerate(range(12000, 28000, 4000)):
        at = rise + delays[number % 2]
        rclk[(time >= at) & (time < at + 2 * PERIOD)] = VDD
    wave = {"ck": ck, "rclk": rclk}
    assert post.rclk_delay_ns(time, wave, VDD) == pytest.approx(0.45, abs=STEP / 1e3)
    with pytest.raises(pm.MeasureError):
        post.rclk_delay_ns(time, {"ck": ck, "rclk": np.zeros_like(time)}, VDD)


@pytest.mark.parametrize("latency, scale", [
    (9.0e3, 1.0),        # pi6 never takes the codes in the hold
    (2500.0, 0.0),       # the phase does not move
    (2500.0, -1.0),      # the phase moves against the code
])
def test_settle_of_a_stuck_or_reversed_phase_fails(tmp_path, latency, scale):
    log = write_run(tmp_path, 420.0, latency=latency, scale=scale)
    with pytest.raises(pm.MeasureError):
        post.figures(tmp_path, log, VDD)


def test_figures_without_code_lines_fail(tmp_path):
    log = write_run(tmp_path, 420.0, codes=False)
    with pytest.raises(ngspice.SimulationError):
        post.figures(tmp_path, log, VDD)


def test_figures_of_a_short_or_missing_run_fail(tmp_path):
    log = write_run(tmp_path, 420.0, stop=stimulus.STOP_PS / 2)
    with pytest.raises(pm.MeasureError):
        post.figures(tmp_path, log, VDD)
    (tmp_path / "codestep_wave.txt").unlink()
    with pytest.raises(ngspice.SimulationError):
        post.figures(tmp_path, log, VDD)


def test_figures_of_a_garbled_wave_fail(tmp_path):
    log = write_run(tmp_path, 420.0)
    path = tmp_path / "codestep_wave.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line.rsplit(" ", 2)[0] for line in lines) + "\n")
    with pytest.raises(ngspice.SimulationError):
        post.figures(tmp_path, log, VDD)
