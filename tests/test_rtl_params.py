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

import codestep_stimulus as stimulus  # noqa: E402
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


def module_figures(tmp_path, module, top, text=None):
    """Figures of bench TOP around rtl/MODULE.sv, or around TEXT in its place."""
    design = ROOT / "rtl" / f"{module}.sv"
    if text is not None:
        design = tmp_path / f"{module}.sv"
        design.write_text(text)
    return run_bench(tmp_path, top, design)


def stepper_figures(tmp_path, text=None):
    return module_figures(tmp_path, "code_stepper", "code_stepper_tb", text)


def capture_figures(tmp_path, text=None):
    return module_figures(tmp_path, "rx_capture", "rx_capture_settle_tb", text)


def words_to(code, target):
    """Words that the stepper takes from CODE to TARGET, by the bench's model of it."""
    limit = rtl_params.step_limit_codes()
    words = 0
    while code != target:
        code = stimulus.step_toward(code, target, limit)
        words += 1
    return words


def test_stepper_moves_by_its_step_limit(tmp_path):
    figures = stepper_figures(tmp_path)
    assert figures["largest_step"] == rtl_params.step_limit_codes()
    assert figures["wrong_edge_codes"] == 0
    # 0 to 20, 20 to 63 (back by 21) and 63 to 5 (forward by 6 through the wrap)
    assert figures["walk_0_20_words"] == words_to(0, 20) == 6
    assert figures["walk_20_63_words"] == words_to(20, -1) == 7
    assert figures["walk_63_5_words"] == words_to(-1, 5) == 3


def test_stepper_takes_a_search_decision_in_steps(tmp_path):
    figures = stepper_figures(tmp_path)
    # from code 5, 13, 5 and 9
    assert figures["decide_keep_8_words"] == figures["decide_keep_8_bumps"] == words_to(5, 13) == 2
    assert figures["decide_clear_8_words"] == figures["decide_clear_8_bumps"] == words_to(13, 5) == 2
    assert figures["decide_keep_4_words"] == words_to(5, 9) == 1
    assert figures["decide_clear_1_words"] == 1
    # 16 to 8 crosses into quadrant 0 by one code first
    assert figures["decide_clear_16_8_words"] == figures["decide_clear_16_8_bumps"] == words_to(16, 8) == 3


def test_stepper_bench_catches_a_limit_that_drifted(tmp_path):
    text = (ROOT / "rtl" / "code_stepper.sv").read_text()
    wrong = text.replace("next = from + 6'(StepLimit);", "next = from + 6'd8;")
    assert wrong != text
    figures = stepper_figures(tmp_path, wrong)
    assert figures["largest_step"] == 8
    assert rtl_params.localparam(wrong, "StepLimit") != 8


def walk_codes(tmp_path, design, targets):
    table = tmp_path / "targets.hex"
    table.write_text("".join(f"{target % 64:02x}\n" for target in targets))
    program = tmp_path / "walk"
    subprocess.run(["iverilog", "-g2012", "-s", "code_stepper_walk_tb", "-o", str(program),
                    str(CASES / "code_stepper_walk_tb.sv"), str(design)],
                   check=True, capture_output=True, text=True)
    log = subprocess.run(["vvp", "-n", str(program), f"+targets={table}", f"+count={len(targets)}"],
                         check=True, capture_output=True, text=True).stdout
    if f"targets = {len(targets)}" not in log:
        raise AssertionError("the walk bench did not finish")
    return [int(code) for code in re.findall(r"^code = (\d+)$", log, re.M)]


def test_stepper_walks_the_codestep_path(tmp_path):
    targets = stimulus.path_targets(stimulus.STEP_CODES)
    codes = walk_codes(tmp_path, ROOT / "rtl" / "code_stepper.sv", targets)
    assert codes == [code % 64 for code in stimulus.PATH[1:]]


def test_walk_bench_catches_a_stepper_that_crosses_by_more(tmp_path):
    text = (ROOT / "rtl" / "code_stepper.sv").read_text()
    rule = "if (next[5:4] != from[5:4] && next != from + 6'd1 && next != from - 6'd1) begin"
    wrong = text.replace(rule, "if (1'b0) begin")
    assert wrong != text
    design = tmp_path / "code_stepper.sv"
    design.write_text(wrong)
    targets = stimulus.path_targets(stimulus.STEP_CODES)
    assert walk_codes(tmp_path, design, targets) != [code % 64 for code in stimulus.PATH[1:]]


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
