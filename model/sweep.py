# ------------------------------------------------------------------------------------------
# sweep.py  Reader and checks of the model sweep file
# ------------------------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

from model.pa import compression_crossing, compression_point

HEADER         = "corner,code,point,level_db,pin_dbm,pout_dbm,phase_deg,gain_db,noise_dbm_hz"
CODES          = (16, 8)
COARSE_LEVELS  = (-20, -18, -16, -14, -12)
FINE_START     = -10
HOLDOUT_LEVEL  = -6
HOLDOUT_CODE   = 16
OP1DB_CODE     = 16
POINTS         = ("sweep", "op1db", "holdout")
LOWEST_TOP     = 0
DRIVE_DBM      = 4.0
PIN_TOLERANCE  = 0.05
SAME_TOLERANCE = 1e-6


class SweepError(Exception):
    """A sweep file that the model must not use."""


@dataclass
class CodeSweep:
    code: int
    gain_db: float
    noise_dbm_hz: float
    level_db: np.ndarray
    pin_dbm: np.ndarray
    pout_dbm: np.ndarray
    phase_deg: np.ndarray
    fitted: np.ndarray

    def op1db_dbm(self):
        """Output 1 dB compression point against the AC gain, from every sweep level."""
        return compression_point(self.pin_dbm, self.pout_dbm, self.gain_db)


@dataclass
class Holdout:
    code: int
    level_db: float
    pin_dbm: float
    pout_dbm: float
    phase_deg: float


@dataclass
class Sweep:
    path: str
    corner: str
    codes: dict
    holdout: Holdout
    op1db_holdout: Holdout | None


def drive_dbm(gain_db):
    """Drive D(N) of a code in dBm from its small-signal gain."""
    return DRIVE_DBM - gain_db


def grid_levels(top_db):
    """Levels in dB relative to D that a sweep up to top_db must hold."""
    fine = [level for level in range(FINE_START, int(top_db) + 1) if level != HOLDOUT_LEVEL]
    return list(COARSE_LEVELS) + fine


def op1db_level(level_db, pin_dbm, pout_dbm, gain_db):
    """Sweep level nearest the output 1 dB point, or None if the sweep never reaches it."""
    crossing = compression_crossing(pin_dbm, pout_dbm, gain_db)
    if crossing is None:
        return None
    index, fraction = crossing
    return level_db[index + 1] if fraction > 0.5 else level_db[index]


# ------------------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------------------
@dataclass
class Row:
    line: int
    corner: str
    code: int
    point: str
    level_db: float
    pin_dbm: float
    pout_dbm: float
    phase_deg: float
    gain_db: float
    noise_dbm_hz: float


def parse_number(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{where}: {name} {text!r} is not a number (garbled)") from None
    if not math.isfinite(value):
        raise SweepError(f"{where}: {name} is {text!r}, not a finite number (garbled)")
    return value


def parse_row(fields, where, line, codes):
    corner, code_text, point = fields[0], fields[1], fields[2]
    if not corner.strip():
        raise SweepError(f"{where}: the corner is empty (garbled)")
    try:
        code = int(code_text)
    except ValueError:
        raise SweepError(f"{where}: code {code_text!r} is not an integer (garbled)") from None
    if code not in codes:
        raise SweepError(f"{where}: unknown code {code} (garbled)")
    if point not in POINTS:
        raise SweepError(f"{where}: unknown point {point!r} (garbled)")

    names = ("level_db", "pin_dbm", "pout_dbm", "phase_deg", "gain_db", "noise_dbm_hz")
    values = [parse_number(text, name, where) for name, text in zip(names, fields[3:])]
    row = Row(line, corner, code, point, *values)

    if abs(row.level_db - round(row.level_db)) > 1e-9:
        raise SweepError(f"{where}: level {row.level_db:g} dB is not a whole dB (garbled)")
    expected = drive_dbm(row.gain_db) + row.level_db
    if abs(row.pin_dbm - expected) > PIN_TOLERANCE:
        raise SweepError(f"{where}: pin {row.pin_dbm:g} dBm differs from D + level = "
                         f"{expected:.3f} dBm by more than {PIN_TOLERANCE} dB (garbled)")
    if not -180.0 <= row.phase_deg <= 180.0:
        raise SweepError(f"{where}: phase {row.phase_deg:g} deg is not wrapped to "
                         f"(-180, 180] (garbled)")
    return row


# ------------------------------------------------------------------------------------------
# File
# ------------------------------------------------------------------------------------------
def read_lines(path):
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: cannot read the sweep file: {error}") from None
    if not text:
        raise SweepError(f"{path}: the file is empty (truncated)")

    # CRLF line ends are accepted because Python's csv writer uses them by default.
    text = text.replace("\r\n", "\n")
    if not text.endswith("\n"):
        raise SweepError(f"{path}: no newline at the end of the last line (truncated)")
    return text[:-1].split("\n")


def read_rows(path, codes):
    lines = read_lines(path)
    numbered = [(number, line) for number, line in enumerate(lines, start=1)
                if not line.startswith("#")]
    if not numbered:
        raise SweepError(f"{path}: no header row (truncated)")
    number, header = numbered[0]
    if header != HEADER:
        raise SweepError(f"{path} line {number}: the header is not {HEADER}")

    rows = []
    for number, line in numbered[1:]:
        where = f"{path} line {number}"
        fields = line.split(",")
        if len(fields) != 9:
            raise SweepError(f"{where}: {len(fields)} fields, not 9 (truncated)")
        rows.append(parse_row(fields, where, number, codes))
    if not rows:
        raise SweepError(f"{path}: header only, no rows (truncated)")
    return rows


# ------------------------------------------------------------------------------------------
# Structure of the sweep
# ------------------------------------------------------------------------------------------
def check_code_rows(path, code, rows):
    where = f"{path}, code {code}"
    for name in ("gain_db", "noise_dbm_hz"):
        values = [getattr(row, name) for row in rows]
        if max(values) - min(values) > SAME_TOLERANCE:
            raise SweepError(f"{where}: {name} differs between rows (garbled)")

    levels = [row.level_db for row in rows]
    for previous, row in zip(rows, rows[1:]):
        if row.level_db <= previous.level_db:
            raise SweepError(f"{path} line {row.line}: level {row.level_db:g} dB follows "
                             f"{previous.level_db:g} dB, the levels of code {code} are not "
                             f"strictly increasing (non-monotonic)")
    if HOLDOUT_LEVEL in levels:
        raise SweepError(f"{where}: the held-out level {HOLDOUT_LEVEL} dB is among the sweep "
                         f"rows and must stay out of the fit")

    top = levels[-1]
    if top < LOWEST_TOP:
        raise SweepError(f"{where}: the sweep stops at {top:g} dB, below {LOWEST_TOP} dB "
                         f"(missing level)")
    expected = grid_levels(top)
    missing = [level for level in expected if level not in levels]
    if missing:
        listed = ", ".join(f"{level:g}" for level in missing)
        raise SweepError(f"{where}: missing level {listed} dB (missing level)")
    extra = [level for level in levels if level not in expected]
    if extra:
        listed = ", ".join(f"{level:g}" for level in extra)
        raise SweepError(f"{where}: level {listed} dB is not on the sweep grid (garbled)")


def split_codes(path, rows, codes):
    sweep_rows = [row for row in rows if row.point != "holdout"]
    order = []
    for row in sweep_rows:
        if not order or order[-1] != row.code:
            if row.code in order:
                raise SweepError(f"{path} line {row.line}: the rows of code {row.code} are "
                                 f"not in one block (garbled)")
            order.append(row.code)
    for code in codes:
        if code not in order:
            raise SweepError(f"{path}: no sweep rows of code {code} (truncated)")
    if order != list(codes):
        raise SweepError(f"{path}: code blocks come in the order {order}, not {list(codes)}")
    return {code: [row for row in sweep_rows if row.code == code] for code in codes}


def holdout_of(row):
    return Holdout(row.code, row.level_db, row.pin_dbm, row.pout_dbm, row.phase_deg)


def pick_holdout(path, rows):
    held = [row for row in rows if row.point == "holdout"]
    if not held:
        raise SweepError(f"{path}: no holdout row (truncated)")
    if len(held) > 1:
        raise SweepError(f"{path} line {held[1].line}: a second holdout row (garbled)")
    row = held[0]
    if row is not rows[-1]:
        raise SweepError(f"{path} line {row.line}: the holdout row is not the last row")
    if row.code != HOLDOUT_CODE or row.level_db != HOLDOUT_LEVEL:
        raise SweepError(f"{path} line {row.line}: the holdout row is code {row.code}, level "
                         f"{row.level_db:g} dB, not code {HOLDOUT_CODE}, level "
                         f"{HOLDOUT_LEVEL} dB (garbled)")
    return row


def pick_op1db(path, blocks):
    """The op1db row of code 16, checked against the block's own 1 dB point."""
    for code, code_rows in blocks.items():
        marked = [row for row in code_rows if row.point == "op1db"]
        if code != OP1DB_CODE and marked:
            raise SweepError(f"{path} line {marked[0].line}: an op1db row of code {code}, "
                             f"not {OP1DB_CODE} (garbled)")

    code_rows = blocks[OP1DB_CODE]
    marked = [row for row in code_rows if row.point == "op1db"]
    if len(marked) > 1:
        raise SweepError(f"{path} line {marked[1].line}: a second op1db row (garbled)")
    nearest = op1db_level([row.level_db for row in code_rows],
                          [row.pin_dbm for row in code_rows],
                          [row.pout_dbm for row in code_rows], code_rows[0].gain_db)

    # A sweep that never compresses has no such level, and its figures say so.
    if nearest is None:
        if marked:
            raise SweepError(f"{path} line {marked[0].line}: an op1db row, but code "
                             f"{OP1DB_CODE} never reaches 1 dB compression (garbled)")
        return None
    if not marked:
        raise SweepError(f"{path}: no op1db row at level {nearest:g} dB, the level of code "
                         f"{OP1DB_CODE} nearest its output 1 dB point (missing)")
    if marked[0].level_db != nearest:
        raise SweepError(f"{path} line {marked[0].line}: the op1db row is at level "
                         f"{marked[0].level_db:g} dB, but the level nearest the output 1 dB "
                         f"point is {nearest:g} dB (garbled)")
    return marked[0]


def read_sweep(path, codes=CODES):
    """Sweep of the given codes read from the CSV at path, or SweepError with the reason."""
    if OP1DB_CODE not in codes or HOLDOUT_CODE not in codes:
        raise SweepError(f"{path}: the codes {list(codes)} leave out code {OP1DB_CODE}, "
                         f"which holds the held-out points")
    rows = read_rows(path, codes)
    corners = sorted({row.corner for row in rows})
    if len(corners) != 1:
        raise SweepError(f"{path}: rows of several corners {corners} (garbled)")

    blocks = split_codes(path, rows, codes)
    held = pick_holdout(path, rows)

    codes = {}
    for code, code_rows in blocks.items():
        check_code_rows(path, code, code_rows)
        codes[code] = CodeSweep(
            code=code,
            gain_db=code_rows[0].gain_db,
            noise_dbm_hz=code_rows[0].noise_dbm_hz,
            level_db=np.array([row.level_db for row in code_rows]),
            pin_dbm=np.array([row.pin_dbm for row in code_rows]),
            pout_dbm=np.array([row.pout_dbm for row in code_rows]),
            phase_deg=np.array([row.phase_deg for row in code_rows]),
            fitted=np.array([row.point == "sweep" for row in code_rows]))

    if abs(held.gain_db - codes[held.code].gain_db) > SAME_TOLERANCE:
        raise SweepError(f"{path} line {held.line}: the holdout row's gain_db differs from "
                         f"the sweep rows of code {held.code} (garbled)")
    knee = pick_op1db(path, blocks)
    return Sweep(path=str(path), corner=corners[0], codes=codes, holdout=holdout_of(held),
                 op1db_holdout=None if knee is None else holdout_of(knee))
