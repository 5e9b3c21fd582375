# ============================================================================
# test_tx_delay_reader.py   reader of the flow's TX delay table
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import tx_delay  # noqa: E402

TABLE = ROOT / "tests" / "cases" / "tx_output_delay_sample.txt"


# ----------------------------------------------------------------------------
# Delay table
# ----------------------------------------------------------------------------
def test_delay_table_known_answer():
    assert tx_delay.output_delay("typical", "data", TABLE) == (0.311, 0.152)
    assert tx_delay.output_delay("slow", "strobe_b", TABLE) == (0.690, 0.341)


def test_delay_table_missing_row_or_file(tmp_path):
    with pytest.raises(tx_delay.TableError):
        tx_delay.output_delay("fast", "data", TABLE)
    with pytest.raises(tx_delay.TableError):
        tx_delay.output_delay("typical", "data", tmp_path / "missing.txt")


@pytest.mark.parametrize("change", [
    ("corner   group      max_ns  min_ns", "corner group max min"),   # header
    ("typical  data       0.311   0.152", "typical  data       0.311"),  # field
    ("typical  data       0.311   0.152", "typical  data       fast   0.152"),  # number
    ("typical  data       0.311   0.152", "typical  data       0.152   0.311"),  # order
    ("slow     data       0.702   0.344", "typical  data       0.702   0.344"),  # twice
    ("corner   group      max_ns  min_ns\n", ""),                      # no header
])
def test_delay_table_refuses_garbled_text(tmp_path, change):
    old, new = change
    text = TABLE.read_text()
    assert old in text
    path = tmp_path / "table.txt"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(tx_delay.TableError):
        tx_delay.read_table(path)
