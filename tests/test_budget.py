# ============================================================================
# test_budget.py   read timing budget terms and margin
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import budget  # noqa: E402
from duffel import blockruns  # noqa: E402

UI = 500.0
STEP = 10.0


def triangle(amplitude=500.0, cursor=0.0, before=False):
    """Triangle pulse two UI wide, peak at 1 UI, sampled every 10 ps, with a
    second triangle of CURSOR x AMPLITUDE one UI later (or earlier)."""
    time = np.arange(0.0, 6 * UI, STEP)

    def shape(centre):
        return amplitude * np.clip(1 - np.abs(time - centre) / UI, 0, None)

    extra = UI if before else 3 * UI
    main = 2 * UI
    return shape(main) + cursor * shape(extra)


def ideal_table(offset=100.0):
    return (offset + np.arange(64) * budget.LSB_PS) % 1000.0


def params(**changes):
    values = {
        "ui_ps": UI, "pulse_step_ps": STEP, "pulse_mv": triangle(cursor=0.2),
        "level_zero_mv": -0.6 * 500.0, "clock_jitter_rms_ps": 1.0,
        "slicer_aperture_ps": 20.0, "pi_phase_ps": ideal_table(),
        "clkbuf_duty_pct": 51.0, "slicer_offset_mv": 8.0,
    }
    values.update(changes)
    return values


# ----------------------------------------------------------------------------
# Interpolator terms
# ----------------------------------------------------------------------------
def test_iq_skew_of_six_lsb_gives_93_75_ps():
    assert budget.spacing_error_from_iq_skew(6) == pytest.approx(93.75)
    assert budget.spacing_error_from_iq_skew(-6) == pytest.approx(93.75)
    assert budget.spacing_error_from_iq_skew(3) == pytest.approx(46.875)


def test_iq_skew_must_be_a_number():
    with pytest.raises(budget.BudgetError):
        budget.spacing_error_from_iq_skew(float("nan"))


def test_spacing_error_of_an_ideal_table_is_zero():
    assert budget.spacing_error_ps(ideal_table()) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("code", [0, 5, 63])
def test_spacing_error_finds_one_bent_code_anywhere(code):
    table = ideal_table()
    table[code] = (table[code] + 10.0) % 1000.0
    assert budget.spacing_error_ps(table) == pytest.approx(10.0, abs=1e-9)


def test_spacing_error_takes_the_worst_in_both_orders():
    table = ideal_table()
    table[3] += 4.0
    table[40] -= 9.0
    assert budget.spacing_error_ps(table) == pytest.approx(9.0)
    table = ideal_table()
    table[3] += 9.0
    table[40] -= 4.0
    assert budget.spacing_error_ps(table) == pytest.approx(9.0)


def test_spacing_error_needs_the_whole_table():
    with pytest.raises(budget.BudgetError):
        budget.spacing_error_ps(ideal_table()[:32])
    table = ideal_table()
    table[7] = np.nan
    with pytest.raises(budget.BudgetError):
        budget.spacing_error_ps(table)


# ----------------------------------------------------------------------------
# Duty, dither, offset and jitter
# ----------------------------------------------------------------------------
def test_duty_error_in_both_directions():
    assert budget.duty_error_ps(53.0) == pytest.approx(30.0)
    assert budget.duty_error_ps(47.0) == pytest.approx(30.0)
    assert budget.duty_error_ps(50.0) == pytest.approx(0.0)


def test_duty_outside_the_period_fails():
    with pytest.raises(budget.BudgetError):
        budget.duty_error_ps(130.0)


def test_dither_is_two_codes():
    assert budget.dither_ps() == pytest.approx(31.25)


def test_offset_over_slope_either_sign():
    assert budget.offset_ps(10.0, 2.0) == pytest.approx(5.0)
    assert budget.offset_ps(-10.0, 2.0) == pytest.approx(5.0)
    with pytest.raises(budget.BudgetError):
        budget.offset_ps(10.0, 0.0)


def test_jitter_term_takes_the_larger_in_both_orders():
    term, measured = budget.jitter_term(1.0, 50.0)
    assert measured == pytest.approx(14.069)
    assert term == pytest.approx(50.0)
    term, measured = budget.jitter_term(5.0, 50.0)
    assert term == pytest.approx(70.345)


def test_jitter_term_refuses_garbage():
    with pytest.raises(budget.BudgetError):
        budget.jitter_term(float("nan"), 50.0)
    with pytest.raises(budget.BudgetError):
        budget.jitter_term(1.0, 0.0)


def test_row_limit_of_the_locked_jitter_row():
    assert budget.row_limit("rclk_jitter") == pytest.approx(50.0)


def test_missing_row_or_file_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "other"\nmax = 3\n')
    with pytest.raises(budget.BudgetError):
        budget.row_limit("rclk_jitter", limits)
    with pytest.raises(budget.BudgetError):
        budget.row_limit("rclk_jitter", tmp_path / "none.toml")


# ----------------------------------------------------------------------------
# Eye by superposition
# ----------------------------------------------------------------------------
# Triangles two UI wide add up to straight lines between the bit levels. A
# post-cursor of 0.2 puts the zero crossings 0.5 or 0.6 UI after a peak,
# so the eye is 0.9 UI wide, the traces reach it at 1.0 A/UI on the left
# and 0.8 A/UI on the right.
def test_eye_of_a_known_superposition():
    eye = budget.eye_about_zero(triangle(cursor=0.2), STEP, -0.6 * 500.0)
    assert eye.width_ps == pytest.approx(450.0, abs=0.5)
    assert eye.left_ps == pytest.approx(-200.0, abs=0.5)
    assert eye.slope_mv_per_ps == pytest.approx(0.8, rel=0.01)


def test_eye_slope_is_the_smaller_edge_in_both_orders():
    eye = budget.eye_about_zero(triangle(cursor=0.2, before=True), STEP, -0.6 * 500.0)
    assert eye.width_ps == pytest.approx(450.0, abs=0.5)
    assert eye.slope_mv_per_ps == pytest.approx(0.8, rel=0.01)
    assert eye.left_ps == pytest.approx(-250.0, abs=0.5)


def test_eye_without_cursor_is_a_whole_ui():
    eye = budget.eye_about_zero(triangle(), STEP, -250.0)
    assert eye.width_ps == pytest.approx(500.0, abs=0.5)
    assert eye.slope_mv_per_ps == pytest.approx(1.0, rel=0.01)


def test_closed_eye_fails():
    with pytest.raises(budget.BudgetError):
        budget.eye_about_zero(triangle(amplitude=100.0), STEP, -300.0)


def test_eye_needs_whole_steps_a_ui_and_a_clean_pulse():
    with pytest.raises(budget.BudgetError):
        budget.eye_about_zero(triangle(), 30.0, -250.0)
    pulse = triangle()
    pulse[40] = np.nan
    with pytest.raises(budget.BudgetError):
        budget.eye_about_zero(pulse, STEP, -250.0)


# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------
def test_budget_sums_to_the_margin():
    terms, margin, eye, measured = budget.budget(params(), 50.0)
    values = {term.name: term.ps for term in terms}
    assert values["isi"] == pytest.approx(50.0, abs=0.5)
    assert values["jitter"] == pytest.approx(50.0)
    assert values["pi_spacing"] == pytest.approx(0.0, abs=1e-9)
    assert values["duty"] == pytest.approx(10.0)
    assert values["dither"] == pytest.approx(31.25)
    assert values["aperture"] == pytest.approx(20.0)
    assert values["offset"] == pytest.approx(10.0, rel=0.01)
    assert margin == pytest.approx(UI - sum(values.values()))
    assert {term.name: term.source for term in terms}["jitter"] == "row limit"


def test_budget_books_a_large_measured_jitter_as_measured():
    terms, _, _, measured = budget.budget(params(clock_jitter_rms_ps=5.0), 50.0)
    jitter = [term for term in terms if term.name == "jitter"][0]
    assert jitter.source == "measured"
    assert jitter.ps == pytest.approx(measured)


def test_budget_refuses_another_ui():
    with pytest.raises(budget.BudgetError):
        budget.budget(params(ui_ps=400.0), 50.0)


# ----------------------------------------------------------------------------
# Script on a parameter file
# ----------------------------------------------------------------------------
def write_file(path, **changes):
    values = params(**changes)
    figures = dict(values)
    figures.update({"pi_update_edges": 2, "clkbuf_delay_ps": 300.0, "slicer_delay_ps": 20.0,
                    "slicer_resolve_ps": 150.0, "pulse_count": len(values["pulse_mv"]),
                    "strobe_open_delay_ps": 350.0, "strobe_low_min_ps": 560.0,
                    "rclk_delay_ps": 390.0, "pad_cap_ff": 550.0})
    blockruns.write_params(path, figures)


def test_script_prints_the_margin(tmp_path, capsys, monkeypatch):
    path = tmp_path / "params.txt"
    write_file(path)
    monkeypatch.setattr(sys, "argv", ["budget.py", str(path)])
    assert budget.main() == 0
    out = capsys.readouterr().out
    assert "budget_margin_ps = " in out
    assert "from a row's limit: jitter" in out


def test_script_fails_on_a_garbled_file(tmp_path, capsys, monkeypatch):
    path = tmp_path / "params.txt"
    write_file(path)
    path.write_text(path.read_text().replace("slicer_offset_mv", "slicer_offset_mv 3 4", 1))
    monkeypatch.setattr(sys, "argv", ["budget.py", str(path)])
    assert budget.main() == 1


def test_script_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["budget.py", str(tmp_path / "none.txt")])
    assert budget.main() == 1
