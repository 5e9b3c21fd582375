# ============================================================================
# test_write_bench.py   schedule, window, launch delays and deck of the bench
# ============================================================================
import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import write_bench  # noqa: E402
from duffel import ngspice, stimulus, tx_delay, tx_schedule  # noqa: E402

NS = 1e-9
CASES = ROOT / "tests" / "cases"
CORNER = ngspice.Corner("typical", "tt", 1.8, 1.8, 27, 1, Path("header.spice"),
                        Path("cells.spice"), Path("run"))


@pytest.fixture(scope="module")
def gearbox(tmp_path_factory):
    burst = write_bench.burst_schedule()
    return burst, tx_schedule.run(burst.words, tmp_path_factory.mktemp("gearbox"))


# ----------------------------------------------------------------------------
# Schedule and window
# ----------------------------------------------------------------------------
def test_burst_schedule():
    burst = write_bench.burst_schedule()
    slots = [slot for slot, _ in burst.words]
    assert slots == ["preamble", "data", "post", "preamble", "data", "data", "data", "post"]
    spaced = write_bench.burst_schedule(idle=2)
    assert [slot for slot, _ in spaced.words][2:5] == ["post", "none", "none"]
    assert burst.bits.size == 128 >= write_bench.MINIMUM_BITS
    assert burst.bursts == [(0, 32), (32, 64), (64, 96), (96, 128)]
    assert np.array_equal(burst.bits, stimulus.prbs7(128))


def test_window_of_the_gearbox_run(gearbox):
    burst, schedule = gearbox
    frame = write_bench.window(schedule, burst.bits)
    assert frame.data_slots.size == 128
    # the single word, then three words back to back
    gaps = np.diff(frame.data_slots)
    assert np.count_nonzero(gaps != 1) == 1
    # four strobe edges a data nibble, the first rising from the preamble
    assert frame.sent_slots.size == 128
    assert frame.sent_rising[0] and frame.sent_rising.tolist()[:4] == [True, False] * 2
    assert np.array_equal(frame.sent_slots, frame.data_slots)
    assert schedule.dqs_oe[frame.first - 1 + write_bench.LEAD_CYCLES] == 0
    assert schedule.dqs_oe[frame.first + write_bench.LEAD_CYCLES] == 1


def test_window_refuses_other_data(gearbox):
    burst, schedule = gearbox
    other = burst.bits.copy()
    other[17] ^= 1
    with pytest.raises(ngspice.SimulationError):
        write_bench.window(schedule, other)
    broken = schedule._replace(dqs_b=schedule.dqs.copy())
    with pytest.raises(ngspice.SimulationError):
        write_bench.window(broken, burst.bits)


# ----------------------------------------------------------------------------
# Launch delays
# ----------------------------------------------------------------------------
def test_delays_from_the_table(monkeypatch):
    monkeypatch.setattr(tx_delay, "TABLE", CASES / "tx_output_delay_sample.txt")
    found = write_bench.delays(CORNER)
    assert found["data"] == pytest.approx(0.311 * NS)
    assert found["dqs"] == pytest.approx(0.305 * NS)
    assert found["dqs_b"] == pytest.approx(0.305 * NS)     # no strobe_b row at typical
    assert found["oe"] == pytest.approx(0.298 * NS)
    assert found["dqs_oe"] == pytest.approx(0.300 * NS)
    slow = dataclasses.replace(CORNER, name="slow")
    assert write_bench.delays(slow)["dqs_b"] == pytest.approx(0.690 * NS)


def test_missing_table_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(tx_delay, "TABLE", tmp_path / "tx_output_delay.txt")
    with pytest.raises(ValueError):
        write_bench.delays(CORNER)


def test_missing_corner_fails(monkeypatch):
    monkeypatch.setattr(tx_delay, "TABLE", CASES / "tx_output_delay_sample.txt")
    fast = dataclasses.replace(CORNER, name="fast")
    with pytest.raises(ValueError):
        write_bench.delays(fast)


def test_no_typed_clock_to_q():
    assert not hasattr(write_bench, "CLOCK_TO_Q")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def test_sources_launch_each_cycle_after_its_edge(gearbox):
    burst, schedule = gearbox
    frame = write_bench.window(schedule, burst.bits)
    launch = {"data": 0.62 * NS, "dqs": 0.5 * NS, "dqs_b": 0.5 * NS, "oe": 0.3 * NS,
              "dqs_oe": 0.4 * NS}
    text = write_bench.logic_sources(CORNER, schedule, frame, launch)
    lines = {line.split()[0]: line for line in text.replace("\n+", " ").splitlines()}
    time, value = stimulus.parse_pwl(lines["Voe"])
    # OE first rises in the cycle after the first data nibble
    first_data = frame.data_slots[0] // 4
    rise = time[np.nonzero(np.diff(value) > 0)[0][0]:][:2].mean()
    assert rise == pytest.approx((first_data + 2) * 2 * NS + 0.3 * NS, abs=1e-12)
    time, value = stimulus.parse_pwl(lines["Vdqs_oe"])
    rise = time[np.nonzero(np.diff(value) > 0)[0][0]:][:2].mean()
    assert rise == pytest.approx((first_data + 1) * 2 * NS + 0.4 * NS, abs=1e-12)


def test_deck_sets_the_driver_code_and_leaves_the_odt_off(gearbox):
    burst, schedule = gearbox
    frame = write_bench.window(schedule, burst.bits)
    launch = dict.fromkeys(write_bench.GROUPS, 0.3 * NS)
    text = write_bench.deck(CORNER, schedule, frame, launch, 100 * NS, 5)
    assert ("Xslice d0 d1 d2 d3 q0 q1 q2 q3 qb0 qb1 qb2 qb3 tclk cki ckib ckq ckqb oe dqs_oe\n"
            "+ vss vss vdd vdd vdd vdd vdd vss vss vss vss vss\n") in text
    assert text.count(" channel\n") == 3
    assert text.count("dram_term\n") == 3
