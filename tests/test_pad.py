# ============================================================================
# test_pad.py   known-answer tests of the pad bench measurements
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import pad_bench  # noqa: E402
from duffel import ngspice  # noqa: E402

GHZ = 1e9
FF = 1e-15
VDDQ = 1.8


# ----------------------------------------------------------------------------
# Capacitance from admittance
# ----------------------------------------------------------------------------
def admittance(conductance, capacitance, frequency):
    return conductance + 2j * np.pi * frequency * capacitance


def test_capacitance_unit_drive():
    current = admittance(1 / 60, 300 * FF, GHZ)
    assert pad_bench.capacitance_from_admittance(GHZ, current, 1.0) == pytest.approx(300 * FF, rel=1e-9)


def test_capacitance_scaled_and_rotated_drive():
    voltage = 0.5 * np.exp(1j * np.pi / 6)
    current = admittance(1 / 60, 450 * FF, 2 * GHZ) * voltage
    assert pad_bench.capacitance_from_admittance(2 * GHZ, current, voltage) == pytest.approx(450 * FF, rel=1e-9)


def test_capacitance_ignores_conductance():
    low = pad_bench.capacitance_from_admittance(GHZ, admittance(1e-6, 200 * FF, GHZ), 1.0)
    high = pad_bench.capacitance_from_admittance(GHZ, admittance(1.0, 200 * FF, GHZ), 1.0)
    assert low == pytest.approx(high, rel=1e-9)


def test_capacitance_keeps_the_sign_of_an_inductive_load():
    current = 1 / 60 - 2j * np.pi * GHZ * 300 * FF
    assert pad_bench.capacitance_from_admittance(GHZ, current, 1.0) == pytest.approx(-300 * FF, rel=1e-9)


@pytest.mark.parametrize("frequency, current, voltage", [
    (GHZ, 1e-3j, 0.0),
    (GHZ, complex(np.nan, 1e-3), 1.0),
    (0.0, 1e-3j, 1.0),
    (-GHZ, 1e-3j, 1.0),
    (complex(GHZ, 1.0), 1e-3j, 1.0),
])
def test_capacitance_rejects_bad_input(frequency, current, voltage):
    with pytest.raises(ValueError):
        pad_bench.capacitance_from_admittance(frequency, current, voltage)


# ----------------------------------------------------------------------------
# Termination resistance
# ----------------------------------------------------------------------------
SWEEP = np.linspace(0.4 * VDDQ, VDDQ, 61)


def test_termination_linear_resistor():
    current = (VDDQ - SWEEP) / 60
    resistance = pad_bench.termination_resistance(VDDQ, SWEEP, current, 0.01 * VDDQ)
    assert len(resistance) == 60
    assert np.allclose(resistance, 60)


def test_termination_nonlinear_extremes_in_both_orders():
    ohms = 55 + 10 * (VDDQ - SWEEP) / (0.6 * VDDQ)
    current = (VDDQ - SWEEP) / ohms
    for pad, amps in [(SWEEP, current), (SWEEP[::-1], current[::-1])]:
        resistance = pad_bench.termination_resistance(VDDQ, pad, amps, 0.01 * VDDQ)
        assert np.min(resistance) == pytest.approx(55 + 10 / 60, rel=1e-6)
        assert np.max(resistance) == pytest.approx(65, rel=1e-9)


def test_termination_rejects_reversed_current():
    with pytest.raises(ValueError):
        pad_bench.termination_resistance(VDDQ, SWEEP, -(VDDQ - SWEEP) / 60, 0.01 * VDDQ)


@pytest.mark.parametrize("pad, current", [
    (SWEEP, (VDDQ - SWEEP[:-1]) / 60),
    (np.full(5, VDDQ), np.zeros(5)),
    (SWEEP, np.where(SWEEP > 1.0, np.nan, (VDDQ - SWEEP) / 60)),
    (SWEEP.reshape(1, -1), ((VDDQ - SWEEP) / 60).reshape(1, -1)),
])
def test_termination_rejects_bad_sweeps(pad, current):
    with pytest.raises(ValueError):
        pad_bench.termination_resistance(VDDQ, pad, current, 0.01 * VDDQ)


# ----------------------------------------------------------------------------
# Driver output resistance
# ----------------------------------------------------------------------------
def test_output_pullup_and_pulldown():
    half = VDDQ / 2
    assert pad_bench.output_resistance(VDDQ, half, half / 40) == pytest.approx(40, rel=1e-12)
    assert pad_bench.output_resistance(0.0, half, -half / 38) == pytest.approx(38, rel=1e-12)


@pytest.mark.parametrize("rail, pad, current", [
    (VDDQ, VDDQ / 2, -0.9 / 40),
    (0.0, VDDQ / 2, 0.9 / 40),
    (VDDQ, VDDQ / 2, 0.0),
    (VDDQ / 2, VDDQ / 2, 1e-3),
    (VDDQ, np.nan, 1e-3),
])
def test_output_rejects_wrong_direction_and_garbage(rail, pad, current):
    with pytest.raises(ValueError):
        pad_bench.output_resistance(rail, pad, current)


# ----------------------------------------------------------------------------
# Kickback and leakage
# ----------------------------------------------------------------------------
def test_kickback_takes_the_larger_side():
    assert pad_bench.kickback(1.26, 1.261, 1.257) == pytest.approx(0.003, rel=1e-9)
    assert pad_bench.kickback(1.26, 1.264, 1.259) == pytest.approx(0.004, rel=1e-9)


@pytest.mark.parametrize("rest, top, bottom", [(1.26, 1.257, 1.261), (np.nan, 1.261, 1.257)])
def test_kickback_rejects_bad_extremes(rest, top, bottom):
    with pytest.raises(ValueError):
        pad_bench.kickback(rest, top, bottom)


def test_leakage_magnitude_of_either_sign():
    assert pad_bench.peak_leakage([1e-9, -5e-9, 2e-9]) == pytest.approx(5e-9)
    assert pad_bench.peak_leakage([-1e-9, 4e-9]) == pytest.approx(4e-9)


@pytest.mark.parametrize("current", [[], [1e-9, np.nan], [[1e-9, 2e-9]]])
def test_leakage_rejects_bad_sweeps(current):
    with pytest.raises(ValueError):
        pad_bench.peak_leakage(current)


# ----------------------------------------------------------------------------
# Code lines in the decks
# ----------------------------------------------------------------------------
CORNER = ngspice.Corner("typical", "tt", 1.8, 1.8, 27, 1, Path("header.spice"),
                        Path("cells.spice"), Path("run"))


def test_pad_legs_on_from_t0():
    assert pad_bench.pad(4) == "XPAD pad out 0 vdd vdd vdd vdd vddq 0 dq_pad\n"
    assert pad_bench.pad(0) == "XPAD pad out 0 0 0 0 0 vddq 0 dq_pad\n"


def test_driver_segments_on_from_s0():
    assert pad_bench.driver("oe", 5) == "XDRV din oe 0 0 oe_high oe_high oe_high oe_high oe_high pad vddq vdd 0 dq_drv\n"


def test_decks_carry_the_codes():
    assert "XPAD pad out 0 0 code code code vddq 0 dq_pad" in pad_bench.termination_deck(CORNER, 3)
    assert "XPAD pad out vdd vdd vdd vdd vdd vddq 0 dq_pad" in pad_bench.capacitance_deck(CORNER, 5)
    edges = pad_bench.edge_deck(CORNER, 7)
    assert "XPAD pad out 0 0 0 0 0 vddq 0 dq_pad" in edges
    assert "XDRV din oe " + " ".join(["oe_high"] * 7) in edges
