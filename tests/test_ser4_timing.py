# ============================================================================
# test_ser4_timing.py   setup and hold search of ser4's input register
# ============================================================================
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import ser4_timing  # noqa: E402
from duffel import ngspice, stimulus  # noqa: E402

PS = 1e-12
CORNER = SimpleNamespace(name="typical", vdd=1.8, header=Path("header.spice"),
                         netlist=Path("cells.spice"), folder=Path("unused"))


def register(limits, pin_shift=2 * PS):
    """A stand-in register that captures when the offset is at least its limit."""
    def trial(corner, kind, offset, index):
        return offset >= limits[kind], offset + pin_shift
    return trial


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
def test_search_finds_each_limit(monkeypatch):
    limits = {"setup": -26.9 * PS, "hold": 115.8 * PS}
    monkeypatch.setattr(ser4_timing, "trial", register(limits))
    setup = ser4_timing.search(CORNER, "setup")
    hold = ser4_timing.search(CORNER, "hold")
    assert setup == pytest.approx(-24.9 * PS, abs=0.5 * PS)
    assert hold == pytest.approx(117.8 * PS, abs=0.5 * PS)


def test_search_keeps_the_passing_side(monkeypatch):
    monkeypatch.setattr(ser4_timing, "trial", register({"setup": 40 * PS}, pin_shift=0.0))
    assert ser4_timing.search(CORNER, "setup") >= 40 * PS


def test_register_that_always_passes(monkeypatch):
    monkeypatch.setattr(ser4_timing, "trial", register({"hold": -2e-9}))
    with pytest.raises(ngspice.SimulationError, match="wrong side"):
        ser4_timing.search(CORNER, "hold")


def test_register_that_never_captures(monkeypatch):
    monkeypatch.setattr(ser4_timing, "trial", register({"setup": 2e-9}))
    with pytest.raises(ngspice.SimulationError, match="fails 1 ns"):
        ser4_timing.search(CORNER, "setup")


# ----------------------------------------------------------------------------
# One trial
# ----------------------------------------------------------------------------
def measured(monkeypatch, clock_edge, data_change, captured):
    log = (f"clock_edge = {clock_edge:e}\ndata_change = {data_change:e}\n"
           f"captured = {captured:e}\n")
    monkeypatch.setattr(ngspice, "run", lambda deck, name, folder: log)


def test_setup_offset_counts_before_the_edge(monkeypatch):
    measured(monkeypatch, 6.0e-9, 5.9e-9, 1.79)
    passed, offset = ser4_timing.trial(CORNER, "setup", 100 * PS, 0)
    assert passed
    assert offset == pytest.approx(100 * PS)


def test_hold_offset_counts_after_the_edge(monkeypatch):
    measured(monkeypatch, 6.0e-9, 6.1e-9, 1.79)
    passed, offset = ser4_timing.trial(CORNER, "hold", 100 * PS, 0)
    assert passed
    assert offset == pytest.approx(100 * PS)


def test_a_low_register_fails(monkeypatch):
    measured(monkeypatch, 6.0e-9, 5.9e-9, 0.9)
    passed, _ = ser4_timing.trial(CORNER, "setup", 100 * PS, 0)
    assert not passed


def test_unresolved_measure_fails(monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda deck, name, folder: "clock_edge = 6e-9\n")
    with pytest.raises(ngspice.SimulationError, match="did not resolve"):
        ser4_timing.trial(CORNER, "setup", 100 * PS, 0)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def data_wave(deck):
    line = deck[deck.index("Vd0"):deck.index("Rd0")]
    return stimulus.parse_pwl(line)


def crossing(times, values, level):
    index = np.flatnonzero(np.diff(np.sign(values - level)))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def test_setup_deck_rises_before_the_edge():
    times, values = data_wave(ser4_timing.deck(CORNER, "setup", 150 * PS))
    edge = ser4_timing.EDGE_UNDER_TEST * ser4_timing.TCLK_PERIOD
    assert values[0] == 0 and values[-1] == pytest.approx(1.8)
    assert crossing(times, values, 0.9) == pytest.approx(edge - 150 * PS, abs=0.1 * PS)


def test_hold_deck_falls_after_the_edge():
    times, values = data_wave(ser4_timing.deck(CORNER, "hold", 150 * PS))
    edge = ser4_timing.EDGE_UNDER_TEST * ser4_timing.TCLK_PERIOD
    assert values[0] == pytest.approx(1.8) and values[-1] == 0
    assert crossing(times, values, 0.9) == pytest.approx(edge + 150 * PS, abs=0.1 * PS)
    assert re.search(r"find v\(xser\.reg0\) at=", ser4_timing.deck(CORNER, "hold", 0.0))
