# ============================================================================
# tx_delay.py   TX clock-to-output delays from the flow's table
# ============================================================================
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[2]
TABLE = ROOT / "flow" / "tx_output_delay.txt"

HEADER = ["corner", "group", "max_ns", "min_ns"]


class TxDelayError(ValueError):
    pass


def read_table(path=None):
    """{(corner, group): (max_ns, min_ns)} from the flow's delay table."""
    path = Path(TABLE if path is None else path)
    if not path.is_file():
        raise TxDelayError(f"{path}: no TX output delay table; the OpenROAD flow writes it")
    rows = {}
    header = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if header is None:
            if words != HEADER:
                raise TxDelayError(f"{path}:{number}: header {' '.join(words)!r}, "
                                   f"expected {' '.join(HEADER)!r}")
            header = words
            continue
        if len(words) != len(HEADER):
            raise TxDelayError(f"{path}:{number}: {len(words)} fields, expected {len(HEADER)}")
        corner, group = words[0], words[1]
        try:
            late, early = float(words[2]), float(words[3])
        except ValueError as error:
            raise TxDelayError(f"{path}:{number}: delay is not a number") from error
        if not (0 <= early <= late < 10):
            raise TxDelayError(f"{path}:{number}: max {late} and min {early} ns are not "
                               "an ordered pair of delays")
        if (corner, group) in rows:
            raise TxDelayError(f"{path}:{number}: {corner} {group} given twice")
        rows[(corner, group)] = (late, early)
    if header is None:
        raise TxDelayError(f"{path}: no header line")
    return rows


def clock_to_output(corner_name, group, path=None):
    """(max_ns, min_ns) from the TCLK port's rising edge to the outputs of GROUP."""
    path = TABLE if path is None else path
    rows = read_table(path)
    if (corner_name, group) not in rows:
        raise TxDelayError(f"{path}: no row for corner {corner_name!r}, group {group!r}")
    return rows[(corner_name, group)]
