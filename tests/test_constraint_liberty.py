"""Constraint groups in Liberty: the kit's read with their grids, ours written on the kit's
template variables and read back, and each table's edge held to the kit's by discover."""
import dataclasses

import pytest

from utsens import kit
from utsens.discovery import logic, netlist
from utsens.discovery.logic import storage_messages
from utsens.kit import CORNERS, KitError, KitLibrary
from utsens.liberty import reader
from utsens.liberty.writer import (CellModel, ConstraintGroup, ConstraintTable, InputPin, LibertyWriteError,
                                   OutputPin, Table, TimingGroup, write_library)

GENERATOR = "utsens liberty --cells cells.txt -o build/utsens_tt.lib"
NS = 1e-9
SLEWS = (0.02 * NS, 0.5 * NS, 2.5 * NS)
CLOCKS = (0.02 * NS, 1.2 * NS)
# every entry differs, so a swapped axis or edge shows
SETUP_RISE = [[0.11 * NS, 0.04 * NS], [0.27 * NS, 0.19 * NS], [0.51 * NS, 0.41 * NS]]
SETUP_FALL = [[0.12 * NS, -0.01 * NS], [0.29 * NS, 0.17 * NS], [0.61 * NS, 0.49 * NS]]
WIDTHS = [[0.11 * NS], [0.85 * NS], [4.1 * NS]]


@pytest.fixture(scope="module")
def typical():
    return KitLibrary.read(kit.liberty_path(CORNERS["tt"]))


# THE KIT'S GROUPS

def test_the_kit_constraint_grids_are_read_per_edge(typical):
    flop = typical.cell("sg13g2_dfrbp_1")
    setup = flop.constraint("D", "CLK", "setup_rising")
    assert set(setup.grids) == {"rise", "fall"}
    constrained, related = setup.grids["rise"]
    assert len(constrained) == len(related) == 4 and constrained[0] == pytest.approx(18.6e-12)
    assert len(setup.tables["rise"]) == 4 and len(setup.tables["rise"][0]) == 4
    assert set(flop.constraint("RESET_B", "CLK", "recovery_rising").grids) == {"rise"}
    width = flop.constraint("RESET_B", "RESET_B", "min_pulse_width")
    assert set(width.grids) == {"fall"} and width.grids["fall"][1] == ()
    assert [len(row) for row in width.tables["fall"]] == [1, 1, 1, 1]


def test_an_absent_constraint_group_is_refused(typical):
    with pytest.raises(KitError, match="0 setup_falling groups of D on CLK"):
        typical.cell("sg13g2_dfrbp_1").constraint("D", "CLK", "setup_falling")


def kit_text_with(tmp_path, old, new):
    text = kit.liberty_path(CORNERS["tt"]).read_text()
    assert old in text
    broken = tmp_path / "broken.lib"
    broken.write_text(text.replace(old, new, 1))
    return KitLibrary.read(broken)


def test_a_constraint_template_with_other_variables_is_refused(tmp_path):
    library = kit_text_with(tmp_path, "variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
                            "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;")
    with pytest.raises(KitError, match="has variables"):
        library.cell("sg13g2_dfrbp_1")


def test_a_constraint_table_that_does_not_fill_its_grid_is_refused(tmp_path):
    library = kit_text_with(tmp_path, '"0.112479, 0.0401797, 0.00157274, -0.036949", \\',
                            '"0.112479, 0.0401797, 0.00157274", \\')
    with pytest.raises(KitError, match="values do not fill 4x4"):
        library.cell("sg13g2_dfrbp_1")


# OUR GROUPS

def flop_model(constraints):
    output = Table(SLEWS, (1e-15, 1e-14), [[1e-10, 2e-10]] * 3)
    edge = TimingGroup("CLK", "non_unate", None, None, output, output, output, output, "rising_edge")
    inputs = [InputPin("CLK", 2e-15, 2e-15, clock=True, constraints=constraints.get("CLK", [])),
              InputPin("D", 1e-15, 1e-15, constraints=constraints.get("D", []))]
    return CellModel("sg13g2_dfrbp_1", 30.0, inputs, [OutputPin("Q", "IQ", 1e-14, [edge])])


def setup_group():
    return ConstraintGroup("CLK", "setup_rising", ConstraintTable(SLEWS, CLOCKS, SETUP_RISE),
                           ConstraintTable(SLEWS, CLOCKS, SETUP_FALL))


def width_group():
    return ConstraintGroup("CLK", "min_pulse_width", ConstraintTable(SLEWS, (), WIDTHS), None)


def written(typical, tmp_path, model):
    path = tmp_path / "utsens_tt.lib"
    write_library(path, "utsens_tt", typical.header, [model], GENERATOR)
    return path, reader.read(path)


def test_constraint_groups_round_trip_on_the_kit_variables(typical, tmp_path):
    path, library = written(typical, tmp_path, flop_model({"D": [setup_group()], "CLK": [width_group()]}))
    templates = {group.name: group for group in library.groups if group.kind == "lu_table_template"}
    assert templates["constraint_template_3x2"].attributes["variable_1"] == "constrained_pin_transition"
    assert templates["constraint_template_3x2"].attributes["variable_2"] == "related_pin_transition"
    assert "variable_2" not in templates["width_template_3"].attributes

    # the project's kit reader takes them back as the kit's own
    cell = KitLibrary.read(path).cell("sg13g2_dfrbp_1")
    setup = cell.constraint("D", "CLK", "setup_rising")
    assert setup.grids["rise"] == (pytest.approx(SLEWS), pytest.approx(CLOCKS))
    for edge, values in (("rise", SETUP_RISE), ("fall", SETUP_FALL)):
        assert [list(row) for row in setup.tables[edge]] == [pytest.approx(row) for row in values]
    width = cell.constraint("CLK", "CLK", "min_pulse_width")
    assert set(width.grids) == {"rise"}
    assert [list(row) for row in width.tables["rise"]] == [pytest.approx(row) for row in WIDTHS]


@pytest.mark.parametrize("group, message", [
    (ConstraintGroup("CLK", "setup_rising", None, None), "no rise_constraint or fall_constraint"),
    (ConstraintGroup("CLK", "combinational", ConstraintTable(SLEWS, CLOCKS, SETUP_RISE), None), "is no constraint"),
    (ConstraintGroup("RESET_B", "setup_rising", ConstraintTable(SLEWS, CLOCKS, SETUP_RISE), None),
     "related pin is not an input"),
    (ConstraintGroup("CLK", "setup_rising", ConstraintTable(SLEWS, (), WIDTHS), None),
     "a pulse width has one index, every other constraint two"),
    (ConstraintGroup("CLK", "setup_rising", ConstraintTable(SLEWS, CLOCKS, SETUP_RISE[:2]), None),
     "values do not fill 3x2"),
    (ConstraintGroup("CLK", "min_pulse_width", ConstraintTable(SLEWS, (), WIDTHS), None),
     "only a pulse width, is related to its own pin"),
])
def test_a_malformed_constraint_group_is_refused(typical, tmp_path, group, message):
    with pytest.raises(LibertyWriteError, match=message):
        written(typical, tmp_path, flop_model({"D": [group]}))
    assert not (tmp_path / "utsens_tt.lib").exists()


# EDGES AGAINST THE KIT

def test_a_table_edge_the_kit_has_and_we_lack_is_a_mismatch(typical):
    subckt = netlist.parse(kit.spice_netlist())["sg13g2_dfrbp_1"]
    found = logic.analyse(subckt)
    kit_cell = typical.cell("sg13g2_dfrbp_1")
    assert storage_messages(found, kit_cell) == []
    fewer = tuple(case for case in found.constraint_cases
                  if (case.timing_type, case.edge) != ("hold_rising", "fall"))
    assert storage_messages(dataclasses.replace(found, constraint_cases=fewer), kit_cell) == \
        ["sg13g2_dfrbp_1: hold_rising of D on CLK: the kit has a fall_constraint table"]
    (width,) = [case for case in found.constraint_cases if (case.pin, case.edge) == ("RESET_B", "fall")]
    more = found.constraint_cases + (dataclasses.replace(width, edge="rise"),)
    assert storage_messages(dataclasses.replace(found, constraint_cases=more), kit_cell) == \
        ["sg13g2_dfrbp_1: min_pulse_width of RESET_B on RESET_B: the kit lacks a rise_constraint table"]
