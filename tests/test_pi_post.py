# ============================================================================
# test_pi_post.py   interpolator phase, swing and table reading
# ============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import pi_post  # noqa: E402
from duffel import ngspice  # noqa: E402
from duffel import pi_measure as pm  # noqa: E402

PERIOD = pi_post.PERIOD_PS
LSB = PERIOD / pi_post.CODES
VDD = 1.8
EDGE_CENTRE = 66.5
CODE_DELAY = 100.0
BUFFER_DELAY = 80.0


# ----------------------------------------------------------------------------
# Synthetic sweeps
# ----------------------------------------------------------------------------
def code_at(time):
    start = pi_post.START_PS + CODE_DELAY
    return np.clip(np.floor((time - start) / pi_post.HOLD_PS), 0, pi_post.CODES - 1).astype(int)


def sweep(phases, reference_shift=0.0, swing=0.4, common=1.5, stop=None):
    """Waves in ps of a pi6 whose code n sits PHASES[n] after CKI's source,
    with CKI REFERENCE_SHIFT behind its source and CK BUFFER_DELAY behind
    OUTP - OUTN."""
    time = np.arange(0.0, (stop or pi_post.STOP_PS) + 5.0, 5.0)
    delay = EDGE_CENTRE + np.asarray(phases)[code_at(time)]
    difference = swing * np.sin(2 * np.pi * (time - delay) / PERIOD)

    def clock(shift):
        return VDD / 2 * (1 + np.sin(2 * np.pi * (time - EDGE_CENTRE - shift) / PERIOD))

    ck = VDD / 2 * (1 + np.sin(2 * np.pi * (time - delay - BUFFER_DELAY) / PERIOD))
    wave = {
        "ck":      ck,
        "cki":     clock(reference_shift),
        "src_cki": clock(0.0),
        "outp":    common + difference / 2,
        "outn":    common - difference / 2,
    }
    return time, wave


def ideal(offset=100.0):
    return (offset + LSB * np.arange(pi_post.CODES)) % PERIOD


def off_by(phases, expected):
    return pm.wrap(phases - expected, PERIOD)


# ----------------------------------------------------------------------------
# Phase at CK against CKI
# ----------------------------------------------------------------------------
def test_buffer_reads_a_known_table():
    time, wave = sweep(ideal())
    phases = pi_post.code_phases(time, wave, VDD, alone=False)
    assert off_by(phases, ideal() + BUFFER_DELAY) == pytest.approx(np.zeros(64), abs=0.1)
    assert pm.codes_per_turn(phases, PERIOD) == pytest.approx(64.0)


def test_buffer_times_against_cki_not_its_source():
    time, wave = sweep(ideal(), reference_shift=30.0)
    phases = pi_post.code_phases(time, wave, VDD, alone=False)
    assert off_by(phases, ideal() + BUFFER_DELAY - 30.0) == pytest.approx(np.zeros(64), abs=0.1)


def test_buffer_reads_a_bump():
    table = ideal()
    table[10] += 20.0
    time, wave = sweep(table)
    phases = pi_post.code_phases(time, wave, VDD, alone=False)
    assert pm.inl_lsb(phases, PERIOD) == pytest.approx((20.0 - 20.0 / 64) / LSB, abs=0.01)
    assert pm.nonmonotonic_steps(phases, PERIOD) == 1


def test_buffer_dead_clock_fails():
    time, wave = sweep(ideal())
    wave["ck"] = np.full_like(time, VDD)
    with pytest.raises(pm.MeasureError):
        pi_post.code_phases(time, wave, VDD, alone=False)


# ----------------------------------------------------------------------------
# Phase at OUTP - OUTN against CKI's source
# ----------------------------------------------------------------------------
def test_alone_reads_a_known_table():
    time, wave = sweep(ideal())
    phases = pi_post.code_phases(time, wave, VDD, alone=True)
    assert off_by(phases, ideal()) == pytest.approx(np.zeros(64), abs=0.1)
    assert pm.inl_lsb(phases, PERIOD) == pytest.approx(0.0, abs=0.01)


def test_alone_reads_a_bump():
    table = ideal()
    table[10] += 20.0
    time, wave = sweep(table)
    phases = pi_post.code_phases(time, wave, VDD, alone=True)
    assert pm.inl_lsb(phases, PERIOD) == pytest.approx((20.0 - 20.0 / 64) / LSB, abs=0.01)
    assert pm.dnl_lsb(phases, PERIOD) == pytest.approx(20.0 / LSB, abs=0.01)
    assert pm.nonmonotonic_steps(phases, PERIOD) == 1


def test_alone_swapped_outputs_move_half_a_period():
    time, wave = sweep(ideal())
    wave["outp"], wave["outn"] = wave["outn"], wave["outp"]
    phases = pi_post.code_phases(time, wave, VDD, alone=True)
    assert off_by(phases, ideal() + PERIOD / 2) == pytest.approx(np.zeros(64), abs=0.1)


def test_alone_times_against_the_clock_source():
    time, wave = sweep(ideal(), reference_shift=30.0)
    phases = pi_post.code_phases(time, wave, VDD, alone=True)
    assert off_by(phases, ideal()) == pytest.approx(np.zeros(64), abs=0.1)


def test_alone_chatter_fails():
    time, wave = sweep(ideal())
    end = pi_post.START_PS + 20 * pi_post.HOLD_PS
    glitch = (time > end - 290.0) & (time < end - 280.0)
    wave["outp"] = np.where(glitch, 0.0, wave["outp"])
    wave["outn"] = np.where(glitch, VDD, wave["outn"])
    with pytest.raises(pm.MeasureError, match="apart"):
        pi_post.code_phases(time, wave, VDD, alone=True)


def test_alone_dead_output_fails():
    time, wave = sweep(ideal(), swing=0.0)
    with pytest.raises(pm.MeasureError):
        pi_post.code_phases(time, wave, VDD, alone=True)


# ----------------------------------------------------------------------------
# Swing and common mode
# ----------------------------------------------------------------------------
def test_levels_known_answer():
    time, wave = sweep(ideal(), swing=0.4, common=1.5)
    swings, drops = pi_post.output_levels(time, wave, VDD)
    assert swings == pytest.approx(np.full(128, 0.4), abs=1e-3)
    assert drops == pytest.approx(np.full(128, VDD - 1.5), abs=1e-3)


@pytest.mark.parametrize("small", ["outp", "outn"])
def test_levels_worst_side_either_way(small):
    time, wave = sweep(ideal(), swing=0.4, common=1.5)
    wave[small] = 1.4 + (wave[small] - 1.5) / 2
    values = pi_post.figures(ideal(), *pi_post.output_levels(time, wave, VDD))
    assert values["swing_min_mv"] == pytest.approx(200.0, abs=1.0)
    assert values["swing_max_mv"] == pytest.approx(400.0, abs=1.0)
    assert values["cm_drop_min_mv"] == pytest.approx(300.0, abs=1.0)
    assert values["cm_drop_max_mv"] == pytest.approx(400.0, abs=1.0)


# ----------------------------------------------------------------------------
# Reading a run folder
# ----------------------------------------------------------------------------
def write_waves(folder, time, wave, names=None):
    columns = []
    for name in names or pi_post.WAVE_NAMES:
        columns += [time * 1e-12, wave[name]]
    np.savetxt(folder / "pi_wave.txt", np.column_stack(columns))


def run_post(folder, *arguments, environment=None):
    if environment is None:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "pi_post.py"), *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def printed(output):
    return dict(re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE))


def test_post_prints_figures_and_writes_the_table(tmp_path):
    table = ideal()
    table[10] += 20.0
    time, wave = sweep(table)
    write_waves(tmp_path, time, wave)
    result = run_post(tmp_path, "--alone")
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert set(values) == {"codes_per_ns", "nonmonotonic_steps", "inl_lsb", "dnl_lsb",
                           "spacing_error_ps", "swing_min_mv", "swing_max_mv",
                           "cm_drop_min_mv", "cm_drop_max_mv"}
    assert float(values["codes_per_ns"]) == pytest.approx(64.0)
    assert values["nonmonotonic_steps"] == "1"
    assert float(values["inl_lsb"]) == pytest.approx((20.0 - 20.0 / 64) / LSB, abs=0.01)
    assert float(values["spacing_error_ps"]) == pytest.approx(20.0, abs=0.1)
    assert float(values["swing_min_mv"]) == pytest.approx(400.0, abs=1.0)
    rows = (tmp_path / "pi_table.csv").read_text().splitlines()
    assert rows[0] == "code,phase_ps"
    assert len(rows) == 65
    assert float(rows[11].split(",")[1]) == pytest.approx(table[10], abs=0.1)


def test_post_buffer_and_alone_read_different_outputs(tmp_path):
    time, wave = sweep(ideal())
    write_waves(tmp_path, time, wave)
    assert run_post(tmp_path).returncode == 0
    buffer_row = (tmp_path / "pi_table.csv").read_text().splitlines()[1]
    assert run_post(tmp_path, "--alone").returncode == 0
    alone_row = (tmp_path / "pi_table.csv").read_text().splitlines()[1]
    assert float(buffer_row.split(",")[1]) == pytest.approx(ideal()[0] + BUFFER_DELAY, abs=0.1)
    assert float(alone_row.split(",")[1]) == pytest.approx(ideal()[0], abs=0.1)


def test_post_missing_waves_fail(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "was not written" in result.stderr
    assert not (tmp_path / "pi_table.csv").exists()


def test_post_garbled_waves_fail(tmp_path):
    time, wave = sweep(ideal())
    write_waves(tmp_path, time, wave, ["outp", "outn"])
    assert run_post(tmp_path).returncode != 0
    (tmp_path / "pi_wave.txt").write_text("0 1.8 0 garbled\n")
    assert run_post(tmp_path).returncode != 0


def test_post_short_run_fails(tmp_path):
    time, wave = sweep(ideal(), stop=pi_post.STOP_PS - 8000.0)
    write_waves(tmp_path, time, wave)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "stopped" in result.stderr


def test_post_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = run_post(tmp_path, environment=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# ----------------------------------------------------------------------------
# The deck's timing
# ----------------------------------------------------------------------------
def deck_params():
    text = (ROOT / "bench" / "pi_bench.spice").read_text()
    values = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        values[name] = float(value.replace("n", "e-9").replace("p", "e-12"))
    return text, values


def test_deck_timing_matches_the_post_script():
    text, values = deck_params()
    assert values["period"] * 1e12 == pytest.approx(pi_post.PERIOD_PS)
    assert values["start"] * 1e12 == pytest.approx(pi_post.START_PS)
    assert values["hold"] * 1e12 == pytest.approx(pi_post.HOLD_PS)
    stop = re.search(r"^tran\s+\S+\s+(\d+)n\s*$", text, re.MULTILINE)
    assert float(stop.group(1)) * 1e3 == pytest.approx(pi_post.STOP_PS)
    probes = re.search(r"^wrdata pi_wave.txt (.*)$", text, re.MULTILINE).group(1).split()
    assert probes == [f"v({name})" for name in pi_post.WAVE_NAMES]


def test_deck_code_lines_count_up():
    text, values = deck_params()
    start, hold = values["start"], values["hold"]
    for bit in range(6):
        line = re.search(rf"^Vcode{bit}\s.*pulse\((.*)\)\s*$", text, re.MULTILINE).group(1)
        _, delay, _, _, width, period = re.findall(r"\{([^}]*)\}", line)
        scope = dict(values)
        assert eval(delay, {}, scope) == pytest.approx(start + 2 ** bit * hold)
        assert eval(period, {}, scope) == pytest.approx(2 ** (bit + 1) * hold)
        assert eval(width, {}, scope) + values["code_edge"] == pytest.approx(2 ** bit * hold)
