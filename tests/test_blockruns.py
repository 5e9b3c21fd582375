# ============================================================================
# test_blockruns.py   measurements and files of the model's block runs
# ============================================================================
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.stats import norm

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
from duffel import blockruns as br  # noqa: E402
from duffel import lock_measure, stimulus  # noqa: E402

VDD = 1.8
PS = 1e-12
NS = 1e-9


# ----------------------------------------------------------------------------
# Synthetic PI decks
# ----------------------------------------------------------------------------
# pi6's output edge sits at PI_OUTPUT_GUESS + code LSB + INL, a new code takes
# over 2 ns after it is applied (after two sampling edges), CK follows the
# output by DELAY, CKB rises SPACING after CK, CK falls HIGH after it, and
# RCLK rises RCLK after every fourth CK edge. The held edges of the last
# code carry +-0.5 ps of alternating jitter.
DELAY, SPACING, HIGH, RCLK = 300 * PS, 486 * PS, 512 * PS, 390 * PS
CKI_OFFSET = 2 * PS
EDGE = 40 * PS
TAIL_JITTER = 0.5 * PS


def inl(code):
    return 3 * PS * math.sin(2 * math.pi * 3 * code / 64)


def expected_phases():
    return np.array([(br.PI_OUTPUT_GUESS + code * br.LSB + inl(code) + DELAY - CKI_OFFSET) % br.PERIOD
                     for code in range(64)])


def square(rises, width, stop, step=5 * PS):
    """Samples of a 0-to-VDD clock rising at RISES and high for WIDTH."""
    edges = []
    for rise in rises:
        edges += [(rise, VDD), (rise + width, 0.0)]
    points = stimulus.edge_points(0.0, sorted(edges), EDGE)
    time = np.arange(0.0, stop, step)
    values = np.interp(time, [t for t, _ in points], [v for _, v in points])
    return time, values


def write_deck(folder, index):
    size = 64 // br.PI_DECKS
    changes, _, tail, stop = br.pi_schedule(list(range(index * size, (index + 1) * size)))
    takes = [(moment + 2 * NS, code) for moment, code in changes]

    def offset(code):
        return (br.PI_OUTPUT_GUESS + code * br.LSB + inl(code)) % NS

    active, pi_edges = 0, [offset(takes[0][1])]
    while pi_edges[-1] < stop - 1.5 * NS:
        before = offset(takes[active][1])
        while active + 1 < len(takes) and takes[active + 1][0] < pi_edges[-1] + NS:
            active += 1
        step = (offset(takes[active][1]) - before + NS / 2) % NS - NS / 2
        pi_edges.append(pi_edges[-1] + NS + step)
    pi_edges = np.array(pi_edges)
    ck_edges = pi_edges + DELAY
    held = ck_edges > tail[0]
    ck_edges[held] += TAIL_JITTER * np.where(np.arange(held.sum()) % 2 == 0, 1, -1)

    time, ck = square(ck_edges, HIGH, stop)
    _, ckb = square(ck_edges + SPACING, HIGH, stop)
    _, cki = square(CKI_OFFSET + NS * np.arange(int(stop / NS) + 1), NS / 2, stop)
    _, pd = square(pi_edges, NS / 2, stop)
    _, rclk = square(ck_edges[::4] + RCLK, 2 * NS, stop)
    pd_p = 1.4 + 0.3 * pd / VDD
    pd_n = 1.7 - 0.3 * pd / VDD
    columns = []
    for signal in (ck, ckb, cki, pd_p, pd_n, rclk):
        columns += [time, signal]
    np.savetxt(folder / f"pi_table_{index}.txt", np.column_stack(columns))


@pytest.fixture(scope="module")
def pi_result(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pi")
    for index in range(br.PI_DECKS):
        write_deck(folder, index)
    return br.pi_figures(SimpleNamespace(vdd=VDD), folder)


def test_table_is_the_shifted_clock_phase(pi_result):
    assert pi_result["pi_phase_ps"] == pytest.approx(expected_phases() / PS, abs=0.05)


def test_buffer_and_divider_delays(pi_result):
    assert pi_result["clkbuf_delay_ps"] == pytest.approx(300.0, abs=0.05)
    assert pi_result["rclk_delay_ps"] == pytest.approx(390.0, abs=0.05)
    assert pi_result["clkbuf_duty_pct"] == pytest.approx(48.6, abs=0.01)
    assert pi_result["ck_high_pct"] == pytest.approx(51.2, abs=0.01)
    assert pi_result["ck_rise_ps"] == pytest.approx(40.0, abs=0.1)
    assert pi_result["ck_fall_ps"] == pytest.approx(40.0, abs=0.1)


def test_jitter_of_the_held_edges(pi_result):
    held = br.PI_DECKS * br.JITTER_EDGES
    assert pi_result["clock_jitter_rms_ps"] == pytest.approx(math.sqrt(held * 0.25 / (held - br.PI_DECKS)),
                                                             rel=1e-3)


def test_update_takes_two_edges(pi_result):
    assert pi_result["pi_update_edges"] == 2


# The INL of 3 ps at three cycles a turn bends phi(c+16) - phi(c) by up to
# 3 ps x sqrt(2).
def test_table_figures(pi_result):
    assert pi_result["pi_nonmonotonic_steps"] == 0
    assert pi_result["pi_spacing_error_ps"] == pytest.approx(3 * math.sqrt(2), abs=0.05)


def test_cut_or_missing_deck_fails(tmp_path):
    with pytest.raises(br.SimulationError):
        br.pi_figures(SimpleNamespace(vdd=VDD), tmp_path)
    write_deck(tmp_path, 0)
    path = tmp_path / "pi_table_0.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(br.MeasureError):
        br.pi_figures(SimpleNamespace(vdd=VDD), tmp_path)


# ----------------------------------------------------------------------------
# PI pieces
# ----------------------------------------------------------------------------
def test_schedule_gives_each_code_its_code_time():
    changes, windows, tail, stop = br.pi_schedule(list(range(32, 64)))
    assert changes[0][1] == 31
    assert [code for _, code in changes[1:]] == list(range(32, 64))
    steps = np.diff([moment for moment, _ in changes[1:]])
    assert steps == pytest.approx(br.CODE_TIME + br.LSB)
    assert all(end - start == pytest.approx(br.PERIOD) for start, end in windows)
    assert tail[1] - tail[0] == pytest.approx(br.JITTER_EDGES * br.PERIOD)
    assert stop > tail[1]


def test_held_clocks_name_each_block_at_the_supply():
    line = br.ngspice.held_clocks(1.71, buffers=["xbuf"], interpolators=["xpi"])
    held = dict(item.split("=") for item in line.split()[1:])
    assert line.startswith(".ic ")
    assert held == {"v(xbuf.mid_p)": "0", "v(xbuf.mid_n)": "1.71", "v(xpi.coupled)": "0.855",
                    "v(xpi.amplified_n)": "0.855", "v(xpi.clock_n)": "1.71"}


def test_held_clocks_refuse_an_empty_hold():
    with pytest.raises(ValueError):
        br.ngspice.held_clocks(1.8)


def test_pi_deck_holds_its_clocks(tmp_path):
    corner = br.ngspice.Corner("fast", "ff", 1.89, 1.89, -40, 1, tmp_path / "header.spice",
                               tmp_path / "cells.spice", tmp_path)
    deck = br.pi_deck(corner, 0, list(range(32)))
    ic = [line for line in deck.splitlines() if line.startswith(".ic ")]
    assert ic == [br.ngspice.held_clocks(1.89, buffers=["xbuf"], interpolators=["xpi"])]
    assert deck.index(".ic ") < deck.index(".tran ")


def test_grid_offset_of_a_shifted_reference():
    crossings = np.arange(10) * NS + 7 * PS + np.array([1, -1] * 5) * 0.2 * PS
    assert br.grid_offset(crossings, NS) == pytest.approx(7 * PS, abs=1e-15)


def test_grid_offset_refuses_a_missing_cycle():
    crossings = np.delete(np.arange(10) * NS, 4)
    with pytest.raises(br.MeasureError):
        br.grid_offset(crossings, NS)
    with pytest.raises(br.MeasureError):
        br.grid_offset([np.nan, 1 * NS], NS)


def test_one_edge_a_window():
    edges = np.array([1.2, 2.3, 3.1]) * NS
    found = br.edges_in_windows(edges, [(1 * NS, 2 * NS), (3 * NS, 4 * NS)])
    assert found == pytest.approx([1.2 * NS, 3.1 * NS])
    with pytest.raises(br.MeasureError):
        br.edges_in_windows(edges, [(2 * NS, 3.5 * NS)])
    with pytest.raises(br.MeasureError):
        br.edges_in_windows(edges, [(4 * NS, 5 * NS)])


def test_pooled_rms_loses_one_degree_a_group():
    groups = [br.tie_residuals(np.arange(4) * NS + np.array([1, -1, 1, -1]) * PS, NS),
              br.tie_residuals(np.arange(4) * NS + np.array([2, -2, 2, -2]) * PS, NS)]
    assert br.pooled_rms(groups) == pytest.approx(math.sqrt((4 + 16) / 6) * PS)


def test_update_edges_counts_old_phases_in_both_orders():
    ck = np.arange(12) * NS + 100 * PS
    ck[5:] += 20 * PS
    assert br.update_edges(ck, [0.0, 2.6 * NS], np.array([1.1, 7.12]) * NS,
                           np.array([100, 120]) * PS, 0.0, NS) == 2
    ck = np.arange(12) * NS + 120 * PS
    ck[4:] -= 20 * PS
    assert br.update_edges(ck, [0.0, 2.6 * NS], np.array([1.12, 7.1]) * NS,
                           np.array([120, 100]) * PS, 0.0, NS) == 1


def test_transition_times_of_known_edges():
    time, signal = square(np.arange(5) * NS, NS / 2, 5 * NS, step=1 * PS)
    assert br.transition_times(time, signal, 0, VDD, True) == pytest.approx(40 * PS, abs=0.1 * PS)
    assert br.transition_times(time, signal, 0, VDD, False) == pytest.approx(40 * PS, abs=0.1 * PS)


def test_following_and_preceding_pick_neighbours():
    assert br.following([1.0, 2.0], [0.5, 1.5, 2.5]) == pytest.approx([1.5, 2.5])
    assert br.preceding([1.0, 2.0], [0.5, 1.5, 2.5]) == pytest.approx([0.5, 1.5])
    with pytest.raises(br.MeasureError):
        br.following([3.0], [0.5, 1.5])
    with pytest.raises(br.MeasureError):
        br.preceding([0.2], [0.5, 1.5])


# ----------------------------------------------------------------------------
# Pulse response and pad capacitance
# ----------------------------------------------------------------------------
def test_pulse_from_a_known_superposition():
    time = np.arange(0.0, 8 * NS, 2 * PS)
    start = 2 * NS

    def pulse(t):
        return np.where(t > 0, 0.8 * np.exp(-((t - 0.9 * NS) / (0.2 * NS)) ** 2)
                        + 0.05 * np.exp(-t / (1 * NS)) * (t > 0.9 * NS), 0.0)

    difference = -0.53 + pulse(time - start)
    zero, samples = br.pulse_response(time, difference, start, 10 * PS, 400, (0.2 * NS, start))
    assert zero == pytest.approx(-0.53)
    assert samples == pytest.approx(pulse(np.arange(400) * 10 * PS), abs=1e-4)


def test_pulse_outside_the_record_fails():
    time = np.arange(0.0, 4 * NS, 10 * PS)
    with pytest.raises(br.MeasureError):
        br.pulse_response(time, np.zeros_like(time), 2 * NS, 10 * PS, 400, (0.2 * NS, 2 * NS))
    signal = np.zeros_like(time)
    signal[50] = np.nan
    with pytest.raises(br.MeasureError):
        br.pulse_response(time, signal, 1 * NS, 10 * PS, 100, (0.2 * NS, 1 * NS))


def test_capacitance_from_admittance_either_sign():
    omega = 2 * math.pi * 1e9
    assert br.capacitance_from_admittance(1e9, 1j * omega * 550e-15 * 0.5, 0.5) == \
        pytest.approx(550e-15)
    assert br.capacitance_from_admittance(1e9, -1j * omega * 550e-15, 1.0) == pytest.approx(-550e-15)
    with pytest.raises(br.MeasureError):
        br.capacitance_from_admittance(1e9, 1j, 0.0)


# ----------------------------------------------------------------------------
# Slicer
# ----------------------------------------------------------------------------
LOG = """gain 0.55 0.81
trial offset 1 0.80 0.0 1.8
trial offset 1 0.82 1.8 0.0
trial offset 1 0.81 0.0 1.8
trial aperture 0.5 1.50E-09 1.8 0.0
trial aperture 0.5 1.52E-09 0.0 1.8
trial aperture 0.5 1.51E-09 0.0 1.8
"""


def test_trials_are_read_by_kind_and_label():
    trials = br.parse_trials(LOG, VDD)
    assert trials[("offset", "1")] == [(0.80, -1), (0.82, 1), (0.81, -1)]
    assert [decision for _, decision in trials[("aperture", "0.5")]] == [1, -1, -1]


def test_flip_point_in_both_directions():
    trials = br.parse_trials(LOG, VDD)
    assert br.flip_point(trials[("offset", "1")], 0.011, rising=True) == pytest.approx(0.815)
    assert br.flip_point(trials[("aperture", "0.5")], 0.011e-9, rising=False) == \
        pytest.approx(1.505e-9)
    with pytest.raises(br.MeasureError):
        br.flip_point(trials[("aperture", "0.5")], 0.011e-9, rising=True)


def test_flip_point_refuses_a_wide_or_missing_bracket():
    with pytest.raises(br.MeasureError):
        br.flip_point([(0.8, -1), (0.9, 1)], 0.01)
    with pytest.raises(br.MeasureError):
        br.flip_point([(0.8, -1), (0.9, -1)], 0.5)


def test_garbled_or_undecided_trials_fail():
    with pytest.raises(br.MeasureError):
        br.parse_trials("trial offset 1 0.8 1.8\n", VDD)
    with pytest.raises(br.MeasureError):
        br.parse_trials("trial offset 1 0.8 0.95 0.90\n", VDD)
    with pytest.raises(br.MeasureError):
        br.parse_trials("trial offset 1 0.8 high 0.0\n", VDD)
    with pytest.raises(br.MeasureError):
        br.parse_trials("gain 0.5 0.8\n", VDD)


# A Gaussian sampling weight of 20 ps rms centred 15 ps after the edge has its
# 10 to 90 % points 2 x 1.2816 sigma apart.
def test_aperture_from_a_known_probability_curve():
    times = np.linspace(-60, 90, 31) * PS
    weight = norm.cdf(times, loc=15 * PS, scale=20 * PS)
    early, middle, late = br.probability_points(times, weight)
    assert middle == pytest.approx(15 * PS, abs=0.2 * PS)
    assert late - early == pytest.approx(2 * 1.2816 * 20 * PS, rel=0.01)


def test_probability_points_of_a_falling_curve():
    times = np.linspace(-60, 90, 31) * PS
    early, middle, late = br.probability_points(times, 1 - norm.cdf(times, loc=15 * PS, scale=20 * PS))
    assert middle == pytest.approx(15 * PS, abs=0.2 * PS)
    assert early - late == pytest.approx(2 * 1.2816 * 20 * PS, rel=0.01)


def test_probability_points_refuse_a_bad_curve():
    with pytest.raises(br.MeasureError):
        br.probability_points([1.0, 3.0, 2.0], [0.1, 0.5, 0.9])
    with pytest.raises(br.MeasureError):
        br.probability_points([1.0, 2.0], [0.2, 0.8])


def test_step_crossing_of_an_rc_edge():
    tau = 15 * PS
    time = np.arange(0.0, 1 * NS, 0.5 * PS)
    signal = np.where(time > 0.3 * NS, 1 - np.exp(-(time - 0.3 * NS) / tau), 0.0)
    crossing, width = br.step_crossing(time, 0.2 + 0.3 * signal, 0.2, 0.5, 0.0)
    assert crossing == pytest.approx(0.3 * NS + tau * math.log(2), abs=0.1 * PS)
    assert width == pytest.approx(tau * math.log(9), abs=0.1 * PS)
    with pytest.raises(br.MeasureError):
        br.step_crossing(time, 0.2 + 0.3 * signal, 0.2, 0.2, 0.0)


def test_output_delays_per_sign():
    time = np.arange(0.0, 4 * NS, 1 * PS)
    _, clock = square(np.array([1.5, 2.5]) * NS, NS / 2, 4 * NS, step=1 * PS)
    _, q = square(np.array([1.5 * NS + 150 * PS]), 0.8 * NS, 4 * NS, step=1 * PS)
    _, qb = square(np.array([2.5 * NS + 200 * PS]), 0.8 * NS, 4 * NS, step=1 * PS)
    rise_to_90 = EDGE / 0.6 * 0.4
    delays = br.output_delays(time, clock, q, qb, VDD, [1.5 * NS, 2.5 * NS], [1, -1])
    assert delays == pytest.approx([150 * PS + rise_to_90, 200 * PS + rise_to_90], abs=0.2 * PS)
    with pytest.raises(br.MeasureError):
        br.output_delays(time, clock, q, qb, VDD, [1.5 * NS, 2.5 * NS], [-1, 1])


# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------
def test_pad_instance_sets_the_legs_of_its_code():
    assert br.pad_instance("pad", "p", "o", 4) == "Xpad p o 0 vdd vdd vdd vdd vddq 0 dq_pad"
    assert br.pad_instance("pad", "p", "o", 1) == "Xpad p o 0 0 0 0 vdd vddq 0 dq_pad"


def test_ports_are_checked(tmp_path):
    netlist = tmp_path / "cells.spice"
    text = "".join(f".subckt {name} {ports}\n.ends {name}\n" for name, ports in br.PORTS.items())
    netlist.write_text(text)
    br.check_ports(netlist)
    netlist.write_text(text.replace("PAD OUT T4 T3 T2 T1 T0", "PAD OUT ODT_EN"))
    with pytest.raises(br.SimulationError):
        br.check_ports(netlist)


def test_table_source_needs_rising_times():
    line = br.table_source("x", "n", [(0.0, 0.0), (1e-9, 1.8)])
    assert line.startswith("Bx n 0 V = pwl(time,")
    with pytest.raises(br.SimulationError):
        br.table_source("x", "n", [(1e-9, 0.0), (1e-9, 1.8)])


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
def figures():
    values = {name: 1.0 for name in br.SCALARS}
    values.update({"ui_ps": 500.0, "pi_update_edges": 2, "pulse_count": 5,
                   "pi_phase_ps": (np.arange(64) * br.LSB / PS + 100) % 1000,
                   "pulse_mv": np.array([0.0, 100.0, 800.0, 100.0, 5.0])})
    return values


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    br.write_params(path, figures(), note="corner typical")
    lines = path.read_text().splitlines()
    assert lines[0] == br.GENERATOR
    read = br.read_params(path)
    assert read["pi_update_edges"] == 2
    assert read["pulse_mv"] == pytest.approx([0.0, 100.0, 800.0, 100.0, 5.0])
    assert read["pi_phase_ps"] == pytest.approx(figures()["pi_phase_ps"], abs=1e-3)
    assert lock_measure.read_params(path)["pulse_count"] == 5


def test_parameter_file_refuses_bad_figures(tmp_path):
    values = figures()
    del values["slicer_offset_mv"]
    with pytest.raises(br.MeasureError):
        br.write_params(tmp_path / "p.txt", values)
    values = figures()
    values["pi_phase_ps"] = values["pi_phase_ps"][:63]
    with pytest.raises(br.MeasureError):
        br.write_params(tmp_path / "p.txt", values)
    values = figures()
    values["pulse_count"] = 4
    with pytest.raises(br.MeasureError):
        br.write_params(tmp_path / "p.txt", values)
    values = figures()
    values["clock_jitter_rms_ps"] = float("nan")
    with pytest.raises(br.MeasureError):
        br.write_params(tmp_path / "p.txt", values)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("pulse_mv_3 ", "pulse_mv_33 "),
    lambda text: text.replace("pad_cap_ff", "pad_cap"),
    lambda text: text + "pad_cap_ff 3\n",
    lambda text: text.replace("slicer_delay_ps          1", "slicer_delay_ps          x"),
    lambda text: text.replace("pi_phase_ps_7 ", "# pi_phase_ps_7 "),
    lambda text: text.replace("rclk_delay_ps            1", "rclk_delay_ps 1 2"),
])
def test_garbled_parameter_files_fail(tmp_path, edit):
    path = tmp_path / "params.txt"
    br.write_params(path, figures())
    path.write_text(edit(path.read_text()))
    with pytest.raises(br.MeasureError):
        br.read_params(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(br.MeasureError):
        br.read_params(tmp_path / "none.txt")


# ----------------------------------------------------------------------------
# Model bench glue
# ----------------------------------------------------------------------------
class Start(SimpleNamespace):
    pass


def stand_in(locks, run_words=72):
    def run_starts(params_path, folder, starts=200, seed=1):
        return [Start(lock_wclk=lock, run_words=run_words, status="locked" if lock is not None else "FAIL")
                for lock in locks[:starts]]
    return SimpleNamespace(run_starts=run_starts)


def test_lock_figures_through_the_glue(tmp_path):
    locks = [30] * 150 + [41] * 49 + [None]
    figures_ = model_bench.lock_over_starts(tmp_path / "params.txt", tmp_path,
                                            stand_in(locks), lock_measure, starts=200)
    assert figures_ == {"lock_wclk": 72, "starts": 200, "lock_wclk_median": 30.0, "failed_starts": 1}
    locks = [None] + [41] * 49 + [30] * 150
    figures_ = model_bench.lock_over_starts(tmp_path / "params.txt", tmp_path,
                                            stand_in(locks), lock_measure, starts=200)
    assert figures_["lock_wclk"] == 72 and figures_["failed_starts"] == 1


def test_glue_refuses_a_short_run(tmp_path):
    with pytest.raises(ValueError):
        model_bench.lock_over_starts(tmp_path / "params.txt", tmp_path,
                                     stand_in([30] * 199), lock_measure, starts=200)


def test_glue_refuses_a_garbled_start(tmp_path):
    with pytest.raises(ValueError):
        model_bench.lock_over_starts(tmp_path / "params.txt", tmp_path,
                                     stand_in([30] * 199 + [-4]), lock_measure, starts=200)


# ----------------------------------------------------------------------------
# Slicer, pulse and strobe figures from synthetic run files
# ----------------------------------------------------------------------------
GAIN, VREF = 0.55, 1.26


def bisection_lines(kind, label, low, high, steps, flip, rising):
    """Trial lines of a bisection between LOW and HIGH on a flip at FLIP."""
    lines = []
    for _ in range(steps):
        middle = (low + high) / 2
        above = middle > flip
        decision = 1 if above == rising else -1
        q, qb = (VDD, 0.0) if decision > 0 else (0.0, VDD)
        lines.append(f"trial {kind} {label} {middle:.9g} {q} {qb}")
        if (decision > 0) == rising:
            high = middle
        else:
            low = middle
    return lines


def write_columns(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


def slicer_files(folder, resolve=(150 * PS, 200 * PS)):
    sweep = np.arange(0.36, 1.26, 0.002)
    write_columns(folder / "slicer_dc.txt", sweep, GAIN * sweep + 0.8, np.full_like(sweep, VREF))

    def source_for(difference):
        return (difference + VREF - 0.8) / GAIN

    centre = source_for(0.0)
    log = [f"gain {GAIN} {centre:.6g}"]
    for label, offset in (("1", 0.012), ("-1", 0.008)):
        log += bisection_lines("offset", label, centre - br.OFFSET_RANGE / GAIN,
                               centre + br.OFFSET_RANGE / GAIN, br.OFFSET_STEPS,
                               source_for(offset), rising=True)
    flips = {0.1: 1.47 * NS, 0.5: 1.50 * NS, 0.9: 1.52 * NS}
    for ratio in br.RATIOS:
        log += bisection_lines("aperture", f"{ratio:g}", br.SLICER_EDGE_AT - br.APERTURE_RANGE,
                               br.SLICER_EDGE_AT + br.APERTURE_RANGE, br.APERTURE_STEPS,
                               flips[ratio], rising=False)

    # pad-to-slicer step: an RC of 15 ps, and the clock crossing 5 ps late
    trip = source_for(0.010)
    swing = br.NET_SWING / 2 / GAIN
    before, after = GAIN * (trip - swing) + 0.8 - VREF, GAIN * (trip + swing) + 0.8 - VREF
    net_at = br.SLICER_EDGE_AT + br.PERIOD / 8
    time = np.arange(0.0, br.SLICER_STOP, 0.5 * PS)
    rise = np.where(time > net_at, 1 - np.exp(-(time - net_at) / (15 * PS)), 0.0)
    _, clock = square(np.array([0.5, 1.5]) * NS + 5 * PS, NS / 2, br.SLICER_STOP, step=0.5 * PS)
    write_columns(folder / "slicer_net.txt", time, np.zeros_like(time),
                  VREF + before + (after - before) * rise, np.full_like(time, VREF), clock)

    # resolution: Q decides at 1.5 and 3.5 ns, QB at 2.5 and 4.5 ns
    stop = 6 * NS
    edges = br.SLICER_EDGE_AT + np.arange(br.RESOLVE_FLIPS) * NS
    time, clock = square(edges, NS / 2, stop, step=1 * PS)
    _, q = square(edges[0::2] + resolve[0], 0.8 * NS, stop, step=1 * PS)
    _, qb = square(edges[1::2] + resolve[1], 0.8 * NS, stop, step=1 * PS)
    write_columns(folder / "slicer_resolve.txt", time, clock, q, qb, np.zeros_like(time),
                  np.zeros_like(time))
    return "\n".join(log) + "\n"


def test_slicer_figures_from_known_runs(tmp_path):
    log = slicer_files(tmp_path)
    figures_ = br.slicer_figures(SimpleNamespace(vdd=VDD), tmp_path, log)
    edge = 15 * PS * math.log(9)
    assert figures_["slicer_offset_mv"] == pytest.approx(10.0, abs=0.2)
    assert figures_["slicer_hysteresis_mv"] == pytest.approx(4.0, abs=0.4)
    assert figures_["slicer_delay_ps"] == pytest.approx(15 * math.log(2) - 5, abs=1.5)
    assert figures_["slicer_aperture_raw_ps"] == pytest.approx(50.0, abs=2.5)
    assert figures_["slicer_input_edge_ps"] == pytest.approx(edge / PS, abs=0.2)
    assert figures_["slicer_aperture_ps"] == pytest.approx(math.sqrt(50 ** 2 - (edge / PS) ** 2), abs=3)
    rise_to_90 = EDGE / 0.6 * 0.4 / PS
    assert figures_["slicer_resolve_ps"] == pytest.approx(200 + rise_to_90, abs=0.5)


def test_slicer_resolution_is_the_worse_sign_in_both_orders(tmp_path):
    log = slicer_files(tmp_path, resolve=(230 * PS, 120 * PS))
    figures_ = br.slicer_figures(SimpleNamespace(vdd=VDD), tmp_path, log)
    assert figures_["slicer_resolve_ps"] == pytest.approx(230 + EDGE / 0.6 * 0.4 / PS, abs=0.5)


def test_slicer_figures_refuse_a_short_search(tmp_path):
    log = slicer_files(tmp_path)
    short = "\n".join(line for line in log.splitlines() if not line.startswith("trial offset -1"))
    with pytest.raises(br.MeasureError):
        br.slicer_figures(SimpleNamespace(vdd=VDD), tmp_path, short)
    with pytest.raises(br.MeasureError):
        br.slicer_figures(SimpleNamespace(vdd=VDD), tmp_path, log.replace("gain 0.55", "gain 5.5"))


def pad_log(low, high):
    lines = []
    omega = 2 * math.pi * br.PAD_FREQUENCY
    for label, capacitance in (("low", low), ("high", high)):
        lines += [f"pad_ire_{label} = 0.0167", f"pad_iim_{label} = {omega * capacitance:.9g}",
                  f"pad_vre_{label} = 1.0", f"pad_vim_{label} = 0.0"]
    return "\n".join(lines) + "\n"


def test_pulse_figures_take_the_larger_pad_capacitance_in_both_orders(tmp_path):
    time = np.arange(0.0, br.PULSE_START + br.PULSE_LENGTH + 1 * NS, 5 * PS)
    bump = 0.8 * np.exp(-((time - br.PULSE_START - 0.96 * NS) / (0.15 * NS)) ** 2)
    write_columns(tmp_path / "pulse.txt", time, 0.73 + bump, np.full_like(time, VREF))
    for low, high in ((540e-15, 560e-15), (560e-15, 540e-15)):
        figures_ = br.pulse_figures(SimpleNamespace(vdd=VDD), tmp_path, pad_log(low, high))
        assert figures_["pad_cap_ff"] == pytest.approx(560.0)
    assert figures_["level_zero_mv"] == pytest.approx(-530.0, abs=0.01)
    assert figures_["pulse_peak_ps"] == pytest.approx(960.0)
    assert figures_["pulse_main_mv"] == pytest.approx(800.0, abs=0.5)
    assert figures_["pulse_count"] == len(figures_["pulse_mv"])


def test_pulse_figures_refuse_a_missing_capacitance(tmp_path):
    time = np.arange(0.0, br.PULSE_START + br.PULSE_LENGTH + 1 * NS, 5 * PS)
    write_columns(tmp_path / "pulse.txt", time, 0.73 + 0.1 * (time > 3 * NS), np.full_like(time, VREF))
    with pytest.raises(Exception):
        br.pulse_figures(SimpleNamespace(vdd=VDD), tmp_path, pad_log(5e-13, 5e-13).replace("pad_iim_high", "x"))


def strobe_files(folder, open_delay=300 * PS):
    stop = br.STROBE_START + len(br.strobe_bits()) * br.UI + 1 * NS
    time = np.arange(0.0, stop, 2 * PS)
    first_rise = br.STROBE_START + 0.5 * NS + 2 * br.UI
    falls = [br.STROBE_START + 0.5 * NS] + [first_rise + br.UI * (2 * k + 1) for k in range(3)]
    rises = [first_rise + br.UI * 2 * k for k in range(3)]
    edges = sorted([(t, 0.65) for t in rises] + [(t, -0.65) for t in falls])
    points = stimulus.edge_points(0.0, edges, EDGE)
    differential = np.interp(time, [t for t, _ in points], [v for _, v in points])
    _, gate = square(np.array([first_rise + open_delay]), stop, stop, step=2 * PS)
    write_columns(folder / "strobe_open.txt", time, differential, gate, differential)

    log = bisection_lines("strobe", "low", br.LOW_RANGE[0], br.LOW_RANGE[1], br.LOW_STEPS,
                          0.58 * NS, rising=True)
    log = [line.replace(f" {VDD} 0.0", f" {VDD} 0.9").replace(" 0.0 1.8", " 0.0 0.9") for line in log]
    time = np.arange(0.0, 3.2 * NS, 2 * PS)
    for side, width, opens in (("low", 0.575 * NS, False), ("high", 0.585 * NS, True)):
        points = stimulus.edge_points(VDD, [(br.LOW_FALL, 0.0), (br.LOW_FALL + width, VDD)], EDGE)
        dqs = np.interp(time, [t for t, _ in points], [v for _, v in points])
        _, gate = square(np.array([br.LOW_FALL + width + 0.3 * NS]), 3 * NS, 3.2 * NS, step=2 * PS)
        write_columns(folder / f"strobe_low_{side}.txt", time, dqs, gate if opens else 0 * gate)
    return "\n".join(log) + "\n"


def test_strobe_figures_from_known_runs(tmp_path):
    log = strobe_files(tmp_path)
    figures_ = br.strobe_figures(SimpleNamespace(vdd=VDD), tmp_path, log)
    assert figures_["strobe_open_delay_ps"] == pytest.approx(300.0, abs=1.0)
    assert figures_["strobe_low_min_ps"] == pytest.approx(585.0, abs=1.0)


def test_strobe_figures_refuse_an_early_opening(tmp_path):
    log = strobe_files(tmp_path, open_delay=-2 * NS)
    with pytest.raises(br.MeasureError):
        br.strobe_figures(SimpleNamespace(vdd=VDD), tmp_path, log)
