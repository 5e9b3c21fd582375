# ============================================================================
# test_pi_bench.py   interpolator bench setups, decks and phase reading
# ============================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import pi_bench  # noqa: E402
from duffel import ngspice  # noqa: E402
from duffel import pi_measure as pm  # noqa: E402

PERIOD = pi_bench.PERIOD_PS
LSB = PERIOD / pi_bench.CODES
VDD = 1.8
EDGE_CENTRE = 66.5
CODE_DELAY = 100.0


# ----------------------------------------------------------------------------
# Synthetic sweeps
# ----------------------------------------------------------------------------
def code_at(time):
    start = pi_bench.START_NS * 1e3 + CODE_DELAY
    hold = pi_bench.HOLD_NS * 1e3
    return np.clip(np.floor((time - start) / hold), 0, pi_bench.CODES - 1).astype(int)


def sweep(phases, reference_shift=0.0, swing=0.4, common=1.5):
    """Waves in ps of a pi6 whose code n sits PHASES[n] after CKI's edge."""
    stop = (pi_bench.START_NS + pi_bench.CODES * pi_bench.HOLD_NS) * 1e3
    time = np.arange(0.0, stop, 5.0)
    delay = EDGE_CENTRE + np.asarray(phases)[code_at(time)]
    difference = swing * np.sin(2 * np.pi * (time - delay) / PERIOD)
    clock = VDD / 2 * (1 + np.sin(2 * np.pi * (time - EDGE_CENTRE - reference_shift) / PERIOD))
    wave = {
        "outp":    common + difference / 2,
        "outn":    common - difference / 2,
        "src_cki": clock,
    }
    return time, wave


def ideal(offset=100.0):
    return (offset + LSB * np.arange(pi_bench.CODES)) % PERIOD


# ----------------------------------------------------------------------------
# Phase at the differential output
# ----------------------------------------------------------------------------
def test_alone_reads_a_known_table():
    time, wave = sweep(ideal())
    phases = pi_bench.code_phases(time, wave, "alone", VDD)
    assert pm.wrap(phases - ideal(), PERIOD) == pytest.approx(np.zeros(64), abs=0.1)
    assert pm.inl_lsb(phases, PERIOD) == pytest.approx(0.0, abs=0.01)
    assert pm.codes_per_turn(phases, PERIOD) / (PERIOD * 1e-3) == pytest.approx(64.0)


def test_alone_reads_a_bump():
    table = ideal()
    table[10] += 20.0
    time, wave = sweep(table)
    phases = pi_bench.code_phases(time, wave, "alone", VDD)
    assert pm.inl_lsb(phases, PERIOD) == pytest.approx((20.0 - 20.0 / 64) / LSB, abs=0.01)
    assert pm.dnl_lsb(phases, PERIOD) == pytest.approx(20.0 / LSB, abs=0.01)
    assert pm.nonmonotonic_steps(phases, PERIOD) == 1


def test_alone_swapped_outputs_move_half_a_period():
    time, wave = sweep(ideal())
    wave["outp"], wave["outn"] = wave["outn"], wave["outp"]
    phases = pi_bench.code_phases(time, wave, "alone", VDD)
    assert pm.wrap(phases - ideal() - PERIOD / 2, PERIOD) == pytest.approx(np.zeros(64), abs=0.1)


def test_alone_times_against_the_clock_source():
    time, wave = sweep(ideal(), reference_shift=30.0)
    wave["cki"] = np.full_like(time, VDD)
    phases = pi_bench.code_phases(time, wave, "alone", VDD)
    assert pm.wrap(phases - ideal() + 30.0, PERIOD) == pytest.approx(np.zeros(64), abs=0.1)


def test_alone_chatter_fails():
    time, wave = sweep(ideal())
    end = (pi_bench.START_NS + 20 * pi_bench.HOLD_NS) * 1e3
    glitch = (time > end - 290.0) & (time < end - 280.0)
    wave["outp"] = np.where(glitch, 0.0, wave["outp"])
    wave["outn"] = np.where(glitch, VDD, wave["outn"])
    with pytest.raises(pm.MeasureError, match="apart"):
        pi_bench.code_phases(time, wave, "alone", VDD)


def test_alone_dead_output_fails():
    time, wave = sweep(ideal(), swing=0.0)
    with pytest.raises(pm.MeasureError):
        pi_bench.code_phases(time, wave, "alone", VDD)


def test_alone_missing_reference_fails():
    time, wave = sweep(ideal())
    del wave["src_cki"]
    with pytest.raises(KeyError):
        pi_bench.code_phases(time, wave, "alone", VDD)


# ----------------------------------------------------------------------------
# Reading a run folder
# ----------------------------------------------------------------------------
def corner_in(folder, netlist=None):
    return ngspice.Corner("typical", "tt", VDD, VDD, 27.0, 1, folder / "header.spice",
                          netlist or folder / "cells.spice", folder)


def write_waves(folder, time, wave, names):
    columns = []
    for name in names:
        columns += [time * 1e-12, wave[name]]
    np.savetxt(folder / "pi_wave.txt", np.column_stack(columns))


def test_measure_reads_phases_swing_and_supply(tmp_path):
    time, wave = sweep(ideal(), swing=0.4, common=1.5)
    write_waves(tmp_path, time, wave, pi_bench.WAVE_NAMES["alone"])
    log = "supply_a            =  -8.185039e-04 from=  6.000000e-09 to=  3.900000e-07\n"
    phases, swings, drops, supply_ma = pi_bench.measure(tmp_path, corner_in(tmp_path), "alone", log)
    assert pm.inl_lsb(phases, PERIOD) == pytest.approx(0.0, abs=0.01)
    assert swings == pytest.approx(np.full(128, 0.4), abs=1e-3)
    assert drops == pytest.approx(np.full(128, VDD - 1.5), abs=1e-3)
    assert supply_ma == pytest.approx(0.8185039)


def test_measure_missing_waves_fail(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        pi_bench.measure(tmp_path, corner_in(tmp_path), "alone", "supply_a = -1e-3\n")


def test_measure_garbled_waves_fail(tmp_path):
    time, wave = sweep(ideal())
    write_waves(tmp_path, time, wave, ["outp", "outn"])
    with pytest.raises(ngspice.SimulationError):
        pi_bench.measure(tmp_path, corner_in(tmp_path), "alone", "supply_a = -1e-3\n")


def test_measure_missing_supply_fails(tmp_path):
    time, wave = sweep(ideal())
    write_waves(tmp_path, time, wave, pi_bench.WAVE_NAMES["alone"])
    with pytest.raises(ngspice.SimulationError):
        pi_bench.measure(tmp_path, corner_in(tmp_path), "alone", "no measures here\n")


# ----------------------------------------------------------------------------
# Setups and decks
# ----------------------------------------------------------------------------
def test_setup_choice(tmp_path):
    with_buffer = tmp_path / "both.spice"
    with_buffer.write_text(".subckt pi6 a b\n.ends\n.subckt clk_buf a b\n.ends\n")
    without = tmp_path / "pi6.spice"
    without.write_text(".subckt pi6 a b\n.ends\n")
    assert pi_bench.choose_setup(False, with_buffer) == "buffer"
    assert pi_bench.choose_setup(False, without) == "capacitors"
    assert pi_bench.choose_setup(True, with_buffer) == "alone"
    assert pi_bench.choose_setup(True, without) == "alone"


def test_alone_deck_includes_and_loads_the_clock_buffer(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pi6 a b\n.ends\n")
    text = pi_bench.deck(corner_in(tmp_path, netlist), "alone")
    assert text.count(f".include {ROOT / 'spice' / 'clk_buf.spice'}") == 1
    assert "Xbuf outp outn ck ckb vbuf 0 clk_buf" in text
    assert "Coutp" not in text
    assert "wrdata pi_wave.txt v(outp) v(outn) v(src_cki)" in text


def test_alone_deck_keeps_a_netlist_clock_buffer(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pi6 a b\n.ends\n.subckt clk_buf a b\n.ends\n")
    text = pi_bench.deck(corner_in(tmp_path, netlist), "alone")
    assert "clk_buf.spice" not in text
    assert "Xbuf outp outn ck ckb vbuf 0 clk_buf" in text


def test_buffer_deck_reads_ck(tmp_path):
    text = pi_bench.deck(corner_in(tmp_path), "buffer")
    assert "clk_buf.spice" not in text
    assert "wrdata pi_wave.txt v(ck) v(cki) v(outp) v(outn)" in text


def test_bench_outside_signoff_exits_non_zero():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "pi_bench.py"), "--alone"],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "not started by signoff" in result.stderr
