import math

import pytest

from utsens.rank import EdgeRank, Entry, RankError, compare, discordant, extremes, spread


def ranked(slowest, fastest, estimates):
    entries = [Entry(index, estimate) for index, estimate in enumerate(estimates)]
    return EdgeRank("rise", entries, slowest, fastest)


# EXTREMES OF A SWEEP

def test_extremes_in_both_orders():
    assert extremes({0: 3e-10, 1: 1e-10, 2: 2e-10}) == (0, 1)
    assert extremes({0: 1e-10, 1: 3e-10, 2: 2e-10}) == (1, 0)


def test_extremes_take_the_first_vector_on_a_tie():
    assert extremes({0: 2e-10, 1: 2e-10, 2: 1e-10}) == (0, 2)
    assert extremes({0: 1e-10, 1: 3e-10, 2: 1e-10}) == (1, 0)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "3e-10"])
def test_extremes_refuse_a_missing_or_garbled_delay(value):
    with pytest.raises(RankError, match="vector 1"):
        extremes({0: 1e-10, 1: value})


def test_extremes_refuse_an_empty_sweep():
    with pytest.raises(RankError):
        extremes({})


# COMPARISON

def test_a_pick_that_matches_the_sweep_passes():
    sweep = {0: 3.12e-10, 1: 3.75e-10, 2: 4.69e-10, 3: 4.35e-10}
    assert compare(ranked(2, 0, [1, 2, 4, 3]), sweep) == []


def test_a_swapped_pick_fails_in_both_orders():
    sweep = {0: 3.12e-10, 1: 4.69e-10}
    problems = compare(ranked(0, 1, [2, 1]), sweep)
    assert len(problems) == 2 and "slowest" in problems[0] and "fastest" in problems[1]
    sweep = {0: 4.69e-10, 1: 3.12e-10}
    problems = compare(ranked(1, 0, [1, 2]), sweep)
    assert len(problems) == 2


def test_a_pick_one_femtosecond_short_of_the_extreme_fails():
    sweep = {0: 4.69e-10, 1: 4.69e-10 - 1e-15, 2: 3e-10}
    assert any("slowest" in problem for problem in compare(ranked(1, 2, [1, 2, 0]), sweep))


def test_an_exact_tie_is_the_same_extreme():
    sweep = {0: 4.69e-10, 1: 4.69e-10, 2: 3e-10}
    assert compare(ranked(1, 2, [1, 2, 0]), sweep) == []


def test_a_pick_outside_the_sweep_fails():
    assert "not in the sweep" in compare(ranked(5, 0, [1, 2]), {0: 1e-10, 1: 2e-10})[0]


# ORDER AND SPREAD

def test_discordant_pairs_in_both_orders():
    against, level = discordant(ranked(0, 1, [2.0, 1.0, 1.0]), {0: 1e-10, 1: 2e-10, 2: 3e-10})
    assert against == [(0, 1), (0, 2)] and level == [(1, 2)]
    against, level = discordant(ranked(0, 1, [1.0, 2.0, 3.0]), {0: 1e-10, 1: 2e-10, 2: 3e-10})
    assert against == [] and level == []


def test_spread_in_both_orders():
    assert spread({0: 3.12e-10, 1: 4.69e-10}) == pytest.approx((1.57e-10, 1, 0))
    assert spread({0: 4.69e-10, 1: 3.12e-10}) == pytest.approx((1.57e-10, 0, 1))
