# ============================================================================
# test_clock_loads.py   equal loads on the four slicer clocks
# ============================================================================
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# clock port of each load, by position among the instance's nodes
CLOCK_PORT = {"sa_slicer": 2, "demux4": 1, "demux4_dummy": 0, "div4": 0, "div4_dummy": 0}
KIND = {"sa_slicer": "slicer", "demux4": "demux4", "demux4_dummy": "demux4",
        "div4": "div4", "div4_dummy": "div4"}
SLICE_LOAD = {"slicer": 1, "demux4": 2, "div4": 1}


def joined_lines(text):
    """Netlist lines with their '+' continuations joined and comments cut."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def clock_loads(text, clocks):
    """Loads of each clock net: counts by kind, and its wire capacitors."""
    loads = {clock: {"slicer": 0, "demux4": 0, "div4": 0, "wire": []} for clock in clocks}
    for line in joined_lines(text):
        fields = line.split()
        name = fields[0].lower()
        # instance parameters (demux4 hold_l=...) follow the subcircuit's name
        while len(fields) > 1 and "=" in fields[-1]:
            fields.pop()
        if name.startswith("x") and fields[-1] in CLOCK_PORT:
            node = fields[1 + CLOCK_PORT[fields[-1]]].lower()
            if node in loads:
                loads[node][KIND[fields[-1]]] += 1
        elif name.startswith("cw_") and fields[1].lower() in loads:
            loads[fields[1].lower()]["wire"].append(fields[3].lower())
    return loads


def test_loads_of_a_known_netlist():
    text = """xa in ref ck q qb vdd vss sa_slicer
xb d ck ld q0 q1 q2 q3 vdd vss demux4 hold_l=0.15
xc ck
+ vdd vss demux4_dummy
* xd ck vdd vss div4_dummy
Cw_ck ck vss 15f    $ wire
Cw_other other vss 15f
"""
    loads = clock_loads(text, ["ck"])
    assert loads["ck"] == {"slicer": 1, "demux4": 2, "div4": 0, "wire": ["15f"]}


@pytest.mark.parametrize("path, clocks", [
    ("spice/read_slice.spice", ["ckd", "ckdb", "cke", "ckeb"]),
    ("bench/pi_pair_bench.spice", ["ckd", "ckdb", "cke", "ckeb"]),
    ("bench/demux_bench.spice", ["ckd", "ckdb", "cke", "ckeb"]),
])
def test_every_slicer_clock_carries_the_slice_load(path, clocks):
    loads = clock_loads((ROOT / path).read_text(), clocks)
    for clock in clocks:
        assert {kind: loads[clock][kind] for kind in SLICE_LOAD} == SLICE_LOAD, clock
        assert loads[clock]["wire"] == ["15f"], clock


def dummy_devices(name):
    text = (ROOT / "spice" / f"{name}.spice").read_text()
    return {line.split()[0]: line for line in joined_lines(text) if line.startswith("XM")}


@pytest.mark.parametrize("block", ["demux4", "div4"])
def test_dummy_clock_stage_is_sized_as_the_block(block):
    real = dummy_devices(block)
    dummy = dummy_devices(f"{block}_dummy")
    for name in ("XMPCK1", "XMNCK1", "XMPCK2", "XMNCK2"):
        sizes = [re.findall(r"\b(w|l|ad|as|pd|ps)=(\S+)", devices[name]) for devices in (real, dummy)]
        assert len(sizes[0]) == 6
        assert sizes[0] == sizes[1], name
        assert real[name].split()[1:6] == dummy[name].split()[1:6], name


@pytest.mark.parametrize("block, gates", [("demux4", 18), ("div4", 6)])
def test_dummy_gate_load_matches_the_pass_gates(block, gates):
    real = dummy_devices(block).values()
    dummy = dummy_devices(f"{block}_dummy")
    for line_name, kind in (("clock_n", "nfet"), ("clock_n", "pfet"),
                            ("clock_p", "nfet"), ("clock_p", "pfet")):
        width = sum(float(re.search(r"\bw=(\S+)", line).group(1)) for line in real
                    if line.split()[2] == line_name and kind in line
                    and line.split()[0] not in ("XMPCK2", "XMNCK2"))
        assert width == pytest.approx(gates * 0.42)
        load = [line for line in dummy.values()
                if line.split()[2] == line_name and kind in line and line.split()[1] == line.split()[3]]
        assert len(load) == 1
        assert float(re.search(r"\bw=(\S+)", load[0]).group(1)) == pytest.approx(width)
