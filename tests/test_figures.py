import math

import pytest

from fern.figures import largest


def test_largest_in_both_orders():
    rows = [("a", 0.02), ("b", 0.03)]
    assert largest(rows, lambda row: row[1], lambda row: row[0]) == ("b", 0.03)
    assert largest(rows[::-1], lambda row: row[1], lambda row: row[0]) == ("b", 0.03)


def test_empty_and_nan_fail():
    with pytest.raises(ValueError, match="no error rows"):
        largest([], lambda row: row[1], lambda row: row[0])
    with pytest.raises(ValueError, match="error at a is not finite"):
        largest([("a", math.nan), ("b", 1.0)], lambda row: row[1], lambda row: row[0])
