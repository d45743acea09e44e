import math

import pytest

from utsens.rank.confirm import EdgeRank, Entry, RankError, compare, discordant, extremes, spread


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


# SWEEP REPORT

def sweep_rows(first, second, slowest, fastest):
    from utsens.discovery.arcs import Arc, Vector
    from utsens.rank.confirm import ArcRank

    vectors = (Vector((("B", 0),), "negative_unate", "!B", "B == 1'b0"),
               Vector((("B", 1),), "negative_unate", "B", "B == 1'b1"))
    arc = Arc("A", "Y", "negative_unate", vectors)
    edges = {"rise": EdgeRank("rise", [Entry(0, 2.0, first), Entry(1, 1.0, second)], slowest, fastest)}
    return [(ArcRank("cell_x", arc, 3e-10, 4e-14, "switching", edges), {"rise": {0: first, 1: second}})]


def report(rows):
    from utsens.rank.calibrate import Calibration, Polarity
    from utsens.rank.report import sweep_report

    numbers = Polarity(1e4, 1e-2, 1e-3, 1e-11)
    return sweep_report(rows, Calibration("tt", numbers, numbers), "utsens rank", [("commit", "x")], (5.0, 2e-12))


def unusable(text):
    return text.split("## Not usable for the first_vector fault")[1]


def test_a_spread_just_inside_the_bound_is_not_usable_in_both_orders():
    # 5% of 400 ps is 20 ps, above the 2 ps floor
    text = report(sweep_rows(400e-12, 380.01e-12, 0, 1))
    assert "cell_x A->Y rise: spread 19.99 ps" in unusable(text)
    text = report(sweep_rows(380.01e-12, 400e-12, 1, 0))
    assert "cell_x A->Y rise: spread 19.99 ps" in unusable(text)


def test_a_spread_just_past_the_bound_is_usable():
    text = report(sweep_rows(400e-12, 379.9e-12, 0, 1))
    assert "cell_x" not in unusable(text)
    assert "| !B agrees | B agrees | 20.10 | 1.01 | agrees |" in text


def test_a_spread_under_the_two_picosecond_floor_is_not_usable():
    # 5% of 30 ps is 1.5 ps, so the 2 ps floor holds
    text = report(sweep_rows(30e-12, 28.1e-12, 0, 1))
    assert "spread 1.90 ps, 0.95 of the bound" in unusable(text)


def test_the_report_marks_a_pick_that_differs():
    text = report(sweep_rows(400e-12, 300e-12, 1, 0))
    assert "| B DIFFERS | !B DIFFERS |" in text
    assert "cell_x A->Y rise slowest: rank confirmed vector 1" in text.split("## Picks that differ")[1]


def test_the_printed_input_edge_follows_the_sense():
    from utsens.discovery.arcs import Arc, Vector
    from utsens.rank.confirm import ArcRank
    from utsens.rank.report import arc_lines

    negative = Vector((("B", 0),), "negative_unate", "!B", "B == 1'b0")
    positive = Vector((("B", 1),), "positive_unate", "B", "B == 1'b1")
    for vectors, expected in (((negative,), "Y rise, A fall"), ((positive,), "Y rise, A rise"),
                              ((negative, positive), "Y rise, A rise or fall by each vector's sense")):
        entries = [Entry(k, 1.0 + k, 2e-10 + k * 1e-11) for k in range(len(vectors))]
        edges = {"rise": EdgeRank("rise", entries, len(vectors) - 1, 0)}
        arc = Arc("A", "Y", vectors[0].sense if len(vectors) == 1 else "non_unate", vectors)
        lines, _ = arc_lines(ArcRank("cell_x", arc, 3e-10, 4e-14, "switching", edges))
        assert lines[1].strip() == expected
