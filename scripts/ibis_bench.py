#!/usr/bin/env python3
# ============================================================================
# ibis_bench.py   IBIS buffer against the transistor driver on one channel
# ============================================================================
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import ibis_tables  # noqa: E402
from duffel import ibis, ngspice, prbs_eye, stimulus, trim  # noqa: E402
from duffel.ibis import IbisError  # noqa: E402
from duffel.ngspice import SimulationError  # noqa: E402

MODEL_FILE = ROOT / "ibis" / "duffel_dq.ibs"
MODEL      = "duffel_dq"
CHANNEL    = ROOT / "bench" / "channel.spice"
DRAM       = ROOT / "bench" / "dram.spice"

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
BITS           = 160
FIRST_EDGE     = 2e-9      # bit 0 starts here
SETTLE         = 6e-9      # eye window starts here
TIME_STEP      = 1e-12
MAXIMUM_STEP   = 2e-12
VREF_RATIO     = 0.7

Buffer = namedtuple("Buffer", "vddq c_comp tables waveforms")


# ----------------------------------------------------------------------------
# Model from the file
# ----------------------------------------------------------------------------
def parse_model(text, column):
    """The COLUMN of MODEL as read by pyibis-ami's parser (I-V tables,
    C_comp, voltage range) and by ibis.read_waveforms (V-t tables)."""
    try:
        from pyibisami.ibis.parser import parse_ibis_file
    except ImportError as error:
        raise IbisError(f"pyibis-ami is not installed: {error}") from error
    status, parsed = parse_ibis_file(text)
    if status != "Success!":
        raise IbisError(f"pyibis-ami could not read the file: {status}")
    models = parsed.get("models", {})
    if MODEL not in models:
        raise IbisError(f"no [Model] {MODEL}; the file holds {sorted(models)}")
    model = models[MODEL]
    if model.mtype.lower() != "i/o":
        raise IbisError(f"[Model] {MODEL} is of type {model.mtype}, not I/O")
    index = ("typ", "min", "max").index(column)

    curves = model.iv_data.curves if model.iv_data is not None else {}
    tables = {}
    for name in ibis.IV_NAMES:
        if name not in curves:
            raise IbisError(f"[Model] {MODEL} has no {name} table")
        curve = curves[name]
        tables[name] = (np.asarray(curve.v, dtype=float),
                        np.asarray(curve.current(column), dtype=float))

    def pick(values, what):
        if not isinstance(values, (list, tuple)) or len(values) != 3 or values[index] is None:
            raise IbisError(f"[Model] {MODEL}: {what} needs typ, min and max")
        return float(values[index])

    waveforms = []
    for table in ibis.read_waveforms(text, MODEL):
        waveforms.append({"edge": table["edge"], "r_fixture": table["r_fixture"],
                          "v_fixture": table["v_fixture"][column],
                          "time": table["time"], "wave": table[column]})
    return Buffer(pick(model.vrange, "[Voltage Range]"), pick(model.ccomp, "C_comp"),
                  tables, waveforms)


def current_functions(buffer):
    """Currents leaving the pin toward the load, each side fully on."""
    vddq = buffer.vddq

    def table(name, pin_side):
        voltages, currents = buffer.tables[name]
        if pin_side:
            return lambda v: -np.interp(v, voltages, currents)
        return lambda v: -np.interp(vddq - np.asarray(v), voltages, currents)

    pullup, pulldown = table("pullup", False), table("pulldown", True)
    ground, power = table("gnd_clamp", True), table("power_clamp", False)
    return pullup, pulldown, lambda v: ground(v) + power(v)


def edge_coefficients(buffer):
    """(time, Ku, Kd) of each edge from its two fixture waveforms."""
    pullup, pulldown, clamp = current_functions(buffer)
    found = {}
    for edge in ("rising", "falling"):
        tables = [table for table in buffer.waveforms if table["edge"] == edge]
        if len(tables) != 2:
            raise IbisError(f"{edge} edge: {len(tables)} waveform tables, expected two")
        time = tables[0]["time"]
        if len(tables[1]["time"]) != len(time) or np.any(tables[1]["time"] != time):
            raise IbisError(f"{edge} edge: the two waveform tables differ in time")
        rails = sorted(table["v_fixture"] for table in tables)
        if abs(rails[0]) > 1e-6 or abs(rails[1] - buffer.vddq) > 1e-3:
            raise IbisError(f"{edge} edge: fixtures at {rails} V, expected VSS and VDDQ")
        ku, kd = ibis.switching_coefficients(
            time, [table["wave"] for table in tables],
            [(table["r_fixture"], table["v_fixture"]) for table in tables],
            pullup, pulldown, clamp, buffer.c_comp)
        found[edge] = (time, ku, kd)
    return found


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def edge_times(count):
    return FIRST_EDGE + prbs_eye.UI * np.arange(count)


def spice_pwl(voltages, currents):
    pairs = [f"{ibis.number(v)},{ibis.number(i)}" for v, i in zip(voltages, currents)]
    rows = [", ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    return "\n+ , ".join(rows)


def channel_and_load(corner):
    return ("Xchannel pin pad channel\n"
            f"Vdram vddq_dram 0 {corner.vddq}\n"
            "Xdram pin vddq_dram dram_term\n")


def tran(stop, name):
    return (".control\n"
            f"tran {TIME_STEP:g} {stop:g} 0 {MAXIMUM_STEP:g}\n"
            "linearize v(pin)\n"
            f"wrdata {name}.dat v(pin)\n"
            ".endc\n.end\n")


def ibis_deck(corner, buffer, bits, stop):
    points = ibis.coefficient_sequence(bits, edge_times(len(bits)), edge_coefficients(buffer))
    ku = stimulus.pwl(list(zip(points[:, 0], points[:, 1])))
    kd = stimulus.pwl(list(zip(points[:, 0], points[:, 2])))
    tables = buffer.tables
    return (f"* IBIS bench, behavioural buffer into the channel, {corner.name}\n"
            f".include {CHANNEL}\n.include {DRAM}\n"
            f"VDDQ vddq 0 {corner.vddq}\n"
            f"Vku ku 0 {ku}\n"
            f"Vkd kd 0 {kd}\n"
            "* currents into the pin, IBIS sense, turned around to drive the pad\n"
            "Bbuffer 0 pad I = -(\n"
            f"+ v(ku)*pwl(v(vddq)-v(pad), {spice_pwl(*tables['pullup'])})\n"
            f"+ + v(kd)*pwl(v(pad), {spice_pwl(*tables['pulldown'])})\n"
            f"+ + pwl(v(pad), {spice_pwl(*tables['gnd_clamp'])})\n"
            f"+ + pwl(v(vddq)-v(pad), {spice_pwl(*tables['power_clamp'])}) )\n"
            f"Ccomp pad 0 {buffer.c_comp:.6g}\n"
            + channel_and_load(corner)
            + tran(stop, "ibis"))


def transistor_deck(corner, segments, bits, stop):
    din = stimulus.nrz_source("VDIN", "din_source", 0, bits, prbs_eye.UI, ibis.DATA_EDGE,
                              0.0, corner.vdd, delay=FIRST_EDGE)
    return (f"* IBIS bench, transistor driver into the channel, {corner.name}\n"
            f".include {corner.header}\n.include {corner.netlist}\n"
            f".include {CHANNEL}\n.include {DRAM}\n"
            f"VDDQ vddq 0 {corner.vddq}\n"
            f"VDD  vdd  0 {corner.vdd}\n"
            f"{din}\n"
            f"RDIN din_source din {ibis.DATA_OHMS:g}\n"
            + ibis_tables.die("", "din", "vddq", segments, "pad")
            + channel_and_load(corner)
            + tran(stop, "transistor"))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def error_pct(model, reference, what):
    if not np.isfinite(model) or not np.isfinite(reference) or reference <= 0:
        raise IbisError(f"{what}: no positive transistor figure ({reference}) to compare with")
    return abs(model - reference) / reference * 100


def main():
    corner = ngspice.corner_from_environment()
    column = ibis.column_of(corner.name)
    if not MODEL_FILE.exists():
        raise IbisError(f"{MODEL_FILE} is missing")
    buffer = parse_model(MODEL_FILE.read_text(), column)
    if abs(buffer.vddq - corner.vddq) > 1e-3:
        raise IbisError(f"the {column} column is for VDDQ {buffer.vddq} V, the corner runs at "
                        f"{corner.vddq} V")
    driver = trim.driver_code(corner)
    print(f"ibis: {trim.describe(driver=driver)}; model column {column}")

    bits = stimulus.prbs7(BITS)
    stop = FIRST_EDGE + BITS * prbs_eye.UI
    threshold = VREF_RATIO * corner.vddq
    eyes, records = {}, {}
    for name, deck in (("ibis", ibis_deck(corner, buffer, bits, stop)),
                       ("transistor", transistor_deck(corner, driver.code, bits, stop))):
        ngspice.run(deck, name, corner.folder)
        time, wave = ngspice.read_wrdata(corner.folder / f"{name}.dat", ["pin"])
        records[name] = (time, wave["pin"])
        eyes[name] = prbs_eye.prbs_eye(time, wave["pin"], bits, threshold, SETTLE)

    pad_cap = ibis_tables.pad_capacitance(corner)
    model, reference = eyes["ibis"], eyes["transistor"]
    figures = {
        "drv_code": driver.code,
        "ibis_bit_errors": model.errors,
        "transistor_bit_errors": reference.errors,
        "bits_compared": min(model.compared, reference.compared),
        "ibis_eye_height_mv": model.height * 1e3,
        "transistor_eye_height_mv": reference.height * 1e3,
        "ibis_eye_width_ui": model.width,
        "transistor_eye_width_ui": reference.width,
        "eye_height_error_pct": error_pct(model.height, reference.height, "eye height"),
        "eye_width_error_pct": error_pct(model.width, reference.width, "eye width"),
        "pin_error_mv": ibis.largest_difference(*records["ibis"], *records["transistor"],
                                                SETTLE, stop - prbs_eye.UI) * 1e3,
        "c_comp_ff": buffer.c_comp * 1e15,
        "pad_cap_ff": pad_cap * 1e15,
        "c_comp_error_pct": error_pct(buffer.c_comp, pad_cap, "pad capacitance"),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"ibis bench failed: {error}", file=sys.stderr)
        sys.exit(1)
