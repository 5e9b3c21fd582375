# ============================================================================
# pad_capacitance.py   pad node capacitance by .ac at 1 GHz
# ============================================================================
import numpy as np

from . import trim

FREQUENCY  = 1e9       # pad capacitance
VREF_RATIO = 0.7
SLICERS    = 4
WIRE_FF    = 12        # pad to four slicers, as in the read slice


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


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def capacitance_deck(corner, odt):
    """Pad, driver (OE low), ODT at code ODT and four slicers, at both static
    clock levels: the slicer inputs load the pad more while latched."""
    bias = VREF_RATIO * corner.vddq
    legs = trim.code_nodes(odt, trim.ODT_LEGS, "vdd", "0")
    readout = ("let pad_ire_{0} = real(-i(vpad))\nlet pad_iim_{0} = imag(-i(vpad))\n"
               "let pad_vre_{0} = real(v(pad))\nlet pad_vim_{0} = imag(v(pad))\n"
               "print pad_ire_{0} pad_iim_{0} pad_vre_{0} pad_vim_{0}\n")
    slicers = "".join(f"XS{k} out vref clk q{k} qb{k} vdd 0 sa_slicer\n"
                      for k in range(SLICERS))
    return (f"* pad capacitance, {corner.name}\n"
            f".include {corner.header}\n"
            f".include {corner.netlist}\n"
            f"VDDQ vddq 0 {corner.vddq}\n"
            f"VDD  vdd  0 {corner.vdd}\n"
            f"VPAD pad 0 DC {bias:.6g} AC 1\n"
            f"XPAD pad out {legs} vddq 0 dq_pad\n"
            f"Cw_out out 0 {WIRE_FF}f\n"
            "XREF vref vddq 0 vref_gen\n"
            "VCLK clk 0 0\n"
            + slicers
            + "XDRV 0 0 0 0 0 0 0 0 0 pad vddq vdd 0 dq_drv\n"
            + ".control\n"
            + f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
            + readout.format("low")
            + f"alter VCLK dc={corner.vdd}\n"
            + f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
            + readout.format("high")
            + ".endc\n.end\n")
