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
# Rows of tests/cases/tx_output_delay_sample.txt, which has no strobe_b row
# at typical and no fast rows.
DELAYS = {("typical", "data"): (0.311, 0.152), ("typical", "strobe"): (0.305, 0.149),
          ("typical", "oe"): (0.298, 0.140), ("typical", "strobe_oe"): (0.300, 0.141),
          ("slow", "data"): (0.702, 0.344), ("slow", "strobe"): (0.688, 0.340),
          ("slow", "strobe_b"): (0.690, 0.341), ("slow", "oe"): (0.660, 0.322),
          ("slow", "strobe_oe"): (0.671, 0.330)}


def table_reader(corner_name, group):
    if (corner_name, group) not in DELAYS:
        raise LookupError(f"no row {corner_name} {group}")
    return DELAYS[(corner_name, group)]


def test_delays_take_each_group_at_its_maximum(monkeypatch):
    monkeypatch.setattr(tx_delay, "output_delay", table_reader)
    monkeypatch.setitem(DELAYS, ("typical", "strobe_b"), (0.307, 0.150))
    found = write_bench.delays(CORNER)
    assert found["dqs_b"] == pytest.approx(0.307 * NS)
    assert found["data"] == pytest.approx(0.311 * NS)
    assert found["dqs"] == pytest.approx(0.305 * NS)
    assert found["oe"] == pytest.approx(0.298 * NS)
    assert found["dqs_oe"] == pytest.approx(0.300 * NS)
    slow = dataclasses.replace(CORNER, name="slow")
    assert write_bench.delays(slow)["dqs_b"] == pytest.approx(0.690 * NS)
    assert write_bench.delays(slow)["dqs"] == pytest.approx(0.688 * NS)


def test_missing_complement_group_fails(monkeypatch):
    monkeypatch.setattr(tx_delay, "output_delay", table_reader)
    with pytest.raises(LookupError):
        write_bench.delays(CORNER)     # no strobe_b row at typical


def test_missing_corner_fails(monkeypatch):
    monkeypatch.setattr(tx_delay, "output_delay", table_reader)
    with pytest.raises(LookupError):
        write_bench.delays(dataclasses.replace(CORNER, name="fast"))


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
    # OE first rises with the first data nibble, a cycle after the preamble's
    first_data = frame.data_slots[0] // 4
    rise = time[np.nonzero(np.diff(value) > 0)[0][0]:][:2].mean()
    assert rise == pytest.approx((first_data + 1) * 2 * NS + 0.3 * NS, abs=1e-12)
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


# ----------------------------------------------------------------------------
# Figures on pin waves drawn from the schedule
# ----------------------------------------------------------------------------
UI = write_bench.UI
PS = 1e-12
LOW, HIGH = 0.72, 1.80
LATENCY = 5.1 * NS


def linear_wave(levels, origin, time):
    """Linear 100 ps (20 to 80 %) edges between LEVELS[s], slot s from ORIGIN."""
    levels = np.asarray(levels, dtype=float)
    edges = [(origin + index * UI, levels[index])
             for index in np.nonzero(np.diff(levels))[0] + 1]
    points = stimulus.edge_points(levels[0], edges, 100 * PS)
    times = np.array([point[0] for point in points] + [time[-1] + UI])
    values = np.array([point[1] for point in points] + [points[-1][1]])
    return np.interp(time, times, values)


def pin_waves(burst, frame, schedule, strobe_shift=0.0):
    count = 4 * (frame.stop - frame.first)
    time = np.arange(0.0, (frame.stop - frame.first + 1) * 2 * NS, 1 * PS)
    origin = write_bench.TCLK_PERIOD + LATENCY

    dq = np.full(count, HIGH)
    dqs = np.full(count, HIGH)
    dqsb = np.full(count, HIGH)
    stream = tx_schedule.serial(schedule.dqs[frame.first:frame.stop])
    slots = frame.data_slots
    breaks = np.nonzero(np.diff(slots) != 1)[0]
    for start, stop in zip(np.concatenate([[slots[0]], slots[breaks + 1]]),
                           np.concatenate([slots[breaks], [slots[-1]]]) + 1):
        dq[start - 4:stop + 4] = LOW
        driven = slice(start - 6, stop + 2)
        dqs[driven] = np.where(stream[driven] == 1, HIGH, LOW)
        dqsb[driven] = np.where(stream[driven] == 1, LOW, HIGH)
    dq[slots] = np.where(burst.bits == 1, HIGH, LOW)

    strobe_origin = origin + UI / 2 + strobe_shift
    return time, {"pin": linear_wave(dq, origin, time),
                  "pin_dqs": linear_wave(dqs, strobe_origin, time),
                  "pin_dqsb": linear_wave(dqsb, strobe_origin, time)}


def test_figures_of_a_centred_strobe(gearbox):
    burst, schedule = gearbox
    frame = write_bench.window(schedule, burst.bits)
    time, waves = pin_waves(burst, frame, schedule)
    found, summary = write_bench.figures(time, waves, burst, frame, CORNER)
    assert found["bit_errors"] == 0 and found["bits_compared"] == 128
    assert found["first_last_errors"] == 0
    assert found["latency_ns"] == pytest.approx(LATENCY / NS, abs=0.002)
    assert found["driven_lead_ps"] == pytest.approx(4 * UI / PS, abs=2)
    assert found["driven_trail_ps"] == pytest.approx(4 * UI / PS, abs=2)
    assert found["strobe_edges_sent"] == found["strobe_edges"] == 128
    assert found["strobe_edge_errors"] == 0
    assert found["strobe_margin_ps"] == pytest.approx(250, abs=3)
    assert found["strobe_skew_ps"] == pytest.approx(0, abs=2)
    assert found["strobe_pair_skew_ps"] == pytest.approx(0, abs=1)
    assert len(summary["crossings"]) == 128


@pytest.mark.parametrize("shift", [-90 * PS, 120 * PS])
def test_figures_of_an_offset_strobe(gearbox, shift):
    burst, schedule = gearbox
    frame = write_bench.window(schedule, burst.bits)
    time, waves = pin_waves(burst, frame, schedule, strobe_shift=shift)
    found, _ = write_bench.figures(time, waves, burst, frame, CORNER)
    assert found["strobe_edge_errors"] == 0
    assert found["strobe_margin_ps"] == pytest.approx(250 - abs(shift) / PS, abs=3)
    assert found["strobe_skew_ps"] == pytest.approx(shift / PS, abs=2)


def test_figures_of_a_strobe_one_bit_late(gearbox):
    burst, schedule = gearbox
    frame = write_bench.window(schedule, burst.bits)
    time, waves = pin_waves(burst, frame, schedule, strobe_shift=UI)
    found, _ = write_bench.figures(time, waves, burst, frame, CORNER)
    assert found["strobe_edge_errors"] == 2 * 128
    assert found["strobe_margin_ps"] == pytest.approx(250, abs=3)
