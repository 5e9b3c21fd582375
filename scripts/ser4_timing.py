#!/usr/bin/env python3
# ============================================================================
# ser4_timing.py   setup and hold of ser4's input register
# ============================================================================
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import ngspice, stimulus  # noqa: E402
from duffel.ngspice import SimulationError  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
TCLK_PERIOD  = 2e-9
CK_PERIOD    = 1e-9
CLOCK_EDGE   = 80e-12          # 20 to 80 %
CLOCK_OHMS   = 50
DATA_EDGE    = 100e-12         # 20 to 80 %
DATA_OHMS    = 1000            # output of the logic's launching flop
EDGE_UNDER_TEST = 3            # TCLK rise at 6 ns
OUTPUT_LOAD  = 20e-15          # driver input
SAMPLE_AFTER = 0.9e-9          # register read before TCLK falls
SEARCH_STEPS = 12              # bisection, 1 ns down to 0.25 ps
TIME_STEP    = 1e-12
MAXIMUM_STEP = 5e-12


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def deck(corner, kind, offset):
    """One TCLK edge under test with D0 moving OFFSET before it (setup) or after it (hold).

    For setup D0 rises to the value that the edge must capture; for hold D0
    was high a cycle before and falls after the edge, which must keep the 1.
    """
    edge = EDGE_UNDER_TEST * TCLK_PERIOD
    stop = edge + TCLK_PERIOD
    cycles = EDGE_UNDER_TEST + 2
    if kind == "setup":
        initial, final, change = 0.0, corner.vdd, edge - offset
    else:
        initial, final, change = corner.vdd, 0.0, edge + offset
    ramp = stimulus.ramp_time(DATA_EDGE)
    data = stimulus.pwl([(0.0, initial), (change - ramp / 2, initial),
                         (change + ramp / 2, final), (stop, final)])
    clocks = [stimulus.clock_source("Vtclk", "tclk_source", 0, TCLK_PERIOD, CLOCK_EDGE,
                                    0.0, corner.vdd, cycles),
              stimulus.clock_source("Vck", "ck_source", 0, CK_PERIOD, CLOCK_EDGE,
                                    0.0, corner.vdd, 2 * cycles),
              stimulus.clock_source("Vckb", "ckb_source", 0, CK_PERIOD, CLOCK_EDGE,
                                    0.0, corner.vdd, 2 * cycles, phase=CK_PERIOD / 2)]
    half = corner.vdd / 2
    return f"""\
* ser4 input register {kind}, {corner.name}
.include {corner.header}
.include {corner.netlist}

Vvdd vdd 0 {corner.vdd}
Vvss vss 0 0

{chr(10).join(clocks)}
Rtclk tclk_source tclk {CLOCK_OHMS}
Rck   ck_source   ck   {CLOCK_OHMS}
Rckb  ckb_source  ckb  {CLOCK_OHMS}

Vd0 d0_source 0 {data}
Rd0 d0_source d0 {DATA_OHMS}
Rd1 vss d1 {DATA_OHMS}
Rd2 vss d2 {DATA_OHMS}
Rd3 vss d3 {DATA_OHMS}

Xser d0 d1 d2 d3 tclk ck ckb dout vdd vss ser4
Cload dout vss {OUTPUT_LOAD * 1e15:g}f

.control
tran {TIME_STEP:g} {stop:g} 0 {MAXIMUM_STEP:g}
meas tran clock_edge when v(tclk)={half} rise={EDGE_UNDER_TEST}
meas tran data_change when v(d0)={half} cross=1
meas tran captured find v(xser.reg0) at={edge + SAMPLE_AFTER:.6e}
.endc
.end
"""


def trial(corner, kind, offset, index):
    """(passed, offset at the pins) of one run."""
    name = f"ser4_{kind}_{index:02d}"
    log = ngspice.run(deck(corner, kind, offset), name, corner.folder / name)
    values = ngspice.measures(log, ["clock_edge", "data_change", "captured"])
    passed = values["captured"] > 0.9 * corner.vdd
    if kind == "setup":
        return passed, values["clock_edge"] - values["data_change"]
    return passed, values["data_change"] - values["clock_edge"]


def search(corner, kind):
    """Smallest offset at the pins that still captures right, by bisection.

    Setup is the time from the last D0 change to the TCLK rise, hold the
    time from the TCLK rise to the first D0 change; either may be negative.
    """
    passing, failing = 1e-9, -1e-9
    ok, passing_pins = trial(corner, kind, passing, 0)
    if not ok:
        raise SimulationError(f"{kind}: the register fails 1 ns from the edge")
    ok, _ = trial(corner, kind, failing, 1)
    if ok:
        raise SimulationError(f"{kind}: the register passes 1 ns on the wrong side")
    for step in range(SEARCH_STEPS):
        middle = (passing + failing) / 2
        ok, pins = trial(corner, kind, middle, step + 2)
        if ok:
            passing, passing_pins = middle, pins
        else:
            failing = middle
    return passing_pins


def main():
    corner = ngspice.corner_from_environment()
    setup = search(corner, "setup")
    hold = search(corner, "hold")
    # signoff reads each line as ser4_timing.NAME
    print(f"setup_ps = {setup * 1e12:.1f}")
    print(f"hold_ps = {hold * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"ser4 timing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
