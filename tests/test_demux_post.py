# ============================================================================
# test_demux_post.py   demux deck's streams, runs and figures
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import demux_post as post  # noqa: E402
import demux_streams  # noqa: E402
from duffel import stimulus  # noqa: E402
from duffel.ngspice import SimulationError  # noqa: E402

PERIOD = demux_streams.PERIOD


def run_log(runs=None):
    runs = demux_streams.RUNS if runs is None else runs
    lines = ["Circuit: demux bench"]
    for name, shift, words in runs:
        lines.append(f"demux run {name} shift {shift:g} stop {demux_streams.stop_time(words):.4g}")
        lines.append("No. of Data Rows : 100")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Stream include
# ----------------------------------------------------------------------------
def test_committed_streams_match_the_generator():
    assert (ROOT / "bench" / "demux_streams.spice").read_text() == demux_streams.text()


def source_text(name, side):
    lines = demux_streams.source_lines(name, demux_streams.streams()[name])
    start = lines.index(f"V{name}_{side} {name}_source_{side} 0 PWL(")
    end = next(index for index in range(start, len(lines)) if lines[index].startswith("+ )"))
    body = "\n".join(lines[start:end + 1])
    return body.replace("{in_high}", "1").replace("{in_low}", "0"), lines[end]


@pytest.mark.parametrize("name", ["s000", "s090", "s180", "s270"])
def test_positive_side_carries_the_stream(name):
    bits = demux_streams.streams()[name]
    start = demux_streams.pattern_start(name)
    text, _ = source_text(name, "p")
    times, values = stimulus.parse_pwl(text)
    middles = start + (np.arange(len(bits)) + 0.5) * PERIOD
    assert np.array_equal(np.interp(middles, times, values), bits)
    negative, _ = source_text(name, "n")
    times, values = stimulus.parse_pwl(negative)
    assert np.array_equal(np.interp(middles, times, values), 1 - bits)


def test_only_edge_streams_follow_the_shift():
    assert source_text("s090", "p")[1].endswith("td={shift}")
    assert source_text("s270", "n")[1].endswith("td={shift}")
    assert source_text("s000", "p")[1] == "+ )"
    assert demux_streams.pattern_start("s090", -47e-12) == pytest.approx(
        demux_streams.pattern_start("s090") - 47e-12)
    assert demux_streams.pattern_start("s180", -47e-12) == demux_streams.pattern_start("s180")


def test_streams_cover_the_longest_run():
    longest = max(demux_streams.stop_time(words) for _, _, words in demux_streams.RUNS)
    last = demux_streams.pattern_start("s270", 47e-12) + demux_streams.CYCLES * PERIOD
    assert last > longest
    assert demux_streams.streams()["s000"].size == demux_streams.CYCLES


# ----------------------------------------------------------------------------
# Pattern at the sampling edges
# ----------------------------------------------------------------------------
BITS = np.array([0, 1, 1, 0, 1])


def test_pattern_value_at_mid_bits():
    start = 0.3e-9
    instants = start + np.array([0.5, 1.5, 3.5, 4.2]) * PERIOD
    assert list(post.pattern_value(BITS, start, instants)) == [0, 1, 0, 1]


def test_sample_just_clear_of_a_change_passes():
    start = 0.3e-9
    assert post.pattern_value(BITS, start, start + PERIOD + 151e-12)[0] == 1
    assert post.pattern_value(BITS, start, start + 2 * PERIOD - 151e-12)[0] == 1


@pytest.mark.parametrize("offset", [149e-12, -149e-12, 0.0])
def test_sample_near_a_change_fails(offset):
    start = 0.3e-9
    with pytest.raises(SimulationError, match="150 ps"):
        post.pattern_value(BITS, start, start + 2 * PERIOD + offset)


def test_sample_outside_the_pattern_fails():
    with pytest.raises(SimulationError, match="outside"):
        post.pattern_value(BITS, 0.3e-9, 0.3e-9 - 0.5 * PERIOD)
    with pytest.raises(SimulationError, match="outside"):
        post.pattern_value(BITS, 0.3e-9, 0.3e-9 + 5.5 * PERIOD)


# ----------------------------------------------------------------------------
# Runs from the deck's log
# ----------------------------------------------------------------------------
def test_runs_in_deck_order():
    runs = post.deck_runs(run_log())
    assert [name for name, _, _ in runs] == ["shift0", "shiftm47", "shiftp47"]
    assert runs[1][1] == pytest.approx(-47e-12)
    assert runs[0][2] == pytest.approx(78e-9)
    assert runs[2][2] == pytest.approx(30e-9)


def test_missing_run_fails():
    with pytest.raises(SimulationError, match="expected"):
        post.deck_runs(run_log(demux_streams.RUNS[:2]))


def test_run_with_wrong_shift_fails():
    runs = [("shift0", 0.0, 16), ("shiftm47", 47e-12, 4), ("shiftp47", 47e-12, 4)]
    with pytest.raises(SimulationError, match="expected"):
        post.deck_runs(run_log(runs))


def test_garbled_run_line_fails():
    with pytest.raises(SimulationError, match="garbled"):
        post.deck_runs(run_log() + "demux run shift0 shift zero stop 7.8e-08\n")
    with pytest.raises(SimulationError, match="garbled"):
        post.deck_runs("demux run shift0 shift\n")


# ----------------------------------------------------------------------------
# Worst over the runs
# ----------------------------------------------------------------------------
def result(scale, errors=0):
    return {"errors": errors, "bits": 16, "window": 3e-9 * scale, "rclk_setup": 2e-9 * scale,
            "rclk_hold": 1.5e-9 * scale, "ld_setup": 300e-12 * scale, "ld_hold": 250e-12 * scale,
            "capture_setup": 400e-12 * scale, "capture_hold": 80e-12 * scale,
            "ld_close_setup": 220e-12 * scale, "capture_close_setup": 360e-12 * scale,
            "duty": 0.5 / scale}


@pytest.mark.parametrize("order", [1, -1])
def test_combine_takes_the_worst_run(order):
    figures = post.combine([result(1.0, 2), result(0.5, 3)][::order])
    assert figures["bit_errors"] == "5"
    assert figures["bits_checked"] == "32"
    assert figures["stable_window_ns"] == "1.500"
    assert figures["rclk_setup_ps"] == "1000.0"
    assert figures["rclk_hold_ps"] == "750.0"
    assert figures["ld_setup_ps"] == "150.0"
    assert figures["ld_hold_ps"] == "125.0"
    assert figures["capture_setup_ps"] == "200.0"
    assert figures["capture_hold_ps"] == "40.0"
    assert figures["ld_close_setup_ps"] == "110.0"
    assert figures["capture_close_setup_ps"] == "180.0"
    assert figures["clkbuf_duty_error_pct"] == "1.00"


def test_combine_without_runs_fails():
    with pytest.raises(SimulationError):
        post.combine([])


# ----------------------------------------------------------------------------
# One run on a synthetic record
# ----------------------------------------------------------------------------
VDD = 1.8
INPUT = 0.3
STEP = 2e-12
RAMP = 20e-12
CLOCK_RISE = {"ckd": 0.30e-9, "ckdb": 0.82e-9, "cke": 0.55e-9, "ckeb": 1.05e-9}
DEMUX_CLOCK = {"s000": "ckeb", "s090": "ckd", "s180": "ckd", "s270": "ckeb"}
LOAD_LAG = {"s000": 300e-12, "s090": 250e-12, "s180": 350e-12, "s270": 400e-12}
DATA_LAG = {"s000": 200e-12, "s090": 200e-12, "s180": 200e-12, "s270": 100e-12}
SHUT_LEAD = 70e-12


def steps(time, changes, initial):
    """Levels with RAMP-long linear edges centred on each (time, level)."""
    wave = np.full(time.size, float(initial))
    level = float(initial)
    for centre, target in changes:
        wave += (target - level) * np.clip((time - centre + RAMP / 2) / RAMP, 0, 1)
        level = target
    return wave


def clock(time, first_rise, period=PERIOD):
    changes = []
    for cycle in range(int(time[-1] / period) + 1):
        changes += [(first_rise + cycle * period, VDD), (first_rise + (cycle + 0.5) * period, 0.0)]
    return steps(time, changes, 0.0)


def synthetic_run(flip=None):
    """Clocks, RCLK every fourth data CK edge, outputs changing midway
    between RCLK edges, and probes at known lags behind their local clocks."""
    time = np.arange(0.0, 30e-9, STEP)
    patterns = demux_streams.streams()
    waves = {name: clock(time, rise) for name, rise in CLOCK_RISE.items()}
    waves["rclk"] = clock(time, CLOCK_RISE["ckd"] + 100e-12, 4 * PERIOD)
    waves["ld"] = np.zeros(time.size)
    strobes = CLOCK_RISE["ckd"] + 100e-12 + 4 * PERIOD * np.arange(8)
    launches = np.arange(8) * 4
    for stream, output, offset in post.WORD:
        levels = [VDD * patterns[stream][launch + offset] for launch in launches]
        if flip == output:
            levels[4] = VDD - levels[4]
        waves[output] = steps(time, [(strobe - 2 * PERIOD, level)
                                     for strobe, level in zip(strobes[1:], levels[1:])], levels[0])
    for stream in post.SLICERS:
        local = CLOCK_RISE[DEMUX_CLOCK[stream]] + 50e-12
        waves[f"{stream}_clock"] = clock(time, local)
        waves[f"{stream}_shut"] = VDD - clock(time, local - SHUT_LEAD)
        waves[f"{stream}_load"] = clock(time, local + LOAD_LAG[stream], 2 * PERIOD)
        waves[f"{stream}_data"] = clock(time, local + DATA_LAG[stream], 2 * PERIOD)
        waves[stream] = np.zeros(time.size)
        start = demux_streams.pattern_start(stream)
        index = np.clip(np.floor((time - start) / PERIOD).astype(int), 0, len(patterns[stream]) - 1)
        waves[f"{stream}_in"] = INPUT * (2.0 * patterns[stream][index] - 1)
    return time, waves, patterns



def test_synthetic_run_gives_its_known_figures():
    time, waves, patterns = synthetic_run()
    figures = post.evaluate(time, waves, VDD, 0.0, patterns)
    assert figures["errors"] == 0
    assert figures["bits"] == 5 * 16
    assert figures["duty"] == pytest.approx(2.0, abs=0.05)
    assert figures["window"] == pytest.approx(4e-9, abs=5e-12)
    assert figures["rclk_setup"] == pytest.approx(2e-9, abs=5e-12)
    assert figures["rclk_hold"] == pytest.approx(2e-9, abs=5e-12)
    assert figures["ld_setup"] == pytest.approx(600e-12, abs=5e-12)
    assert figures["ld_hold"] == pytest.approx(250e-12, abs=5e-12)
    assert figures["capture_setup"] == pytest.approx(800e-12, abs=5e-12)
    assert figures["capture_hold"] == pytest.approx(100e-12, abs=5e-12)
    assert figures["ld_close_setup"] == pytest.approx(600e-12 - SHUT_LEAD, abs=5e-12)
    assert figures["capture_close_setup"] == pytest.approx(800e-12 - SHUT_LEAD, abs=5e-12)


@pytest.mark.parametrize("stream, lead, expected", [
    ("s180", 100e-12, 650e-12 - SHUT_LEAD - 100e-12),
    ("s000", 100e-12, 600e-12 - SHUT_LEAD),
    ("s000", 200e-12, 700e-12 - SHUT_LEAD - 200e-12),
])
def test_close_setup_is_the_worst_demux(stream, lead, expected):
    # one demux's inverted clock falls earlier still; LD setup to the rise stays
    time, waves, patterns = synthetic_run()
    local = CLOCK_RISE[DEMUX_CLOCK[stream]] + 50e-12
    waves[f"{stream}_shut"] = VDD - clock(time, local - SHUT_LEAD - lead)
    figures = post.evaluate(time, waves, VDD, 0.0, patterns)
    assert figures["ld_setup"] == pytest.approx(600e-12, abs=5e-12)
    assert figures["ld_close_setup"] == pytest.approx(expected, abs=5e-12)


def test_close_setup_takes_the_falling_edge():
    time, waves, patterns = synthetic_run()
    for stream in post.SLICERS:
        waves[f"{stream}_shut"] = VDD - waves[f"{stream}_shut"]
    figures = post.evaluate(time, waves, VDD, 0.0, patterns)
    assert figures["ld_close_setup"] != pytest.approx(600e-12 - SHUT_LEAD, abs=50e-12)


def test_one_wrong_bit_is_counted():
    time, waves, patterns = synthetic_run(flip="s090_q2")
    assert post.evaluate(time, waves, VDD, 0.0, patterns)["errors"] == 1


def test_input_without_its_pattern_fails():
    time, waves, patterns = synthetic_run()
    waves["s180_in"] = -waves["s180_in"]
    with pytest.raises(SimulationError, match="s180 input"):
        post.evaluate(time, waves, VDD, 0.0, patterns)


def test_edge_streams_read_at_the_wrong_shift_fail():
    time, waves, patterns = synthetic_run()
    with pytest.raises(SimulationError, match="150 ps"):
        post.evaluate(time, waves, VDD, 100e-12, patterns)


# ----------------------------------------------------------------------------
# Missing or garbled files
# ----------------------------------------------------------------------------
def test_main_fails_without_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main() == 1


def test_main_fails_without_the_waves(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(run_log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main() == 1


def test_main_fails_on_a_garbled_wave_file(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(run_log())
    (tmp_path / "demux_shift0.txt").write_text("0 1 0 1\n1e-9 1 1e-9 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main() == 1


def test_main_fails_without_its_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main() == 1
