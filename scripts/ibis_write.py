#!/usr/bin/env python3
# ============================================================================
# ibis_write.py   IBIS file of the DQ pin from three corners
# ============================================================================
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import ibis  # noqa: E402
from duffel.ibis import IbisError, number  # noqa: E402

MODEL      = "duffel_dq"
COMPONENT  = "duffel_phase_dq"
FILE_NAME  = "duffel_dq.ibs"
VREF_RATIO = 0.7
# Receiver thresholds: the slicer's offset budget (40 mV) and the input it
# resolves in time (20 mV) on either side of VREF.
THRESHOLD  = 0.060
TEST_OHMS  = 60.0          # the DRAM's write termination to VDDQ

NOTES = """\
The model holds the DQ output driver (dq_drv, seven push-pull segments at
the segment code nearest 40 ohm that a DC search finds at each corner), the
pad (ESD diodes, every ODT leg off, series resistor) and the four slicer
inputs with their wire. I-V tables come from DC sweeps of the pin, V-t
tables from transient runs with DIN driven through 50 ohm with 50 ps (20 to
80 %) edges, time zero at the 50 % crossing of the DIN source, and C_comp
from an .ac run of the pad node at 0.7 VDDQ and 1 GHz with the driver's OE
low (mean of the two static slicer clock levels). The typ, min and max
columns are the typical, slow and fast corners of the SKY130 device models.
The clamp tables hold the Hi-Z current, split at VDDQ/2, and it is taken out
of the pull-up and pull-down tables. The package and bond wire belong to the
channel model, so the package values are zero. The receiver thresholds lie
60 mV either side of VREF (0.7 VDDQ): the slicer's offset budget and the
overdrive that it resolves in time."""


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def load_corner(folder):
    """The ibis_tables record in FOLDER or in the run folder below it."""
    folder = Path(folder)
    found = sorted(folder.glob("ibis_tables.json")) \
        or sorted(folder.glob("**/ibis_tables/*/ibis_tables.json"))
    if len(found) != 1:
        raise IbisError(f"{folder}: {len(found)} ibis_tables.json files, expected one")
    try:
        record = json.loads(found[0].read_text())
    except json.JSONDecodeError as error:
        raise IbisError(f"{found[0]}: {error}") from error
    for key in ("corner", "column", "vddq", "temp", "c_comp", "sweep", "time",
                "waveforms", "ramp", "driver_code"):
        if key not in record:
            raise IbisError(f"{found[0]}: no {key}")
    if ibis.column_of(record["corner"]) != record["column"]:
        raise IbisError(f"{found[0]}: corner {record['corner']} filed as {record['column']}")
    return record


def by_column(records):
    columns = {}
    for record in records:
        if record["column"] in columns:
            raise IbisError(f"two corners fill the {record['column']} column")
        columns[record["column"]] = record
    missing = [column for column in ("typ", "min", "max") if column not in columns]
    if missing:
        raise IbisError("no corner for column " + ", ".join(missing))
    return columns


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------
def iv_columns(columns):
    """Each table on the typical corner's voltage grid for all three columns."""
    span = columns["typ"]["vddq"]
    tables = {}
    for column, record in columns.items():
        sweep = record["sweep"]
        found = ibis.iv_tables(sweep["pin"], sweep["up"], sweep["down"], sweep["hiz"],
                               record["vddq"], span)
        for name, (voltages, currents) in found.items():
            tables.setdefault(name, [voltages, {}])[1][column] = currents
    return tables


def waveform_columns(columns):
    time = np.asarray(columns["typ"]["time"], dtype=float)
    for record in columns.values():
        if len(record["time"]) != len(time) or not np.allclose(record["time"], time, rtol=0,
                                                               atol=1e-15):
            raise IbisError(f"{record['corner']}: waveform times differ from the typical corner's")
    waves = {}
    for edge in ("rising", "falling"):
        for fixture in ibis.FIXTURES:
            waves[(edge, fixture)] = {column: np.asarray(record["waveforms"][edge][fixture])
                                      for column, record in columns.items()}
    return time, waves


def typ_min_max(columns, value):
    return {column: value(record) for column, record in columns.items()}


def triple(values):
    return "  ".join(f"{number(values[column]):>10}" for column in ("typ", "min", "max"))


def ibis_text(columns):
    vddq = typ_min_max(columns, lambda record: record["vddq"])
    lines = [
        "|" + "=" * 76,
        f"| {FILE_NAME}   IBIS model of the DQ driver and receiver",
        "|" + "=" * 76,
        "| Generated by scripts/ibis_write.py from the ibis_tables bench runs; do not edit.",
        "[IBIS Ver]      5.0",
        f"[File Name]     {FILE_NAME}",
        "[File Rev]      1.0",
        "[Source]        ngspice runs of the SKY130 transistor netlists of the slice",
        "[Notes]",
        NOTES,
        "[Disclaimer]    The channel, package and DRAM load are the project's own models.",
        "",
        f"[Component]     {COMPONENT}",
        "[Manufacturer]  duffel-phase",
        "[Package]",
        f"| {'variable':<8}  {'typ':>10}  {'min':>10}  {'max':>10}",
        f"{'R_pkg':<10}  {'0':>10}  {'NA':>10}  {'NA':>10}",
        f"{'L_pkg':<10}  {'0':>10}  {'NA':>10}  {'NA':>10}",
        f"{'C_pkg':<10}  {'0':>10}  {'NA':>10}  {'NA':>10}",
        "[Pin]  signal_name  model_name",
        f"DQ     DQ           {MODEL}",
        "VDDQ   VDDQ         POWER",
        "VSS    VSS          GND",
        "",
        f"[Model]         {MODEL}",
        "Model_type      I/O",
        "Polarity        Non-Inverting",
        "Enable          Active-High",
        f"Vinl = {number(VREF_RATIO * vddq['typ'] - THRESHOLD)}",
        f"Vinh = {number(VREF_RATIO * vddq['typ'] + THRESHOLD)}",
        f"Vmeas = {number(VREF_RATIO * vddq['typ'])}",
        f"Vref = {number(vddq['typ'])}",
        f"Rref = {number(TEST_OHMS)}",
        "Cref = 0",
        f"| {'':<12}  {'typ':>10}  {'min':>10}  {'max':>10}",
        f"{'C_comp':<14}  {triple(typ_min_max(columns, lambda record: record['c_comp']))}",
        "",
        "[Model Spec]",
        f"| {'':<12}  {'typ':>10}  {'min':>10}  {'max':>10}",
        f"{'Vinl':<14}  {triple({c: VREF_RATIO * v - THRESHOLD for c, v in vddq.items()})}",
        f"{'Vinh':<14}  {triple({c: VREF_RATIO * v + THRESHOLD for c, v in vddq.items()})}",
        f"{'Vmeas':<14}  {triple({c: VREF_RATIO * v for c, v in vddq.items()})}",
        f"{'Vref':<14}  {triple(vddq)}",
        f"{'Rref':<14}  {triple({c: TEST_OHMS for c in vddq})}",
        "",
        f"[Temperature Range]  {triple(typ_min_max(columns, lambda record: record['temp']))}",
        f"[Voltage Range]      {triple(vddq)}",
        "",
    ]

    # I-V tables
    keywords = {"pulldown": "Pulldown", "pullup": "Pullup", "gnd_clamp": "GND Clamp",
                "power_clamp": "POWER Clamp"}
    for name, (voltages, currents) in iv_columns(columns).items():
        lines.append(ibis.iv_text(keywords[name], voltages, currents))
        lines.append("")

    # ramp
    lines.append("[Ramp]")
    lines.append(f"| {'':<12}  {'typ':>16}  {'min':>16}  {'max':>16}")
    for edge, label in (("rising", "dV/dt_r"), ("falling", "dV/dt_f")):
        ratios = []
        for column in ("typ", "min", "max"):
            swing, duration = columns[column]["ramp"][edge]
            ratios.append(f"{number(swing)}/{number(duration)}")
        lines.append(f"{label:<14}  " + "  ".join(f"{ratio:>16}" for ratio in ratios))
    lines.append(f"R_load = {number(ibis.FIXTURE_OHMS)}")
    lines.append("")

    # V-t tables
    time, waves = waveform_columns(columns)
    for edge, keyword in (("rising", "Rising Waveform"), ("falling", "Falling Waveform")):
        for fixture, rail in ibis.FIXTURES.items():
            fixture_volts = {column: rail * volts for column, volts in vddq.items()}
            lines.append(ibis.waveform_text(keyword, fixture_volts, time, waves[(edge, fixture)]))
            lines.append("")
    lines.append("[End]")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="IBIS file from three ibis_tables runs")
    parser.add_argument("folders", nargs=3, help="run folders of the three corners")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()
    try:
        columns = by_column([load_corner(folder) for folder in arguments.folders])
        text = ibis_text(columns)
    except IbisError as error:
        print(f"ibis_write failed: {error}", file=sys.stderr)
        return 1
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"ibis_write: {output}, drivers at codes "
          + ", ".join(f"{columns[c]['driver_code']} ({columns[c]['corner']})"
                      for c in ("typ", "min", "max")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
