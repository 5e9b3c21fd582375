# ============================================================================
# ibis.py   IBIS tables, file text and switching coefficients
# ============================================================================
import re

import numpy as np

# ----------------------------------------------------------------------------
# Characterisation settings
# ----------------------------------------------------------------------------
COLUMNS         = {"typical": "typ", "slow": "min", "fast": "max"}
IV_NAMES        = ("pulldown", "pullup", "gnd_clamp", "power_clamp")
IV_POINTS       = 91       # -VDDQ to 2 VDDQ in VDDQ/30 steps
CLAMP_POINTS    = 61       # -VDDQ to VDDQ in VDDQ/30 steps
FIXTURES        = {"vss": 0.0, "vddq": 1.0}   # fixture rail, in VDDQ
FIXTURE_OHMS    = 50.0
DATA_EDGE       = 50e-12   # DIN 20 to 80 %
DATA_OHMS       = 50.0
WAVEFORM_WINDOW = 1e-9     # after the DIN 50 % crossing; slow settles in 0.6 ns
WAVEFORM_POINTS = 201      # 5 ps steps
RAMP_FIXTURE    = {"rising": "vss", "falling": "vddq"}
SIGNIFICANT     = 4


class IbisError(ValueError):
    pass


def column_of(corner):
    if corner not in COLUMNS:
        raise IbisError(f"corner {corner!r} has no IBIS column; known: {sorted(COLUMNS)}")
    return COLUMNS[corner]


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------
def round_significant(value, digits=SIGNIFICANT):
    value = float(value)
    if not np.isfinite(value):
        raise IbisError(f"{value} is not a finite number")
    if value == 0:
        return 0.0
    return float(f"{value:.{digits - 1}e}")


def number(value, digits=SIGNIFICANT):
    """VALUE rounded to DIGITS significant digits, as IBIS text."""
    rounded = round_significant(value, digits)
    if rounded == 0:
        return "0"
    text = f"{rounded:.{digits}g}"
    mantissa, _, exponent = text.partition("e")
    if exponent:
        text = f"{mantissa}e{int(exponent)}"
    return text


# ----------------------------------------------------------------------------
# I-V tables
# ----------------------------------------------------------------------------
def _sorted_sweep(pin, currents):
    pin = np.asarray(pin, dtype=float)
    if pin.ndim != 1 or pin.size < 3:
        raise IbisError("the pin sweep needs at least three points")
    order = np.argsort(pin)
    pin = pin[order]
    if np.any(np.diff(pin) <= 0):
        raise IbisError("the pin sweep repeats a voltage")
    arrays = []
    for name, values in currents.items():
        values = np.asarray(values, dtype=float)
        if values.shape != order.shape:
            raise IbisError(f"{name}: {values.size} currents for {order.size} pin voltages")
        if not np.all(np.isfinite(values)):
            raise IbisError(f"{name}: a current is not finite")
        arrays.append(values[order])
    return pin, arrays


def _lookup(pin, current, at, what):
    at = np.asarray(at, dtype=float)
    if at.min() < pin[0] - 1e-9 or at.max() > pin[-1] + 1e-9:
        raise IbisError(f"{what}: table reaches {at.min():.4g} to {at.max():.4g} V, "
                        f"the sweep only {pin[0]:.4g} to {pin[-1]:.4g} V")
    return np.interp(at, pin, current)


def driver_grid(span):
    return np.linspace(-span, 2 * span, IV_POINTS)


def clamp_grid(span):
    return np.linspace(-span, span, CLAMP_POINTS)


def iv_tables(pin, pullup_on, pulldown_on, hiz, vddq, span=None):
    """Pull-down, pull-up, ground-clamp and power-clamp tables of one corner.

    PIN is the swept pin voltage and the three currents flow into the pin
    (IBIS sense) with the pull-up on, the pull-down on and the driver in
    Hi-Z. The Hi-Z current is split at VDDQ/2: below it belongs to the ground
    clamp and above it to the power clamp, and it is taken out of both driver
    tables. Pull-up and power-clamp voltages are VDDQ - pin. SPAN sets the
    table range (-SPAN to 2 SPAN, clamps -SPAN to SPAN), VDDQ by default.
    Returns name -> (table voltages, currents).
    """
    span = vddq if span is None else span
    if not vddq > 0 or not span > 0:
        raise IbisError("VDDQ and the table span must be positive")
    pin, (up, down, off) = _sorted_sweep(pin, {"pull-up": pullup_on, "pull-down": pulldown_on,
                                               "Hi-Z": hiz})
    driver = driver_grid(span)
    clamp = clamp_grid(span)
    split = vddq / 2

    def hiz_at(at):
        return _lookup(pin, off, at, "Hi-Z")

    def ground_clamp(at):
        return hiz_at(np.minimum(at, split))

    def power_clamp(at):
        at = np.asarray(at, dtype=float)
        return hiz_at(at) - ground_clamp(at)

    pullup_pin = vddq - driver
    power_pin = vddq - clamp
    return {
        "pulldown": (driver, _lookup(pin, down, driver, "pull-down") - hiz_at(driver)),
        "pullup": (driver, _lookup(pin, up, pullup_pin, "pull-up") - hiz_at(pullup_pin)),
        "gnd_clamp": (clamp, ground_clamp(clamp)),
        "power_clamp": (clamp, power_clamp(power_pin)),
    }


# ----------------------------------------------------------------------------
# V-t tables and ramp
# ----------------------------------------------------------------------------
def waveform_grid():
    return np.linspace(0.0, WAVEFORM_WINDOW, WAVEFORM_POINTS)


def ramp(time, waveform):
    """(dV, dt) of the 20 to 80 % part of one edge of WAVEFORM."""
    time = np.asarray(time, dtype=float)
    waveform = np.asarray(waveform, dtype=float)
    if time.shape != waveform.shape or time.size < 3:
        raise IbisError("ramp: time and waveform must be equal and hold three points")
    start, stop = waveform[0], waveform[-1]
    swing = stop - start
    if abs(swing) < 1e-3:
        raise IbisError("ramp: the waveform does not switch")
    rising = swing > 0
    marks = []
    for fraction in (0.2, 0.8):
        level = start + fraction * swing
        beyond = waveform >= level if rising else waveform <= level
        index = int(np.argmax(beyond))
        if not beyond[index] or index == 0:
            raise IbisError(f"ramp: the waveform never reaches {fraction:.0%} of its swing")
        t0, t1 = time[index - 1], time[index]
        v0, v1 = waveform[index - 1], waveform[index]
        marks.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return abs(0.6 * swing), marks[1] - marks[0]


# ----------------------------------------------------------------------------
# File text
# ----------------------------------------------------------------------------
def _columns(values, name):
    row = [values.get(column) for column in ("typ", "min", "max")]
    if any(value is None for value in row):
        raise IbisError(f"{name}: needs typ, min and max")
    return "  ".join(f"{number(value):>10}" for value in row)


def iv_text(keyword, voltages, currents):
    """One I-V keyword; CURRENTS maps column -> array on VOLTAGES."""
    if len(voltages) > 100:
        raise IbisError(f"[{keyword}]: {len(voltages)} rows, IBIS allows 100")
    lines = [f"[{keyword}]", f"| {'voltage':>8}  {'I(typ)':>10}  {'I(min)':>10}  {'I(max)':>10}"]
    for index, voltage in enumerate(voltages):
        row = {column: values[index] for column, values in currents.items()}
        lines.append(f"{number(voltage):>10}  {_columns(row, keyword)}")
    return "\n".join(lines)


def waveform_text(keyword, fixture_volts, time, waves):
    if len(time) > 1000:
        raise IbisError(f"[{keyword}]: {len(time)} rows, IBIS allows 1000")
    lines = [f"[{keyword}]",
             f"R_fixture = {number(FIXTURE_OHMS)}",
             f"V_fixture = {number(fixture_volts['typ'])}",
             f"V_fixture_min = {number(fixture_volts['min'])}",
             f"V_fixture_max = {number(fixture_volts['max'])}",
             f"| {'time':>8}  {'V(typ)':>10}  {'V(min)':>10}  {'V(max)':>10}"]
    for index, instant in enumerate(time):
        row = {column: values[index] for column, values in waves.items()}
        lines.append(f"{number(instant):>10}  {_columns(row, keyword)}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Waveform tables of a file
# ----------------------------------------------------------------------------
# The parser of pyibis-ami skips [Rising Waveform] and [Falling Waveform],
# so their tables are read here, from the text of the same file.
SUFFIXES = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([TGMkmunpf]?)[A-Za-z]*$")


def parse_number(text):
    match = _NUMBER.match(text)
    if not match:
        raise IbisError(f"{text!r} is not an IBIS number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def _model_sections(text, model):
    """Keyword blocks of [Model] MODEL as (keyword, lines) in file order."""
    sections, current, inside = [], None, False
    for raw in text.splitlines():
        line = raw.split("|", 1)[0].rstrip()
        keyword = re.match(r"^\[([^\]]+)\]\s*(.*)$", line)
        if keyword:
            name = re.sub(r"[ _]+", "_", keyword.group(1).strip()).lower()
            if name == "model":
                inside = keyword.group(2).strip() == model
                current = None
                continue
            if name in ("end", "component", "model_selector", "submodel"):
                inside = False
            if not inside:
                continue
            current = (name, [])
            sections.append(current)
        elif inside and current is not None and line.strip():
            current[1].append(line.strip())
    return sections


def read_waveforms(text, model):
    """Waveform tables of MODEL: list of dicts with edge ('rising' or
    'falling'), r_fixture, v_fixture (typ, min, max), time and columns."""
    found = []
    for name, lines in _model_sections(text, model):
        if name not in ("rising_waveform", "falling_waveform"):
            continue
        edge = name.split("_")[0]
        settings, rows = {}, []
        for line in lines:
            setting = re.match(r"^([A-Za-z]\w*)\s*=\s*(\S+)$", line)
            if setting:
                settings[setting.group(1).lower()] = parse_number(setting.group(2))
                continue
            words = line.split()
            if len(words) != 4:
                raise IbisError(f"[{name}]: row {line!r} does not hold time and three voltages")
            rows.append([parse_number(word) for word in words])
        for needed in ("r_fixture", "v_fixture"):
            if needed not in settings:
                raise IbisError(f"[{name}]: no {needed}")
        if len(rows) < 2:
            raise IbisError(f"[{name}]: fewer than two rows")
        table = np.array(rows)
        if np.any(np.diff(table[:, 0]) <= 0):
            raise IbisError(f"[{name}]: times must rise")
        v_fixture = settings["v_fixture"]
        found.append({
            "edge": edge,
            "r_fixture": settings["r_fixture"],
            "v_fixture": {"typ": v_fixture,
                          "min": settings.get("v_fixture_min", v_fixture),
                          "max": settings.get("v_fixture_max", v_fixture)},
            "time": table[:, 0],
            "typ": table[:, 1], "min": table[:, 2], "max": table[:, 3],
        })
    return found


# ----------------------------------------------------------------------------
# Switching coefficients
# ----------------------------------------------------------------------------
def switching_coefficients(time, waves, fixtures, pullup, pulldown, clamp, c_comp):
    """Ku(t) and Kd(t) of one edge from its two fixture waveforms.

    WAVES are the two pin waveforms, FIXTURES their (ohms, volts) loads.
    PULLUP, PULLDOWN and CLAMP map the pin voltage to the current that leaves
    the pin toward the load with the side fully on. At every instant
        (v - V_fix)/R_fix = Ku*pullup(v) + Kd*pulldown(v) + clamp(v) - C_comp dv/dt
    holds in both fixtures, which fixes the two coefficients.
    """
    time = np.asarray(time, dtype=float)
    if len(waves) != 2 or len(fixtures) != 2:
        raise IbisError("an edge needs two waveforms in two fixtures")
    if time.ndim != 1 or time.size < 3 or np.any(np.diff(time) <= 0):
        raise IbisError("the waveform time must rise over at least three points")
    rows, rights = [], []
    for wave, (ohms, volts) in zip(waves, fixtures):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise IbisError("a waveform does not match its time column")
        if not ohms > 0:
            raise IbisError("a fixture needs a positive resistance")
        load = (wave - volts) / ohms
        rows.append((pullup(wave), pulldown(wave)))
        rights.append(load + c_comp * np.gradient(wave, time) - clamp(wave))
    (a11, a12), (a21, a22) = rows
    determinant = a11 * a22 - a12 * a21
    scale = np.maximum(np.abs(a11 * a22), np.abs(a12 * a21))
    if np.any(np.abs(determinant) <= 1e-6 * scale) or np.any(scale == 0):
        raise IbisError("the two fixtures do not fix both coefficients (singular system)")
    ku = (rights[0] * a22 - a12 * rights[1]) / determinant
    kd = (a11 * rights[1] - rights[0] * a21) / determinant
    return ku, kd


def coefficient_sequence(bits, edge_times, coefficients, idle_end=None):
    """PWL points (time, Ku, Kd) of a bit stream.

    BITS[k] is the level after EDGE_TIMES[k]; an edge's table starts at its
    time and runs until the next transition, whose table then takes over.
    COEFFICIENTS maps 'rising' and 'falling' to (time, ku, kd) arrays.
    """
    bits = np.asarray(bits)
    edge_times = np.asarray(edge_times, dtype=float)
    if bits.size == 0 or bits.shape != edge_times.shape:
        raise IbisError("one edge time is needed for every bit")
    for edge in ("rising", "falling"):
        if edge not in coefficients:
            raise IbisError(f"no {edge} coefficients")
    settled = {1: coefficients["rising"], 0: coefficients["falling"]}
    first = settled[int(bits[0])]
    points = [(0.0, first[1][-1], first[2][-1])]
    transitions = [k for k in range(1, bits.size) if bits[k] != bits[k - 1]]
    ends = [edge_times[k] for k in transitions[1:]] + [idle_end]
    for k, end in zip(transitions, ends):
        table_time, ku, kd = settled[int(bits[k])]
        instants = edge_times[k] + table_time
        # a femtosecond guard, so that float rounding keeps no sample on the next edge
        keep = instants < end - 1e-15 if end is not None else np.ones_like(instants, dtype=bool)
        if instants[0] <= points[-1][0] + 1e-15:
            raise IbisError(f"edge at {edge_times[k]:.4g} s starts before the one before ends")
        points += list(zip(instants[keep], ku[keep], kd[keep]))
    return np.array(points)


# ----------------------------------------------------------------------------
# Waveform agreement
# ----------------------------------------------------------------------------
def largest_difference(time, model, reference_time, reference, t_start, t_stop):
    """Largest |MODEL - REFERENCE| from T_START to T_STOP, on MODEL's time
    points, with REFERENCE interpolated there."""
    arrays = []
    for name, values in (("model time", time), ("model", model),
                         ("reference time", reference_time), ("reference", reference)):
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
            raise IbisError(f"{name}: needs two finite samples or more")
        arrays.append(values)
    time, model, reference_time, reference = arrays
    if time.shape != model.shape or reference_time.shape != reference.shape:
        raise IbisError("a waveform does not match its time column")
    if np.any(np.diff(time) <= 0) or np.any(np.diff(reference_time) <= 0):
        raise IbisError("time must rise")
    if not t_start < t_stop:
        raise IbisError("the window is empty")
    for name, values in (("model", time), ("reference", reference_time)):
        if values[0] > t_start or values[-1] < t_stop:
            raise IbisError(f"the {name} record does not cover {t_start:.4g} to {t_stop:.4g} s")
    inside = (time >= t_start) & (time <= t_stop)
    return float(np.max(np.abs(model[inside] - np.interp(time[inside], reference_time,
                                                         reference))))
