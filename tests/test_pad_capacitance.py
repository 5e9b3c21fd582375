# ============================================================================
# test_pad_capacitance.py   pad capacitance from the .ac admittance
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import pad_capacitance  # noqa: E402

GHZ = 1e9
FF = 1e-15


# ----------------------------------------------------------------------------
# Capacitance from admittance
# ----------------------------------------------------------------------------
def admittance(conductance, capacitance, frequency):
    return conductance + 2j * np.pi * frequency * capacitance


def test_capacitance_unit_drive():
    current = admittance(1 / 60, 300 * FF, GHZ)
    assert pad_capacitance.capacitance_from_admittance(GHZ, current, 1.0) == pytest.approx(300 * FF, rel=1e-9)


def test_capacitance_scaled_and_rotated_drive():
    voltage = 0.5 * np.exp(1j * np.pi / 6)
    current = admittance(1 / 60, 450 * FF, 2 * GHZ) * voltage
    assert pad_capacitance.capacitance_from_admittance(2 * GHZ, current, voltage) == pytest.approx(450 * FF, rel=1e-9)


def test_capacitance_ignores_conductance():
    low = pad_capacitance.capacitance_from_admittance(GHZ, admittance(1e-6, 200 * FF, GHZ), 1.0)
    high = pad_capacitance.capacitance_from_admittance(GHZ, admittance(1.0, 200 * FF, GHZ), 1.0)
    assert low == pytest.approx(high, rel=1e-9)


def test_capacitance_keeps_the_sign_of_an_inductive_load():
    current = 1 / 60 - 2j * np.pi * GHZ * 300 * FF
    assert pad_capacitance.capacitance_from_admittance(GHZ, current, 1.0) == pytest.approx(-300 * FF, rel=1e-9)


@pytest.mark.parametrize("frequency, current, voltage", [
    (GHZ, 1e-3j, 0.0),
    (GHZ, complex(np.nan, 1e-3), 1.0),
    (0.0, 1e-3j, 1.0),
    (-GHZ, 1e-3j, 1.0),
    (complex(GHZ, 1.0), 1e-3j, 1.0),
])
def test_capacitance_rejects_bad_input(frequency, current, voltage):
    with pytest.raises(ValueError):
        pad_capacitance.capacitance_from_admittance(frequency, current, voltage)


# ----------------------------------------------------------------------------
