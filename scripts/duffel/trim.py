# ============================================================================
# trim.py   ODT and driver codes nearest their targets
# ============================================================================
"""A thermometer code k turns on lines 0 to k-1 (T0 upward for the ODT, S0
upward for the driver). The search reads every nonzero code in one small DC
deck at the corner handed over by signoff and keeps the code nearest the
target; a tie goes to the smaller code, which draws less current.
"""
import math
from collections import namedtuple

from . import ngspice

ODT_LEGS        = 5
DRIVER_SEGMENTS = 7
ODT_TARGET      = 60.0     # ohm
DRIVER_TARGET   = 40.0     # ohm
ODT_LEVEL       = 0.7      # pad level of the ODT reading, in VDDQ
DRIVER_LEVEL    = 0.5      # pad level of the driver reading, in VDDQ

CALIBRATION_NOTE = ("a DC search at this corner stands in for the impedance "
                    "calibration, which is not built yet")

Trim = namedtuple("Trim", "code ohms")


# ----------------------------------------------------------------------------
# Code lines
# ----------------------------------------------------------------------------
def thermometer(code, width):
    """Line levels of CODE, highest line first (T4 to T0, S6 to S0)."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= width:
        raise ValueError(f"code {code!r} is not a thermometer code of {width} lines")
    return [1 if line < code else 0 for line in reversed(range(width))]


def code_nodes(code, width, high, low):
    """Node names tying the code lines of a subcircuit to HIGH or LOW."""
    return " ".join(high if level else low for level in thermometer(code, width))


def code_sources(prefix, code, width, level, ohms=1000):
    """Static code lines PREFIX<width-1> to PREFIX0 from the bench, each
    through OHMS of source resistance."""
    lines = []
    for line, bit in zip(reversed(range(width)), thermometer(code, width)):
        lines.append(f"V{prefix}{line} {prefix}{line}_src 0 {level if bit else 0.0}")
        lines.append(f"R{prefix}{line} {prefix}{line}_src {prefix}{line} {ohms:g}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------
def nearest(readings, target):
    """Code whose reading lies nearest TARGET, judged on the worse value when
    a code has several (pull-up and pull-down)."""
    if not math.isfinite(target) or target <= 0:
        raise ValueError(f"target {target} is not a positive resistance")
    if not readings:
        raise ValueError("no readings")
    best = None
    for code, ohms in readings.items():
        if isinstance(code, bool) or not isinstance(code, int) or code < 1:
            raise ValueError(f"code {code!r} is not a nonzero code")
        values = ohms if isinstance(ohms, tuple) else (ohms,)
        if not values:
            raise ValueError(f"code {code}: no reading")
        for value in values:
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"code {code}: reading {value!r} is not a positive resistance")
        deviation = max(abs(value - target) for value in values)
        if best is None or deviation < best[0] - 1e-9 \
                or (abs(deviation - best[0]) <= 1e-9 and code < best[1]):
            best = (deviation, code, ohms)
    return Trim(best[1], best[2])


# ----------------------------------------------------------------------------
# Readings from the logs
# ----------------------------------------------------------------------------
def _resistance(drop, current, what):
    if not math.isfinite(current) or current == 0 or drop / current <= 0:
        raise ValueError(f"{what}: current {current:.4g} A with {drop:.4g} V across")
    return drop / current


def odt_readings(log, vddq, codes=range(1, ODT_LEGS + 1)):
    """ODT resistance of each code from the pad current i(VPAD), which flows
    from VDDQ through the legs into the pad source."""
    pad = ODT_LEVEL * vddq
    found = ngspice.measures(log, [f"odt_current_{code}" for code in codes])
    return {code: _resistance(vddq - pad, found[f"odt_current_{code}"], f"ODT code {code}")
            for code in codes}


def driver_readings(log, vddq, codes=range(1, DRIVER_SEGMENTS + 1)):
    """Pull-up and pull-down resistance of each code from the current that the
    driver pushes into its pad source."""
    pad = DRIVER_LEVEL * vddq
    names = [f"{side}_current_{code}" for side in ("pullup", "pulldown") for code in codes]
    found = ngspice.measures(log, names)
    return {code: (_resistance(vddq - pad, found[f"pullup_current_{code}"], f"pull-up code {code}"),
                   _resistance(0.0 - pad, found[f"pulldown_current_{code}"], f"pull-down code {code}"))
            for code in codes}


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def _header(corner, title):
    return (f"* {title}, {corner.name}\n"
            f".include {corner.header}\n"
            f".include {corner.netlist}\n"
            f"VDDQ vddq 0 {corner.vddq}\n"
            f"VDD  vdd  0 {corner.vdd}\n")


def odt_deck(corner):
    pad = ODT_LEVEL * corner.vddq
    instances = []
    readout = []
    for code in range(1, ODT_LEGS + 1):
        instances.append(f"VPAD{code} pad{code} 0 {pad:.6g}\n"
                         f"XPAD{code} pad{code} out{code} {code_nodes(code, ODT_LEGS, 'vdd', '0')} "
                         f"vddq 0 dq_pad\n")
        readout.append(f"let odt_current_{code} = i(vpad{code})\n")
    return (_header(corner, "ODT code search")
            + "".join(instances)
            + ".control\nop\n" + "".join(readout)
            + "print " + " ".join(f"odt_current_{code}" for code in range(1, ODT_LEGS + 1)) + "\n"
            + ".endc\n.end\n")


def driver_deck(corner):
    pad = DRIVER_LEVEL * corner.vddq
    instances = []
    for code in range(1, DRIVER_SEGMENTS + 1):
        instances.append(f"VPAD{code} pad{code} 0 {pad:.6g}\n"
                         f"XDRV{code} din vddq {code_nodes(code, DRIVER_SEGMENTS, 'vddq', '0')} "
                         f"pad{code} vddq vdd 0 dq_drv\n")

    def readout(side):
        lets = "".join(f"let {side}_current_{code} = i(vpad{code})\n"
                       for code in range(1, DRIVER_SEGMENTS + 1))
        names = " ".join(f"{side}_current_{code}" for code in range(1, DRIVER_SEGMENTS + 1))
        return lets + f"print {names}\n"

    return (_header(corner, "driver code search")
            + f"VDIN din 0 {corner.vddq}\n"
            + "".join(instances)
            + ".control\nop\n" + readout("pullup")
            + "alter VDIN dc=0\nop\n" + readout("pulldown")
            + ".endc\n.end\n")


# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------
def odt_code(corner):
    """ODT code nearest 60 ohm at CORNER, and its resistance."""
    log = ngspice.run(odt_deck(corner), "trim_odt", corner.folder)
    return nearest(odt_readings(log, corner.vddq), ODT_TARGET)


def driver_code(corner):
    """Driver segment code nearest 40 ohm at CORNER, and its pull-up and
    pull-down resistance."""
    log = ngspice.run(driver_deck(corner), "trim_driver", corner.folder)
    return nearest(driver_readings(log, corner.vddq), DRIVER_TARGET)


def describe(odt=None, driver=None):
    """One line naming the codes found, for the bench's log."""
    parts = []
    if odt is not None:
        parts.append(f"ODT code {odt.code} ({odt.ohms:.1f} ohm)")
    if driver is not None:
        pullup, pulldown = driver.ohms
        parts.append(f"driver code {driver.code} ({pullup:.1f} ohm up, {pulldown:.1f} ohm down)")
    if not parts:
        raise ValueError("no code to describe")
    return " and ".join(parts) + "; " + CALIBRATION_NOTE
