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
from duffel import stimulus  # noqa: E402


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


def difference_record(clock_offset, bounce):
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

    # data clock rising in the even bits, falling in the odd ones
    phase = (time - (lane.UI / 2 + clock_offset)) % lane.PERIOD
    ckd = np.where(phase < lane.PERIOD / 2, 1.8, 0.0)
    ckd = np.convolve(ckd, np.ones(21) / 21, mode="same")
    return time, {"dq_in": vref + data, "vref": vref, "ckd": ckd}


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


@pytest.mark.parametrize("offset", [-50e-12, 50e-12])
def test_sampling_margin_follows_the_data_clock(offset):
    time, signals = difference_record(offset, 0.07)
    figures = lane.eye_figures(Corner(), time, signals)
    half = (lane.UI / 2 - SKEW) * 1e12
    assert figures["sampling_margin_left_ps"] == pytest.approx(half + offset * 1e12, abs=2.0)
    assert figures["sampling_margin_right_ps"] == pytest.approx(half - offset * 1e12, abs=2.0)
    assert figures["sampling_margin_ps"] == pytest.approx(half - 50.0, abs=2.0)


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
