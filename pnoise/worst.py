from .checks import finite_number
from .errors import MeasurementError


def _rows(rows, label):
    rows = dict(rows)
    if not rows:
        raise MeasurementError(f"{label}: no rows")
    return {key: finite_number(value, f"{label} at {key}") for key, value in rows.items()}


def worst_max(rows, label="figure"):
    """Key and value of the largest figure, for limits that are maxima (corner, phase noise)."""
    rows = _rows(rows, label)
    key = max(rows, key=rows.get)
    return key, rows[key]


def worst_min(rows, label="figure"):
    """Key and value of the smallest figure, for limits that are minima (output power)."""
    rows = _rows(rows, label)
    key = min(rows, key=rows.get)
    return key, rows[key]
