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


def cmos(time, delay):
    return VDD / 2 * (1 + np.sin(2 * np.pi * (time - delay) / PERIOD))


def sweep(phases, reference_shift=0.0, swing=0.4, common=1.5, stop=None):
    """Waves in ps of one pi6 whose code n sits PHASES[n] after CKI's source,
    with CKI REFERENCE_SHIFT behind its source and CK BUFFER_DELAY behind
    OUTP - OUTN."""
    time = np.arange(0.0, (stop or pi_post.STOP_PS) + 5.0, 5.0)
    delay = EDGE_CENTRE + np.asarray(phases)[code_at(time)]
    difference = swing * np.sin(2 * np.pi * (time - delay) / PERIOD)
    wave = {
        "ck":      cmos(time, delay + BUFFER_DELAY),
        "cki":     cmos(time, EDGE_CENTRE + reference_shift),
        "src_cki": cmos(time, EDGE_CENTRE),
        "outp":    common + difference / 2,
        "outn":    common - difference / 2,
    }
    return time, wave


def pair_sweep(data, edge, swing=(0.4, 0.3), common=1.5, stop=None):
    """Waves in ps of the two-copy run: DATA[n] and EDGE[n] are the phases of
    the data copy at code n and of the edge copy at its own code n, after
    CKI, each CK BUFFER_DELAY behind its copy's outputs."""
    time = np.arange(0.0, (stop or pi_post.STOP_PS) + 5.0, 5.0)
    code = code_at(time)
    wave = {"cki": cmos(time, EDGE_CENTRE)}
    for name, table, offset, amplitude in (("d", data, 0, swing[0]), ("e", edge, 16, swing[1])):
        delay = EDGE_CENTRE + np.asarray(table)[(code + offset) % 64]
        difference = amplitude * np.sin(2 * np.pi * (time - delay) / PERIOD)
        wave[f"ck{name}"] = cmos(time, delay + BUFFER_DELAY)
        wave[f"p{name}_p"] = common + difference / 2
        wave[f"p{name}_n"] = common - difference / 2
    return time, wave


def ideal(offset=100.0):
    return (offset + LSB * np.arange(pi_post.CODES)) % PERIOD


def off_by(phases, expected):
    return pm.wrap(phases - expected, PERIOD)


# ----------------------------------------------------------------------------
# Phase at CK against CKI
# ----------------------------------------------------------------------------
def test_clock_reads_a_known_table():
    time, wave = sweep(ideal())
    phases = pi_post.clock_phases(time, wave["ck"], wave["cki"], VDD)
    assert off_by(phases, ideal() + BUFFER_DELAY) == pytest.approx(np.zeros(64), abs=0.1)
    assert pm.codes_per_turn(phases, PERIOD) == pytest.approx(64.0)


def test_clock_times_against_cki_not_its_source():
    time, wave = sweep(ideal(), reference_shift=30.0)
    phases = pi_post.clock_phases(time, wave["ck"], wave["cki"], VDD)
    assert off_by(phases, ideal() + BUFFER_DELAY - 30.0) == pytest.approx(np.zeros(64), abs=0.1)


def test_clock_reads_a_bump():
    table = ideal()
    table[10] += 20.0
    time, wave = sweep(table)
    phases = pi_post.clock_phases(time, wave["ck"], wave["cki"], VDD)
    assert pm.inl_lsb(phases, PERIOD) == pytest.approx((20.0 - 20.0 / 64) / LSB, abs=0.01)
    assert pm.nonmonotonic_steps(phases, PERIOD) == 1


def test_clock_dead_fails():
    time, wave = sweep(ideal())
    with pytest.raises(pm.MeasureError):
        pi_post.clock_phases(time, np.full_like(time, VDD), wave["cki"], VDD)


# ----------------------------------------------------------------------------
# Two copies: each copy's table and the spacing between them
# ----------------------------------------------------------------------------
def test_pair_spacing_known_answer():
    edge = ideal().copy()
    edge[(5 + 16) % 64] += 12.0
    time, wave = pair_sweep(ideal(), edge)
    errors = pi_post.spacing_errors(time, wave, VDD)
    expected = np.zeros(64)
    expected[5] = 12.0
    assert errors == pytest.approx(expected, abs=0.1)


def test_pair_spacing_of_a_skewed_edge_copy():
    time, wave = pair_sweep(ideal(), ideal() - 30.0)
    errors = pi_post.spacing_errors(time, wave, VDD)
    assert errors == pytest.approx(np.full(64, -30.0), abs=0.1)
    assert pm.largest_magnitude(errors) == pytest.approx(30.0, abs=0.1)


@pytest.mark.parametrize("first, second, worst", [(12.0, -40.0, 40.0), (-40.0, 12.0, 40.0)])
def test_pair_spacing_picks_the_worst_in_either_order(first, second, worst):
    edge = ideal().copy()
    edge[(3 + 16) % 64] += first
    edge[(50 + 16) % 64] += second
    time, wave = pair_sweep(ideal(), edge)
    errors = pi_post.spacing_errors(time, wave, VDD)
    assert errors[3] == pytest.approx(first, abs=0.1)
    assert errors[50] == pytest.approx(second, abs=0.1)
    assert pm.largest_magnitude(errors) == pytest.approx(worst, abs=0.1)


def test_pair_swapped_clocks_read_half_a_period_off():
    time, wave = pair_sweep(ideal(), ideal())
    wave["ckd"], wave["cke"] = wave["cke"], wave["ckd"]
    errors = pi_post.spacing_errors(time, wave, VDD)
    assert np.abs(errors) == pytest.approx(np.full(64, PERIOD / 2), abs=0.1)


def test_pair_edge_copy_at_the_data_code_reads_a_quarter_off():
    time, wave = pair_sweep(ideal(), np.roll(ideal(), 16))
    errors = pi_post.spacing_errors(time, wave, VDD)
    assert errors == pytest.approx(np.full(64, -PERIOD / 4), abs=0.1)


def test_pair_dead_edge_clock_fails():
    time, wave = pair_sweep(ideal(), ideal())
    wave["cke"] = np.zeros_like(time)
    with pytest.raises(pm.MeasureError):
        pi_post.spacing_errors(time, wave, VDD)


def test_edge_table_in_its_own_code_order():
    edge = ideal().copy()
    edge[20] += 20.0
    time, wave = pair_sweep(ideal(), edge)
    phases = pi_post.by_own_code(pi_post.clock_phases(time, wave["cke"], wave["cki"], VDD), 16)
    assert off_by(phases, edge + BUFFER_DELAY) == pytest.approx(np.zeros(64), abs=0.1)


# ----------------------------------------------------------------------------
# Phase at OUTP - OUTN against CKI's source
# ----------------------------------------------------------------------------
def test_alone_reads_a_known_table():
    time, wave = sweep(ideal())
    phases = pi_post.alone_phases(time, wave, VDD)
    assert off_by(phases, ideal()) == pytest.approx(np.zeros(64), abs=0.1)
    assert pm.inl_lsb(phases, PERIOD) == pytest.approx(0.0, abs=0.01)


def test_alone_reads_a_bump():
    table = ideal()
    table[10] += 20.0
    time, wave = sweep(table)
    phases = pi_post.alone_phases(time, wave, VDD)
    assert pm.inl_lsb(phases, PERIOD) == pytest.approx((20.0 - 20.0 / 64) / LSB, abs=0.01)
    assert pm.dnl_lsb(phases, PERIOD) == pytest.approx(20.0 / LSB, abs=0.01)
    assert pm.nonmonotonic_steps(phases, PERIOD) == 1


def test_alone_swapped_outputs_move_half_a_period():
    time, wave = sweep(ideal())
    wave["outp"], wave["outn"] = wave["outn"], wave["outp"]
    phases = pi_post.alone_phases(time, wave, VDD)
    assert off_by(phases, ideal() + PERIOD / 2) == pytest.approx(np.zeros(64), abs=0.1)


def test_alone_times_against_the_clock_source():
    time, wave = sweep(ideal(), reference_shift=30.0)
    phases = pi_post.alone_phases(time, wave, VDD)
    assert off_by(phases, ideal()) == pytest.approx(np.zeros(64), abs=0.1)


def test_alone_chatter_fails():
    time, wave = sweep(ideal())
    end = pi_post.START_PS + 20 * pi_post.HOLD_PS
    glitch = (time > end - 290.0) & (time < end - 280.0)
    wave["outp"] = np.where(glitch, 0.0, wave["outp"])
    wave["outn"] = np.where(glitch, VDD, wave["outn"])
    with pytest.raises(pm.MeasureError, match="apart"):
        pi_post.alone_phases(time, wave, VDD)


def test_alone_dead_output_fails():
    time, wave = sweep(ideal(), swing=0.0)
    with pytest.raises(pm.MeasureError):
        pi_post.alone_phases(time, wave, VDD)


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
    values = pi_post.copy_figures(ideal(), *pi_post.output_levels(time, wave, VDD))
    assert values["swing_min_mv"] == pytest.approx(200.0, abs=1.0)
    assert values["swing_max_mv"] == pytest.approx(400.0, abs=1.0)
    assert values["cm_drop_min_mv"] == pytest.approx(300.0, abs=1.0)
    assert values["cm_drop_max_mv"] == pytest.approx(400.0, abs=1.0)


# ----------------------------------------------------------------------------
# Reading a run folder
# ----------------------------------------------------------------------------
def write_waves(path, time, wave, names):
    columns = []
    for name in names:
        columns += [time * 1e-12, wave[name]]
    np.savetxt(path, np.column_stack(columns))


def write_pair(folder, time, wave, names=None):
    write_waves(folder / "pi_pair_wave.txt", time, wave, names or pi_post.PAIR_WAVE_NAMES)


def write_alone(folder, time, wave, names=None):
    write_waves(folder / "pi_wave.txt", time, wave, names or pi_post.ALONE_WAVE_NAMES)


def run_post(folder, *arguments, environment=None):
    if environment is None:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "pi_post.py"), *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def printed(output):
    return re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)


COPY_NAMES = ["codes_per_ns", "nonmonotonic_steps", "inl_lsb", "dnl_lsb", "swing_min_mv",
              "swing_max_mv", "cm_drop_min_mv", "cm_drop_max_mv"]


def test_post_prints_both_copies_and_the_spacing(tmp_path):
    data = ideal()
    edge = ideal().copy()
    edge[40] += 20.0
    time, wave = pair_sweep(data, edge, swing=(0.4, 0.3))
    write_pair(tmp_path, time, wave)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = printed(result.stdout)
    assert [name for name, _ in lines] == COPY_NAMES + COPY_NAMES + ["spacing_error_ps"]
    data_values = dict(lines[:8])
    edge_values = dict(lines[8:16])
    assert float(data_values["codes_per_ns"]) == pytest.approx(64.0)
    assert float(edge_values["codes_per_ns"]) == pytest.approx(64.0)
    assert data_values["nonmonotonic_steps"] == "0"
    assert edge_values["nonmonotonic_steps"] == "1"
    assert float(data_values["inl_lsb"]) == pytest.approx(0.0, abs=0.01)
    assert float(edge_values["inl_lsb"]) == pytest.approx((20.0 - 20.0 / 64) / LSB, abs=0.01)
    assert float(data_values["swing_min_mv"]) == pytest.approx(400.0, abs=1.0)
    assert float(edge_values["swing_min_mv"]) == pytest.approx(300.0, abs=1.0)
    assert float(lines[16][1]) == pytest.approx(20.0, abs=0.1)
    rows = (tmp_path / "pi_pair_table.csv").read_text().splitlines()
    assert rows[0] == "data_code,data_phase_ps,edge_code,edge_phase_ps,spacing_error_ps"
    assert len(rows) == 65
    row = rows[1 + 24].split(",")
    assert row[2] == "40"
    assert float(row[3]) == pytest.approx((edge[40] + BUFFER_DELAY) % PERIOD, abs=0.1)
    assert float(row[4]) == pytest.approx(20.0, abs=0.1)


def test_post_alone_prints_one_copy_and_writes_the_table(tmp_path):
    table = ideal()
    table[10] += 20.0
    time, wave = sweep(table)
    write_alone(tmp_path, time, wave)
    result = run_post(tmp_path, "--alone")
    assert result.returncode == 0, result.stderr
    values = dict(printed(result.stdout))
    assert len(printed(result.stdout)) == 9
    assert set(values) == set(COPY_NAMES) | {"spacing_error_ps"}
    assert float(values["codes_per_ns"]) == pytest.approx(64.0)
    assert values["nonmonotonic_steps"] == "1"
    assert float(values["inl_lsb"]) == pytest.approx((20.0 - 20.0 / 64) / LSB, abs=0.01)
    assert float(values["spacing_error_ps"]) == pytest.approx(20.0, abs=0.1)
    assert float(values["swing_min_mv"]) == pytest.approx(400.0, abs=1.0)
    rows = (tmp_path / "pi_table.csv").read_text().splitlines()
    assert rows[0] == "code,phase_ps"
    assert len(rows) == 65
    assert float(rows[11].split(",")[1]) == pytest.approx(table[10], abs=0.1)


def test_post_alone_reads_the_outputs_not_the_clock(tmp_path):
    time, wave = sweep(ideal())
    write_alone(tmp_path, time, wave)
    assert run_post(tmp_path, "--alone").returncode == 0
    row = (tmp_path / "pi_table.csv").read_text().splitlines()[1]
    assert float(row.split(",")[1]) == pytest.approx(ideal()[0], abs=0.1)


@pytest.mark.parametrize("arguments", [(), ("--alone",)])
def test_post_missing_waves_fail(tmp_path, arguments):
    result = run_post(tmp_path, *arguments)
    assert result.returncode != 0
    assert "was not written" in result.stderr
    assert not (tmp_path / "pi_table.csv").exists()
    assert not (tmp_path / "pi_pair_table.csv").exists()


def test_post_garbled_waves_fail(tmp_path):
    time, wave = pair_sweep(ideal(), ideal())
    write_pair(tmp_path, time, wave, ["ckd", "cke", "cki"])
    assert run_post(tmp_path).returncode != 0
    (tmp_path / "pi_pair_wave.txt").write_text("0 1.8 0 garbled\n")
    assert run_post(tmp_path).returncode != 0
    assert not (tmp_path / "pi_pair_table.csv").exists()


def test_post_dead_edge_copy_fails(tmp_path):
    time, wave = pair_sweep(ideal(), ideal())
    wave["cke"] = np.full_like(time, VDD)
    write_pair(tmp_path, time, wave)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert printed(result.stdout) == []


def test_post_short_run_fails(tmp_path):
    time, wave = pair_sweep(ideal(), ideal(), stop=pi_post.STOP_PS - 8000.0)
    write_pair(tmp_path, time, wave)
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
# The decks' timing
# ----------------------------------------------------------------------------
def deck_params(name):
    text = (ROOT / "bench" / name).read_text()
    values = {}
    for key, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        if value.startswith("{"):
            continue
        values[key] = float(value.replace("n", "e-9").replace("p", "e-12"))
    return text, values


def pulse_level(line, scope, time):
    """Level of a pulse source, as written in a deck, at TIME."""
    first, second, delay, rise, fall, width, period = [
        float(eval(field.strip("{}"), {}, dict(scope)))
        for field in re.search(r"pulse\((.*)\)", line).group(1).split()]
    if time < delay:
        return first
    phase = (time - delay) % period
    return second if rise <= phase < rise + width else first


@pytest.mark.parametrize("deck, waves", [("pi_pair_bench.spice", "pi_pair_wave.txt"),
                                         ("pi_bench.spice", "pi_wave.txt")])
def test_deck_timing_matches_the_post_script(deck, waves):
    text, values = deck_params(deck)
    assert values["period"] * 1e12 == pytest.approx(pi_post.PERIOD_PS)
    assert values["start"] * 1e12 == pytest.approx(pi_post.START_PS)
    assert values["hold"] * 1e12 == pytest.approx(pi_post.HOLD_PS)
    stop = re.search(r"^tran\s+\S+\s+(\d+)n\s*$", text, re.MULTILINE)
    assert float(stop.group(1)) * 1e3 == pytest.approx(pi_post.STOP_PS)
    probes = re.search(rf"^wrdata {waves} (.*)$", text, re.MULTILINE).group(1).split()
    names = pi_post.PAIR_WAVE_NAMES if deck == "pi_pair_bench.spice" else pi_post.ALONE_WAVE_NAMES
    assert probes == [f"v({name})" for name in names]


@pytest.mark.parametrize("deck, prefixes", [("pi_pair_bench.spice", ("Vcd", "Vce")),
                                            ("pi_bench.spice", ("Vcode",))])
def test_deck_code_lines_count_up(deck, prefixes):
    text, values = deck_params(deck)
    scope = dict(values, vdd=1.8)
    codes = {}
    for prefix in prefixes:
        lines = [re.search(rf"^{prefix}{bit}\s.*$", text, re.MULTILINE).group(0) for bit in range(6)]
        codes[prefix] = []
        for code in range(pi_post.CODES):
            # middle of each code's read window
            time = (pi_post.START_PS + (code + 1) * pi_post.HOLD_PS - pi_post.WINDOW_PS / 2) * 1e-12
            levels = [pulse_level(line, scope, time) for line in lines]
            codes[prefix].append(sum(2 ** bit for bit, level in enumerate(levels) if level > 0.9))
    assert codes[prefixes[0]] == list(range(pi_post.CODES))
    if len(prefixes) == 2:
        assert codes[prefixes[1]] == [(code + pi_post.EDGE_OFFSET) % 64 for code in range(64)]


def test_deck_edge_code_before_the_sweep():
    text, values = deck_params("pi_pair_bench.spice")
    scope = dict(values, vdd=1.8)
    levels = [pulse_level(re.search(rf"^Vce{bit}\s.*$", text, re.MULTILINE).group(0), scope, 1e-9)
              for bit in range(6)]
    assert sum(2 ** bit for bit, level in enumerate(levels) if level > 0.9) == 16
