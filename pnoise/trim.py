import numpy as np

from .checks import finite_number
from .errors import TrimError

LOWEST = 0
HIGHEST = 7
# the spread must stay under this share of the mean step between neighbouring codes
RANK_SHARE = 0.25


def trim_search(evaluate, low=LOWEST, high=HIGHEST):
    """Trim code with the smallest common-gate sensitivity, and every value evaluated (code to Hz/V).

    The end codes are evaluated first and must differ in sign, then the
    bracket of the sign change is bisected. No code is evaluated twice.
    """
    values = {}

    def value(code):
        if code not in values:
            values[code] = finite_number(evaluate(code), f"trim code {code} sensitivity")
        return values[code]

    if value(low) * value(high) >= 0:
        nearer = low if abs(values[low]) <= abs(values[high]) else high
        raise TrimError(
            f"trim codes {low} and {high} give {values[low]:+.4g} and {values[high]:+.4g} Hz/V, "
            f"no change of sign, and code {nearer} is the nearer end. An end code would hide "
            "a misplaced common-mode resonance",
            nearer=nearer,
            values=values,
        )

    while high - low > 1:
        middle = (low + high) // 2
        if value(middle) == 0:
            return middle, dict(sorted(values.items()))
        if (values[middle] > 0) == (values[low] > 0):
            low = middle
        else:
            high = middle
    best = low if abs(values[low]) <= abs(values[high]) else high
    return best, dict(sorted(values.items()))


def interior_minimum(values, spread, low=LOWEST, high=HIGHEST):
    """Code nearest the minimum of |sensitivity| fitted by a parabola over every code (code to Hz/V).

    Used where no sign change brackets the optimum. The fit must open upwards with its vertex
    strictly inside the range, the spread (Hz/V) of the measurement must lie well under the step
    between neighbouring codes, and the fit must describe the codes to within a share of its own
    depth, or codes cannot be ranked at all.
    """
    codes = list(range(low, high + 1))
    missing = [code for code in codes if code not in values]
    if missing:
        raise TrimError(f"codes {missing} have no sensitivity for the fit")
    magnitude = [abs(finite_number(values[code], f"trim code {code} sensitivity")) for code in codes]
    spread = abs(finite_number(spread, "sensitivity spread"))
    steps = [abs(later - earlier) for earlier, later in zip(magnitude, magnitude[1:])]
    if spread >= RANK_SHARE * (sum(steps) / len(steps)):
        raise TrimError(f"sensitivity spread {spread:.4g} Hz/V is not well under the mean step "
                        f"{sum(steps) / len(steps):.4g} Hz/V between codes, so codes cannot be ranked",
                        values=values)
    n = len(codes)
    a, b, c = np.polyfit(codes, magnitude, 2)
    fitted = [a * code * code + b * code + c for code in codes]
    residual = (sum((m - f) ** 2 for m, f in zip(magnitude, fitted)) / n) ** 0.5
    depth = max(fitted) - min(fitted)
    if residual >= RANK_SHARE * depth:
        raise TrimError(f"the parabola leaves {residual:.4g} Hz/V of residual against a fitted depth of "
                        f"{depth:.4g} Hz/V, so it does not describe the codes",
                        nearer=low if magnitude[0] <= magnitude[-1] else high, values=values)
    if a <= 0:
        raise TrimError("the fitted |sensitivity| has no minimum across the trim range",
                        nearer=low if magnitude[0] <= magnitude[-1] else high, values=values)
    vertex = -b / (2 * a)
    if not low < vertex < high:
        raise TrimError(f"the fitted minimum lies at code {vertex:.2f}, outside the trim range",
                        nearer=low if vertex <= low else high, values=values)
    return min(codes, key=lambda code: abs(code - vertex))

