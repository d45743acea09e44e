import math

import pytest

from utsens.characterize import pick


def test_slowest_and_fastest_in_both_orders():
    assert pick.slowest({"a": 1.0, "b": 2.0}) == "b"
    assert pick.slowest({"b": 2.0, "a": 1.0}) == "b"
    assert pick.fastest({"a": 1.0, "b": 2.0}) == "a"
    assert pick.fastest({"b": 2.0, "a": 1.0}) == "a"


def test_close_values_are_told_apart():
    assert pick.slowest({0: 3.1e-10, 1: 3.1000001e-10}) == 1
    assert pick.fastest({0: 3.1000001e-10, 1: 3.1e-10}) == 1


def test_tie_goes_to_the_first_key():
    assert pick.slowest({"x": 5.0, "y": 5.0}) == "x"
    assert pick.fastest({"y": 5.0, "x": 5.0}) == "y"


@pytest.mark.parametrize("values", [{}, {"a": math.nan}, {"a": 1.0, "b": math.inf}, {"a": None}])
def test_missing_or_garbled_values_fail(values):
    with pytest.raises(pick.PickError):
        pick.slowest(values)
    with pytest.raises(pick.PickError):
        pick.fastest(values)


def test_slowest_table_changes_vector_across_the_grid():
    first = [[1.0, 5.0], [2.0, 6.0]]
    second = [[3.0, 4.0], [1.5, 7.0]]
    expected = [[3.0, 5.0], [2.0, 7.0]]
    assert pick.slowest_table([first, second]) == expected
    assert pick.slowest_table([second, first]) == expected


def test_slowest_table_sizes_must_agree():
    with pytest.raises(pick.PickError):
        pick.slowest_table([[[1.0, 2.0]], [[1.0]]])
    with pytest.raises(pick.PickError):
        pick.slowest_table([])
