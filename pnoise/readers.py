import math
import re
from pathlib import Path

import numpy as np

from .errors import ReadError

NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
NOT_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)
ASSIGNMENT = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S*)")

# ngspice prints these on a failed or voided run, often with exit status 0
FAILURE_PATTERNS = (
    r"^\s*error",
    r"\berror:",
    r"simulation\(s\) aborted",
    r"timestep too small",
    r"no such vector",
    r"fatal",
    r"out of interval",
    r"operating point could not be found",
)

# a singular matrix during the operating point is recovered when a gmin or source stepping that
# follows it completes before the analysis starts; anywhere else it voids the run
SINGULAR = r"singular matrix"
RECOVERED = r"(gmin|source) stepping completed"
ANALYSIS = r"initial transient solution"


def _lines(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise ReadError(f"{path}: file not found") from None
    except OSError as error:
        raise ReadError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise ReadError(f"{path}:{line}: byte 0x{data[error.start]:02x} is not UTF-8") from None
    lines = text.splitlines()
    # ngspice ends every line it writes, so a missing newline means the file was cut short, perhaps
    # inside a number that still reads (5.51 V where 5.5110835199e-01 was written)
    if text and not text.endswith("\n"):
        raise ReadError(f"{path}:{len(lines)}: no newline at the end, so the file may be cut short")
    return path, lines


def _number(token, where):
    if NUMBER.fullmatch(token):
        value = float(token)
        if not math.isfinite(value):
            raise ReadError(f"{where}: {token} lies beyond the float range")
        return value
    if NOT_FINITE.fullmatch(token):
        raise ReadError(f"{where}: {token} is not a finite number")
    raise ReadError(f"{where}: {token!r} is not a number")


def log_failure(lines):
    """Line number and text of the first line that voids an ngspice run, or None."""
    for number, line in enumerate(lines, 1):
        if any(re.search(pattern, line, re.IGNORECASE) for pattern in FAILURE_PATTERNS):
            return number, line.strip()
        if re.search(SINGULAR, line, re.IGNORECASE) and not _recovered(lines[number:]):
            return number, line.strip()
    return None


def _recovered(following):
    for line in following:
        if re.search(RECOVERED, line, re.IGNORECASE):
            return True
        if re.search(ANALYSIS, line, re.IGNORECASE):
            return False
    return False


def read_table(path, names=None):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name to array, the scale (time or frequency)
    first, which must increase from row to row. The file must be UTF-8 and end
    with a newline, and every value must be finite.
    """
    path, lines = _lines(path)
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise ReadError(f"{path}: empty, a header of vector names was expected")

    number, header = rows[0]
    for token in header:
        if NUMBER.fullmatch(token) or NOT_FINITE.fullmatch(token):
            raise ReadError(f"{path}:{number}: {token} where a vector name was expected (set wr_vecnames)")
    seen = set()
    for name in header:
        if name.lower() in seen:
            raise ReadError(f"{path}:{number}: vector {name} repeated in the header (set wr_singlescale)")
        seen.add(name.lower())
    if len(rows) < 2:
        raise ReadError(f"{path}: header only, no rows of data")

    values = []
    for number, tokens in rows[1:]:
        if len(tokens) != len(header):
            raise ReadError(f"{path}:{number}: {len(tokens)} columns, {len(header)} expected")
        # float() alone would also take digits grouped with underscores, and non-ASCII digits
        try:
            joined = "".join(tokens)
            if "_" in joined or not joined.isascii():
                raise ValueError
            values.append([float(token) for token in tokens])
        except ValueError:
            for token in tokens:
                _number(token, f"{path}:{number}")
    data = np.array(values)
    bad = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad.size:
        number, tokens = rows[bad[0] + 1]
        for token in tokens:
            _number(token, f"{path}:{number}")

    scale = data[:, 0]
    step = np.flatnonzero(np.diff(scale) <= 0)
    if step.size:
        row = step[0] + 1
        number, previous = rows[row + 1][0], rows[row][0]
        if scale[row] == scale[row - 1]:
            raise ReadError(f"{path}:{number}: {header[0]} {rows[row + 1][1][0]} repeated from line {previous}")
        raise ReadError(
            f"{path}:{number}: {header[0]} does not increase "
            f"({scale[row - 1]:.10g} then {scale[row]:.10g})"
        )

    table = {name: data[:, column].copy() for column, name in enumerate(header)}
    if names is None:
        return table
    lookup = {name.lower(): name for name in header}
    missing = [name for name in names if name.lower() not in lookup]
    if missing:
        raise ReadError(f"{path}:{rows[0][0]}: no vector {', '.join(missing)} in the header ({' '.join(header)})")
    return {name: table[lookup[name.lower()]] for name in [header[0], *names]}


def read_log(path, names):
    """Values of `name = value` lines (from .meas, meas, print or echo) of an ngspice log.

    Each name must appear exactly once with a finite number, compared without case.
    The log must be UTF-8, end with a newline and hold no line of FAILURE_PATTERNS nor an
    unrecovered singular matrix.
    """
    names = [names] if isinstance(names, str) else list(names)
    path, lines = _lines(path)
    wanted = {name.lower(): name for name in names}
    if len(wanted) != len(names):
        raise ReadError(f"{path}: a name is asked for twice in {list(names)}")
    failure = log_failure(lines)
    if failure:
        number, text = failure
        raise ReadError(f"{path}:{number}: the run failed: {text}")
    found = {}
    for number, line in enumerate(lines, 1):
        match = ASSIGNMENT.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = wanted[match.group(1).lower()]
        if name in found:
            raise ReadError(f"{path}:{number}: {name} repeated (first at line {found[name][0]})")
        if not match.group(2):
            raise ReadError(f"{path}:{number}: {name} has no value, so the log may be cut short")
        found[name] = (number, _number(match.group(2), f"{path}:{number}: {name}"))

    for name in names:
        if name not in found:
            failed = [
                number
                for number, line in enumerate(lines, 1)
                if "failed" in line and re.search(rf"\b{re.escape(name)}\b", line, re.IGNORECASE)
            ]
            hint = f", the measure failed at line {failed[0]}" if failed else ""
            raise ReadError(f"{path}: {name} not found{hint}")
    return {name: found[name][1] for name in names}
