# ============================================================================
# test_codestep_post.py   codestep stimulus, deck log and waves
# ============================================================================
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
    # step 2 (8 to 16) moves bits 3 and 4; step 1 (0 to 8) moves bit 3 alone
    changes = stimulus.change_times_ps()
    step_two = changes[1]
    starts = {bit: min(at for at, _ in stimulus.code_points(bit)[1:] if at >= step_two)
              for bit in (3, 4)}
    assert starts[4] - starts[3] == pytest.approx(stimulus.CODE_SKEW_PS / 5)
    # step 3 (16 to 15) moves bits 0 to 4, MSB first
    step_three = changes[2]
    first = {bit: min(at for at, _ in stimulus.code_points(bit)[1:] if at >= step_three)
             for bit in (0, 4)}
    assert first[0] - first[4] == pytest.approx(stimulus.CODE_SKEW_PS * 4 / 5)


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
    assert stimulus.expected_offset_ps(first + lag) == PERIOD / 2 + 8 * PERIOD / 64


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


def write_run(folder, phase, short_pulses=(), slip=False, stop=stimulus.STOP_PS):
    """Waves of a healthy run: CK at 1 GHz with pulses shortened at given
    times, demux words of the PRBS-7, one of them slipped if asked."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    ck_high = (time % PERIOD) < PERIOD / 2
    for at, width in short_pulses:
        inside = (time >= at) & (time < at + PERIOD)
        ck_high[inside] = (time[inside] - at) < width
    rclk = (time % (4 * PERIOD)) >= 2 * PERIOD
    pattern = pm.prbs7(stimulus.PATTERN_BITS)
    word_index = np.floor(time / (4 * PERIOD)).astype(int)
    columns = []
    for bit in range(4):
        values = pattern[(4 * word_index + bit) % pattern.size].astype(float)
        if slip:
            chosen = word_index == 30
            values[chosen] = 1 - values[chosen]
        columns.append(values)
    signals = [ck_high * VDD, rclk * VDD] + [column * VDD for column in columns] + [data_wave(time, phase)]
    data = np.column_stack([column for signal in signals for column in (time * 1e-12, signal)])
    np.savetxt(folder / "codestep_wave.txt", data)
    return f"code0_phase_ps = {phase:.10e}\n"


def test_figures_of_a_clean_run(tmp_path):
    log = write_run(tmp_path, 420.0)
    min_pulse, errors, words = post.figures(tmp_path, log, VDD)
    assert min_pulse == pytest.approx(500.0, abs=2 * STEP)
    assert errors == 0
    assert words == pytest.approx((stimulus.STOP_PS - 18000.0) / 4000, abs=1)


@pytest.mark.parametrize("pulses, shortest", [
    ([(30000.0, 250.0), (90000.0, 380.0)], 250.0),
    ([(30000.0, 380.0), (90000.0, 250.0)], 250.0),
    ([(5000.0, 100.0), (90000.0, 380.0)], 380.0),
])
def test_figures_pick_the_shortest_settled_pulse(tmp_path, pulses, shortest):
    log = write_run(tmp_path, 420.0, short_pulses=pulses)
    min_pulse, _, _ = post.figures(tmp_path, log, VDD)
    assert min_pulse == pytest.approx(shortest, abs=2 * STEP)


def test_figures_count_a_broken_word(tmp_path):
    log = write_run(tmp_path, 420.0, slip=True)
    assert post.figures(tmp_path, log, VDD)[1] == 1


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
