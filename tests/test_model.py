# ============================================================================
# test_model.py   parameter reading and channel sums of the slice model
# ============================================================================
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "model" / "ideal_params.txt"
FILES = [ROOT / "model" / name for name in ("params.sv", "channel.sv")]
BENCH = ROOT / "tests" / "cases" / "channel_check_tb.sv"


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    output = folder / "check.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "channel_check_tb", "-o", str(output)]
                            + [str(path) for path in FILES + [BENCH]],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return output


def run(program, params):
    return subprocess.run(["vvp", "-n", str(program), f"+params={params}"],
                          capture_output=True, text=True, timeout=300)


def figure(log, name):
    match = re.search(rf"^{name} = ([-0-9.eE+]+)$", log, re.M)
    assert match, log
    return float(match.group(1))


def test_tables_equal_the_bit_by_bit_sum(program):
    result = run(program, PARAMS)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "channel_worst_mv") < 1e-6
    # a long run of ones sits at +540 mV with the idealised 1080 mV swing
    assert figure(result.stdout, "one_level_mv") == pytest.approx(540.0, abs=1.0)


def test_missing_parameter_stops_the_model(program, tmp_path):
    lines = [line for line in PARAMS.read_text().splitlines() if not line.startswith("slicer_delay_ps")]
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    result = run(program, path)
    assert "slicer_delay_ps missing" in result.stdout + result.stderr
    assert "channel_worst_mv" not in result.stdout


def test_missing_pulse_sample_stops_the_model(program, tmp_path):
    lines = [line for line in PARAMS.read_text().splitlines() if not line.startswith("pulse_mv_17 ")]
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    result = run(program, path)
    assert "pulse_mv_17 missing" in result.stdout + result.stderr


@pytest.mark.parametrize("edit", [("ui_ps ", "ui_ps_x "), ("slicer_offset_mv       0", "slicer_offset_mv       zero")])
def test_garbled_parameter_stops_the_model(program, tmp_path, edit):
    path = tmp_path / "params.txt"
    path.write_text(PARAMS.read_text().replace(*edit, 1))
    result = run(program, path)
    assert "FATAL" in result.stdout + result.stderr
    assert "channel_worst_mv" not in result.stdout


def test_missing_file_stops_the_model(program, tmp_path):
    result = run(program, tmp_path / "none.txt")
    assert "cannot open" in result.stdout + result.stderr
    assert "channel_worst_mv" not in result.stdout
