#!/usr/bin/env python3
# ============================================================================
# ibis_tables.py   IBIS I-V, V-t and C_comp runs of one corner
# ============================================================================
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import ibis, ngspice, pad_capacitance as pad_cap, stimulus, trim  # noqa: E402
from duffel.ngspice import SimulationError  # noqa: E402

TABLES = "ibis_tables.json"

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
SWEEP_LOW      = -1.15     # in VDDQ, beyond the table so that every corner
SWEEP_HIGH     = 2.15      # covers the typical grid of the writer
SWEEP_STEP     = 0.01      # in VDDQ
TIME_STEP      = 1e-12
MAXIMUM_STEP   = 2e-12
RISE_AT        = 1e-9      # DIN 50 % crossings of the two edges
FALL_AT        = 4e-9


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def header(corner, title):
    return (f"* IBIS characterisation, {title}, {corner.name}\n"
            f".include {corner.header}\n"
            f".include {corner.netlist}\n"
            f"VDDQ vddq 0 {corner.vddq}\n"
            f"VDD  vdd  0 {corner.vdd}\n")


def die(name, din, oe, segments, pad, receivers=True):
    """Driver and pad with the ODT off; with RECEIVERS the four slicers
    (clock held low) and their reference load the pad as in the read slice."""
    enables = trim.code_nodes(segments, trim.DRIVER_SEGMENTS, "vddq", "0")
    legs = trim.code_nodes(0, trim.ODT_LEGS, "vdd", "0")
    lines = [f"XDRV{name} {din} {oe} {enables} {pad} vddq vdd 0 dq_drv",
             f"XPAD{name} {pad} out{name} {legs} vddq 0 dq_pad"]
    if receivers:
        lines.append(f"Cw_out{name} out{name} 0 {pad_cap.WIRE_FF}f")
        lines.append(f"XREF{name} vref{name} vddq 0 vref_gen")
        lines += [f"XS{name}{k} out{name} vref{name} 0 q{name}{k} qb{name}{k} vdd 0 sa_slicer"
                  for k in range(pad_cap.SLICERS)]
    return "\n".join(lines) + "\n"


def iv_deck(corner, segments):
    """Pull-up on, pull-down on and Hi-Z copies on one swept pin source."""
    vq = corner.vddq
    step = SWEEP_STEP * vq
    return (header(corner, "I-V tables")
            + "VSWEEP sweep 0 0\n"
            + "VOFF off 0 0\n"
            + "Vup padup sweep 0\nVdown paddown sweep 0\nVhiz padhiz sweep 0\n"
            + die("up", "vdd", "vddq", segments, "padup", receivers=False)
            + die("down", "0", "vddq", segments, "paddown", receivers=False)
            + die("hiz", "0", "off", segments, "padhiz", receivers=False)
            + f".dc VSWEEP {SWEEP_LOW * vq:.6g} {SWEEP_HIGH * vq + step / 2:.6g} {step:.6g}\n"
            + ".control\nrun\n"
            + "wrdata iv.dat i(vup) i(vdown) i(vhiz)\n"
            + ".endc\n.end\n")


def din_source(corner, name):
    points = stimulus.edge_points(0.0, [(RISE_AT, corner.vdd), (FALL_AT, 0.0)],
                                  ibis.DATA_EDGE)
    return (f"VDIN{name} din{name}_source 0 {stimulus.pwl(points)}\n"
            f"RDIN{name} din{name}_source din{name} {ibis.DATA_OHMS}\n")


def waveform_deck(corner, segments):
    """Both edges into both fixtures, one die copy on each."""
    stop = FALL_AT + ibis.WAVEFORM_WINDOW
    copies = []
    for fixture, rail in ibis.FIXTURES.items():
        node = {0.0: "0", 1.0: "vddq"}[rail]
        copies.append(din_source(corner, fixture)
                      + die(fixture, f"din{fixture}", "vddq", segments, f"pad{fixture}")
                      + f"Rfix{fixture} pad{fixture} {node} {ibis.FIXTURE_OHMS}\n")
    return (header(corner, "V-t tables")
            + "".join(copies)
            + ".control\n"
            + f"tran {TIME_STEP:g} {stop:g} 0 {MAXIMUM_STEP:g}\n"
            + "wrdata waveforms.dat " + " ".join(f"v(pad{f})" for f in ibis.FIXTURES) + "\n"
            + ".endc\n.end\n")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def sweep_iv(corner, segments):
    ngspice.run(iv_deck(corner, segments), "ibis_iv", corner.folder)
    sweep, wave = ngspice.read_wrdata(corner.folder / "iv.dat", ["up", "down", "hiz"])
    # i(V) flows from the pad into the ammeter, out of the die; IBIS counts into it
    return sweep, {side: -wave[side] for side in wave}


def record_waveforms(corner, segments):
    ngspice.run(waveform_deck(corner, segments), "ibis_vt", corner.folder)
    time, wave = ngspice.read_wrdata(corner.folder / "waveforms.dat", list(ibis.FIXTURES))
    grid = ibis.waveform_grid()
    edges = {}
    for edge, at in (("rising", RISE_AT), ("falling", FALL_AT)):
        edges[edge] = {fixture: np.interp(grid + at, time, wave[fixture]).tolist()
                       for fixture in ibis.FIXTURES}
    return grid, edges


def pad_capacitance(corner):
    """Pad node with the driver (OE low), ODT off and the four slicers, the
    mean of the two static clock levels, since the slicers clock at 1 GHz."""
    log = ngspice.run(pad_cap.capacitance_deck(corner, 0), "ibis_cap", corner.folder)
    values = []
    for level in ("low", "high"):
        names = [f"pad_{part}_{level}" for part in ("ire", "iim", "vre", "vim")]
        found = ngspice.measures(log, names)
        values.append(pad_cap.capacitance_from_admittance(
            pad_cap.FREQUENCY, complex(found[names[0]], found[names[1]]),
            complex(found[names[2]], found[names[3]])))
    return float(np.mean(values))


def main():
    corner = ngspice.corner_from_environment()
    driver = trim.driver_code(corner)
    print(f"ibis_tables: {trim.describe(driver=driver)}")

    sweep, currents = sweep_iv(corner, driver.code)
    tables = ibis.iv_tables(sweep, currents["up"], currents["down"], currents["hiz"],
                            corner.vddq)
    grid, edges = record_waveforms(corner, driver.code)
    ramp = {edge: ibis.ramp(grid, edges[edge][fixture])
            for edge, fixture in ibis.RAMP_FIXTURE.items()}
    capacitance = pad_capacitance(corner)

    record = {
        "corner": corner.name,
        "column": ibis.column_of(corner.name),
        "vddq": corner.vddq,
        "temp": corner.temp,
        "driver_code": driver.code,
        "pullup_ohm": driver.ohms[0],
        "pulldown_ohm": driver.ohms[1],
        "c_comp": capacitance,
        "sweep": {"pin": sweep.tolist(),
                  **{side: values.tolist() for side, values in currents.items()}},
        "tables": {name: [voltages.tolist(), currents.tolist()]
                   for name, (voltages, currents) in tables.items()},
        "time": grid.tolist(),
        "waveforms": edges,
        "ramp": {edge: list(values) for edge, values in ramp.items()},
    }
    (corner.folder / TABLES).write_text(json.dumps(record, indent=1) + "\n")
    for name, (voltages, currents) in tables.items():
        (corner.folder / f"{name}.txt").write_text(
            "".join(f"{v:.6g} {i:.6g}\n" for v, i in zip(voltages, currents)))

    figures = {"drv_code": driver.code,
               "c_comp_ff": capacitance * 1e15,
               "ramp_rise_v_per_ns": ramp["rising"][0] / ramp["rising"][1] * 1e-9,
               "ramp_fall_v_per_ns": ramp["falling"][0] / ramp["falling"][1] * 1e-9}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"ibis_tables bench failed: {error}", file=sys.stderr)
        sys.exit(1)
