# ============================================================================
# test_channel_post.py   pulse check on the channel deck's output files
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import channel_post as post  # noqa: E402
from duffel import channel_measure as measure  # noqa: E402
from duffel import ngspice  # noqa: E402

TAU = 100e-12


def write_ac(folder, frequency, far_end):
    rows = np.column_stack([frequency, far_end.real, frequency, far_end.imag])
    np.savetxt(folder / "ac.txt", rows)


def write_tran(folder, time, out, source):
    np.savetxt(folder / "tran.txt", np.column_stack([time, out, time, source]))


def rc_run(folder, shift=0.0, out_scale=1.0):
    """Files of an RC line in place of the channel: far end = source/2 through RC."""
    frequency = np.arange(0.0, 40e9 + 1, 10e6)
    write_ac(folder, frequency, 0.5 / (1.0 + 2j * np.pi * frequency * TAU))
    time = np.arange(0.0, 20e-9 + 0.5e-12, 1e-12)
    source = measure.trapezoid(time, 1.0, post.PULSE_DELAY + shift, post.PULSE_EDGE,
                               post.PULSE_WIDTH)
    spectrum = measure.trapezoid_spectrum(frequency, 1.0, post.PULSE_DELAY, post.PULSE_EDGE,
                                          post.PULSE_WIDTH)
    ifft_time, pulse = measure.pulse_response(frequency, 1.0 / (1.0 + 2j * np.pi * frequency * TAU),
                                              spectrum, 100000)
    write_tran(folder, time, out_scale * np.interp(time, ifft_time, pulse), source)


def test_matching_run_gives_a_small_error(tmp_path):
    rc_run(tmp_path)
    assert post.pulse_error(tmp_path) < 0.1


def test_wrong_far_end_gives_its_error(tmp_path):
    rc_run(tmp_path, out_scale=1.1)
    assert post.pulse_error(tmp_path) == pytest.approx(100 * 0.1 / 1.1, abs=0.2)


def test_shifted_source_raises(tmp_path):
    rc_run(tmp_path, shift=20e-12)
    with pytest.raises(measure.MeasurementError):
        post.pulse_error(tmp_path)


def test_missing_or_garbled_files_raise(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        post.pulse_error(tmp_path)
    rc_run(tmp_path)
    (tmp_path / "tran.txt").write_text("0 0 0\n1e-12 0 1e-12\n")
    with pytest.raises((ngspice.SimulationError, ValueError)):
        post.pulse_error(tmp_path)


def test_short_transient_raises(tmp_path):
    rc_run(tmp_path)
    data = np.loadtxt(tmp_path / "tran.txt")
    np.savetxt(tmp_path / "tran.txt", data[: len(data) // 2])
    with pytest.raises(ngspice.SimulationError):
        post.pulse_error(tmp_path)


def test_main_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main() == 1
