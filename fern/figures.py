import math


def largest(rows, error, where):
    """Row with the largest error; an empty list or a non-finite error is an error."""
    rows = list(rows)
    if not rows:
        raise ValueError("no error rows, nothing was compared")
    for row in rows:
        value = error(row)
        if not math.isfinite(value):
            raise ValueError(f"error at {where(row)} is not finite ({value})")
    return max(rows, key=error)
