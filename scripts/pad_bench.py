# ============================================================================
# pad_bench.py   pad load, termination, reference and driver figures
# ============================================================================
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import ngspice, trim  # noqa: E402
from duffel.ngspice import SimulationError  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
FREQUENCY      = 1e9       # pad capacitance
VREF_RATIO     = 0.7
SWING_LOW      = 0.4       # lowest pad level, in VDDQ
SWEEP_POINTS   = 61
MINIMUM_DROP   = 0.01      # in VDDQ, below it the termination current is too small
SLICERS        = 4
WIRE_FF        = 12        # pad to four slicers, as in the read slice
LEAK_POINTS    = 19

CLOCK_PERIOD   = 1e-9
CLOCK_EDGE     = 50e-12
CLOCK_OHMS     = 50
KICK_STOP      = 16e-9

DATA_EDGE      = 50e-12
DATA_OHMS      = 50
LINE_OHMS      = 50
EDGE_STOP      = 4e-9
DATA_HIGH      = 1.5e-9
HIGH_AT        = 1.9e-9    # settled levels of the edge run
LOW_AT         = 3.9e-9


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def capacitance_from_admittance(frequency, current, voltage):
    """C = Im(I/V)/omega for the complex CURRENT driven into a node at VOLTAGE."""
    if isinstance(frequency, complex) or not np.isfinite(frequency) or not frequency > 0:
        raise ValueError(f"frequency must be real and positive, not {frequency}")
    current = complex(current)
    voltage = complex(voltage)
    if not (np.isfinite(current) and np.isfinite(voltage)):
        raise ValueError("current and voltage must be finite")
    if voltage == 0:
        raise ValueError("no voltage at the node")
    return (current / voltage).imag / (2 * np.pi * frequency)


def termination_resistance(vddq, pad, current, minimum_drop):
    """Chord resistance (VDDQ - pad)/current at every sweep point at least
    MINIMUM_DROP below VDDQ; CURRENT flows from VDDQ into the pad."""
    pad = np.asarray(pad, dtype=float)
    current = np.asarray(current, dtype=float)
    if pad.ndim != 1 or pad.shape != current.shape:
        raise ValueError("pad and current must be equal 1-D arrays")
    if not (np.all(np.isfinite(pad)) and np.all(np.isfinite(current))):
        raise ValueError("pad and current must be finite")
    if not minimum_drop > 0:
        raise ValueError("minimum_drop must be positive")
    drop = vddq - pad
    kept = drop >= minimum_drop
    if np.count_nonzero(kept) < 2:
        raise ValueError("fewer than two sweep points below VDDQ")
    if np.any(current[kept] <= 0):
        raise ValueError("termination current must flow from VDDQ into the pad")
    return drop[kept] / current[kept]


def output_resistance(rail, pad, current_out):
    """(rail - pad)/current leaving the driver at the pad; positive for the
    pull-up (rail VDDQ, sourcing) and the pull-down (rail VSS, sinking)."""
    values = np.array([rail, pad, current_out], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("rail, pad and current must be finite")
    if rail == pad:
        raise ValueError("no voltage across the output")
    resistance = (rail - pad) / current_out if current_out != 0 else np.inf
    if not 0 < resistance < np.inf:
        raise ValueError(f"current {current_out:.4g} A flows the wrong way for a rail at {rail} V")
    return resistance


def kickback(rest, top, bottom):
    """Largest excursion of a node from its value at REST, given its extremes."""
    values = np.array([rest, top, bottom], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("rest, top and bottom must be finite")
    if top < bottom:
        raise ValueError(f"top {top} lies below bottom {bottom}")
    return max(top - rest, rest - bottom, 0.0)


def peak_leakage(current):
    """Largest magnitude of a swept leakage current."""
    current = np.asarray(current, dtype=float)
    if current.ndim != 1 or len(current) == 0:
        raise ValueError("leakage needs a 1-D sweep")
    if not np.all(np.isfinite(current)):
        raise ValueError("leakage must be finite")
    return float(np.max(np.abs(current)))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def header(corner, title):
    return (f"* pad bench, {title}, {corner.name}\n"
            f".include {corner.header}\n"
            f".include {corner.netlist}\n")


def supplies(corner):
    return (f"VDDQ vddq 0 {corner.vddq}\n"
            f"VDD  vdd  0 {corner.vdd}\n")


def driver(oe, segments):
    enables = trim.code_nodes(segments, trim.DRIVER_SEGMENTS, "oe_high", "0")
    return f"XDRV din {oe} {enables} pad vddq vdd 0 dq_drv\n"


def pad(odt, high="vdd"):
    legs = trim.code_nodes(odt, trim.ODT_LEGS, high, "0")
    return f"XPAD pad out {legs} vddq 0 dq_pad\n"


def slicers(clocks):
    return "".join(f"XS{k} out vref {clock} q{k} qb{k} vdd 0 sa_slicer\n"
                   for k, clock in enumerate(clocks))


def capacitance_deck(corner, odt):
    """Both static clock levels: the slicer inputs load the pad more while latched."""
    bias = VREF_RATIO * corner.vddq
    readout = ("let pad_ire_{0} = real(-i(vpad))\nlet pad_iim_{0} = imag(-i(vpad))\n"
               "let pad_vre_{0} = real(v(pad))\nlet pad_vim_{0} = imag(v(pad))\n"
               "print pad_ire_{0} pad_iim_{0} pad_vre_{0} pad_vim_{0}\n")
    return (header(corner, "pad capacitance")
            + supplies(corner)
            + f"VPAD pad 0 DC {bias:.6g} AC 1\n"
            + pad(odt)
            + f"Cw_out out 0 {WIRE_FF}f\n"
            + "XREF vref vddq 0 vref_gen\n"
            + "VCLK clk 0 0\n"
            + slicers(["clk"] * SLICERS)
            + "XDRV 0 0 0 0 0 0 0 0 0 pad vddq vdd 0 dq_drv\n"
            + ".control\n"
            + f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
            + readout.format("low")
            + f"alter VCLK dc={corner.vdd}\n"
            + f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
            + readout.format("high")
            + ".endc\n.end\n")


def termination_deck(corner, odt):
    """The swing at the code, then every leg off over the whole pad range."""
    vq = corner.vddq
    step = (1 - SWING_LOW) * vq / (SWEEP_POINTS - 1)
    return (header(corner, "termination")
            + f"VDDQ vddq 0 {vq}\n"
            + f"VCODE code 0 {corner.vdd}\n"
            + f"VPAD pad 0 DC {vq}\n"
            + pad(odt, "code")
            + f".dc VPAD {SWING_LOW * vq:.6g} {vq + step / 2:.6g} {step:.6g}\n"
            + ".control\nrun\n"
            + "wrdata termination.dat v(pad) i(vpad)\n"
            + "alter VCODE dc=0\n"
            + f"dc VPAD 0 {vq:.6g} {vq / (LEAK_POINTS - 1):.6g}\n"
            + "wrdata odt_off.dat i(vpad)\n"
            + ".endc\n.end\n")


def reference_deck(corner):
    return (header(corner, "reference")
            + f"VDDQ vddq 0 {corner.vddq}\n"
            + "XREF vref vddq 0 vref_gen\n"
            + ".op\n"
            + ".control\nrun\n"
            + "let vref_v = v(vref)\nlet vref_i = -i(vddq)\n"
            + "print vref_v vref_i\n"
            + ".endc\n.end\n")


def kickback_deck(corner):
    vq = corner.vddq
    clocks = []
    for k in range(SLICERS):
        delay = 0.1e-9 + k * CLOCK_PERIOD / SLICERS
        width = CLOCK_PERIOD / 2 - CLOCK_EDGE
        clocks.append(f"VCK{k} ck{k}x 0 PULSE(0 {corner.vdd} {delay:.6g} {CLOCK_EDGE:.6g} "
                      f"{CLOCK_EDGE:.6g} {width:.6g} {CLOCK_PERIOD:.6g})\n"
                      f"RCK{k} ck{k}x ck{k} {CLOCK_OHMS}\n")
    return (header(corner, "reference kickback")
            + supplies(corner)
            + "XREF vref vddq 0 vref_gen\n"
            + f"Cw_vref vref 0 {WIRE_FF}f\n"
            + f"VIN out 0 {SWING_LOW * vq:.6g}\n"
            + "".join(clocks)
            + slicers([f"ck{k}" for k in range(SLICERS)])
            + f".tran 2p {KICK_STOP:.6g}\n"
            + ".control\nrun\n"
            + "meas tran vref_top max v(vref)\n"
            + "meas tran vref_bottom min v(vref)\n"
            + ".endc\n.end\n")


def driver_deck(corner, segments):
    vq = corner.vddq
    return (header(corner, "driver strength")
            + supplies(corner)
            + f"VOEH oe_high 0 {vq}\n"
            + f"VOE oe 0 {vq}\n"
            + f"VDIN din 0 {vq}\n"
            + f"VPAD pad 0 DC {vq / 2:.6g}\n"
            + driver("oe", segments)
            + ".control\n"
            + "op\nlet pullup_current = i(vpad)\nprint pullup_current\n"
            + "alter VDIN dc=0\n"
            + "op\nlet pulldown_current = i(vpad)\nprint pulldown_current\n"
            + "alter VOE dc=0\n"
            + f"dc VPAD 0 {vq:.6g} {vq / (LEAK_POINTS - 1):.6g}\n"
            + "wrdata leakage.dat i(vpad)\n"
            + ".endc\n.end\n")


def edge_deck(corner, segments):
    vq = corner.vddq
    width = DATA_HIGH - DATA_EDGE
    return (header(corner, "driver edges")
            + supplies(corner)
            + f"VOEH oe_high 0 {vq}\n"
            + f"VOE oe 0 {vq}\n"
            + f"VDIN dinx 0 PULSE(0 {corner.vdd} 0.5n {DATA_EDGE:.6g} {DATA_EDGE:.6g} {width:.6g} 4n)\n"
            + f"RDIN dinx din {DATA_OHMS}\n"
            + driver("oe", segments)
            + pad(0)
            + f"VTT vtt 0 {vq / 2:.6g}\n"
            + f"RLINE pad vtt {LINE_OHMS}\n"
            + f".tran 1p {EDGE_STOP:.6g}\n"
            + ".control\nrun\n"
            + f"meas tran pad_high find v(pad) at={HIGH_AT:.6g}\n"
            + f"meas tran pad_low find v(pad) at={LOW_AT:.6g}\n"
            + "let level20 = pad_low + 0.2 * (pad_high - pad_low)\n"
            + "let level80 = pad_low + 0.8 * (pad_high - pad_low)\n"
            + "meas tran rise_time trig v(pad) val=level20 rise=1 targ v(pad) val=level80 rise=1\n"
            + "meas tran fall_time trig v(pad) val=level80 fall=1 targ v(pad) val=level20 fall=1\n"
            + ".endc\n.end\n")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def measure_capacitance(corner, odt):
    log = ngspice.run(capacitance_deck(corner, odt), "capacitance", corner.folder)
    capacitance = []
    for level in ["low", "high"]:
        names = [f"pad_{part}_{level}" for part in ["ire", "iim", "vre", "vim"]]
        found = ngspice.measures(log, names)
        current = complex(found[names[0]], found[names[1]])
        voltage = complex(found[names[2]], found[names[3]])
        capacitance.append(capacitance_from_admittance(FREQUENCY, current, voltage))
    return {"cap_ff": max(capacitance) * 1e15}


def measure_termination(corner, odt):
    ngspice.run(termination_deck(corner, odt), "termination", corner.folder)
    _, wave = ngspice.read_wrdata(corner.folder / "termination.dat", ["pad", "current"])
    resistance = termination_resistance(corner.vddq, wave["pad"], wave["current"],
                                        MINIMUM_DROP * corner.vddq)
    _, off = ngspice.read_wrdata(corner.folder / "odt_off.dat", ["current"])
    return {"odt_ohm_min": float(np.min(resistance)),
            "odt_ohm_max": float(np.max(resistance)),
            "odt_off_leak_ua": peak_leakage(off["current"]) * 1e6}


def measure_reference(corner):
    log = ngspice.run(reference_deck(corner), "reference", corner.folder)
    found = ngspice.measures(log, ["vref_v", "vref_i"])
    figures = {"vref_v": found["vref_v"],
               "vref_error_mv": (found["vref_v"] - VREF_RATIO * corner.vddq) * 1e3,
               "vref_current_ua": found["vref_i"] * 1e6}
    log = ngspice.run(kickback_deck(corner), "kickback", corner.folder)
    found = ngspice.measures(log, ["vref_top", "vref_bottom"])
    figures["vref_kickback_mv"] = kickback(figures["vref_v"], found["vref_top"], found["vref_bottom"]) * 1e3
    return figures


def measure_driver(corner, segments):
    log = ngspice.run(driver_deck(corner, segments), "driver", corner.folder)
    found = ngspice.measures(log, ["pullup_current", "pulldown_current"])
    half = corner.vddq / 2
    # i(VPAD) is the current that the driver pushes into the pad source
    figures = {"drv_pullup_ohm": output_resistance(corner.vddq, half, found["pullup_current"]),
               "drv_pulldown_ohm": output_resistance(0.0, half, found["pulldown_current"])}
    _, wave = ngspice.read_wrdata(corner.folder / "leakage.dat", ["current"])
    figures["drv_hiz_leak_ua"] = peak_leakage(wave["current"]) * 1e6
    log = ngspice.run(edge_deck(corner, segments), "edges", corner.folder)
    found = ngspice.measures(log, ["rise_time", "fall_time"])
    figures["drv_rise_ps"] = found["rise_time"] * 1e12
    figures["drv_fall_ps"] = found["fall_time"] * 1e12
    return figures


def main():
    try:
        corner = ngspice.corner_from_environment()
        odt = trim.odt_code(corner)
        segments = trim.driver_code(corner)
        print(f"pad: {trim.describe(odt, segments)}")
        figures = {"odt_code": odt.code, "drv_code": segments.code}
        figures.update(measure_capacitance(corner, odt.code))
        figures.update(measure_termination(corner, odt.code))
        figures.update(measure_reference(corner))
        figures.update(measure_driver(corner, segments.code))
    except (SimulationError, ValueError) as error:
        print(f"pad bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
