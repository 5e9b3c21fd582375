# ============================================================================
# ngspice.py   run ngspice decks inside a signoff run folder
# ============================================================================
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corner and run folder
# ----------------------------------------------------------------------------
@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    vddq: float
    temp: float
    seed: int
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment():
    """The corner that signoff hands a command bench."""
    needed = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
              "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationError("not started by signoff: missing " + ", ".join(missing))
    seed_text = os.environ.get("SIGNOFF_SEED") or "1"
    return Corner(
        name=os.environ["SIGNOFF_CORNER"],
        process=os.environ.get("SIGNOFF_PROCESS", "tt"),
        vdd=float(os.environ["SIGNOFF_VDD"]),
        vddq=float(os.environ.get("SIGNOFF_VDDQ") or os.environ["SIGNOFF_VDD"]),
        temp=float(os.environ["SIGNOFF_TEMP"]),
        seed=int(seed_text),
        header=Path(os.environ["SIGNOFF_HEADER"]),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]),
        folder=Path(os.environ["SIGNOFF_DIR"]),
    )


# ----------------------------------------------------------------------------
# Held clock nodes
# ----------------------------------------------------------------------------
# Each clock receiver is AC coupled and biased at its trip point, so at DC
# its cross-coupled pair sits balanced, and so does the coupled inverter at
# the head of each interpolator's local clock. Held for the operating point
# (.ic, released when the transient starts), source stepping completes; left
# free, the operating point fell to a transient one that at fast could run
# for over 30 minutes. The coupled inverter is held at mid-rail on both
# sides: with only clock_n held, source stepping met a singular matrix at
# its input at fast.
def held_clocks(vdd, buffers=(), interpolators=()):
    """.ic line holding the receivers BUFFERS and the interpolators INTERPOLATORS."""
    nodes = []
    for buffer in buffers:
        nodes += [f"v({buffer}.mid_p)=0", f"v({buffer}.mid_n)={vdd}"]
    for interpolator in interpolators:
        nodes += [f"v({interpolator}.coupled)={vdd / 2:g}",
                  f"v({interpolator}.amplified_n)={vdd / 2:g}",
                  f"v({interpolator}.clock_n)={vdd}"]
    if not nodes:
        raise ValueError("no clock node to hold")
    return ".ic " + " ".join(nodes)


# ----------------------------------------------------------------------------
# Running a deck
# ----------------------------------------------------------------------------
def run(deck, name, folder, timeout=1800):
    """Write DECK as NAME.spice in FOLDER, run ngspice in batch, return the log.

    Raises SimulationError on a non-zero exit, a time-out or an error line,
    so that a bench never reads figures from a failed run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / f"{name}.spice"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from error
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {log_path}")
    for line in log.splitlines():
        lower = line.lower()
        if lower.startswith("error") or "fatal" in lower or "singular matrix" in lower \
                or "timestep too small" in lower or "failed" in lower and ".meas" in lower:
            raise SimulationError(f"{name}: {line.strip()} (see {log_path})")
    return log


def measures(log, names):
    """Values of the .meas lines NAMES, failing on any that did not resolve."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    values = {}
    for name in names:
        if name.lower() not in found:
            raise SimulationError(f"measure {name} did not resolve")
        values[name] = found[name.lower()]
    return values


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, as a time vector and a dict of signals.

    wrdata writes a (time, value) pair per vector; the file must hold exactly
    len(NAMES) pairs on every row.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)}")
    if data.shape[0] < 2:
        raise SimulationError(f"{path}: no samples")
    time = data[:, 0]
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
