import math
from dataclasses import replace
from types import SimpleNamespace

import pytest

from utsens.characterize import constraints
from utsens.characterize.constraints import ConstraintResult, read_table, table_steps
from utsens.characterize.refinement import ARC_BOUND, MAX_AXIS_POINTS
from utsens.discovery.storage import ConstraintCase
from utsens.spice.pool import Outcome

PS = 1e-12
VDD = 1.2
KIT_SLEWS = (18.6 * PS, 516 * PS, 1263 * PS, 2507 * PS)


def held(pin="RESET_B", related="CLK", timing_type="removal_rising", level=0, state=()):
    """A case whose output stays at its rail, so a step is judged by its low and high alone."""
    return ConstraintCase(pin, related, timing_type, "rise", (("CLK", 0), (pin, 0)), state,
                          ((related, 1), (pin, 1)), "Q", level, None)


def answer(surfaces, cases):
    """Outcomes of a cell that works at an offset at or above its state's surface."""
    def outcome(case, slews, offset):
        rail = VDD * case.level
        works = offset >= surfaces[cases.index(case)](*slews)
        return Outcome("key", {"final": rail, "low": rail, "high": rail if works else VDD - rail}, None)
    return outcome


def run(result, surfaces, taken=None):
    """result filled by table_steps on the surfaces, counting each case's runs in taken."""
    measurer = SimpleNamespace(corner=SimpleNamespace(vdd=VDD), cell="cell")
    outcome = answer(surfaces, list(result.cases))
    taken = {} if taken is None else taken
    steps = table_steps(measurer, result)
    runs = next(steps)
    while True:
        for case, _, _ in runs:
            taken[case] = taken.get(case, 0) + 1
        try:
            runs = steps.send([outcome(*run) for run in runs])
        except StopIteration:
            return result


def table(surface, related=KIT_SLEWS, cases=None):
    result = ConstraintResult(held(), KIT_SLEWS, related, cases=cases or ())
    return run(result, surface if isinstance(surface, list) else [surface])


# SURFACES
def bent(constrained, related):
    """Steep over the first interval of the constrained slew and flat after it."""
    return 40 * PS + 60 * PS * math.sqrt(min(constrained, 516 * PS) / (516 * PS)) + 0.02 * related


def plane(constrained, related):
    return 10 * PS + 0.05 * constrained - 0.03 * related


def bump(constrained, related):
    """A plane with a 20 ps rise inside one grid cell, off the edges and middle lines."""
    distance = ((constrained - 267.5 * PS) / (100 * PS)) ** 2 + ((related - 1885 * PS) / (200 * PS)) ** 2
    return plane(constrained, related) + 20 * PS * math.exp(-distance)


def kinked(constrained, related):
    """A step of 40 ps at 300 ps: no grid of 16 points reads it within the bound."""
    return 20 * PS + (40 * PS if constrained > 300 * PS else 0.0)


# REFINEMENT
def test_a_plane_needs_no_point_between_the_kit_points():
    result = table(plane)
    assert (result.constrained, result.related) == (KIT_SLEWS, KIT_SLEWS)
    # the middle of every interval along the edges and the middle lines, 3 lines of 3 on each axis,
    # then the middle of each of the 9 grid cells
    assert result.rounds == 2 and result.probes == 18 + 9 and result.miss is None


def test_a_bend_splits_the_first_interval_until_interpolation_holds_half_the_bound():
    result = table(bent)
    assert len(result.constrained) > len(KIT_SLEWS)
    assert set(KIT_SLEWS) <= set(result.constrained)
    assert max(result.constrained[:result.constrained.index(516 * PS) + 1]) == 516 * PS
    assert result.miss is None
    for (error, searched) in result.probe_error.values():
        assert ARC_BOUND.half().allows(error, searched)

    # off the grid the written table holds the bound against the surface
    for constrained in (30 * PS, 100 * PS, 267.5 * PS, 400 * PS, 2000 * PS):
        for related in (18.6 * PS, 1885 * PS):
            written = read_table(result.constrained, result.related, result.table(), constrained, related)
            assert ARC_BOUND.allows(written - bent(constrained, related), bent(constrained, related))


def test_the_kit_grid_alone_misses_the_bend_between_points():
    result = ConstraintResult(held(), KIT_SLEWS, KIT_SLEWS)
    run(result, [bent])
    kit_only = [[bent(c, r) for r in KIT_SLEWS] for c in KIT_SLEWS]
    written = read_table(KIT_SLEWS, KIT_SLEWS, kit_only, 267.5 * PS, 1885 * PS)
    assert not ARC_BOUND.allows(written - bent(267.5 * PS, 1885 * PS), bent(267.5 * PS, 1885 * PS))


def test_a_table_that_no_grid_can_read_is_a_miss_with_its_error():
    result = table(kinked)
    assert len(result.constrained) == MAX_AXIS_POINTS
    assert result.miss is not None and "interpolation misses the search by" in result.miss
    assert "of the bound" in result.miss


def test_a_rise_inside_one_grid_cell_is_refined_from_its_middle():
    # no probe on the edges or middle lines sees it, so only the middle of its grid cell splits it
    result = table(bump)
    assert len(result.constrained) > 4 and len(result.related) > 4
    assert result.miss is None
    for constrained, related in ((267.5 * PS, 1885 * PS), (200 * PS, 1700 * PS), (350 * PS, 2100 * PS)):
        written = read_table(result.constrained, result.related, result.table(), constrained, related)
        assert ARC_BOUND.allows(written - bump(constrained, related), bump(constrained, related))


def test_a_pulse_width_is_refined_on_its_one_index():
    result = ConstraintResult(held(pin="CLK", related="CLK", timing_type="min_pulse_width"), KIT_SLEWS, ())
    run(result, [lambda constrained, related: bent(constrained, 0.0)])
    assert len(result.constrained) > len(KIT_SLEWS) and result.related == ()
    assert all(len(row) == 1 for row in result.table())
    assert result.miss is None


# STATES
@pytest.mark.parametrize("order", [0, 1])
def test_the_written_value_is_the_widest_state_in_either_order(order):
    narrow, wide = held(level=0), held(level=1, state=(("net1", 1),))
    cases = (narrow, wide) if order == 0 else (wide, narrow)
    surfaces = {narrow: lambda c, r: plane(c, r), wide: lambda c, r: plane(c, r) + 20 * PS}
    result = ConstraintResult(cases[0], KIT_SLEWS, KIT_SLEWS, cases=cases)
    run(result, [surfaces[case] for case in cases])
    for (c, r), value in result.values.items():
        assert value >= plane(c, r) + 20 * PS
        assert value == pytest.approx(plane(c, r) + 20 * PS, abs=max(0.01 * abs(value), 0.1 * PS) + 1e-15)
        assert result.cases[result.widest[(c, r)]] == wide


def test_read_table_off_the_grid_in_both_axes_and_in_the_last_interval():
    constrained, related = (1.0, 2.0, 4.0), (10.0, 20.0)
    values = [[1.0, 2.0], [3.0, 5.0], [7.0, 11.0]]
    # the last interval of the constrained index, a quarter into the related one
    assert read_table(constrained, related, values, 3.0, 12.5) == pytest.approx(
        0.5 * (0.75 * 3.0 + 0.25 * 5.0) + 0.5 * (0.75 * 7.0 + 0.25 * 11.0))
    assert read_table(constrained, (), [[1.0], [3.0], [7.0]], 3.0, 0.0) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        read_table(constrained, related, values, 5.0, 12.5)


# HISTORIES
def histories(count=2):
    """One state reached through count histories, as the walk gives a setup or a hold."""
    return tuple(replace(held(), history=tuple((("CLK", 0), ("RESET_B", k % 2)) for k in range(step + 1)))
                 for step in range(count))


def counted(result, surfaces):
    """run, with the runs each history took."""
    taken = {}
    run(result, surfaces, taken)
    return [taken.get(case, 0) for case in result.cases]


def later(surface, shift):
    return lambda c, r: surface(c, r) + shift


@pytest.mark.parametrize("order", [0, 1])
def test_the_later_history_leads_and_the_other_runs_once_a_point(order):
    cases = histories()
    surfaces = [plane, later(plane, 20 * PS)] if order == 0 else [later(plane, 20 * PS), plane]
    result = ConstraintResult(cases[0], KIT_SLEWS, KIT_SLEWS, cases=cases)
    taken = counted(result, surfaces)
    lead = 1 - order
    assert result.histories and result.lead == lead and result.miss is None
    for (c, r), value in result.values.items():
        assert plane(c, r) + 20 * PS <= value <= plane(c, r) + 20 * PS + max(0.01 * abs(value), 0.1 * PS) + 1e-15
    assert set(result.widest.values()) == {lead}
    # a search at the first point and one run at each of the 16 grid points
    assert result.check_points == 16 and result.checked == {order: 16}
    assert taken[order] <= 16 + 17 and taken[lead] > 3 * taken[order]


@pytest.mark.parametrize("order", [0, 1])
def test_a_history_later_than_the_lead_somewhere_searches_every_history_everywhere(order):
    # 5 ps earlier at the first point, so the plane leads, and 25 ps later at the largest related slew
    cases = histories()
    rising = lambda c, r: plane(c, r) + 30 * PS * (r / KIT_SLEWS[-1]) - 5 * PS
    surfaces = [plane, rising] if order == 0 else [rising, plane]
    result = ConstraintResult(cases[0], KIT_SLEWS, KIT_SLEWS, cases=cases)
    run(result, surfaces)
    assert result.lead is None and result.miss is None
    for (c, r), value in result.values.items():
        widest = max(plane(c, r), rising(c, r))
        assert widest <= value <= widest + max(0.01 * abs(value), 0.1 * PS) + 1e-15


@pytest.mark.parametrize("shift, leads", [(0.4, True), (1.6, False)])
def test_a_history_within_one_resolution_past_the_written_value_holds_it(shift, leads):
    # the first point picks the lead; the other is later than it by a share of one resolution elsewhere
    cases = histories()
    step = lambda c, r: plane(c, r) + (0.0 if (c, r) == (KIT_SLEWS[0], KIT_SLEWS[0]) else
                                        shift * max(0.01 * abs(plane(c, r)), 0.1 * PS))
    result = ConstraintResult(cases[0], KIT_SLEWS, KIT_SLEWS, cases=cases)
    run(result, [lambda c, r: plane(c, r) + 1e-15, step])
    assert (result.lead == 0) is leads


def test_a_history_table_whose_first_point_fails_is_a_miss():
    cases = histories()
    result = ConstraintResult(cases[0], KIT_SLEWS, KIT_SLEWS, cases=cases)
    run(result, [plane, lambda c, r: math.inf])
    assert result.values == {} and result.miss is not None and "no bracket" in result.miss


def test_a_refined_lead_whose_other_history_is_later_somewhere_is_searched_again_on_the_kit_grid():
    # the lead's refinement adds points off the kit's grid before the other history misses at a grid point
    cases = histories()
    rising = lambda c, r: bent(c, r) + 30 * PS * (r / KIT_SLEWS[-1]) - 5 * PS
    result = ConstraintResult(cases[0], KIT_SLEWS, KIT_SLEWS, cases=cases)
    run(result, [bent, rising])
    assert result.lead is None and result.miss is None and len(result.constrained) > len(KIT_SLEWS)
    for (c, r), value in result.values.items():
        widest = max(bent(c, r), rising(c, r))
        assert widest <= value <= widest + max(0.01 * abs(value), 0.1 * PS) + 1e-15
