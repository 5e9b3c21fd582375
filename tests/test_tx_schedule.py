# ============================================================================
# test_tx_schedule.py   gearbox schedule from Icarus
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import stimulus, tx_schedule  # noqa: E402

CASES = ROOT / "tests" / "cases"
SAMPLE = (CASES / "tx_schedule_sample.log").read_text()


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
def test_reader_known_answer():
    found = tx_schedule.parse(SAMPLE)
    assert len(found.oe) == 8
    # printed D3 first, stored D0 first
    assert found.data[2].tolist() == [0, 0, 0, 1]
    assert found.data[3].tolist() == [1, 1, 1, 0]
    assert found.dqs[2].tolist() == [1, 0, 1, 0]
    assert found.dqs_b[2].tolist() == [0, 1, 0, 1]
    assert found.oe.tolist() == [0, 0, 0, 1, 1, 1, 1, 0]
    assert found.dqs_oe.tolist() == [0, 1, 1, 1, 1, 1, 1, 0]


def test_serial_order_and_edges():
    found = tx_schedule.parse(SAMPLE)
    stream = tx_schedule.serial(found.dqs)
    assert stream[8:12].tolist() == [1, 0, 1, 0]
    slots, values = tx_schedule.edges(stream)
    assert slots.tolist() == [8, 9, 10, 11, 12, 13, 14, 15]
    assert values.tolist() == [1, 0, 1, 0, 1, 0, 1, 0]


@pytest.mark.parametrize("change", [
    ("tx 3 0111 0101 1010 1 1", "tx 3 0111 0101 1010 1"),        # missing field
    ("tx 3 0111", "tx 4 0111"),                                  # cycle out of order
    ("tx_schedule end 8 cycles", "tx_schedule end 9 cycles"),    # count differs
    ("tx_schedule end 8 cycles\n", ""),                          # no end line
    ("tx_schedule cycle data dqs dqs_b oe dqs_oe\n", ""),        # no header
    ("tx 5 0000", "tx 5 00x0"),                                  # unknown bit
    ("tx 6 0000 0000 1111 1 1", "WARNING: something odd"),       # stray line
])
def test_reader_refuses_garbled_output(change):
    old, new = change
    assert old in SAMPLE
    with pytest.raises(tx_schedule.ScheduleError):
        tx_schedule.parse(SAMPLE.replace(old, new, 1))


def test_reader_refuses_empty_output():
    with pytest.raises(tx_schedule.ScheduleError):
        tx_schedule.parse("")


def test_schedule_text_and_word_order():
    bits = np.zeros(32, int)
    bits[0] = 1
    assert tx_schedule.word_from_bits(bits) == 1
    bits = np.zeros(32, int)
    bits[31] = 1
    assert tx_schedule.word_from_bits(bits) == 0x80000000
    text = tx_schedule.schedule_text([("preamble", 0), ("data", 0x12345678), ("post", 0)])
    assert text.split() == ["100000000", "212345678", "300000000"]
    with pytest.raises(tx_schedule.ScheduleError):
        tx_schedule.schedule_text([("burst", 0)])
    with pytest.raises(tx_schedule.ScheduleError):
        tx_schedule.schedule_text([])
    with pytest.raises(tx_schedule.ScheduleError):
        tx_schedule.word_from_bits(np.zeros(31, int))


# ----------------------------------------------------------------------------
# Icarus run of tx_gearbox
# ----------------------------------------------------------------------------
def test_gearbox_run_in_icarus(tmp_path):
    bits = stimulus.prbs7(32)
    word = tx_schedule.word_from_bits(bits)
    found = tx_schedule.run([("none", 0), ("preamble", 0), ("data", word), ("post", 0)],
                            tmp_path)
    strobe = np.all(found.dqs == [1, 0, 1, 0], axis=1)
    cycles = np.nonzero(strobe)[0]
    assert cycles.size == 8 and np.all(np.diff(cycles) == 1)
    assert np.array_equal(tx_schedule.serial(found.data[cycles]), bits)
    assert np.array_equal(found.dqs_b, 1 - found.dqs)

    # Each enable covers the second to fourth cycles after its nibble, both
    # from the preamble nibble, the strobe's to the postamble nibble.
    first, last = cycles[0], cycles[-1]
    assert np.nonzero(found.oe)[0].tolist() == list(range(first, last + 4))
    assert np.nonzero(found.dqs_oe)[0].tolist() == list(range(first, last + 5))


def test_gearbox_run_without_its_bench_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tx_schedule, "TESTBENCH", tmp_path / "missing_tb.sv")
    with pytest.raises(tx_schedule.ScheduleError):
        tx_schedule.run([("preamble", 0), ("data", 1), ("post", 0)], tmp_path)
