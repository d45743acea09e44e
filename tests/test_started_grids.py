from types import SimpleNamespace

import pytest

from utsens.characterize.cells import below_own, started_grids, with_own_loads
from utsens.characterize.timing import CharacterizationError
from utsens.kit import KitArc

NS, FF = 1e-9, 1e-15
KIT_GRID = ((0.01 * NS, 0.1 * NS, 1.0 * NS), (1 * FF, 10 * FF, 100 * FF))
STARTED = ((0.01 * NS, 0.05 * NS, 0.1 * NS, 1.0 * NS), (1 * FF, 4 * FF, 10 * FF, 100 * FF))


class KitCell:
    """The kit cell's part that the starting grids read: its name and one grid an output."""
    name = "sg13g2_nand2_1"

    def indices(self, output, edge):
        return KIT_GRID


def arc(pin="A", timing_type="combinational"):
    return SimpleNamespace(input=pin, output="Y", timing_type=timing_type)


def start_cell(*arcs):
    return SimpleNamespace(arcs=arcs)


def kit_arc(pin, when, grids, timing_type="combinational"):
    return KitArc(pin, "Y", "negative_unate", when, grids, {}, timing_type)


def test_an_arc_starts_from_the_index_of_the_library_it_starts_from():
    cell = start_cell(kit_arc("A", None, {"rise": STARTED, "fall": KIT_GRID}),
                      kit_arc("A", "B", {"rise": STARTED, "fall": KIT_GRID}),
                      kit_arc("B", None, {"rise": KIT_GRID, "fall": KIT_GRID}))
    assert started_grids(arc("A"), cell, KitCell()) == {"rise": STARTED, "fall": KIT_GRID}


def test_an_arc_the_library_left_out_starts_from_the_kit_and_says_so():
    said = []
    grids = started_grids(arc("B"), start_cell(kit_arc("A", None, {"rise": STARTED, "fall": STARTED})), KitCell(),
                          said.append)
    assert grids["rise"][0] == KIT_GRID[0] and len(grids["rise"][1]) > len(KIT_GRID[1])
    assert said == ["note: sg13g2_nand2_1 B->Y combinational is not in the library to start from, so it starts "
                    "from the kit's index"]


@pytest.mark.parametrize("order", [(STARTED, KIT_GRID), (KIT_GRID, STARTED)])
def test_two_indices_for_one_edge_of_an_arc_fail(order):
    cell = start_cell(kit_arc("A", None, {"rise": order[0], "fall": KIT_GRID}),
                      kit_arc("A", "B", {"rise": order[1], "fall": KIT_GRID}))
    with pytest.raises(CharacterizationError, match="two indices"):
        started_grids(arc("A"), cell, KitCell())


def test_an_arc_without_one_edge_fails():
    with pytest.raises(CharacterizationError, match="no fall tables"):
        started_grids(arc("A"), start_cell(kit_arc("A", None, {"rise": STARTED})), KitCell())


# LOADS BELOW A THREE-STATE OUTPUT'S OWN CAPACITANCE

OWN = {("Y", "rise"): 5.7 * FF, ("Y", "fall"): 5.2 * FF}
BELOW_GRID = ((0.01 * NS,), (5.5 * FF, 8.4 * FF, 100 * FF))


@pytest.mark.parametrize("timing_type", ["combinational", "three_state_enable"])
def test_a_driven_arc_names_each_load_below_the_own_capacitance_of_its_edge(timing_type):
    grids = {"rise": BELOW_GRID, "fall": BELOW_GRID}
    lines = below_own(arc(timing_type=timing_type), grids, OWN)
    assert len(lines) == 1 and " rise: 5.5 fF " in lines[0] and "5.7 fF" in lines[0]


def test_the_own_capacitances_swapped_name_the_other_edge():
    grids = {"rise": BELOW_GRID, "fall": BELOW_GRID}
    swapped = {("Y", "rise"): 5.2 * FF, ("Y", "fall"): 5.7 * FF}
    lines = below_own(arc(), grids, swapped)
    assert len(lines) == 1 and " fall: 5.5 fF " in lines[0]


def test_a_disable_or_an_output_with_no_own_capacitance_names_nothing():
    grids = {"rise": BELOW_GRID, "fall": BELOW_GRID}
    assert below_own(arc(timing_type="three_state_disable"), grids, OWN) == []
    assert below_own(arc(), grids, {}) == []


def test_a_driven_arc_gains_the_own_capacitance_of_each_edge_as_a_load_point():
    grids = {"rise": BELOW_GRID, "fall": BELOW_GRID}
    found = with_own_loads(arc(timing_type="three_state_enable"), grids, OWN)
    assert found["rise"] == (BELOW_GRID[0], (5.5 * FF, 5.7 * FF, 8.4 * FF, 100 * FF))
    assert found["fall"] == grids["fall"]   # 5.2 fF lies below the first load


def test_the_own_capacitances_swapped_add_the_point_to_the_other_edge():
    grids = {"rise": BELOW_GRID, "fall": BELOW_GRID}
    swapped = {("Y", "rise"): 5.2 * FF, ("Y", "fall"): 5.7 * FF}
    found = with_own_loads(arc(), grids, swapped)
    assert found["rise"] == grids["rise"] and 5.7 * FF in found["fall"][1]


def test_a_disable_a_point_already_there_or_no_own_capacitance_adds_no_load():
    grids = {"rise": BELOW_GRID, "fall": BELOW_GRID}
    assert with_own_loads(arc(timing_type="three_state_disable"), grids, OWN) == grids
    assert with_own_loads(arc(), grids, {("Y", "rise"): 8.4 * FF}) == grids
    assert with_own_loads(arc(), grids, {}) == grids
