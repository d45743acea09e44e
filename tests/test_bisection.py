"""The constraint search on a made-up cell that works from a known offset on: the bracket
checked before it is halved, the run limit, the resolution at its limit, and the start
taken from the neighbouring points."""
import pytest

from utsens.characterize import constraints
from utsens.characterize.constraints import RUN_LIMIT, PointSearch, SearchError, bisect, needs, resolution, start_of

PS = 1e-12


def search(center, half, works, inside=False):
    """Runs the bisection against works(offset) and returns (value, runs, offsets tried in order)."""
    steps = bisect(center, half, inside=inside)
    tried = []
    asked = next(steps)
    while True:
        tried += asked
        try:
            asked = steps.send(tuple(works(offset) for offset in asked))
        except StopIteration as finished:
            return (*finished.value, tried)


def threshold(value):
    return lambda offset: offset >= value


def test_an_answer_inside_the_bracket_is_found_to_the_resolution():
    value, runs, tried = search(0.0, 60 * PS, threshold(23.4 * PS))
    assert tried[:2] == [-60 * PS, 60 * PS]
    assert 23.4 * PS <= value <= 23.4 * PS + resolution(value)
    assert runs == len(tried) <= RUN_LIMIT


def test_an_answer_above_the_first_bracket_doubles_it_upwards():
    value, runs, tried = search(0.0, 20 * PS, threshold(150 * PS))
    # both ends fail, so the bracket moves up by doubling widths: 20..100, then 100..260
    assert tried[:4] == pytest.approx([-20 * PS, 20 * PS, 100 * PS, 260 * PS])
    assert 150 * PS <= value <= 150 * PS + resolution(value)


def test_an_answer_below_the_first_bracket_doubles_it_downwards():
    # a hold or removal value well below zero
    value, _, tried = search(100 * PS, 20 * PS, threshold(-169 * PS))
    assert tried[:3] == pytest.approx([80 * PS, 120 * PS, 0.0], abs=1e-18)
    assert min(tried) < -169 * PS
    assert -169 * PS <= value <= -169 * PS + resolution(value)


def test_a_probe_asked_only_whether_it_lies_inside_stops_after_the_bracket():
    value, runs, tried = search(100 * PS, 2.5 * PS, threshold(101 * PS), inside=True)
    assert (value, runs) == (None, 2) and tried == pytest.approx([97.5 * PS, 102.5 * PS])

    # just outside either end, it is searched to the resolution as any point
    for value in (102.6 * PS, 97.4 * PS):
        found, runs, tried = search(100 * PS, 2.5 * PS, threshold(value), inside=True)
        assert value <= found <= value + resolution(found) and runs > 2


def test_a_point_that_cannot_be_bracketed_in_the_run_limit_fails():
    with pytest.raises(SearchError, match="no bracket in 16 runs: the cell works"):
        search(0.0, 1 * PS, lambda offset: True)
    with pytest.raises(SearchError, match="no bracket in 16 runs: the cell fails"):
        search(0.0, 1 * PS, lambda offset: False)


def test_a_cell_that_works_early_and_fails_late_fails_the_search():
    with pytest.raises(SearchError, match="does not work from some offset on"):
        search(0.0, 10 * PS, lambda offset: offset < 0)


def test_a_search_that_needs_more_than_the_run_limit_fails():
    # a bracket of 2**20 times the floor cannot be halved to 0.1 ps within 16 runs
    with pytest.raises(SearchError, match="16 runs leave"):
        search(0.0, 2 ** 19 * 0.1 * PS, threshold(0.01 * PS))


@pytest.mark.parametrize("share, more", [(0.999, False), (1.001, True)])
def test_the_search_stops_at_the_resolution_and_not_before(share, more):
    # a bracket just inside the resolution of its working end stops, one just past it halves again
    high = 100 * PS
    half = share * resolution(high) / 2
    steps = bisect(high - half, half)
    low_end, high_end = next(steps)
    assert high_end == pytest.approx(high)
    if more:
        assert len(steps.send((False, True))) == 1
    else:
        with pytest.raises(StopIteration) as finished:
            steps.send((False, True))
        assert finished.value.value == (high_end, 2)


def test_the_resolution_is_a_share_of_the_value_with_a_floor():
    assert resolution(300 * PS) == pytest.approx(3 * PS)
    assert resolution(-169 * PS) == pytest.approx(1.69 * PS)
    assert resolution(5 * PS) == pytest.approx(0.1 * PS)
    assert resolution(0.0) == pytest.approx(0.1 * PS)


def test_near_zero_the_floor_sets_the_resolution():
    value, _, _ = search(0.0, 20 * PS, threshold(1.6 * PS))
    assert 1.6 * PS <= value <= 1.7 * PS


def test_a_point_search_collects_its_runs_and_its_error():
    good = PointSearch(0.0, 20 * PS)
    while not good.done:
        good.answer([offset >= 7 * PS for offset in good.asked])
    assert good.error is None and 7 * PS <= good.value <= 7.1 * PS and good.runs == len(good.tried)

    bad = PointSearch(0.0, 1 * PS)
    while not bad.done:
        bad.answer([True for _ in bad.asked])
    assert bad.value is None and "no bracket" in bad.error and bad.runs == RUN_LIMIT


def test_the_start_extrapolates_along_each_axis_and_over_the_plane():
    values = {(0, 0): 100 * PS, (1, 0): 250 * PS, (0, 1): 40 * PS}
    assert start_of(values, 2, 0) == (pytest.approx(400 * PS), constraints.HALF_NEAR)
    assert start_of(values, 1, 1) == (pytest.approx(190 * PS), constraints.HALF_NEAR)
    assert start_of({(0, 0): 100 * PS}, 1, 0) == (100 * PS, constraints.HALF_WIDE)
    assert start_of({}, 0, 0) == (0.0, constraints.HALF_WIDE)
    assert start_of(values, 2, 0, neighbours=False) == (0.0, constraints.HALF_WIDE)
    assert needs(1, 1) == ((0, 1), (1, 0), (0, 0))
    assert needs(2, 0) == ((1, 0), (0, 0))
    assert needs(0, 0) == ()
