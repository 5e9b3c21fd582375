#!/usr/bin/env python3
# ============================================================================
# channel_bench.py   channel loss, delay and pulse check
# ============================================================================
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import channel_measure as measure  # noqa: E402
from duffel import ngspice  # noqa: E402

CHANNEL = ROOT / "bench" / "channel.spice"

# ----------------------------------------------------------------------------
# Sweep and pulse
# ----------------------------------------------------------------------------
FREQUENCY_STEP = 10e6          # 100 ns period of the inverse FFT
FREQUENCY_STOP = 40e9
PULSE_DELAY    = 100e-12
PULSE_EDGE     = 20e-12        # 0 to 100 %
PULSE_WIDTH    = 500e-12       # one bit, at half amplitude
TRAN_STOP      = 20e-9
TIME_STEP      = 1e-12


def includes(header=None, netlist=None):
    lines = [f".include {path}" for path in (header, netlist) if path]
    lines.append(f".include {CHANNEL}")
    return "\n".join(lines)


def ac_deck(header=None, netlist=None):
    points = int(round(FREQUENCY_STOP / FREQUENCY_STEP)) + 1
    return f"""\
channel S21 in a 50 ohm system
{includes(header, netlist)}

Vsource   source 0    dc 0 ac 1
Rsource   source in   50
Xchannel  in     out  channel
Rload     out    0    50

.control
ac lin {points} 0 {FREQUENCY_STOP:g}
let s21_real = real(v(out))
let s21_imag = imag(v(out))
wrdata ac.txt s21_real s21_imag
.endc
.end
"""


def tran_deck(header=None, netlist=None):
    rise = PULSE_DELAY + PULSE_EDGE
    fall = PULSE_DELAY + PULSE_WIDTH
    return f"""\
channel pulse response in a 50 ohm system
{includes(header, netlist)}

Vsource   source 0    PWL(0 0 {PULSE_DELAY:g} 0 {rise:g} 1 {fall:g} 1 {fall + PULSE_EDGE:g} 0)
Rsource   source in   50
Xchannel  in     out  channel
Rload     out    0    50

.control
tran {TIME_STEP:g} {TRAN_STOP:g} 0 {TIME_STEP:g}
wrdata tran.txt v(out)
.endc
.end
"""


def read_s21(folder):
    frequency, columns = ngspice.read_wrdata(Path(folder) / "ac.txt", ["real", "imag"])
    return measure.s21_from_ac(frequency, columns["real"] + 1j * columns["imag"])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    corner = ngspice.corner_from_environment()
    folder = corner.folder

    ngspice.run(ac_deck(corner.header, corner.netlist), "channel_ac", folder)
    frequency, s21 = read_s21(folder)
    loss = measure.loss_db(frequency, s21, 1e9)
    delay = measure.group_delay(frequency, s21, 1e9)

    ngspice.run(tran_deck(corner.header, corner.netlist), "channel_tran", folder)
    time, columns = ngspice.read_wrdata(folder / "tran.txt", ["out"])
    if time[-1] < 0.99 * TRAN_STOP:
        raise ngspice.SimulationError(f"transient stopped at {time[-1]:g} s")

    # inverse FFT on a 1 ps grid
    spectrum = measure.trapezoid_spectrum(frequency, 1.0, PULSE_DELAY, PULSE_EDGE,
                                          PULSE_WIDTH)
    points = int(round(1.0 / (FREQUENCY_STEP * TIME_STEP)))
    ifft_time, ifft_pulse = measure.pulse_response(frequency, s21, spectrum, points)
    error = measure.pulse_error_pct(time, columns["out"], ifft_time, ifft_pulse,
                                    0.0, TRAN_STOP)

    for name, value in (("loss_db_1ghz", loss), ("delay_ps", delay * 1e12),
                        ("pulse_error_pct", error)):
        if not np.isfinite(value):
            raise measure.MeasurementError(f"channel.{name} is not finite")
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print(f"channel bench failed: {error}", file=sys.stderr)
        sys.exit(1)
