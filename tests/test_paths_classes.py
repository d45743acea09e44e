import numpy as np
import pytest

from utsens.paths import classes
from utsens.paths.design import Design, Instance, PathError
from utsens.paths.simulate import Waves, crossings, last_crossing

VDD = 1.2
PICOSECOND = 1e-12
TIMES = np.linspace(0.0, 1000e-12, 10001)     # 0.1 ps apart


def ramp(start, end, low=0.0, high=VDD):
    """A wave from low to high (or back, when low > high) between start and end, linear."""
    return np.interp(TIMES, [0.0, start, end, TIMES[-1]], [low, low, high, high])


def bump(start, end, height, base=0.0):
    """A wave that leaves base at start, peaks by height halfway and is back at end."""
    middle = (start + end) / 2
    return np.interp(TIMES, [0.0, start, middle, end, TIMES[-1]], [base, base, base + height, base, base])


def stage(side, start=100e-12, end=200e-12):
    return classes.StageRun("u1", "sg13g2_nand2_1", "A", "Y", "rise", "fall", start, end, end - start, side)


# CROSSINGS AND MOVEMENT

def test_a_crossing_is_interpolated_between_points():
    times = np.array([0.0, 10e-12, 20e-12])
    volts = np.array([0.0, 0.4, 1.2])
    assert crossings(times, volts, 0.6) == [(pytest.approx(12.5e-12), "rise")]
    assert last_crossing(times, volts, 0.6, "fall") is None


def test_the_last_crossing_of_a_glitch_is_taken():
    volts = ramp(100e-12, 200e-12) - bump(300e-12, 400e-12, 0.9)
    rises = [time for time, edge in crossings(TIMES, volts, 0.6) if edge == "rise"]
    assert len(rises) == 2
    assert last_crossing(TIMES, volts, 0.6, "rise") == pytest.approx(rises[1])
    assert rises[1] > 300e-12


def test_movement_takes_the_wave_at_both_ends_of_the_window():
    volts = ramp(0.0, 1000e-12)                  # 1.2 mV a picosecond
    assert classes.movement(TIMES, volts, 100.05e-12, 200.05e-12) == pytest.approx(0.12, rel=1e-9)


def test_a_window_that_runs_backwards_fails():
    with pytest.raises(PathError, match="backwards"):
        classes.movement(TIMES, ramp(0, 1e-10), 2e-10, 1e-10)


# THE CLASS BOUND: 10% OF THE SUPPLY INSIDE THE STAGE'S WINDOW

@pytest.mark.parametrize("height, kind", [(0.099 * VDD, "S"), (0.101 * VDD, "M")])
def test_a_side_input_just_inside_and_just_past_a_tenth_of_the_supply(height, kind):
    side = classes.movement(TIMES, bump(120e-12, 180e-12, height), 100e-12, 200e-12)
    assert side == pytest.approx(height, rel=1e-6)
    assert classes.classify([stage((("B", side),))], VDD) == kind


@pytest.mark.parametrize("moved", [(0.2, 0.0), (0.0, 0.2)])
def test_any_stage_or_side_input_past_the_bound_makes_the_path_m(moved):
    stages = [stage((("B", moved[0]),)), stage((("B", 0.01), ("C", moved[1])))]
    assert classes.classify(stages, VDD) == "M"


def test_a_side_input_that_settles_just_before_its_window_leaves_the_path_s():
    # a whole swing that ends 0.5 ps before the on-path input leaves a tenth of the swing
    side = ramp(40e-12, 99.5e-12, VDD, 0.0)
    moved = classes.movement(TIMES, side, 100e-12, 200e-12)
    assert moved == 0.0
    assert classes.classify([stage((("B", moved),))], VDD) == "S"
    # the same swing 7 ps later moves 20 mV a picosecond for its last 7 ps inside the window
    later = ramp(46.5e-12, 106.5e-12, VDD, 0.0)
    moved = classes.movement(TIMES, later, 100e-12, 200e-12)
    assert moved == pytest.approx(0.13, rel=1e-3)
    assert classes.classify([stage((("B", moved),))], VDD) == "M"


# THE WALK BACK FROM AN OUTPUT

# u1 (nand2) reads a and b and drives n; u2 (inv) reads n and drives y
DESIGN = Design("two", ["a", "b"], ["y"], [Instance("u1", "sg13g2_nand2_1", (("A", "a"), ("B", "b"), ("Y", "n"))),
                                           Instance("u2", "sg13g2_inv_1", (("A", "n"), ("Y", "y")))])


class Logic:
    def __init__(self, inputs, outputs):
        self.inputs, self.outputs = inputs, outputs


LOGICS = {"sg13g2_nand2_1": Logic(["A", "B"], ["Y"]), "sg13g2_inv_1": Logic(["A"], ["Y"])}
NODES = {"a": "n_a", "b": "n_b", "n": "n_n", "y": "n_y"}


def node_of(name):
    pins = {"u1/A": "a", "u1/B": "b", "u1/Y": "n", "u2/A": "n", "u2/Y": "y"}
    return NODES[pins.get(name, name)]


def waves(a, b, n, y):
    return Waves(TIMES, {"n_a": a, "n_b": b, "n_n": n, "n_y": y}, TIMES[-1], "")


def test_the_walk_gives_each_stage_its_window_and_delay():
    # a rises 100-200 ps with b held high: n falls 180-260 ps and y rises 250-330 ps
    run = waves(ramp(100e-12, 200e-12), np.full(len(TIMES), VDD), ramp(180e-12, 260e-12, VDD, 0.0),
                ramp(250e-12, 330e-12))
    path = classes.walk(DESIGN, LOGICS, {"a": 0, "b": 1, "n": 1, "y": 0}, {"a": 1, "b": 1, "n": 0, "y": 1},
                        node_of, run, "a", "y", VDD)
    assert [(s.instance, s.pin, s.input_edge, s.output_edge) for s in path.stages] == [
        ("u1", "A", "rise", "fall"), ("u2", "A", "fall", "rise")]
    assert path.delay == pytest.approx(140e-12, abs=0.01 * PICOSECOND)
    first, second = path.stages
    assert first.start == pytest.approx(110e-12, abs=0.01 * PICOSECOND)   # a leaves 10% of the swing
    assert first.end == pytest.approx(220e-12, abs=0.01 * PICOSECOND)     # n crosses 50%
    assert first.delay == pytest.approx(70e-12, abs=0.01 * PICOSECOND)
    assert second.start == pytest.approx(188e-12, abs=0.01 * PICOSECOND)  # n leaves 90%
    assert first.side == (("B", 0.0),) and path.kind == "S"


@pytest.mark.parametrize("a_end, b_end, on_path", [(200e-12, 150e-12, "A"), (150e-12, 200e-12, "B")])
def test_the_later_of_two_switching_inputs_is_on_the_path(a_end, b_end, on_path):
    # both inputs rise, so the nand2 falls when the later one arrives; the earlier one is a side input
    run = waves(ramp(a_end - 100e-12, a_end), ramp(b_end - 100e-12, b_end), ramp(210e-12, 290e-12, VDD, 0.0),
                ramp(280e-12, 360e-12))
    path = classes.walk(DESIGN, LOGICS, {"a": 0, "b": 0, "n": 1, "y": 0}, {"a": 1, "b": 1, "n": 0, "y": 1},
                        node_of, run, on_path.lower(), "y", VDD)
    assert path.stages[0].pin == on_path
    (side, moved), = path.stages[0].side
    # the earlier input is still rising when the later one leaves 10% of its swing
    assert side != on_path and moved > 0.1 * VDD and path.kind == "M"


def test_an_output_that_never_crosses_fails():
    run = waves(ramp(100e-12, 200e-12), np.full(len(TIMES), VDD), ramp(180e-12, 260e-12, VDD, 0.0),
                np.full(len(TIMES), 0.5))
    with pytest.raises(PathError, match="output y never crosses"):
        classes.walk(DESIGN, LOGICS, {"a": 0, "b": 1, "n": 1, "y": 0}, {"a": 1, "b": 1, "n": 0, "y": 1},
                     node_of, run, "a", "y", VDD)


def test_a_vector_that_does_not_toggle_the_output_fails():
    run = waves(ramp(100e-12, 200e-12), np.zeros(len(TIMES)), np.full(len(TIMES), VDD), np.zeros(len(TIMES)))
    with pytest.raises(PathError, match="does not toggle"):
        classes.walk(DESIGN, LOGICS, {"a": 0, "b": 0, "n": 1, "y": 0}, {"a": 1, "b": 0, "n": 1, "y": 0},
                     node_of, run, "a", "y", VDD)


def test_a_missing_wave_fails():
    run = Waves(TIMES, {"n_a": ramp(100e-12, 200e-12)}, TIMES[-1], "")
    with pytest.raises(PathError, match="no saved wave"):
        classes.walk(DESIGN, LOGICS, {"a": 0, "b": 1, "n": 1, "y": 0}, {"a": 1, "b": 1, "n": 0, "y": 1},
                     node_of, run, "a", "y", VDD)
