# ============================================================================
# test_lane_model.py   model eye and agreement figures of the lane
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import lane_model, measure  # noqa: E402

UI = 500e-12


# ----------------------------------------------------------------------------
# Synthetic eye: bits with linear 100 ps transitions, +-0.5 V
# ----------------------------------------------------------------------------
def nrz(bits, step=1e-12, edge=100e-12):
    time = np.arange(0.0, len(bits) * UI, step)
    levels = np.where(np.asarray(bits) > 0, 0.5, -0.5)
    index = np.minimum((time // UI).astype(int), len(bits) - 1)
    value = levels[index].astype(float)
    into = time - index * UI
    previous = levels[np.maximum(index - 1, 0)]
    ramp = into < edge
    value[ramp] = previous[ramp] + (levels[index][ramp] - previous[ramp]) * into[ramp] / edge
    return time, value


def bits(count=64, seed=3):
    return np.random.default_rng(seed).integers(0, 2, count)


# ----------------------------------------------------------------------------
# Margin at given instants
# ----------------------------------------------------------------------------
def test_centred_instants_give_equal_sides():
    time, value = nrz(bits())
    # every transition crosses zero 50 ps into its UI, so the eye at zero is
    # a whole UI wide and its centre is 300 ps in
    instants = np.arange(4, 60) * UI + 300e-12
    margin = measure.sampling_margin_at(time, value, instants, UI, 2 * UI, 62 * UI)
    assert margin.left == pytest.approx(margin.right, abs=3e-12)
    assert margin.smallest == pytest.approx(250e-12, abs=5e-12)


def test_early_instants_lose_on_the_left():
    time, value = nrz(bits())
    instants = np.arange(4, 60) * UI + 200e-12
    margin = measure.sampling_margin_at(time, value, instants, UI, 2 * UI, 62 * UI)
    assert margin.right - margin.left == pytest.approx(200e-12, abs=5e-12)
    assert margin.smallest == pytest.approx(margin.left)


def test_late_instants_lose_on_the_right():
    time, value = nrz(bits())
    instants = np.arange(4, 60) * UI + 400e-12
    margin = measure.sampling_margin_at(time, value, instants, UI, 2 * UI, 62 * UI)
    assert margin.left - margin.right == pytest.approx(200e-12, abs=5e-12)
    assert margin.smallest == pytest.approx(margin.right)


def test_worst_instant_sets_the_margin_in_either_order():
    time, value = nrz(bits())
    good = np.arange(4, 30) * UI + 300e-12
    bad = np.array([40 * UI + 250e-12])
    for instants in (np.concatenate([good, bad]), np.concatenate([bad, good])):
        margin = measure.sampling_margin_at(time, value, instants, UI, 2 * UI, 62 * UI)
        assert margin.left == pytest.approx(200e-12, abs=5e-12)


def test_no_instants_in_the_window_fail():
    time, value = nrz(bits())
    with pytest.raises(ValueError):
        measure.sampling_margin_at(time, value, [1e-6], UI, 2 * UI, 62 * UI)
    with pytest.raises(ValueError):
        measure.sampling_margin_at(time, value, [], UI, 2 * UI, 62 * UI)


def test_garbled_instants_fail():
    time, value = nrz(bits())
    with pytest.raises(ValueError):
        measure.sampling_margin_at(time, value, ["x"], UI, 2 * UI, 62 * UI)
    with pytest.raises(ValueError):
        measure.sampling_margin_at(time, value, [np.nan], UI, 2 * UI, 62 * UI)


# ----------------------------------------------------------------------------
# Agreement figures
# ----------------------------------------------------------------------------
def test_error_is_relative_to_the_transistors():
    assert lane_model.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert lane_model.error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert lane_model.error_pct(100.0, 50.0) == pytest.approx(100.0)
    assert lane_model.error_pct(50.0, 100.0) == pytest.approx(50.0)


def test_error_refuses_bad_figures():
    for model, transistors in ((1.0, 0.0), (1.0, -2.0), (np.nan, 1.0), (1.0, np.inf)):
        with pytest.raises(ValueError):
            lane_model.error_pct(model, transistors)
    with pytest.raises(ValueError):
        lane_model.error_pct("garbled", 1.0)


def test_comparison_names_each_figure():
    model = lane_model.EyeFigures(550.0, 0.80, 180.0)
    transistors = lane_model.EyeFigures(500.0, 0.80, 200.0)
    figures = lane_model.comparison(model, transistors)
    assert figures["eye_height_error_pct"] == pytest.approx(10.0)
    assert figures["eye_width_error_pct"] == pytest.approx(0.0)
    assert figures["margin_error_pct"] == pytest.approx(10.0)


# ----------------------------------------------------------------------------
# Model eye from dumped files
# ----------------------------------------------------------------------------
def write_dump(folder, delay_ps=20.0, offset_ps=300.0):
    time, value = nrz(bits(), step=10e-12)
    prefix = folder / "training"
    np.savetxt(f"{prefix}_wave.txt", np.column_stack([time * 1e12, value * 1e3]))
    instants = np.arange(4, 60) * 500.0 + offset_ps + delay_ps
    rows = np.column_stack([instants, np.zeros_like(instants), np.full_like(instants, 7)])
    np.savetxt(f"{prefix}_instants.txt", rows, header="time_ps slicer code")
    params = folder / "params.txt"
    params.write_text(f"slicer_delay_ps {delay_ps}\n")
    return params, prefix


def test_model_eye_takes_the_slicer_delay_off(tmp_path, monkeypatch):
    params, prefix = write_dump(tmp_path)
    monkeypatch.setattr(lane_model.blockruns, "read_params",
                        lambda path: {"slicer_delay_ps": 20.0})
    figures = lane_model.model_eye(params, prefix, UI)
    assert figures.height_mv == pytest.approx(1000.0, rel=0.02)
    assert figures.width_ui == pytest.approx(1.0, abs=0.02)
    assert figures.margin_ps == pytest.approx(250.0, abs=6.0)


def test_model_eye_needs_its_files(tmp_path, monkeypatch):
    monkeypatch.setattr(lane_model.blockruns, "read_params",
                        lambda path: {"slicer_delay_ps": 20.0})
    with pytest.raises(Exception):
        lane_model.model_eye(tmp_path / "params.txt", tmp_path / "missing", UI)
