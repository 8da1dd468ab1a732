# ==============================================================================
# test_corners.py
# Tests of the worst-corner pick
# ==============================================================================

import math

import pytest

from fulsar import corners

VALUES = {"tt_1v80_27": 23.9, "ss_1v62_m20": 37.3, "ff_1v98_85": 29.9}


@pytest.mark.parametrize("order", [list(VALUES), list(reversed(VALUES))])
def test_largest_is_worst_under_max_limit(order):
    assert corners.worst({name: VALUES[name] for name in order}, "max") == ("ss_1v62_m20", 37.3)


@pytest.mark.parametrize("order", [list(VALUES), list(reversed(VALUES))])
def test_smallest_is_worst_under_min_limit(order):
    assert corners.worst({name: VALUES[name] for name in order}, "min") == ("tt_1v80_27", 23.9)


@pytest.mark.parametrize("pair", [{"a": 48.1, "b": 47.2}, {"b": 47.2, "a": 48.1}])
def test_two_corners_either_order(pair):
    assert corners.worst(pair, "min") == ("b", 47.2)
    assert corners.worst(pair, "max") == ("a", 48.1)


def test_tie_does_not_hang_on_order():
    assert corners.worst({"b": 1.0, "a": 1.0}, "max") == ("a", 1.0)
    assert corners.worst({"a": 1.0, "b": 1.0}, "max") == ("a", 1.0)


@pytest.mark.parametrize("values, limit, message", [
    ({}, "max", "no corner"),
    ({"tt_1v80_27": math.nan}, "max", "not finite"),
    ({"tt_1v80_27": 1.0, "ss_1v62_m20": math.inf}, "min", "not finite"),
    ({"tt_1v80_27": "1.0"}, "max", "no number"),
    ({"tt_1v80_27": None}, "max", "no number"),
    ({"tt_1v80_27": 1.0}, "largest", "not 'largest'"),
])
def test_bad_input_fails(values, limit, message):
    with pytest.raises(corners.CornerError, match=message):
        corners.worst(values, limit)
