# ============================================================================
# tx_schedule.py   tx_gearbox outputs from Icarus for a write schedule
# ============================================================================
import re
import shutil
import subprocess
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT     = Path(__file__).resolve().parents[2]
GEARBOX  = ROOT / "rtl" / "tx_gearbox.sv"
TESTBENCH = ROOT / "tb" / "tx_schedule_tb.sv"

SLOTS    = {"none": 0, "preamble": 1, "data": 2, "post": 3}
COLUMNS  = ["data", "dqs", "dqs_b", "oe", "dqs_oe"]
TIMEOUT  = 120

# One row a TCLK cycle. data, dqs and dqs_b hold bit 0 (D0, sent first) in
# column 0; oe and dqs_oe are the enables of that cycle.
Schedule = namedtuple("Schedule", "data dqs dqs_b oe dqs_oe")


class ScheduleError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Schedule file
# ----------------------------------------------------------------------------
def schedule_text(words):
    """$readmemh text of WORDS, each (slot name, 32-bit data)."""
    if not words:
        raise ScheduleError("empty schedule")
    lines = []
    for slot, data in words:
        if slot not in SLOTS:
            raise ScheduleError(f"slot {slot!r} is not one of {sorted(SLOTS)}")
        if not 0 <= int(data) < 1 << 32:
            raise ScheduleError(f"data {data!r} is not a 32-bit word")
        lines.append(f"{SLOTS[slot]:x}{int(data):08x}")
    return "\n".join(lines) + "\n"


def word_from_bits(bits):
    """32-bit word whose bit i is BITS[i], so bit 0 leaves first."""
    bits = np.asarray(bits)
    if bits.shape != (32,) or not np.all((bits == 0) | (bits == 1)):
        raise ScheduleError("a word needs 32 bits of 0 and 1")
    return int(sum(int(bit) << index for index, bit in enumerate(bits)))


# ----------------------------------------------------------------------------
# Output reader
# ----------------------------------------------------------------------------
ROW = re.compile(r"^tx (\d+) ([01]{4}) ([01]{4}) ([01]{4}) ([01]) ([01])$")
END = re.compile(r"^tx_schedule end (\d+) cycles$")


def _nibble(text):
    # printed MSB first, D3 to D0
    return [int(character) for character in reversed(text)]


def parse(text):
    """Schedule from the bench's printout, failing on any gap or stray line."""
    rows = []
    header = False
    end = None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("VCD") or "$finish" in line:
            continue
        if line == "tx_schedule cycle data dqs dqs_b oe dqs_oe":
            header = True
            continue
        if line.startswith("error"):
            raise ScheduleError(f"gearbox bench: {line}")
        match = ROW.match(line)
        if match:
            if end is not None:
                raise ScheduleError("row after the end line")
            cycle = int(match.group(1))
            if cycle != len(rows):
                raise ScheduleError(f"cycle {cycle} where {len(rows)} was due")
            rows.append((_nibble(match.group(2)), _nibble(match.group(3)),
                         _nibble(match.group(4)), int(match.group(5)), int(match.group(6))))
            continue
        match = END.match(line)
        if match:
            end = int(match.group(1))
            continue
        raise ScheduleError(f"unparsed line from the gearbox bench: {line!r}")
    if not header:
        raise ScheduleError("no header line from the gearbox bench")
    if end is None:
        raise ScheduleError("the gearbox bench did not reach its end")
    if end != len(rows) or not rows:
        raise ScheduleError(f"end line counts {end} cycles, {len(rows)} read")
    return Schedule(np.array([row[0] for row in rows]), np.array([row[1] for row in rows]),
                    np.array([row[2] for row in rows]), np.array([row[3] for row in rows]),
                    np.array([row[4] for row in rows]))


# ----------------------------------------------------------------------------
# Icarus run
# ----------------------------------------------------------------------------
def run(words, folder):
    """Schedule of tx_gearbox for WORDS, simulated in Icarus in FOLDER.

    Word k is sampled at the start of TCLK cycle 8k.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ScheduleError(f"{tool} is not on PATH")
    (folder / "tx_schedule.hex").write_text(schedule_text(words))
    program = folder / "tx_schedule.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(GEARBOX),
                            str(TESTBENCH)], capture_output=True, text=True, timeout=TIMEOUT)
    if build.returncode != 0:
        raise ScheduleError(f"iverilog failed: {build.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", program.name, "+schedule=tx_schedule.hex",
                             f"+words={len(words)}"], cwd=folder, capture_output=True,
                            text=True, timeout=TIMEOUT)
    (folder / "tx_schedule.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ScheduleError(f"vvp exit {result.returncode}")
    if "warning" in result.stderr.lower() or "error" in result.stderr.lower():
        raise ScheduleError(f"gearbox bench: {result.stderr.strip()}")
    return parse(result.stdout)


# ----------------------------------------------------------------------------
# Serial streams
# ----------------------------------------------------------------------------
def serial(nibbles):
    """Bits in the order they leave ser4, four a cycle, D0 first."""
    nibbles = np.asarray(nibbles)
    if nibbles.ndim != 2 or nibbles.shape[1] != 4:
        raise ScheduleError("nibbles must be a cycles x 4 array")
    return nibbles.reshape(-1)


def edges(stream):
    """Slots s where STREAM changes from slot s-1, and the new value."""
    stream = np.asarray(stream)
    slots = np.nonzero(np.diff(stream))[0] + 1
    return slots, stream[slots]
