# ============================================================================
# test_stimulus.py   PRBS generators and PWL writers
# ============================================================================
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from duffel import stimulus  # noqa: E402


def bits_of(text):
    return np.array([int(character) for character in text], dtype=np.uint8)


def crossings(time, value, level, rising):
    """Linear-interpolated times where VALUE passes LEVEL in one direction."""
    above = value > level
    found = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for index in found:
        if above[index + 1] == rising:
            fraction = (level - value[index]) / (value[index + 1] - value[index])
            times.append(time[index] + fraction * (time[index + 1] - time[index]))
    return np.array(times)


# ----------------------------------------------------------------------------
# PRBS
# ----------------------------------------------------------------------------
def test_prbs7_first_bits_from_all_ones():
    assert np.array_equal(stimulus.prbs7(16), bits_of("0000001000001100"))


def test_prbs15_first_bits_from_all_ones():
    expected = bits_of("00000000000000100000000000001100")
    assert np.array_equal(stimulus.prbs15(32), expected)


def test_prbs7_period_and_balance():
    bits = stimulus.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert not np.array_equal(bits[:126], bits[1:127])
    assert int(bits[:127].sum()) == 64
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


def test_prbs15_period_and_balance():
    period = 2 ** 15 - 1
    bits = stimulus.prbs15(2 * period + 10)
    assert np.array_equal(bits[:period], bits[period:2 * period])
    for divisor in (7 * 31, 7 * 151, 31 * 151):
        assert not np.array_equal(bits[:200], bits[divisor:divisor + 200])
    assert int(bits[:period].sum()) == 2 ** 14
    assert np.array_equal(bits[15:], bits[1:-14] ^ bits[:-15])


def test_seed_shifts_the_sequence():
    reference = stimulus.prbs7(300)
    for seed, shift in ((0x0C, 16), (0x73, 112)):
        assert np.array_equal(stimulus.prbs7(100, seed), reference[shift:shift + 100])


def test_neighbour_seeds_are_far_apart():
    reference = stimulus.prbs7(254)
    shifts = []
    for seed in stimulus.NEIGHBOUR_SEEDS:
        pattern = stimulus.prbs7(20, seed)
        shifts.append(next(shift for shift in range(127)
                           if np.array_equal(reference[shift:shift + 20], pattern)))
    assert len(set(shifts)) == 7
    assert min(min(shift, 127 - shift) for shift in shifts) >= 15


def test_bad_prbs_requests_raise():
    with pytest.raises(stimulus.StimulusError):
        stimulus.prbs7(10, seed=0)
    with pytest.raises(stimulus.StimulusError):
        stimulus.prbs7(10, seed=0x80)
    with pytest.raises(stimulus.StimulusError):
        stimulus.prbs(9, 10)


# ----------------------------------------------------------------------------
# NRZ
# ----------------------------------------------------------------------------
def test_nrz_levels_edges_and_crossings():
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    ui, edge, delay = 500e-12, 80e-12, 1e-9
    text = stimulus.nrz_source("Vdq", "source", 0, bits, ui, edge, 0.2, 1.6, delay)
    assert text.startswith("Vdq source 0 PWL(")
    time, value = stimulus.parse_pwl(text)

    middles = delay + (np.arange(len(bits)) + 0.5) * ui
    assert np.allclose(np.interp(middles, time, value), np.where(np.array(bits) == 1, 1.6, 0.2))

    rises = crossings(time, value, 0.9, rising=True)
    falls = crossings(time, value, 0.9, rising=False)
    assert np.allclose(rises, delay + np.array([1, 4, 7]) * ui, atol=1e-15)
    assert np.allclose(falls, delay + np.array([3, 5]) * ui, atol=1e-15)

    fine = np.linspace(delay + 0.5 * ui, delay + 1.5 * ui, 100001)
    ramp = np.interp(fine, time, value)
    twenty = crossings(fine, ramp, 0.2 + 0.2 * 1.4, rising=True)[0]
    eighty = crossings(fine, ramp, 0.2 + 0.8 * 1.4, rising=True)[0]
    assert eighty - twenty == pytest.approx(edge, rel=1e-3)


def test_nrz_idle_level_before_start():
    time, value = stimulus.parse_pwl(
        stimulus.nrz_source("V1", "a", 0, [1, 1, 0], 500e-12, 50e-12, 0, 1.8, 2e-9, idle=0.9))
    assert np.interp(1e-9, time, value) == pytest.approx(0.9)
    assert np.interp(2.25e-9, time, value) == pytest.approx(1.8)
    assert time[-1] == pytest.approx(3.5e-9)


def test_bad_nrz_requests_raise():
    with pytest.raises(stimulus.StimulusError):
        stimulus.nrz_source("V1", "a", 0, [0, 2, 1], 500e-12, 80e-12, 0, 1.8)
    with pytest.raises(stimulus.StimulusError):
        stimulus.nrz_source("V1", "a", 0, [], 500e-12, 80e-12, 0, 1.8)
    with pytest.raises(stimulus.StimulusError):
        stimulus.nrz_source("V1", "a", 0, [0, 1], 500e-12, 400e-12, 0, 1.8)
    with pytest.raises(stimulus.StimulusError):
        stimulus.parse_pwl("PWL(0 0 1n)")


# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
def clock_edges(text, rising=True):
    time, value = stimulus.parse_pwl(text)
    return crossings(time, value, 1.2, rising)


def test_quadrature_phases_without_jitter():
    text = stimulus.quadrature_clock_sources(["c0", "c90", "c180", "c270"], 10, 0.9, 1.5,
                                             jitter=0.0)
    lines = text.split("\nV")
    assert len(lines) == 4
    rises = [clock_edges(line) for line in lines]
    falls = [clock_edges(line, rising=False) for line in lines]
    assert np.allclose(rises[1][:5], 250e-12 + np.arange(5) * 1e-9, atol=1e-15)
    assert np.allclose(rises[2][:5], 500e-12 + np.arange(5) * 1e-9, atol=1e-15)
    assert np.allclose(rises[3][:5], 750e-12 + np.arange(5) * 1e-9, atol=1e-15)
    assert np.allclose(falls[0][:5], 500e-12 + np.arange(5) * 1e-9, atol=1e-15)
    assert np.allclose(rises[0][:5], np.arange(5) * 1e-9, atol=1e-15)
    time, value = stimulus.parse_pwl(lines[0])
    assert value[0] == pytest.approx(1.2)


def test_clock_jitter_is_seeded_and_one_ps_rms():
    nodes = ["c0", "c90", "c180", "c270"]
    first = stimulus.quadrature_clock_sources(nodes, 1000, 0.9, 1.5, seed=7)
    again = stimulus.quadrature_clock_sources(nodes, 1000, 0.9, 1.5, seed=7)
    other = stimulus.quadrature_clock_sources(nodes, 1000, 0.9, 1.5, seed=8)
    assert first == again
    assert first != other

    deviations = []
    for index, line in enumerate(first.split("\nV")):
        rises = clock_edges(line)[1:-1]
        nominal = index * 250e-12 + np.round((rises - index * 250e-12) / 1e-9) * 1e-9
        deviations.append(rises - nominal)
    deviations = np.concatenate(deviations)
    assert deviations.size > 3900
    assert np.std(deviations) == pytest.approx(1e-12, rel=0.06)
    assert abs(np.mean(deviations)) < 0.1e-12
    assert np.corrcoef(deviations[:-1], deviations[1:])[0, 1] < 0.1


def test_bad_clock_requests_raise():
    with pytest.raises(stimulus.StimulusError):
        stimulus.quadrature_clock_sources(["a", "b", "c"], 10, 0, 1.8)
    with pytest.raises(stimulus.StimulusError):
        stimulus.clock_source("V1", "a", 0, 1e-9, 400e-12, 0, 1.8, 10)
    with pytest.raises(stimulus.StimulusError):
        stimulus.clock_source("V1", "a", 0, 1e-9, 80e-12, 0, 1.8, 10, jitter=1e-12)


# ----------------------------------------------------------------------------
# Neighbour ODT currents
# ----------------------------------------------------------------------------
def test_neighbour_odt_current_when_low():
    patterns = stimulus.neighbour_patterns(40)
    text = stimulus.neighbour_odt_subckt(patterns, 500e-12, delay=1e-9)
    assert text.startswith(".subckt neighbours_vddq VDDQ RETURN active=1")
    assert text.rstrip().endswith(".ends neighbours_vddq")
    sources = text.split("\nVodt")[1:]
    assert len(sources) == 7
    middles = 1e-9 + (np.arange(40) + 0.5) * 500e-12
    for bits, source in zip(patterns, sources):
        time, current = stimulus.parse_pwl(source)
        assert np.allclose(np.interp(middles, time, current), np.where(bits == 0, 18e-3, 0.0))
    assert text.count("VDDQ RETURN odt") == 7
    assert text.count("{active}") == 7


def test_neighbour_odt_needs_patterns():
    with pytest.raises(stimulus.StimulusError):
        stimulus.neighbour_odt_subckt([], 500e-12)


# ----------------------------------------------------------------------------
# ngspice reads the PWL
# ----------------------------------------------------------------------------
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_ngspice_reads_a_long_pwl(tmp_path):
    bits = stimulus.prbs7(2000)
    source = stimulus.nrz_source("Vdq", "dq", 0, bits, 500e-12, 80e-12, 0, 1.8)
    deck = f"""pwl read back
{source}
Rload dq 0 1k
.control
tran 10p 1000n
meas tran late find v(dq) at=999.75n
.endc
.end
"""
    (tmp_path / "deck.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    value = [line for line in result.stdout.splitlines() if line.startswith("late")]
    assert value, result.stdout + result.stderr
    assert float(value[0].split("=")[1]) == pytest.approx(1.8 * bits[-1], abs=1e-6)
