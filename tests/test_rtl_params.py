# ============================================================================
# test_rtl_params.py   logic figures read from rtl/ and their benches
# ============================================================================
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import rtl_params  # noqa: E402

CASES = ROOT / "tests" / "cases"
RCLK_NS = 4.0


def rtl_folder(tmp_path, stepper=None, capture=None):
    folder = tmp_path / "rtl"
    folder.mkdir()
    if stepper is not None:
        (folder / "code_stepper.sv").write_text(stepper)
    if capture is not None:
        (folder / "rx_capture.sv").write_text(capture)
    return folder


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
def test_localparam_known_value():
    text = "module m;\n    localparam int StepLimit = 4;\n    localparam int Other = 12;\nendmodule\n"
    assert rtl_params.localparam(text, "StepLimit") == 4
    assert rtl_params.localparam(text, "Other") == 12


def test_localparam_skips_a_commented_definition():
    text = "    // localparam int StepLimit = 8;\n    localparam int StepLimit = 4;\n"
    assert rtl_params.localparam(text, "StepLimit") == 4


@pytest.mark.parametrize("text", [
    "",
    "    localparam int StepLimits = 4;\n",
    "    localparam int StepLimit = 4;\n    localparam int StepLimit = 8;\n",
    "    localparam int StepLimit = 4'd4;\n",
    "    localparam int StepLimit = Other * 2;\n",
    "    localparam int StepLimit = 0;\n",
    "    localparam int StepLimit = ;\n",
])
def test_localparam_missing_twice_or_garbled_fails(text):
    with pytest.raises(rtl_params.ParamError):
        rtl_params.localparam(text, "StepLimit")


def test_missing_source_fails(tmp_path):
    folder = rtl_folder(tmp_path)
    with pytest.raises(rtl_params.ParamError):
        rtl_params.step_limit_codes(folder)
    with pytest.raises(rtl_params.ParamError):
        rtl_params.settle_budget_ns(RCLK_NS, folder)


@pytest.mark.parametrize("stages, period, budget", [
    (3, 4.0, 14.0),
    (4, 4.0, 18.0),
    (4, 8.0, 36.0),
])
def test_settle_budget_known_answers(tmp_path, stages, period, budget):
    folder = rtl_folder(tmp_path, capture=f"    localparam int SettleStages = {stages};\n")
    assert rtl_params.settle_budget_ns(period, folder) == pytest.approx(budget)


@pytest.mark.parametrize("period", [0.0, -4.0, float("nan")])
def test_settle_budget_of_a_bad_period_fails(tmp_path, period):
    folder = rtl_folder(tmp_path, capture="    localparam int SettleStages = 4;\n")
    with pytest.raises(rtl_params.ParamError):
        rtl_params.settle_budget_ns(period, folder)


# ----------------------------------------------------------------------------
# The parameters against the logic's behaviour
# ----------------------------------------------------------------------------
def run_bench(tmp_path, top, design):
    program = tmp_path / top
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(program),
                    str(CASES / f"{top}.sv"), str(design)],
                   check=True, capture_output=True, text=True)
    log = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True,
                         text=True).stdout
    figures = dict(re.findall(r"^(\w+) = ([-0-9.]+)$", log, re.M))
    return {name: float(value) for name, value in figures.items()}


def stepper_figures(tmp_path, text=None):
    design = ROOT / "rtl" / "code_stepper.sv"
    if text is not None:
        design = tmp_path / "code_stepper.sv"
        design.write_text(text)
    return run_bench(tmp_path, "code_stepper_tb", design)


def capture_figures(tmp_path, text=None):
    design = ROOT / "rtl" / "rx_capture.sv"
    if text is not None:
        design = tmp_path / "rx_capture.sv"
        design.write_text(text)
    return run_bench(tmp_path, "rx_capture_settle_tb", design)


def test_stepper_moves_by_its_step_limit(tmp_path):
    figures = stepper_figures(tmp_path)
    limit = rtl_params.step_limit_codes()
    assert figures["largest_step"] == limit
    assert figures["wrong_edge_codes"] == 0
    # 0 to 20, 20 to 63 (back by 21) and 63 to 5 (forward by 6 through the wrap)
    assert figures["walk_0_20_words"] == -(-20 // limit)
    assert figures["walk_20_63_words"] == -(-21 // limit)
    assert figures["walk_63_5_words"] == -(-6 // limit)


def test_stepper_takes_a_search_decision_in_steps(tmp_path):
    figures = stepper_figures(tmp_path)
    limit = rtl_params.step_limit_codes()
    for outcome in ("keep", "clear"):
        assert figures[f"decide_{outcome}_8_words"] == -(-8 // limit)
        assert figures[f"decide_{outcome}_8_bumps"] == -(-8 // limit)
    assert figures["decide_keep_4_words"] == -(-4 // limit)
    assert figures["decide_clear_1_words"] == 1


def test_stepper_bench_catches_a_limit_that_drifted(tmp_path):
    text = (ROOT / "rtl" / "code_stepper.sv").read_text()
    wrong = text.replace("return from + 6'(StepLimit);", "return from + 6'd8;")
    assert wrong != text
    figures = stepper_figures(tmp_path, wrong)
    assert figures["largest_step"] == 8
    assert rtl_params.localparam(wrong, "StepLimit") != 8


def test_capture_tags_after_the_settle_budget(tmp_path):
    figures = capture_figures(tmp_path)
    budget_ps = 1e3 * rtl_params.settle_budget_ns(RCLK_NS)
    assert figures["changes"] == 40
    assert figures["latest_old_ps"] < budget_ps < figures["earliest_new_ps"]
    assert figures["earliest_new_ps"] - budget_ps <= 100.0


def test_capture_bench_catches_a_stage_that_drifted(tmp_path):
    text = (ROOT / "rtl" / "rx_capture.sv").read_text()
    wrong = text.replace("epoch_pipe[4*SettleStages-1 -: 4]", "epoch_pipe[4*SettleStages-5 -: 4]")
    assert wrong != text
    figures = capture_figures(tmp_path, wrong)
    budget_ps = 1e3 * rtl_params.settle_budget_ns(RCLK_NS)
    assert figures["earliest_new_ps"] < budget_ps - 1000.0
