# ============================================================================
# test_trim.py   code choice and readings of the impedance search
# ============================================================================
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import trim  # noqa: E402
from duffel.ngspice import SimulationError  # noqa: E402


# ----------------------------------------------------------------------------
# Thermometer lines
# ----------------------------------------------------------------------------
def test_thermometer_fills_from_line_zero():
    assert trim.thermometer(0, 5) == [0, 0, 0, 0, 0]
    assert trim.thermometer(3, 5) == [0, 0, 1, 1, 1]
    assert trim.thermometer(7, 7) == [1] * 7


def test_code_nodes_follow_the_port_order():
    assert trim.code_nodes(4, 5, "vdd", "0") == "0 vdd vdd vdd vdd"
    assert trim.code_nodes(6, 7, "on", "off") == "off on on on on on on"


def test_code_sources_go_through_the_source_resistance():
    lines = trim.code_sources("odt", 2, 5, 1.8).splitlines()
    assert lines[0] == "Vodt4 odt4_src 0 0.0"
    assert lines[1] == "Rodt4 odt4_src odt4 1000"
    assert lines[-2] == "Vodt0 odt0_src 0 1.8"
    assert len(lines) == 10


@pytest.mark.parametrize("code", [-1, 6, 2.0, True, None])
def test_thermometer_rejects_bad_codes(code):
    with pytest.raises(ValueError):
        trim.thermometer(code, 5)


# ----------------------------------------------------------------------------
# Nearest code
# ----------------------------------------------------------------------------
ODT = {1: 240.0, 2: 120.0, 3: 80.0, 4: 60.5, 5: 48.0}


def test_nearest_odt_in_both_orders():
    for readings in (ODT, dict(reversed(list(ODT.items())))):
        choice = trim.nearest(readings, 60.0)
        assert choice.code == 4
        assert choice.ohms == 60.5


def test_nearest_moves_with_the_corner():
    slow = {code: 1.25 * ohms for code, ohms in ODT.items()}
    fast = {code: 0.8 * ohms for code, ohms in ODT.items()}
    assert trim.nearest(slow, 60.0).code == 5
    assert trim.nearest(fast, 60.0).code == 3


def test_nearest_is_in_ohms_not_ratio():
    # 52.5 ohm is 7.5 below and 68 ohm is 8 above, but 68/60 is the smaller ratio
    assert trim.nearest({3: 68.0, 4: 52.5}, 60.0).code == 4
    assert trim.nearest({4: 52.5, 3: 68.0}, 60.0).code == 4


def test_tie_goes_to_the_smaller_code_in_both_orders():
    assert trim.nearest({3: 66.0, 4: 54.0}, 60.0).code == 3
    assert trim.nearest({4: 54.0, 3: 66.0}, 60.0).code == 3


def test_driver_judged_on_the_worse_side():
    readings = {5: (41.0, 47.0), 6: (36.0, 38.0), 7: (31.0, 33.0)}
    choice = trim.nearest(readings, 40.0)
    assert choice.code == 6
    assert choice.ohms == (36.0, 38.0)
    flipped = {code: (down, up) for code, (up, down) in reversed(list(readings.items()))}
    assert trim.nearest(flipped, 40.0).code == 6


@pytest.mark.parametrize("readings, target", [
    ({}, 60.0),
    ({4: math.nan}, 60.0),
    ({4: -60.0}, 60.0),
    ({4: 0.0}, 60.0),
    ({4: math.inf}, 60.0),
    ({4: "60"}, 60.0),
    ({4: ()}, 60.0),
    ({5: (41.0, math.nan)}, 40.0),
    ({0: 60.0}, 60.0),
    ({"4": 60.0}, 60.0),
    ({4: 60.0}, math.nan),
    ({4: 60.0}, 0.0),
])
def test_nearest_rejects_garbled_input(readings, target):
    with pytest.raises(ValueError):
        trim.nearest(readings, target)


# ----------------------------------------------------------------------------
# Readings from the logs
# ----------------------------------------------------------------------------
VDDQ = 1.8


def odt_log(ohms):
    drop = VDDQ * (1 - trim.ODT_LEVEL)
    return "\n".join(f"odt_current_{code} = {drop / value:.10e}" for code, value in ohms.items())


def driver_log(ohms):
    half = VDDQ * trim.DRIVER_LEVEL
    lines = [f"pullup_current_{code} = {half / up:.10e}" for code, (up, _) in ohms.items()]
    lines += [f"pulldown_current_{code} = {-half / down:.10e}" for code, (_, down) in ohms.items()]
    return "\n".join(lines)


def test_odt_readings_known_answer():
    ohms = {code: 240.0 / code for code in range(1, 6)}
    found = trim.odt_readings(odt_log(ohms), VDDQ)
    assert found == pytest.approx(ohms, rel=1e-9)


def test_driver_readings_known_answer():
    ohms = {code: (280.0 / code, 260.0 / code) for code in range(1, 8)}
    found = trim.driver_readings(driver_log(ohms), VDDQ)
    for code in ohms:
        assert found[code] == pytest.approx(ohms[code], rel=1e-9)


def test_missing_reading_fails():
    ohms = {code: 240.0 / code for code in range(1, 5)}
    with pytest.raises(SimulationError):
        trim.odt_readings(odt_log(ohms), VDDQ)


def test_reversed_current_fails():
    log = odt_log({code: 240.0 / code for code in range(1, 6)}).replace("odt_current_3 = ", "odt_current_3 = -")
    with pytest.raises(ValueError):
        trim.odt_readings(log, VDDQ)


def test_pulldown_sourcing_current_fails():
    ohms = {code: (280.0 / code, 260.0 / code) for code in range(1, 8)}
    log = driver_log(ohms).replace("pulldown_current_6 = -", "pulldown_current_6 = ")
    with pytest.raises(ValueError):
        trim.driver_readings(log, VDDQ)


def test_garbled_log_fails():
    with pytest.raises(SimulationError):
        trim.odt_readings("odt_current_1 = nonsense\n", VDDQ)


def test_describe_names_the_codes_and_the_stand_in():
    text = trim.describe(trim.Trim(4, 60.1), trim.Trim(6, (40.5, 38.0)))
    assert "ODT code 4 (60.1 ohm)" in text
    assert "driver code 6 (40.5 ohm up, 38.0 ohm down)" in text
    assert trim.CALIBRATION_NOTE in text
    with pytest.raises(ValueError):
        trim.describe()
