# ============================================================================
# rtl_params.py   integer localparams read from the logic's source
# ============================================================================
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL  = ROOT / "rtl"


class ParamError(ValueError):
    pass


def localparam(text, name, source="rtl"):
    """Value of 'localparam int NAME = N;' in TEXT, defined exactly once."""
    found = re.findall(rf"^[ \t]*localparam\s+int\s+{re.escape(name)}\s*=\s*([^;]*);",
                       text, re.MULTILINE)
    if len(found) != 1:
        raise ParamError(f"{source}: {len(found)} definitions of {name}, expected 1")
    value = found[0].strip()
    if not re.fullmatch(r"[0-9]+", value) or int(value) == 0:
        raise ParamError(f"{source}: {name} = {value!r} is not a positive decimal integer")
    return int(value)


def read(path, name):
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"{path} does not exist")
    return localparam(path.read_text(), name, path.name)


# ----------------------------------------------------------------------------
# Figures of the logic that the benches follow
# ----------------------------------------------------------------------------
def step_limit_codes(rtl=RTL):
    """Largest code step that code_stepper makes in one word."""
    return read(Path(rtl) / "code_stepper.sv", "StepLimit")


def settle_budget_ns(rclk_period_ns, rtl=RTL):
    """Least delay from the WCLK edge that changes the code to an RCLK edge
    whose beat rx_capture tags with the new epoch: half a period to its
    falling-edge stage and one period for each rising-edge stage."""
    if not rclk_period_ns > 0:
        raise ParamError(f"RCLK period {rclk_period_ns!r} ns is not positive")
    stages = read(Path(rtl) / "rx_capture.sv", "SettleStages")
    return rclk_period_ns / 2 + stages * rclk_period_ns
