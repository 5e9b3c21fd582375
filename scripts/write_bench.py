#!/usr/bin/env python3
# ============================================================================
# write_bench.py   PRBS-7 write eye at the far-end DRAM pin
# ============================================================================
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import measure, ngspice, stimulus, trim  # noqa: E402
from duffel.ngspice import SimulationError  # noqa: E402

WRITE_SLICE = ROOT / "spice" / "write_slice.spice"
CHANNEL     = ROOT / "bench" / "channel.spice"
DRAM        = ROOT / "bench" / "dram.spice"
PACKAGE     = ROOT / "bench" / "package.spice"

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
UI             = 500e-12
TCLK_PERIOD    = 2e-9
CK_PERIOD      = 1e-9
CLOCK_EDGE     = 80e-12        # 20 to 80 %
CLOCK_OHMS     = 50
CLOCK_JITTER   = 1e-12         # rms, one seeded sample an edge
DATA_EDGE      = 100e-12       # 20 to 80 %
DATA_OHMS      = 1000          # output of the logic's launching flop
CLOCK_TO_Q     = {"tt": 0.28e-9, "ss": 0.62e-9, "ff": 0.20e-9}   # launching flops
WORDS          = 44            # four bits a TCLK period
SETTLE         = 12e-9         # serialiser latency, channel and start-up
MINIMUM_BITS   = 127
VREF_RATIO     = 0.7           # mid-swing of the VDDQ-terminated pin
SLICERS        = 4
SLICER_LOAD_FF = 15            # input load budget of one slicer
TIME_STEP      = 1e-12
MAXIMUM_STEP   = 5e-12

SIGNALS = ["pin", "vdd_current", "vddq_current"]


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
def serial_bits():
    """PRBS-7 in serial order; word w carries bits 4w (D0) to 4w+3 (D3)."""
    return stimulus.prbs7(4 * WORDS)


def clock_sources(corner, stop):
    rng = np.random.default_rng(corner.seed)
    lines = []
    for name, node, period, phase in (("Vtclk", "tclk_source", TCLK_PERIOD, 0.0),
                                      ("Vck", "ck_source", CK_PERIOD, 0.0),
                                      ("Vckb", "ckb_source", CK_PERIOD, CK_PERIOD / 2)):
        cycles = int(np.ceil(stop / period)) + 1
        lines.append(stimulus.clock_source(name, node, 0, period, CLOCK_EDGE, 0.0,
                                           corner.vdd, cycles, phase=phase,
                                           jitter=CLOCK_JITTER, rng=rng))
    lines.append(f"Rtclk tclk_source tclk {CLOCK_OHMS}")
    lines.append(f"Rck   ck_source   ck   {CLOCK_OHMS}")
    lines.append(f"Rckb  ckb_source  ckb  {CLOCK_OHMS}")
    return "\n".join(lines)


def data_sources(corner, bits):
    """D0 to D3 launched on each TCLK rise after the logic's clock-to-Q."""
    if corner.process not in CLOCK_TO_Q:
        raise SimulationError(f"no launching clock-to-Q for process {corner.process}")
    delay = CLOCK_TO_Q[corner.process]
    words = np.asarray(bits).reshape(WORDS, 4)
    lines = []
    for lane in range(4):
        lines.append(stimulus.nrz_source(f"Vd{lane}", f"d{lane}_source", 0, words[:, lane],
                                         TCLK_PERIOD, DATA_EDGE, 0.0, corner.vdd,
                                         delay=delay))
        lines.append(f"Rd{lane} d{lane}_source d{lane} {DATA_OHMS}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def deck(corner, bits, stop, segments):
    enables = trim.code_nodes(segments, trim.DRIVER_SEGMENTS, "vdd", "vss")
    legs = trim.code_nodes(0, trim.ODT_LEGS, "vdd", "vss")
    return f"""\
* write bench, serialiser, driver and pad into the channel, {corner.name}
.include {corner.header}
.include {corner.netlist}
.include {WRITE_SLICE}
.include {CHANNEL}
.include {DRAM}
.include {PACKAGE}

* supplies through the package
Vvdd        vdd_board  0    {corner.vdd}
Vvddq       vddq_board 0    {corner.vddq}
Xrail_vdd   vdd_board  vdd  package_rail
Xrail_vddq  vddq_board vddq package_rail
Xrail_vss   0          vss  package_rail
Xdecap_vdd  vdd        vss  die_decap
Xdecap_vddq vddq       vss  die_decap

* clocks
{clock_sources(corner, stop)}

* data from the logic
{data_sources(corner, bits)}

* slice, OE high, segments at the driver code, ODT off
Xslice d0 d1 d2 d3 tclk ck ckb vdd {enables} {legs} pad dq_in vddq vdd vss
+ write_slice

* The slicers are not cells of this bench, so their budgeted input load
* stands in for them behind the pad.
Cslicers dq_in vss {SLICERS * SLICER_LOAD_FF}f

* channel and DRAM pin
Xchannel    pin        pad  channel
Vdram       vddq_dram  0    {corner.vddq}
Xdram       pin        vddq_dram dram_term

.control
tran {TIME_STEP:g} {stop:g} 0 {MAXIMUM_STEP:g}
let vdd_current = -i(vvdd)
let vddq_current = -i(vvddq)
wrdata write.dat v(pin) vdd_current vddq_current
.endc
.end
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
WriteEye = namedtuple("WriteEye", "errors compared height width start stop bits")


def write_eye(time, pin, bits, threshold, t_start):
    """Bits and eye of PIN from T_START to one UI before the record ends.

    The sampling phase is the centre of the open eye. The bits sampled there
    are aligned with BITS, and the eye is then folded on the bits sent, so a
    wrong or missing bit closes it. START and STOP bound the folded window,
    which holds BITS whole UI.
    """
    time = np.asarray(time, dtype=float)
    bits = np.asarray(bits)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time: fewer than two samples")
    t_stop = time[-1] - UI

    # sampling phase from the open eye
    first = measure.eye(time, pin, UI, threshold, t_start, t_stop)
    boundary = t_start + UI + first.centre - UI / 2
    count = int(np.floor((t_stop - boundary) / UI))
    instants = boundary + UI / 2 + UI * np.arange(count)

    # bits at the eye centre
    received = (measure.sample_at(time, pin, instants) > threshold).astype(int)
    comparison = measure.compare_bits(received, bits, MINIMUM_BITS)

    # eye folded on the bits sent
    lag = comparison.lag
    low, high = max(0, -lag), min(count, len(bits) - lag)
    start, stop = boundary + low * UI, boundary + high * UI
    folded = measure.eye(time, pin, UI, threshold, start, stop,
                         bits=bits[low + lag:high + lag])
    return WriteEye(comparison.errors, comparison.compared, folded.height, folded.width,
                    start, stop, high - low)


def figures(time, waves, bits, corner):
    found = write_eye(time, waves["pin"], bits, VREF_RATIO * corner.vddq, SETTLE)
    energy = measure.energy_per_bit(
        time, {"vdd": waves["vdd_current"], "vddq": waves["vddq_current"]},
        {"vdd": corner.vdd, "vddq": corner.vddq}, found.bits, found.start, found.stop)
    return {
        "bit_errors": found.errors,
        "bits_compared": found.compared,
        "eye_height_mv": found.height * 1e3,
        "eye_width_ui": found.width,
        "energy_pj_per_bit": energy.per_bit * 1e12,
    }


def main():
    corner = ngspice.corner_from_environment()
    driver = trim.driver_code(corner)
    print(f"write: {trim.describe(driver=driver)}")
    bits = serial_bits()
    stop = WORDS * TCLK_PERIOD
    ngspice.run(deck(corner, bits, stop, driver.code), "write", corner.folder)
    time, waves = ngspice.read_wrdata(corner.folder / "write.dat", SIGNALS)
    found = figures(time, waves, bits, corner)
    found["drv_code"] = driver.code
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"write bench failed: {error}", file=sys.stderr)
        sys.exit(1)
