# ==============================================================================
# corners.py
# Worst corner of a figure
# ==============================================================================

import math
import numbers

LIMITS = ("max", "min")


class CornerError(Exception):
    """The figures can't give a worst corner."""


def worst(values, limit):
    """Corner and value furthest toward the limit ("max": largest, "min": smallest)."""
    if limit not in LIMITS:
        raise CornerError(f"the limit is 'max' or 'min', not {limit!r}")
    if not values:
        raise CornerError("no corner has a value")
    figures = {}
    for corner, value in values.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise CornerError(f"corner {corner} has no number: {value!r}")
        if not math.isfinite(value):
            raise CornerError(f"corner {corner} has a value that is not finite: {value!r}")
        figures[corner] = float(value)

    # Ties go to the first name in sort order, so the answer does not hang on the mapping's order
    sign = -1 if limit == "max" else 1
    corner = min(figures, key=lambda name: (sign * figures[name], str(name)))
    return corner, figures[corner]
