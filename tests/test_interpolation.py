import math

import pytest

from utsens.characterize.refinement import Bound, bilinear, initial_loads, intervals, lines, midpoint, probes_of

SLEWS = (1.0, 2.0, 4.0)
LOADS = (10.0, 20.0, 50.0)
# every corner differs, and no plane fits, so each term of the formula is needed
VALUES = [[1.0, 3.0, 4.0],
          [2.0, 7.0, 11.0],
          [5.0, 6.0, 13.0]]


def by_hand(s0, s1, l0, l1, v00, v01, v10, v11, s, l):
    u = (s - s0) / (s1 - s0)
    v = (l - l0) / (l1 - l0)
    return v00 * (1 - u) * (1 - v) + v10 * u * (1 - v) + v01 * (1 - u) * v + v11 * u * v


def test_grid_points_are_returned_exactly():
    for i, s in enumerate(SLEWS):
        for j, l in enumerate(LOADS):
            assert bilinear(SLEWS, LOADS, VALUES, s, l) == pytest.approx(VALUES[i][j])


def test_off_grid_in_both_axes_first_interval():
    # u = 0.25, v = 0.5: 1*.375 + 2*.125 + 3*.375 + 7*.125
    assert bilinear(SLEWS, LOADS, VALUES, 1.25, 15.0) == pytest.approx(2.625)


def test_off_grid_in_both_axes_last_interval():
    s, l = 3.5, 41.0
    expected = by_hand(2.0, 4.0, 20.0, 50.0, 7.0, 11.0, 6.0, 13.0, s, l)
    assert bilinear(SLEWS, LOADS, VALUES, s, l) == pytest.approx(expected)
    # u = 0.75, v = 0.7
    assert expected == pytest.approx(7 * .25 * .3 + 6 * .75 * .3 + 11 * .25 * .7 + 13 * .75 * .7)


def test_swapped_axes_agree_only_with_the_table_transposed():
    transposed = [list(row) for row in zip(*VALUES)]
    assert bilinear(SLEWS, LOADS, transposed, 3.5, 41.0) != pytest.approx(
        bilinear(SLEWS, LOADS, VALUES, 3.5, 41.0))
    assert bilinear(SLEWS, LOADS, VALUES, 3.5, 41.0) == pytest.approx(
        bilinear(LOADS, SLEWS, transposed, 41.0, 3.5))


@pytest.mark.parametrize("point", [(0.999, 15.0), (4.001, 15.0), (2.0, 9.99), (2.0, 50.01)])
def test_outside_the_index_fails(point):
    with pytest.raises(ValueError):
        bilinear(SLEWS, LOADS, VALUES, *point)


def test_three_log_spaced_loads_in_the_first_interval():
    loads = initial_loads((1e-15, 23.4e-15, 39e-15))
    assert len(loads) == 6
    assert [round(x * 1e15, 1) for x in loads[1:4]] == [2.2, 4.8, 10.6]
    ratios = [loads[k + 1] / loads[k] for k in range(4)]
    assert max(ratios) == pytest.approx(min(ratios))


def test_the_midpoint_is_linear_on_both_axes():
    # the table is read between points by linear interpolation in either index
    assert midpoint(1.0, 100.0) == pytest.approx(50.5)
    assert midpoint(100.0, 1.0) == pytest.approx(50.5)


def test_probes_lie_in_the_middle_of_an_interval_on_one_grid_line_each():
    probes = probes_of(lines(SLEWS), lines(LOADS), intervals(SLEWS), intervals(LOADS))
    # 3 slew lines x 2 load intervals + 3 load lines x 2 slew intervals
    assert len(probes) == 12
    for probe in probes:
        if probe.axis == "load":
            assert probe.slew in SLEWS and probe.load == (probe.low + probe.high) / 2
            assert (probe.low, probe.high) in intervals(LOADS)
        else:
            assert probe.load in LOADS and probe.slew == (probe.low + probe.high) / 2
            assert (probe.low, probe.high) in intervals(SLEWS)


def test_the_probed_lines_are_the_edges_and_the_middle():
    assert lines((1.0, 2.0, 4.0, 8.0)) == (1.0, 4.0, 8.0)
    assert lines((1.0, 2.0)) == (1.0, 2.0)


def test_bound_is_the_larger_of_percent_and_picoseconds():
    bound = Bound(5.0, 2e-12)
    assert bound.allows(4.9e-12, 100e-12)          # 5% of 100 ps is 5 ps
    assert not bound.allows(5.1e-12, 100e-12)
    assert bound.allows(-1.99e-12, 10e-12)         # 2 ps where 5% is 0.5 ps
    assert not bound.allows(-2.01e-12, 10e-12)
    half = bound.half()
    assert half.allows(0.99e-12, 10e-12) and not half.allows(1.01e-12, 10e-12)
    assert not math.isclose(half.percent, bound.percent)
