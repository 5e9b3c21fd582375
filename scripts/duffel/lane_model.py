# ============================================================================
# lane_model.py   model training and comparison for the read lane
# ============================================================================
import math
from collections import namedtuple
from pathlib import Path

import numpy as np

from . import blockruns, measure, model_run

Training = namedtuple("Training", "code lock_wclk params prefix odt_code figures")
EyeFigures = namedtuple("EyeFigures", "height_mv width_ui margin_ps")

START_CODE = 0     # the logic's code after reset


# ----------------------------------------------------------------------------
# Block runs and one training
# ----------------------------------------------------------------------------
def train(corner, report=print, start_code=START_CODE):
    """Block runs at CORNER, their parameter file, and one training of the model.

    The model's data start lies on the lane's bit grid, so the code that the
    logic found is the code for the transistor deck.
    """
    figures, _ = blockruns.block_runs(corner, report=report)
    params = corner.folder / "params.txt"
    blockruns.write_params(params, figures, note=f"block runs at corner {corner.name}")
    folder = corner.folder / "model"
    code, lock_wclk, wave = model_run.run_training(params, folder, start_code, 0.0)
    prefix = Path(str(wave)[:-len("_wave.txt")])
    return Training(int(code), lock_wclk, params, prefix, int(figures["odt_code"]), figures)


# ----------------------------------------------------------------------------
# Eye of the model
# ----------------------------------------------------------------------------
def model_eye(params_path, prefix, ui):
    """Eye height, width and sampling margin of the model's own waveform.

    The dumped instants are the 0 and 180 degree slicers' sampling
    instants, each its own clock's rise (CK, CKB) plus the slicer delay and
    without jitter. The delay is taken off to place them on those rising
    edges, as the transistor lane reads them from v(ckd) and v(ckdb).
    """
    time_ps, v_mv, instants_ps = model_run.read_waveform(prefix)
    params = blockruns.read_params(params_path)
    delay_ps = float(params["slicer_delay_ps"])
    time = np.asarray(time_ps, dtype=float) * 1e-12
    difference = np.asarray(v_mv, dtype=float) * 1e-3
    instants = (np.asarray(instants_ps, dtype=float) - delay_ps) * 1e-12
    start, stop = float(time[0]), float(time[-1]) - ui
    eye = measure.eye(time, difference, ui, 0.0, start, stop)
    margin = measure.sampling_margin_at(time, difference, instants, ui, start, stop)
    return EyeFigures(eye.height * 1e3, eye.width, margin.smallest * 1e12)


def error_pct(model, transistors):
    """|model - transistors| / transistors in percent."""
    model, transistors = float(model), float(transistors)
    if not (math.isfinite(model) and math.isfinite(transistors)):
        raise ValueError("model or transistor figure is not finite")
    if transistors <= 0:
        raise ValueError(f"transistor figure {transistors:g} is not positive")
    return abs(model - transistors) / transistors * 100.0


def comparison(model, transistors):
    """The three agreement figures of the model against the transistor lane."""
    return {"eye_height_error_pct": error_pct(model.height_mv, transistors.height_mv),
            "eye_width_error_pct": error_pct(model.width_ui, transistors.width_ui),
            "margin_error_pct": error_pct(model.margin_ps, transistors.margin_ps)}
