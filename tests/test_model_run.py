# ============================================================================
# test_model_run.py   lock_tb runs of the model and the logic
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import lock_measure, model_run  # noqa: E402

PARAMS = ROOT / "model" / "ideal_params.txt"

HEADER = """# lock_tb: codes from the gate opening
params ideal_params.txt
starts 2
run_words 5
eye_centre_ps 267.0
"""
LINE = ("start {index} phase_ps {phase} start_code 7 ideal_code 8 opened 1 state {state} "
        "locked {locked} cause {cause} lock_register 31 words 6 codes 16 8 4 6 7 8")


def write(tmp_path, lines, end=True):
    path = tmp_path / "out.txt"
    path.write_text(HEADER + "\n".join(lines) + ("\nend\n" if end else "\n"))
    return path


def test_start_lines(tmp_path):
    path = write(tmp_path, [LINE.format(index=0, phase=0.0, state=4, locked=1, cause=0),
                            LINE.format(index=1, phase=5.0, state=6, locked=0, cause=3)])
    header, records = model_run.parse_starts(path)
    assert header["run_words"] == "5"
    assert records[1]["phase_ps"] == 5.0
    assert records[0]["codes"] == [16, 8, 4, 6, 7, 8]
    assert model_run.status_of(records[0]) == "locked"
    assert model_run.status_of(records[1]) == "FAIL: lock time-out"


@pytest.mark.parametrize("lines,end", [
    ([LINE.format(index=0, phase=0.0, state=4, locked=1, cause=0)], True),
    ([LINE.format(index=0, phase=0.0, state=4, locked=1, cause=0)] * 2, False),
    ([LINE.format(index=0, phase=0.0, state=4, locked=1, cause=0),
      LINE.format(index=1, phase=0.0, state=4, locked=1, cause=0).replace(" 7 8", " 7")], True),
    ([LINE.format(index=0, phase=0.0, state=4, locked=1, cause=0),
      LINE.format(index=1, phase="x", state=4, locked=1, cause=0)], True),
])
def test_garbled_or_short_output_fails(tmp_path, lines, end):
    with pytest.raises(model_run.ModelRunError):
        model_run.parse_starts(write(tmp_path, lines, end))


def test_missing_output_fails(tmp_path):
    with pytest.raises(model_run.ModelRunError):
        model_run.parse_starts(tmp_path / "none.txt")


def test_training_locks_at_the_eye_centre(tmp_path):
    delay = 123.0
    code, lock, wave = model_run.run_training(PARAMS, tmp_path, 11, delay)
    params = lock_measure.read_params(PARAMS)
    time, value, instants = model_run.read_waveform(tmp_path / "training")
    assert (time[-1] - time[0]) / 500.0 >= 140
    assert wave.is_file() and instants.size > 140

    # the Python measure of the dumped eye against the model's own
    header, records = model_run.parse_starts(tmp_path / "training.txt")
    eye = lock_measure.eye_phase(time, value, 500.0)
    assert (eye.centre_ps - delay) % 500.0 == pytest.approx(float(header["eye_centre_ps"]), abs=3.0)
    ideal = lock_measure.ideal_code(params, eye.centre_ps)
    assert ideal == records[0]["ideal_code"]
    assert lock_measure.code_distance(code, ideal) <= 2
    assert lock is not None and lock <= 48
