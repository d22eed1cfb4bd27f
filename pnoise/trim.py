from .checks import finite_number
from .errors import TrimError

LOWEST = 0
HIGHEST = 7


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
