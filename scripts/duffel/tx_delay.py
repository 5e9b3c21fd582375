# ============================================================================
# tx_delay.py   TCLK-to-output delay table of the write outputs
# ============================================================================
import math
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[2]
TABLE = ROOT / "flow" / "tx_output_delay.txt"

HEADER  = ("corner", "group", "max_ns", "min_ns")
CORNERS = ("typical", "slow", "fast")
GROUPS  = ("data", "strobe", "strobe_b", "oe", "strobe_oe")


class TableError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def parse(text, source="table"):
    """{(corner, group): (max_ns, min_ns)} from the table's text."""
    rows = {}
    header_seen = False
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            if header_seen and stripped.startswith("#"):
                raise TableError(f"{source}:{number}: comment after the header")
            continue
        fields = stripped.split()
        if not header_seen:
            if tuple(fields) != HEADER:
                raise TableError(f"{source}:{number}: expected header '{' '.join(HEADER)}'")
            header_seen = True
            continue
        if len(fields) != 4:
            raise TableError(f"{source}:{number}: {len(fields)} fields, expected 4")
        corner, group, late, early = fields
        if corner not in CORNERS:
            raise TableError(f"{source}:{number}: unknown corner '{corner}'")
        if group not in GROUPS:
            raise TableError(f"{source}:{number}: unknown group '{group}'")
        try:
            late, early = float(late), float(early)
        except ValueError:
            raise TableError(f"{source}:{number}: delays are not numbers") from None
        if not (math.isfinite(late) and math.isfinite(early)):
            raise TableError(f"{source}:{number}: delays are not finite")
        if late < early:
            raise TableError(f"{source}:{number}: max_ns {late} below min_ns {early}")
        if (corner, group) in rows:
            raise TableError(f"{source}:{number}: {corner} {group} given twice")
        rows[(corner, group)] = (late, early)
    if not header_seen:
        raise TableError(f"{source}: no header line")
    if not rows:
        raise TableError(f"{source}: no rows")
    return rows


def read_table(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    return parse(path.read_text(), str(path))


def output_delay(corner, group, path=TABLE):
    """(max_ns, min_ns) from the TCLK port's rising edge to the GROUP outputs at CORNER."""
    rows = read_table(path)
    if not any(key[0] == corner for key in rows):
        raise TableError(f"{path}: no corner '{corner}'")
    if (corner, group) not in rows:
        raise TableError(f"{path}: no group '{group}' at corner '{corner}'")
    return rows[(corner, group)]


# ----------------------------------------------------------------------------
# Writing and comparing
# ----------------------------------------------------------------------------
def format_table(rows, comments):
    lines = [f"# {comment}" for comment in comments]
    lines.append(f"{'corner':<9} {'group':<10} {'max_ns':>7} {'min_ns':>7}")
    for corner in CORNERS:
        for group in GROUPS:
            if (corner, group) in rows:
                late, early = rows[(corner, group)]
                lines.append(f"{corner:<9} {group:<10} {late:7.3f} {early:7.3f}")
    text = "\n".join(lines) + "\n"
    parse(text)
    return text


def drift_ns(fresh, committed):
    """Largest difference between two tables, which must hold the same rows."""
    if set(fresh) != set(committed):
        missing = sorted(set(fresh) ^ set(committed))
        raise TableError("tables hold different rows: "
                         + ", ".join(f"{corner} {group}" for corner, group in missing))
    return max(max(abs(a - b) for a, b in zip(fresh[key], committed[key])) for key in fresh)
