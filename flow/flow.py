#!/usr/bin/env python3
# ============================================================================
# flow.py   stock OpenROAD flow and routed timing of duffel_logic
# ============================================================================
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import tx_delay  # noqa: E402

FLOW_DIR  = ROOT / "flow"
CONFIG    = FLOW_DIR / "config.mk"
SDC       = FLOW_DIR / "constraint.sdc"
TIMING    = FLOW_DIR / "timing.tcl"
DESIGN    = "duffel_logic"
PLATFORM  = "sky130hd"
THREADS   = 2
FLOW_TIMEOUT_S   = 3600
TIMING_TIMEOUT_S = 600

# Liberty corners timed after routing, and the table corner each one feeds
LIBRARIES = {"ss_100C_1v60": "slow", "ss_n40C_1v60": "slow",
             "ff_n40C_1v95": "fast", "tt_025C_1v80": "typical"}
SIGNOFF_LIBRARIES = ("ss_100C_1v60", "ss_n40C_1v60", "ff_n40C_1v95")

PORT_GROUPS = {"TX_DATA": "data", "TX_DQS": "strobe", "TX_DQS_B": "strobe_b",
               "TX_OE": "oe", "TX_DQS_OE": "strobe_oe"}


class FlowError(RuntimeError):
    pass


def liberty(name):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    path = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{name}.lib"
    if not path.is_file():
        raise FlowError(f"no Liberty file {path}")
    return path


def run(command, log, timeout, env=None):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=timeout, env=env, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log}") from error
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command[:3]))} exit {result.returncode}, see {log}")
    return Path(log).read_text()


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", "finish"]
    run(command, work / "flow.log", FLOW_TIMEOUT_S)
    return [work / kind / PLATFORM / DESIGN / "base" for kind in ("results", "reports", "logs")]


def route_violations(reports, logs):
    """Routing DRC markers and nets that break the antenna rule, from the flow's last check."""
    drc = reports / "5_route_drc.rpt"
    route_log = logs / "5_2_route.log"
    for path in (drc, route_log):
        if not path.is_file():
            raise FlowError(f"no report {path}")
    routing = len(re.findall(r"^\s*violation type:", drc.read_text(), re.M))
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", route_log.read_text())
    if not found:
        raise FlowError(f"{route_log}: no antenna check")
    return routing, int(found[-1])


# ----------------------------------------------------------------------------
# Timing, one library a session
# ----------------------------------------------------------------------------
def time_library(name, results, work):
    spef = results / "6_final.spef"
    odb = results / "6_final.odb"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"no flow result {path}")
    env = dict(os.environ, DUFFEL_LIBERTY=str(liberty(name)), DUFFEL_ODB=str(odb),
               DUFFEL_SPEF=str(spef), DUFFEL_SDC=str(SDC),
               DUFFEL_WRITTEN_SDC=str(work / f"timing_{name}.sdc"))
    log = run(["openroad", "-no_init", "-threads", "1", "-exit", str(TIMING)],
              work / f"timing_{name}.log", TIMING_TIMEOUT_S, env)
    if re.search(r"^\[ERROR|^Error", log, re.M):
        raise FlowError(f"timing at {name} stopped on an error")

    figures = {}
    for key, value in re.findall(r"^figure (\w+) (\S+)$", log, re.M):
        if key in figures:
            raise FlowError(f"timing at {name}: figure {key} twice")
        figures[key] = float(value)
    for key in ("setup_slack", "hold_slack", "cells", "area_um2", "falling_registers"):
        if key not in figures:
            raise FlowError(f"timing at {name}: no figure {key}")

    arrivals = {}
    for port, delay, value in re.findall(r"^arrival (\S+) (max|min) (\S+)$", log, re.M):
        base = re.sub(r"\[\d+\]$", "", port)
        if base not in PORT_GROUPS:
            raise FlowError(f"timing at {name}: output {port} belongs to no group")
        arrivals.setdefault(PORT_GROUPS[base], {}).setdefault(delay, []).append(float(value))
    figures["arrivals"] = arrivals
    figures["derate_pct"] = derate_pct(work / f"timing_{name}.sdc")
    return figures


def derate_pct(written_sdc):
    """The smaller of the early and late derates that the timing session held."""
    if not written_sdc.is_file():
        raise FlowError(f"no SDC written by the timing session: {written_sdc}")
    factors = re.findall(r"^set_timing_derate\s+(-early|-late)\s+.*?([0-9.]+)\s*$",
                         written_sdc.read_text(), re.M)
    early = [float(value) for kind, value in factors if kind == "-early"]
    late = [float(value) for kind, value in factors if kind == "-late"]
    if not early or not late:
        raise FlowError(f"{written_sdc}: no early and late derate")
    return 100 * min(min(1 - value for value in early), min(value - 1 for value in late))


def delay_rows(timed):
    """Table rows: latest and earliest arrival of each group at each table corner."""
    rows = {}
    for name, figures in timed.items():
        corner = LIBRARIES[name]
        for group, delays in figures["arrivals"].items():
            if "max" not in delays or "min" not in delays:
                raise FlowError(f"timing at {name}: {group} lacks a max or a min arrival")
            late, early = max(delays["max"]), min(delays["min"])
            if (corner, group) in rows:
                late = max(late, rows[(corner, group)][0])
                early = min(early, rows[(corner, group)][1])
            rows[(corner, group)] = (late, early)
    for corner in set(LIBRARIES.values()):
        for group in ("data", "strobe", "oe", "strobe_oe"):
            if (corner, group) not in rows:
                raise FlowError(f"no timed {group} output at {corner}")
    return rows


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--update", action="store_true",
                        help="write the fresh delays into the committed table")
    args = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    work = (Path(folder) if folder else ROOT / "build") / "flow"
    start = time.monotonic()

    results, reports, logs = run_flow(work)
    routing, antennas = route_violations(reports, logs)
    timed = {name: time_library(name, results, work) for name in LIBRARIES}

    rows = delay_rows(timed)
    text = tx_delay.format_table(rows, [
        "generated by flow/flow.py from the routed duffel_logic; not to be edited",
        "arrival at the port from the TCLK port's rising edge, clock tree and derate included",
        "slow is the later max and earlier min of ss_100C_1v60 and ss_n40C_1v60"])
    (work / "tx_output_delay.txt").write_text(text)
    if args.update:
        tx_delay.TABLE.write_text(text)
    drift = tx_delay.drift_ns(tx_delay.parse(text), tx_delay.read_table())

    signoff = [timed[name] for name in SIGNOFF_LIBRARIES]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name in SIGNOFF_LIBRARIES:
        print(f"# {name}: setup {timed[name]['setup_slack']:.3f} ns, "
              f"hold {timed[name]['hold_slack']:.3f} ns", file=sys.stderr)
    print(f"# {routing} routing and {antennas} antenna violations; "
          f"{(time.monotonic() - start) / 60:.1f} wall and "
          f"{(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU minutes", file=sys.stderr)

    # signoff reads each line as flow.NAME
    print(f"route_violations = {routing + antennas}")
    print(f"setup_slack_ns = {min(f['setup_slack'] for f in signoff):.3f}")
    print(f"hold_slack_ns = {min(f['hold_slack'] for f in signoff):.3f}")
    print(f"derate_pct = {min(f['derate_pct'] for f in signoff):.1f}")
    print(f"tx_delay_drift_ps = {drift * 1e3:.1f}")
    print(f"cells = {int(signoff[0]['cells'])}")
    print(f"area_um2 = {signoff[0]['area_um2']:.0f}")
    print(f"falling_edge_registers = {int(signoff[0]['falling_registers'])}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, tx_delay.TableError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
