#!/usr/bin/env python3
# ============================================================================
# channel_post.py   channel pulse check against the inverse FFT of S21
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import channel_measure as measure  # noqa: E402
from duffel import ngspice  # noqa: E402

# ----------------------------------------------------------------------------
# Pulse of bench/channel_bench.spice
# ----------------------------------------------------------------------------
PULSE_DELAY = 100e-12
PULSE_EDGE  = 20e-12           # 0 to 100 %
PULSE_WIDTH = 500e-12          # one bit, at half amplitude
SOURCE_SLACK = 1e-3           # volts, the deck's source against this pulse
TRAN_STOP   = 20e-9
TIME_STEP   = 1e-12


def read_s21(folder):
    frequency, columns = ngspice.read_wrdata(Path(folder) / "ac.txt", ["real", "imag"])
    return measure.s21_from_ac(frequency, columns["real"] + 1j * columns["imag"])


def check_source(time, source):
    """Raise unless the deck's source is the pulse that the spectrum assumes."""
    expected = measure.trapezoid(time, 1.0, PULSE_DELAY, PULSE_EDGE, PULSE_WIDTH)
    worst = float(np.max(np.abs(np.asarray(source, dtype=float) - expected)))
    if not worst <= SOURCE_SLACK:
        raise measure.MeasurementError(
            f"source differs from the {PULSE_WIDTH * 1e12:g} ps pulse by {worst:.3g} V")


def pulse_error(folder):
    frequency, s21 = read_s21(folder)
    time, columns = ngspice.read_wrdata(Path(folder) / "tran.txt", ["out", "source"])
    if time[-1] < 0.99 * TRAN_STOP:
        raise ngspice.SimulationError(f"transient stopped at {time[-1]:g} s")
    check_source(time, columns["source"])

    # inverse FFT on a 1 ps grid
    spectrum = measure.trapezoid_spectrum(frequency, 1.0, PULSE_DELAY, PULSE_EDGE, PULSE_WIDTH)
    points = int(round(1.0 / ((frequency[1] - frequency[0]) * TIME_STEP)))
    ifft_time, ifft_pulse = measure.pulse_response(frequency, s21, spectrum, points)
    error = measure.pulse_error_pct(time, columns["out"], ifft_time, ifft_pulse, 0.0, TRAN_STOP)
    if not np.isfinite(error):
        raise measure.MeasurementError("channel.pulse_error_pct is not finite")
    return error


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("channel post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        error = pulse_error(folder)
    except (ngspice.SimulationError, measure.MeasurementError, ValueError) as failure:
        print(f"channel post failed: {failure}", file=sys.stderr)
        return 1
    print(f"pulse_error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
