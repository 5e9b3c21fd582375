# ============================================================================
# test_tx_gearbox.py   reworked tx_gearbox against its previous version
# ============================================================================
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = CASES / "tx_gearbox_match_tb.sv"


def run_match(tmp_path, design):
    program = tmp_path / "match"
    subprocess.run(["iverilog", "-g2012", "-s", "tx_gearbox_match_tb", "-o", str(program),
                    str(BENCH), str(CASES / "tx_gearbox_reference.sv"), str(design)],
                   check=True, capture_output=True, text=True)
    log = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True,
                         text=True).stdout
    compared = int(re.search(r"^compared = (\d+)$", log, re.M).group(1))
    mismatches = int(re.search(r"^mismatches = (\d+)$", log, re.M).group(1))
    return compared, mismatches


def test_same_outputs(tmp_path):
    compared, mismatches = run_match(tmp_path, ROOT / "rtl" / "tx_gearbox.sv")
    assert compared > 5000
    assert mismatches == 0


def test_bench_catches_a_wrong_column(tmp_path):
    text = (ROOT / "rtl" / "tx_gearbox.sv").read_text()
    wrong = text.replace("{2{load[1]}}, {2{load[0]}}", "{2{load[1]}}, {2{toggle_seen[0]}}")
    assert wrong != text
    design = tmp_path / "tx_gearbox.sv"
    design.write_text(wrong)
    _, mismatches = run_match(tmp_path, design)
    assert mismatches > 100


def test_bench_catches_a_wrong_complement(tmp_path):
    text = (ROOT / "rtl" / "tx_gearbox.sv").read_text()
    wrong = text.replace("{1'b1, strobe_b_shift[7:1]}", "{1'b0, strobe_b_shift[7:1]}")
    assert wrong != text
    design = tmp_path / "tx_gearbox.sv"
    design.write_text(wrong)
    _, mismatches = run_match(tmp_path, design)
    assert mismatches > 100
