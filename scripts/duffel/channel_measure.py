# ============================================================================
# channel_measure.py   channel loss, delay and pulse checks
# ============================================================================
import numpy as np


class MeasurementError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def _frequency_response(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise MeasurementError("frequency and response differ in shape")
    if frequency.size < 4:
        raise MeasurementError("fewer than four frequency points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasurementError("frequency response holds a non-finite value")
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0:
        raise MeasurementError("frequencies are not rising from zero or above")
    return frequency, response


def _uniform_from_zero(frequency):
    step = frequency[1] - frequency[0]
    if abs(frequency[0]) > 1e-6 * step:
        raise MeasurementError("the sweep must start at 0 Hz")
    if np.max(np.abs(np.diff(frequency) - step)) > 1e-6 * step:
        raise MeasurementError("the sweep must be linear")
    return step


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 4:
        raise MeasurementError("waveform needs matching time and value vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("waveform time is not rising")
    return time, value


# ----------------------------------------------------------------------------
# S21 from an .ac run
# ----------------------------------------------------------------------------
def s21_from_ac(frequency, output, source_amplitude=1.0):
    """S21 of a two-port between matched terminations.

    OUTPUT is the far-end voltage for a source of open-circuit amplitude
    SOURCE_AMPLITUDE behind the same impedance as the load.
    """
    frequency, output = _frequency_response(frequency, output)
    if source_amplitude <= 0:
        raise MeasurementError("source amplitude must be positive")
    return frequency, 2.0 * output / source_amplitude


def loss_db(frequency, s21, at):
    """Insertion loss -20 log10 |S21| at frequency AT, in dB."""
    frequency, s21 = _frequency_response(frequency, s21)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz is outside the sweep")
    magnitude = np.abs(s21)
    if np.any(magnitude <= 0):
        raise MeasurementError("S21 is zero inside the sweep")
    return -float(np.interp(at, frequency, 20.0 * np.log10(magnitude)))


# ----------------------------------------------------------------------------
# Pulse from S21
# ----------------------------------------------------------------------------
def trapezoid_spectrum(frequency, amplitude, delay, edge, width):
    """Spectrum of a pulse with linear edges.

    The pulse leaves 0 at DELAY, takes EDGE to reach AMPLITUDE, is WIDTH wide
    at half amplitude and falls in EDGE as well.
    """
    frequency = np.asarray(frequency, dtype=float)
    if edge <= 0 or width <= edge:
        raise MeasurementError("a pulse needs 0 < edge < width")
    centre = delay + edge / 2.0 + width / 2.0
    return (amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * edge)
            * np.exp(-2j * np.pi * frequency * centre))


def trapezoid(time, amplitude, delay, edge, width):
    """The pulse of trapezoid_spectrum in time."""
    if edge <= 0 or width <= edge:
        raise MeasurementError("a pulse needs 0 < edge < width")
    corners = [delay, delay + edge, delay + width, delay + width + edge]
    return amplitude * np.interp(np.asarray(time, dtype=float), corners, [0.0, 1.0, 1.0, 0.0])


def pulse_response(frequency, s21, spectrum, points=None):
    """Far-end voltage from a linear sweep of S21 starting at 0 Hz.

    SPECTRUM is that of the source's open-circuit voltage. The result
    repeats with period 1/step, so the sweep step must be fine enough for the
    response to die out within it. POINTS pads the spectrum for a finer time
    grid.
    """
    frequency, s21 = _frequency_response(frequency, s21)
    spectrum = np.asarray(spectrum, dtype=complex)
    if spectrum.shape != frequency.shape or not np.all(np.isfinite(spectrum)):
        raise MeasurementError("spectrum does not match the sweep")
    step = _uniform_from_zero(frequency)

    minimum = 2 * (frequency.size - 1)
    points = minimum if points is None else int(points)
    if points < minimum:
        raise MeasurementError(f"at least {minimum} time points are needed")

    output = spectrum * s21 / 2.0
    voltage = np.fft.irfft(output, n=points) * points * step
    time = np.arange(points) / (points * step)
    return time, voltage


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def pulse_error_pct(time, reference, other_time, other, start=None, stop=None):
    """Largest difference of two pulse responses, in % of the reference peak.

    OTHER is interpolated onto the reference's time points between START and
    STOP, which default to the span that both waveforms cover.
    """
    time, reference = _waveform(time, reference)
    other_time, other = _waveform(other_time, other)
    start = max(time[0], other_time[0]) if start is None else start
    stop = min(time[-1], other_time[-1]) if stop is None else stop
    if start < other_time[0] or stop > other_time[-1] or start < time[0] \
            or stop > time[-1]:
        raise MeasurementError("comparison window is not covered by both waveforms")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise MeasurementError("comparison window holds too few points")

    peak = np.max(np.abs(reference[inside]))
    if peak <= 0:
        raise MeasurementError("reference pulse is flat")
    difference = reference[inside] - np.interp(time[inside], other_time, other)
    return 100.0 * float(np.max(np.abs(difference))) / peak
