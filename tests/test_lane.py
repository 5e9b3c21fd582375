# ============================================================================
# test_lane.py   deck and figures of the lane bench
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import lane  # noqa: E402
from duffel import rtl_params, stimulus, votes  # noqa: E402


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


# ----------------------------------------------------------------------------
# Eye on the difference
# ----------------------------------------------------------------------------
# Rising data edges cross zero 20 ps after the bit boundary and falling ones
# 20 ps before it, so the difference eye is 460 ps wide about the bit's middle.
SKEW = 20e-12
SWING = 0.3


def square(time, rising):
    """1 GHz clock rising through VDD/2 at RISING modulo the period."""
    phase = (time - rising) % lane.PERIOD
    wave = np.where(phase < lane.PERIOD / 2, 1.8, 0.0)
    return np.convolve(wave, np.ones(21) / 21, mode="same")


def difference_record(clock_offset, bounce, shifts=None):
    """Difference eye and four slicer clocks CLOCK_OFFSET from their places.

    ckd rises in the middle of the even bits, cke a quarter period later at
    the crossings, ckdb and ckeb half a period after those. SHIFTS moves one
    clock's rising edges on its own.
    """
    shifts = shifts or {}
    time = np.arange(0.0, lane.STOP, 1e-12)
    bits = lane.sent_bits()
    times, levels = [0.0], [-SWING]
    level = -SWING
    for index, bit in enumerate(bits):
        target = SWING if bit else -SWING
        if target != level:
            centre = index * lane.UI + (SKEW if bit else -SKEW)
            times += [centre - 50e-12, centre + 50e-12]
            levels += [level, target]
            level = target
    times.append(lane.STOP + lane.UI)
    levels.append(level)
    data = np.interp(time, times, levels)
    vref = 1.26 + bounce * np.sin(2 * np.pi * 159e6 * time)

    signals = {"dq_in": vref + data, "vref": vref}
    for index, name in enumerate(["ckd", "cke", "ckdb", "ckeb"]):
        rising = lane.UI / 2 + clock_offset + index * lane.PERIOD / 4 + shifts.get(name, 0.0)
        signals[name] = square(time, rising)
    return time, signals


class Corner:
    vdd = 1.8


# A 70 mV bounce shared by the pad and VREF would close a pad eye read
# against the mean VREF by 140 mV.
@pytest.mark.parametrize("bounce", [0.0, 0.07])
def test_eye_is_taken_on_the_difference(bounce):
    time, signals = difference_record(-50e-12, bounce)
    figures = lane.eye_figures(Corner(), time, signals)
    assert figures["eye_height_mv"] == pytest.approx(2 * SWING * 1e3, abs=1.0)
    assert figures["eye_width_ui"] == pytest.approx(1 - 2 * SKEW / lane.UI, abs=0.004)


HALF = (lane.UI / 2 - SKEW) * 1e12


@pytest.mark.parametrize("offset", [-50e-12, 50e-12])
def test_sampling_margin_follows_the_data_clocks(offset):
    time, signals = difference_record(offset, 0.07)
    figures = lane.eye_figures(Corner(), time, signals)
    for slicer in ("000", "180"):
        assert figures[f"sampling_margin_{slicer}_left_ps"] == pytest.approx(HALF + offset * 1e12, abs=2.0)
        assert figures[f"sampling_margin_{slicer}_right_ps"] == pytest.approx(HALF - offset * 1e12, abs=2.0)
    assert figures["sampling_margin_left_ps"] == pytest.approx(HALF + offset * 1e12, abs=2.0)
    assert figures["sampling_margin_right_ps"] == pytest.approx(HALF - offset * 1e12, abs=2.0)
    assert figures["sampling_margin_ps"] == pytest.approx(HALF - 50.0, abs=2.0)


# The 180 degree slicer samples on ckdb's rising edge, not on ckd's falling
# one, and the smaller margin of the two slicers is kept in either order.
@pytest.mark.parametrize("late, worse", [("ckdb", "180"), ("ckd", "000")])
def test_each_data_slicer_has_its_own_clock(late, worse):
    time, signals = difference_record(0.0, 0.0, {late: 60e-12})
    figures = lane.eye_figures(Corner(), time, signals)
    better = "000" if worse == "180" else "180"
    assert figures[f"sampling_margin_{worse}_right_ps"] == pytest.approx(HALF - 60.0, abs=2.0)
    assert figures[f"sampling_margin_{worse}_left_ps"] == pytest.approx(HALF + 60.0, abs=2.0)
    assert figures[f"sampling_margin_{better}_ps"] == pytest.approx(HALF, abs=2.0)
    assert figures["sampling_margin_ps"] == pytest.approx(HALF - 60.0, abs=2.0)


def test_edge_slicers_are_placed_against_the_crossings():
    time, signals = difference_record(0.0, 0.0, {"cke": 40e-12, "ckeb": -30e-12})
    figures = lane.eye_figures(Corner(), time, signals)
    assert figures["edge_offset_090_ps"] == pytest.approx(40.0, abs=2.0)
    assert figures["edge_offset_270_ps"] == pytest.approx(-30.0, abs=2.0)


def test_clock_spacing_names_the_worst_pair_with_its_sign():
    time, signals = difference_record(0.0, 0.0, {"cke": 40e-12, "ckeb": -30e-12})
    figures = lane.eye_figures(Corner(), time, signals)
    assert figures["clock_spacing_000_090_ps"] == pytest.approx(40.0, abs=1.0)
    assert figures["clock_spacing_090_180_ps"] == pytest.approx(-40.0, abs=1.0)
    assert figures["clock_spacing_180_270_ps"] == pytest.approx(-30.0, abs=1.0)
    assert figures["clock_spacing_270_000_ps"] == pytest.approx(30.0, abs=1.0)
    assert abs(figures["clock_spacing_error_ps"]) == pytest.approx(40.0, abs=1.0)

    time, signals = difference_record(0.0, 0.0, {"ckdb": -45e-12})
    figures = lane.eye_figures(Corner(), time, signals)
    assert figures["clock_spacing_error_ps"] == pytest.approx(-45.0, abs=1.0)


def test_eye_figures_need_all_four_clocks():
    time, signals = difference_record(0.0, 0.0)
    del signals["ckeb"]
    with pytest.raises(ValueError, match="ckeb"):
        lane.eye_figures(Corner(), time, signals)


# ----------------------------------------------------------------------------
# Off-centre code and its code lines
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("code, expected", [(26, 30), (11, 15), (12, 8), (15, 11), (0, 4),
                                            (63, 59), (48, 52)])
def test_off_centre_code_stays_in_its_quadrant(code, expected):
    assert lane.off_centre_code(code, 4) == expected
    assert expected // 16 == code // 16


@pytest.mark.parametrize("code, step", [(-1, 4), (64, 4), (5, 0), (5, 16), (7, 9)])
def test_off_centre_code_refuses_what_does_not_fit(code, step):
    with pytest.raises(ValueError):
        lane.off_centre_code(code, step)


def test_the_step_is_the_logic_largest():
    assert lane.STEP_CODES == rtl_params.step_limit_codes()
    assert lane.VOTE_FROM - lane.STEP_AT == pytest.approx(
        rtl_params.settle_budget_ns(lane.RCLK_PERIOD * 1e9) * 1e-9)
    assert lane.VOTE_FROM - lane.STEP_AT > 6e-9 + 2 * lane.RCLK_PERIOD
    assert (lane.STOP - lane.VOTE_FROM) / lane.UI >= lane.VOTE_MIN_BITS


def test_code_lines_step_only_where_the_code_changes():
    text = lane.code_sources("cd", "cd", 26, 1.8, (108e-9, 30))
    static = {line.split()[0]: float(line.split()[3]) for line in text.splitlines()
              if line.startswith("V")}
    assert static == {"Vcd5": 0.0, "Vcd4": 1.8, "Vcd3": 1.8, "Vcd1": 1.8, "Vcd0": 0.0}
    block = text[text.index("Bcd2"):text.index("Rcd2")]
    pairs = pwl_pairs(block)
    assert pairs[:3] == pytest.approx(np.array([[0.0, 0.0], [108e-9, 0.0],
                                                [108.06e-9, 1.8]]))


# ----------------------------------------------------------------------------
# Behavioural PWL sources
# ----------------------------------------------------------------------------
def pwl_pairs(text):
    body = text[text.index("pwl(time,") + len("pwl(time,"):text.rindex(")")]
    words = [word.strip() for word in body.replace("\n+", " ").split(",")]
    scale = {"p": 1e-12, "n": 1e-9}
    numbers = [float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)
               for word in words]
    return np.array(numbers).reshape(-1, 2)


def test_pwl_source_holds_its_last_value():
    text = lane.pwl_source("Bx", "a", 0, [(0.0, 0.0), (100e-12, 1.0), (200e-12, 0.5)])
    assert text.startswith("Bx a 0 V = pwl(time,")
    pairs = pwl_pairs(text)
    assert pairs[:3] == pytest.approx(np.array([[0.0, 0.0], [100e-12, 1.0], [200e-12, 0.5]]))
    assert pairs[-1][0] > lane.STOP
    assert pairs[-1][1] == 0.5


@pytest.mark.parametrize("points", [[(0.0, 1.0)], [(0.0, 0.0), (0.0, 1.0)],
                                    [(0.0, 0.0), (2e-9, 1.0), (1e-9, 0.0)]])
def test_pwl_source_refuses_bad_points(points):
    with pytest.raises(ValueError):
        lane.pwl_source("Bx", "a", 0, points)


def test_clock_edges_match_the_seeded_pwl_clocks():
    text = lane.clock_sources(Corner(), 12)
    reference = stimulus.quadrature_clock_sources(
        ["cki_src", "ckq_src", "ckib_src", "ckqb_src"], 12, 0.0, 1.8,
        period=lane.PERIOD, edge=80e-12, jitter=1e-12, seed=lane.CLOCK_SEED)
    blocks = text.split("Bclock")[1:]
    expected = reference.split("Vclock")[1:]
    assert len(blocks) == len(expected) == 4
    for block, wanted in zip(blocks, expected):
        pairs = pwl_pairs(block)[:-1]
        times, values = stimulus.parse_pwl(wanted)
        assert pairs[:, 0] == pytest.approx(times, abs=1e-16)
        assert pairs[:, 1] == pytest.approx(values, abs=1e-6)


def test_held_latches_set_both_copies_at_the_corner_supply():
    line = lane.held_latches(Corner())
    assert line.startswith(".ic ")
    held = dict(item.split("=") for item in line.split()[1:])
    for copy in ("data", "edge"):
        assert float(held[f"v(xslice.xbuf_{copy}.mid_p)"]) == 0.0
        assert float(held[f"v(xslice.xbuf_{copy}.mid_n)"]) == 1.8
        assert float(held[f"v(xslice.xpi_{copy}.clock_n)"]) == 1.8
        assert float(held[f"v(xslice.xpi_{copy}.coupled)"]) == 0.9
        assert float(held[f"v(xslice.xpi_{copy}.amplified_n)"]) == 0.9
    assert len(held) == 10


# ----------------------------------------------------------------------------
# Repeated print times
# ----------------------------------------------------------------------------
def test_repeated_time_keeps_the_first_point():
    time = np.array([0.0, 1e-12, 1e-12, 2e-12, 2e-12, 3e-12])
    values = np.array([0.0, 1.0, 5.0, 2.0, 7.0, 3.0])
    kept, signals = lane.without_repeated_times(time, {"rd0": values, "rd1": -values})
    assert list(kept) == [0.0, 1e-12, 2e-12, 3e-12]
    assert list(signals["rd0"]) == [0.0, 1.0, 2.0, 3.0]
    assert list(signals["rd1"]) == [0.0, -1.0, -2.0, -3.0]


def test_increasing_time_is_kept_whole():
    time = np.linspace(0.0, 1e-9, 11)
    kept, signals = lane.without_repeated_times(time, {"ckd": time * 2})
    assert np.array_equal(kept, time)
    assert np.array_equal(signals["ckd"], time * 2)


def test_time_going_back_fails():
    with pytest.raises(ValueError, match="goes back"):
        lane.without_repeated_times(np.array([0.0, 2e-12, 1e-12]), {"rd0": np.zeros(3)})


# ----------------------------------------------------------------------------
# Votes of the demux outputs
# ----------------------------------------------------------------------------
def demux_record(edge_late, start=17):
    """Difference record plus demux outputs carrying PRBS-7 from phase START.

    RCLK rises 1 ns into every 4 ns, and each output changes on its fall. The
    edge bits hold the old value of every transition (early votes), or the
    new one with EDGE_LATE.
    """
    time, signals = difference_record(0.0, 0.0)
    count = int(lane.STOP / lane.RCLK_PERIOD) + 1
    data = np.roll(stimulus.prbs7(127), -start)
    data = np.tile(data, 8 * count // 127 + 2)[:8 * count]
    edge = data.copy() if edge_late else np.concatenate([[0], data[:-1]])
    word = np.clip(((time + 1e-9) // lane.RCLK_PERIOD).astype(int), 0, count - 1)
    for index in range(8):
        signals[f"rd{index}"] = 1.8 * data[8 * word + index]
        signals[f"re{index}"] = 1.8 * edge[8 * word + index]
    rclk = np.where(((time - 1e-9) % lane.RCLK_PERIOD) < lane.RCLK_PERIOD / 2, 1.8, 0.0)
    signals["rclk"] = np.convolve(rclk, np.ones(21) / 21, mode="same")
    return time, signals, data


@pytest.mark.parametrize("late", [False, True])
def test_lane_votes_of_the_demux_outputs(late):
    time, signals, data = demux_record(late)
    found, comparison, offsets = lane.lane_votes(Corner(), time, signals)
    assert comparison.errors == 0
    assert comparison.compared >= lane.VOTE_MIN_BITS
    assert set(found.values()) == {votes.LATE if late else votes.EARLY}
    assert offsets["vote_edge_offset_090_ps"] == pytest.approx(0.0, abs=2.0)

    model_early = {phase: votes.EARLY for phase in range(127)}
    figures = lane.vote_figures(found, model_early, comparison, offsets)
    assert figures["vote_transitions"] == len(found)
    assert figures["vote_disagreements"] == (len(found) if late else 0)
    assert figures["model_votes_early"] == len(found)
    assert figures["lane_votes_late" if late else "lane_votes_early"] == len(found)


def test_lane_votes_refuse_a_missing_or_stuck_stream():
    time, signals, _ = demux_record(False)
    stuck = dict(signals, rd3=np.full(time.size, 0.9))
    with pytest.raises(ValueError):
        lane.lane_votes(Corner(), time, stuck)
    missing = dict(signals)
    del missing["re5"]
    with pytest.raises(ValueError):
        lane.lane_votes(Corner(), time, missing)
    garbled = dict(signals, rd0=1.8 - signals["rd0"], rd1=1.8 - signals["rd1"],
                   rd2=1.8 - signals["rd2"], rd3=1.8 - signals["rd3"])
    with pytest.raises(ValueError):
        lane.lane_votes(Corner(), time, garbled)
