import math
from types import SimpleNamespace

import pytest

from utsens.characterize.cells import characterize_arc
from utsens.characterize.refinement import MAX_AXIS_POINTS, Bound, refine

BOUND = Bound(5.0, 2e-12)
SLEWS = (20e-12, 200e-12, 1e-9, 2.5e-9)
LOADS = (1e-15, 30e-15, 100e-15, 300e-15)


class FakePool:
    """Answers each stimulus from a formula in place of ngspice."""

    def __init__(self, delay, transition=None):
        self.delay = delay
        self.transition = transition or (lambda s, l, edge, side: 2 * delay(s, l, edge, side))
        self.runs = 0
        self.requested = []

    def run(self, jobs):
        self.runs += len(jobs)
        self.requested += jobs
        return [SimpleNamespace(key="fake", error=None,
                                values={"delay": self.delay(j.slew, j.load, j.output_edge, j.side),
                                        "transition": self.transition(j.slew, j.load, j.output_edge, j.side),
                                        "finish": 1e-9, "before": 1e-4})
                for j in jobs]


def measurer():
    return SimpleNamespace(cell="fake_cell", memo={}, keys={}, runs=0, phases={},
                           header=SimpleNamespace(slew_derate=1.0), corner=SimpleNamespace(vdd=1.2),
                           spans=lambda stimulus, charge: [(1e-9, 1e-9)],
                           job=lambda stimulus, span, step_span, charge: stimulus,
                           record=lambda stimulus, finish: None)


def arc(*sides):
    vectors = tuple(SimpleNamespace(side=side, sense="negative_unate", when="", edge=None, pin_edge=None, state=())
                    for side in sides)
    return SimpleNamespace(input="A", output="Y", sense="negative_unate", vectors=vectors,
                           timing_type="combinational")


def both(slews, loads):
    return {"rise": (slews, loads), "fall": (slews, loads)}


def plane(s, l, edge, side):
    return 10e-12 + 0.3 * s + 2e3 * l


def test_a_plane_needs_no_refinement():
    result = characterize_arc(FakePool(plane), measurer(), arc(()), both(SLEWS, LOADS), BOUND, log=lambda _: None)
    assert result.rounds == 1 and result.miss is None
    assert result.grids == both(SLEWS, LOADS)
    assert result.tables[(0, "rise", "delay")][2][3] == pytest.approx(plane(1e-9, 300e-15, "", ()))


def test_a_concave_load_axis_gains_points_until_within_half_the_bound():
    def concave(s, l, edge, side):
        return 5e-12 + 0.2 * s + 40e-12 * math.sqrt(l / 1e-15)

    result = characterize_arc(FakePool(concave), measurer(), arc(()), both(SLEWS, LOADS), BOUND, log=lambda _: None)
    assert result.miss is None
    slews, loads = result.grids["rise"]
    assert len(loads) > len(LOADS) and slews == SLEWS and result.grids["fall"] == (slews, loads)
    for error, reference, _, _ in result.probe_error.values():
        assert BOUND.half().allows(error, reference)


def test_a_step_that_no_grid_resolves_is_a_miss_with_its_error():
    def step(s, l, edge, side):
        return (100e-12 if s < 0.6e-9 else 200e-12) + 1e3 * l

    result = characterize_arc(FakePool(step), measurer(), arc(()), both(SLEWS, LOADS), BOUND, log=lambda _: None)
    assert len(result.grids["rise"][0]) == MAX_AXIS_POINTS
    assert result.miss is not None and "ps" in result.miss and "%" in result.miss
    assert result.tables == {}


def test_the_point_limit_holds_for_each_axis_on_its_own():
    loads = tuple(1e-15 * 1.4 ** k for k in range(MAX_AXIS_POINTS))

    def curved_in_slew(s, l, edge, side):
        return 5e-12 + 50e-12 * math.sqrt(s / 1e-12) + 1e3 * l

    result = characterize_arc(FakePool(curved_in_slew), measurer(), arc(()), both(SLEWS, loads), BOUND,
                              log=lambda _: None)
    assert len(result.grids["rise"][1]) == MAX_AXIS_POINTS
    assert len(result.grids["rise"][0]) > len(SLEWS)


def test_refinement_follows_the_slowest_vector_in_either_order():
    def two_vectors(s, l, edge, side):
        extra = 30e-12 if side == (("B", 1),) else 0.0
        return plane(s, l, edge, side) + extra

    for order in [((("B", 0),), (("B", 1),)), ((("B", 1),), (("B", 0),))]:
        result = characterize_arc(FakePool(two_vectors), measurer(), arc(*order), both(SLEWS, LOADS), BOUND,
                                  log=lambda _: None)
        slow = [k for k, side in enumerate(order) if side == (("B", 1),)][0]
        assert result.slowest == {"rise": slow, "fall": slow}


def test_a_miss_names_the_worst_table_whatever_its_order():
    def step(s, l, edge, side):
        height = 300e-12 if edge == "rise" else 100e-12
        return (100e-12 if s < 0.6e-9 else 100e-12 + height) + 1e3 * l

    result = characterize_arc(FakePool(step, transition=plane), measurer(), arc(()), both(SLEWS, LOADS), BOUND,
                              log=lambda _: None)
    assert result.miss.startswith("A->Y rise delay")
    assert "worst of 2 tables" in result.miss


def test_the_ramp_follows_the_thresholds_of_its_own_edge():
    from utsens.characterize.timing import Measurer

    header = SimpleNamespace(slew_lower_rise=20.0, slew_upper_rise=80.0, slew_lower_fall=10.0,
                             slew_upper_fall=90.0, slew_derate=1.0)
    subckt = SimpleNamespace(inputs=["A"], outputs=["Y"])
    ramps = Measurer("fake_cell", header, SimpleNamespace(vdd=1.2), "", subckt)
    assert ramps.ramp(60e-12, "rise") == pytest.approx(100e-12)   # 60 ps over 60% of the swing
    assert ramps.ramp(60e-12, "fall") == pytest.approx(75e-12)    # 60 ps over 80% of the swing


# PROBE RULE
class Recorder:
    """measure() for refine(): a formula per key, with every request recorded by round."""

    def __init__(self, formula):
        self.formula = formula
        self.requests = []

    def __call__(self, points, role):
        self.requests.append((role, list(points)))
        return {point: {"delay": self.formula(*point)} for point in points}

    def probes(self):
        return [points for role, points in self.requests if role == "probe"]


def test_the_first_round_probes_every_interval_middle_on_the_edges_and_middle_lines():
    record = Recorder(lambda s, l: plane(s, l, "", ()))
    result = refine(record, SLEWS, LOADS, ["delay"], BOUND)
    assert result.rounds == 1
    # 3 slew lines x 3 load intervals + 3 load lines x 3 slew intervals
    assert len(record.probes()[0]) == 18
    assert (SLEWS[0], (LOADS[0] + LOADS[1]) / 2) in record.probes()[0]


def bump(height, low=LOADS[1], high=LOADS[2]):
    """A parabola on one load interval, height at its middle: one split leaves a
    quarter of it at the middles of the halves."""
    def value(s, l):
        inside = low < l < high
        return 20e-12 + (4 * height * (l - low) * (high - l) / (high - low) ** 2 if inside else 0.0)
    return value


def test_later_rounds_probe_only_the_halves_of_the_intervals_just_split():
    record = Recorder(bump(3e-12))
    result = refine(record, SLEWS, LOADS, ["delay"], BOUND)
    middle = (LOADS[1] + LOADS[2]) / 2
    assert result.rounds == 2 and result.loads == tuple(sorted(LOADS + (middle,)))
    second = record.probes()[1]
    assert sorted(second) == sorted((s, l) for s in (SLEWS[0], SLEWS[2], SLEWS[3])
                                    for l in ((LOADS[1] + middle) / 2, (middle + LOADS[2]) / 2))


def test_a_split_lands_on_its_probe_so_no_point_runs_twice():
    def concave(s, l, edge, side):
        return 5e-12 + 0.2 * s + 40e-12 * math.sqrt(l / 1e-15)

    pool = FakePool(concave)
    result = characterize_arc(pool, measurer(), arc(()), both(SLEWS, LOADS), BOUND, log=lambda _: None)
    assert len(result.grids["rise"][1]) > len(LOADS)
    assert len(pool.requested) == len(set(pool.requested))


# EDGES ON THEIR OWN GRIDS

def test_edges_on_different_kit_loads_are_refined_each_on_its_own():
    # Concave in load on the rise edge only: the fall edge keeps its own kit loads
    def concave_rise(s, l, edge, side):
        bend = 40e-12 * math.sqrt(l / 1e-15) if edge == "rise" else 2e3 * l
        return 5e-12 + 0.2 * s + bend

    fall_loads = tuple(load * 1.5 for load in LOADS)
    pool = FakePool(concave_rise)
    grids = {"rise": (SLEWS, LOADS), "fall": (SLEWS, fall_loads)}
    result = characterize_arc(pool, measurer(), arc(()), grids, BOUND, log=lambda _: None)
    assert result.miss is None
    assert len(result.grids["rise"][1]) > len(LOADS) and result.grids["fall"] == (SLEWS, fall_loads)
    assert result.grid_text() == f"rise 4x{len(result.grids['rise'][1])}, fall 4x4"
    # each edge runs only on its own loads
    assert {j.load for j in pool.requested if j.output_edge == "fall"} <= set(fall_loads) | {
        (low + high) / 2 for low, high in zip(fall_loads, fall_loads[1:])}
    assert len(result.tables[(0, "fall", "delay")][0]) == 4
    assert len(result.tables[(0, "rise", "delay")][0]) == len(result.grids["rise"][1])


def state_arc(timing_type):
    """TE_B -> Z of an active-low enable: A=1 gives the rise table, A=0 the fall one."""
    rise, fall = (1, 0) if timing_type == "three_state_enable" else (0, 1)
    sense = "negative_unate" if timing_type == "three_state_enable" else "positive_unate"
    pin_edge = "fall" if timing_type == "three_state_enable" else "rise"
    vectors = tuple(SimpleNamespace(side=(("A", level),), sense=sense, when="A" if level else "!A", edge=edge,
                                    pin_edge=pin_edge, state=())
                    for level, edge in sorted(((rise, "rise"), (fall, "fall"))))
    return SimpleNamespace(input="TE_B", output="Z", sense=sense, vectors=vectors, timing_type=timing_type)


@pytest.mark.parametrize("timing_type", ["three_state_enable", "three_state_disable"])
def test_a_three_state_state_times_its_own_edge_only(timing_type):
    def by_state(s, l, edge, side):
        return plane(s, l, edge, side) + (20e-12 if side == (("A", 1),) else 0.0)

    pool = FakePool(by_state)
    result = characterize_arc(pool, measurer(), state_arc(timing_type), both(SLEWS, LOADS), BOUND,
                              log=lambda _: None)
    levels = {"rise": 1, "fall": 0} if timing_type == "three_state_enable" else {"rise": 0, "fall": 1}
    assert {edge: result.arc.vectors[k].side for edge, k in result.slowest.items()} == \
        {edge: (("A", level),) for edge, level in levels.items()}
    for job in pool.requested:
        assert job.side == (("A", levels[job.output_edge]),)
        assert job.mode == timing_type
        assert job.input_edge == ("fall" if timing_type == "three_state_enable" else "rise")
    tables = {key[1:] for key in result.tables}
    if timing_type == "three_state_disable":
        assert tables == {("rise", "delay"), ("fall", "delay")}
    else:
        assert tables == {(edge, table) for edge in ("rise", "fall") for table in ("delay", "transition")}


def test_the_half_bound_splits_just_past_it_and_not_just_short_of_it():
    middle = (LOADS[1] + LOADS[2]) / 2

    def bump(height):
        # 20 ps at every point but one probe, where 5% is 1 ps and half the bound is 1 ps
        return lambda s, l: 20e-12 + (height if l == middle else 0.0)

    under = refine(Recorder(bump(0.99e-12)), SLEWS, LOADS, ["delay"], BOUND)
    over = refine(Recorder(bump(1.01e-12)), SLEWS, LOADS, ["delay"], BOUND)
    assert under.loads == LOADS and under.rounds == 1
    assert middle in over.loads and over.rounds == 2


LAST_FREE = tuple(1e-15 * 1.4 ** k for k in range(MAX_AXIS_POINTS - 1))
LOW_MIDDLE = (LAST_FREE[1] + LAST_FREE[2]) / 2
HIGH_MIDDLE = (LAST_FREE[9] + LAST_FREE[10]) / 2


def two_bumps(low_size, high_size):
    def shape(s, l):
        return 20e-12 + {LOW_MIDDLE: low_size, HIGH_MIDDLE: high_size}.get(l, 0.0)
    return shape


@pytest.mark.parametrize("low_size,high_size,taken,left", [(3e-12, 5e-12, HIGH_MIDDLE, LOW_MIDDLE),
                                                           (5e-12, 3e-12, LOW_MIDDLE, HIGH_MIDDLE)])
def test_the_last_free_point_of_an_axis_goes_to_the_interval_that_misses_by_the_most(low_size, high_size, taken,
                                                                                      left):
    result = refine(Recorder(two_bumps(low_size, high_size)), SLEWS, LAST_FREE, ["delay"], BOUND)
    assert len(result.loads) == MAX_AXIS_POINTS
    assert taken in result.loads and left not in result.loads
    error, reference, _, load = result.probe_error["delay"]
    assert load == left and not BOUND.allows(error, reference)


def test_equal_misses_give_the_last_free_point_to_the_lower_interval():
    result = refine(Recorder(two_bumps(3e-12, 3e-12)), SLEWS, LAST_FREE, ["delay"], BOUND)
    assert LOW_MIDDLE in result.loads and HIGH_MIDDLE not in result.loads


def test_a_probe_kept_from_the_first_round_still_counts_at_the_end():
    first_slew_middle = (SLEWS[0] + SLEWS[1]) / 2
    load_bump = bump(3e-12)

    def shapes(s, l):
        # a slew bump under half the bound, and a load bump split once in round 1
        return load_bump(s, l) + (0.9e-12 if s == first_slew_middle else 0.0)

    result = refine(Recorder(shapes), SLEWS, LOADS, ["delay"], BOUND)
    assert result.rounds == 2
    error, _, slew, _ = result.probe_error["delay"]
    assert slew == first_slew_middle and error == pytest.approx(-0.9e-12)
