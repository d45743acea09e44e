import dataclasses
import math
import time
from pathlib import Path

import pytest

from utsens import kit
from utsens.kit import CORNERS, KitLibrary
from utsens.liberty import reader
from utsens.liberty.check import default_arc_problems
from utsens.liberty.header import Header
from utsens.liberty.reader import LibertyError
from utsens.liberty.writer import (CellModel, InputPin, LibertyWriteError, OutputPin, Table, TimingGroup,
                                   write_library)

CASES = Path(__file__).parent / "cases"
GENERATOR = "utsens liberty --cells cells.txt -o build/utsens_tt.lib"
TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

SLEWS = (1e-10, 5e-10, 1.2e-9)
LOADS = (1e-15, 2e-14)
# B high is slower at the low load, B low at the high load
SLOW_LOW = [[1.234567e-10, 2.5e-10], [2.1e-10, 3.3e-10], [4.05e-10, 6.6e-10]]
SLOW_HIGH = [[1.1e-10, 2.9e-10], [2.0e-10, 3.9e-10], [3.95e-10, 7.1e-10]]


@pytest.fixture(scope="module")
def header() -> Header:
    return KitLibrary.read(kit.liberty_path(CORNERS["tt"])).header


def pointwise_max(first, second):
    return [[max(a, b) for a, b in zip(row_a, row_b)] for row_a, row_b in zip(first, second)]


def timing(values, when=None, sdf_cond=None, related="A", sense="non_unate"):
    table = Table(SLEWS, LOADS, values)
    tables = {name: dataclasses.replace(table, values=[[value * scale for value in row] for row in values])
              for name, scale in zip(TABLE_NAMES, (1.0, 1.1, 0.9, 1.2))}
    return TimingGroup(related, sense, when, sdf_cond, **tables)


def model(default=None, inputs=None) -> CellModel:
    default = pointwise_max(SLOW_LOW, SLOW_HIGH) if default is None else default
    timings = [
        timing(default),
        timing(SLOW_LOW, "B", "(B == 1'b1)"),
        timing(SLOW_HIGH, "!B", "(B == 1'b0)"),
        timing(SLOW_LOW, related="B", sense="negative_unate"),
    ]
    inputs = inputs or [InputPin("A", 2.9e-15, 2.7e-15), InputPin("B", 1.5e-15, 1.7e-15)]
    return CellModel("test_xor2", 7.2576, inputs, [OutputPin("Y", "(A^B)", 2e-14, timings)])


# READER

def test_reader_syntax():
    library = reader.read(CASES / "liberty_syntax.lib")
    assert library.name == "syntax_case"
    assert library.attributes["comment"] == "a // inside a string is text"
    assert library.attributes["table"] == "L L : - : L ,           H - : - : N"
    assert library.first_complex("capacitive_load_unit")[0] == ("1", "ff")

    first, second = library.children("group_a")
    assert first.args == ("first", "second") and second.args == ("third",)
    assert first.attributes["number"] == "-1.5e-3"
    assert reader.table_values(first) == ((1.0, 2.0), (3.0, 4.0))
    assert first.children("empty")[0].args == ()
    assert first.where() == f"{CASES / 'liberty_syntax.lib'}:9"


def test_reader_garbled():
    with pytest.raises(LibertyError, match=r"liberty_garbled_brace.lib:1: unbalanced brace, library"):
        reader.read(CASES / "liberty_garbled_brace.lib")
    with pytest.raises(LibertyError, match=r"liberty_garbled_line.lib:45: 'timing_sense' is neither"):
        reader.read(CASES / "liberty_garbled_line.lib")
    with pytest.raises(LibertyError, match="cannot read Liberty file"):
        reader.read(CASES / "liberty_missing.lib")


def test_reader_reads_kit_quickly():
    start = time.perf_counter()
    library = reader.read(kit.liberty_path(CORNERS["tt"]))
    assert len(library.children("cell")) > 80
    assert time.perf_counter() - start < 3.0


# WRITER

def test_round_trip(header, tmp_path):
    path = tmp_path / "out.lib"
    cell = model()
    write_library(path, "utsens_tt", header, [cell], GENERATOR)
    text = path.read_text()
    assert text.splitlines()[0] == f"/* Do not edit, rerun the command that wrote this file: {GENERATOR} */"

    back = KitLibrary.read(path)
    for field in ("time_unit", "capacitance_unit", "voltage_unit", "slew_derate", "operating_conditions",
                  "input_threshold_rise", "slew_lower_fall", "slew_upper_rise"):
        assert getattr(back.header, field) == getattr(header, field), field

    read_cell = back.cell("test_xor2")
    assert read_cell.area == 7.2576
    assert read_cell.functions == {"Y": "(A^B)"}
    assert read_cell.inputs == ("A", "B")
    assert [arc.when for arc in read_cell.arcs] == [None, "B", "!B", None]
    for arc, group in zip(read_cell.arcs, cell.outputs[0].timings):
        for edge in ("rise", "fall"):
            assert arc.grids[edge][0] == pytest.approx(SLEWS, rel=5e-6)
            assert arc.grids[edge][1] == pytest.approx(LOADS, rel=5e-6)
        for name in TABLE_NAMES:
            for read_row, row in zip(arc.tables[name], getattr(group, name).values):
                assert read_row == pytest.approx(row, rel=5e-6)

    pins = {pin.name: pin for pin in reader.read(path).children("cell")[0].children("pin")}
    assert pins["A"].attributes["capacitance"] == "0.0028"
    assert pins["B"].attributes["rise_capacitance"] == "0.0015"
    assert pins["Y"].attributes["max_capacitance"] == "0.02"


def test_units_are_converted(header, tmp_path):
    path = tmp_path / "ns.lib"
    write_library(path, "utsens_tt", header, [model()], GENERATOR)
    text = path.read_text()
    assert 'index_1 ("0.1, 0.5, 1.2");' in text
    assert 'index_2 ("0.001, 0.02");' in text
    assert '"0.123457, 0.29", \\' in text

    picoseconds = dataclasses.replace(header, time_unit=1e-12,
                                      attributes={**header.attributes, "time_unit": "1ps"})
    write_library(path, "utsens_tt", picoseconds, [model()], GENERATOR)
    text = path.read_text()
    assert 'time_unit : "1ps";' in text
    assert 'index_1 ("100, 500, 1200");' in text
    assert '"123.457, 290", \\' in text


def test_header_is_copied_not_the_kit_body(header, tmp_path):
    path = tmp_path / "out.lib"
    write_library(path, "utsens_tt", header, [model()], GENERATOR)
    library = reader.read(path)
    for key in ("time_unit", "voltage_unit", "input_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                "slew_derate_from_library", "nom_voltage", "nom_temperature"):
        assert library.attributes[key] == header.attributes[key], key
    assert library.first_complex("capacitive_load_unit")[0] == ("1", "pf")
    assert [group.kind for group in library.groups] == [
        "operating_conditions", "lu_table_template", "cell"]
    assert "wire_load" not in path.read_text()


def test_header_units_must_agree(header, tmp_path):
    wrong = dataclasses.replace(header, time_unit=1e-12)
    with pytest.raises(LibertyWriteError, match="disagree"):
        write_library(tmp_path / "out.lib", "utsens_tt", wrong, [model()], GENERATOR)


def test_one_template_per_size(header, tmp_path):
    small = model()
    wide = model()
    wide.name = "test_xor2_wide"
    for group in wide.outputs[0].timings:
        for name in TABLE_NAMES:
            table = getattr(group, name)
            setattr(group, name, Table(table.slews[:2], (1e-15, 1e-14, 3e-14), [[1e-10, 2e-10, 3e-10]] * 2))
    path = tmp_path / "out.lib"
    write_library(path, "utsens_tt", header, [wide, small], GENERATOR)
    library = reader.read(path)
    templates = [group.name for group in library.children("lu_table_template")]
    assert sorted(templates) == ["delay_template_2x3", "delay_template_3x2"]
    assert [cell.name for cell in library.children("cell")] == ["test_xor2", "test_xor2_wide"]


def test_pin_order_is_fixed(header, tmp_path):
    given = model()
    swapped = model(inputs=list(reversed(given.inputs)))
    write_library(tmp_path / "given.lib", "utsens_tt", header, [given], GENERATOR)
    write_library(tmp_path / "swapped.lib", "utsens_tt", header, [swapped], GENERATOR)
    assert (tmp_path / "given.lib").read_text() == (tmp_path / "swapped.lib").read_text()


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_values_raise(header, tmp_path, bad):
    path = tmp_path / "out.lib"
    broken = model()
    broken.outputs[0].timings[2].cell_fall.values[1][0] = bad
    with pytest.raises(LibertyWriteError, match="test_xor2 Y from A cell_fall"):
        write_library(path, "utsens_tt", header, [broken], GENERATOR)

    broken = model()
    broken.inputs[0].rise_capacitance = bad
    with pytest.raises(LibertyWriteError, match="not a finite number"):
        write_library(path, "utsens_tt", header, [broken], GENERATOR)
    assert not path.exists()


def test_index_must_survive_rounding(header, tmp_path):
    cell = model()
    cell.outputs[0].timings[0].cell_rise.slews = (1e-10, 1.00001e-10, 1.2e-9)
    write_library(tmp_path / "out.lib", "utsens_tt", header, [cell], GENERATOR)

    cell.outputs[0].timings[0].cell_rise.slews = (1e-10, 1.000001e-10, 1.2e-9)
    with pytest.raises(LibertyWriteError, match="does not rise"):
        write_library(tmp_path / "out.lib", "utsens_tt", header, [cell], GENERATOR)


def test_malformed_models_raise(header, tmp_path):
    path = tmp_path / "out.lib"
    cell = model()
    cell.outputs[0].timings[1].sdf_cond = None
    with pytest.raises(LibertyWriteError, match="together"):
        write_library(path, "utsens_tt", header, [cell], GENERATOR)

    cell = model()
    cell.outputs[0].timings[0].cell_fall.values.pop()
    with pytest.raises(LibertyWriteError, match="do not fill"):
        write_library(path, "utsens_tt", header, [cell], GENERATOR)

    cell = model()
    cell.outputs[0].timings[0].related_pin = "C"
    with pytest.raises(LibertyWriteError, match="not an input"):
        write_library(path, "utsens_tt", header, [cell], GENERATOR)

    with pytest.raises(LibertyWriteError, match="comment"):
        write_library(path, "utsens_tt", header, [model()], "utsens */ liberty")


# DEFAULT-ARC CHECK

def test_written_default_passes_and_one_twin_fails(header, tmp_path):
    path = tmp_path / "out.lib"
    write_library(path, "utsens_tt", header, [model()], GENERATOR)
    assert default_arc_problems(path) == []

    for twin in (SLOW_LOW, SLOW_HIGH):
        write_library(path, "utsens_tt", header, [model(default=twin)], GENERATOR)
        problems = default_arc_problems(path)
        assert len(problems) == 4
        assert all(problem.startswith("test_xor2 Y from A: default ") for problem in problems)


@pytest.mark.parametrize("case", ["liberty_default_max.lib", "liberty_default_max_swapped.lib",
                                  "liberty_default_senses.lib"])
def test_pointwise_maximum_passes(case):
    assert default_arc_problems(CASES / case) == []


# the one_sense cases are the first_twin cases with twins of either sense under a non_unate default
@pytest.mark.parametrize("case, first", [
    ("liberty_default_first_twin.lib", "index_2 0.1 (0.3 against 0.35)"),
    ("liberty_default_first_twin_swapped.lib", "index_2 0.001 (0.08 against 0.1)"),
    ("liberty_default_one_sense.lib", "index_2 0.1 (0.3 against 0.35)"),
    ("liberty_default_one_sense_swapped.lib", "index_2 0.001 (0.08 against 0.1)"),
])
def test_default_from_one_twin_fails(case, first):
    problems = default_arc_problems(CASES / case)
    assert [problem.split(":")[1].split()[1] for problem in problems] == list(TABLE_NAMES)
    assert all("at 2 of 4 points" in problem for problem in problems)
    assert problems[0].endswith(first)


@pytest.mark.parametrize("case", ["liberty_default_below_max.lib", "liberty_default_above_max.lib"])
def test_default_off_at_one_point_fails(case):
    problems = default_arc_problems(CASES / case)
    assert len(problems) == 1
    assert "default cell_fall differs" in problems[0]
    assert "at 1 of 4 points, first at index_1 0.5, index_2 0.1" in problems[0]


def test_twin_with_other_indices_fails():
    assert default_arc_problems(CASES / "liberty_twin_indices.lib") == [
        "twin_xor2 Y from A when B: cell_rise indices differ from those of the default arc"]


def test_missing_default_table_fails():
    assert default_arc_problems(CASES / "liberty_default_missing_table.lib") == [
        "twin_xor2 Y from A: default arc has 0 fall_transition tables"]


def test_missing_default_fails():
    assert default_arc_problems(CASES / "liberty_default_missing.lib") == [
        "twin_xor2 Y from A: 0 default arcs beside 2 when arcs, expected one"]


@pytest.mark.parametrize("case, message", [
    ("liberty_garbled_brace.lib", "unbalanced brace"),
    ("liberty_garbled_line.lib", "is neither an attribute nor a group"),
    ("liberty_garbled_number.lib", "not a list of numbers"),
    ("liberty_missing.lib", "cannot read Liberty file"),
])
def test_broken_file_raises(case, message):
    with pytest.raises(LibertyError, match=message):
        default_arc_problems(CASES / case)


def test_non_finite_number_in_file_raises(tmp_path):
    text = (CASES / "liberty_default_max.lib").read_text()
    assert '"0.1, 0.35", \\' in text
    path = tmp_path / "nan.lib"
    path.write_text(text.replace('"0.1, 0.35", \\', '"0.1, nan", \\', 1))
    with pytest.raises(LibertyError, match="not a list of numbers"):
        default_arc_problems(path)


# THREE-STATE OUTPUTS

def three_state_model(timings=None, three_state="TE_B", rise=4.5e-15, fall=5.5e-15):
    timings = timings if timings is not None else [
        timing(SLOW_LOW, related="A", sense="positive_unate"),
        dataclasses.replace(timing(SLOW_LOW, related="TE_B", sense="negative_unate"),
                            timing_type="three_state_enable"),
        dataclasses.replace(timing(SLOW_HIGH, related="TE_B", sense="positive_unate"),
                            timing_type="three_state_disable"),
    ]
    inputs = [InputPin("A", 2.9e-15, 2.7e-15), InputPin("TE_B", 6e-15, 7e-15)]
    return CellModel("test_ebufn", 18.144, inputs,
                     [OutputPin("Z", "A", 2e-14, timings, three_state, rise, fall)])


def test_a_three_state_output_round_trips_with_its_condition_capacitance_and_groups(header, tmp_path):
    path = tmp_path / "three.lib"
    write_library(path, "three", header, [three_state_model()], GENERATOR)
    cell = KitLibrary.read(path).cell("test_ebufn")
    assert cell.three_state == {"Z": "TE_B"}
    assert cell.state_arcs() == {("TE_B", "Z", "three_state_enable", "negative_unate"),
                                 ("TE_B", "Z", "three_state_disable", "positive_unate")}
    pin = {pin.name: pin for pin in reader.read(path).children("cell")[0].children("pin")}["Z"]
    assert (pin.attributes["rise_capacitance"], pin.attributes["fall_capacitance"],
            pin.attributes["capacitance"]) == ("0.0045", "0.0055", "0.005")


def test_three_state_output_models_that_cannot_be_written_are_refused(header, tmp_path):
    path = tmp_path / "three.lib"
    with pytest.raises(LibertyWriteError, match="three_state_enable group on an output with no three_state"):
        write_library(path, "three", header, [three_state_model(three_state=None, rise=None, fall=None)],
                      GENERATOR)
    with pytest.raises(LibertyWriteError, match="needs its rise and fall capacitance"):
        write_library(path, "three", header, [three_state_model(fall=None)], GENERATOR)
    plain = three_state_model(timings=[timing(SLOW_LOW, related="A", sense="positive_unate")], three_state=None)
    with pytest.raises(LibertyWriteError, match="belongs to a three-state output only"):
        write_library(path, "three", header, [plain], GENERATOR)
    bare = dataclasses.replace(timing(SLOW_HIGH, related="TE_B", sense="positive_unate"),
                               timing_type="three_state_disable", rise_transition=None)
    with pytest.raises(LibertyWriteError, match="three_state_disable group with cell_rise, cell_fall, "
                                                "fall_transition, not a delay and a transition for each edge"):
        write_library(path, "three", header, [three_state_model(timings=[bare])], GENERATOR)
    odd = dataclasses.replace(timing(SLOW_HIGH, related="TE_B"), timing_type="setup_rising")
    with pytest.raises(LibertyWriteError, match="timing type .setup_rising."):
        write_library(path, "three", header, [three_state_model(timings=[odd])], GENERATOR)
    assert not path.exists()


# SEQUENTIAL CELLS

def edge_group(related, timing_type, sense, when=None, edges=("rise", "fall")):
    table = Table(SLEWS, LOADS, SLOW_LOW)
    tables = {"cell_rise": table if "rise" in edges else None, "rise_transition": table if "rise" in edges else None,
              "cell_fall": table if "fall" in edges else None, "fall_transition": table if "fall" in edges else None}
    return TimingGroup(related, sense, when, None if when is None else f"({when} == 1'b1)", **tables,
                       timing_type=timing_type)


def flop_model(storage=None, timings=None):
    from utsens.liberty.writer import Storage

    storage = storage or Storage("ff", "CLK", "D", clear="!RESET_B")
    timings = timings if timings is not None else [
        edge_group("CLK", "rising_edge", "non_unate"),
        edge_group("CLK", "rising_edge", "non_unate", "D", ("rise",)),
        edge_group("RESET_B", "clear", "positive_unate", edges=("fall",)),
    ]
    inputs = [InputPin("CLK", 3e-15, 3e-15, clock=True), InputPin("D", 2e-15, 2e-15),
              InputPin("RESET_B", 4e-15, 4e-15)]
    return CellModel("test_dff", 20.0, inputs, [OutputPin("Q", "IQ", 3e-13, timings)], storage)


def test_a_flip_flop_round_trips_with_its_group_clock_and_one_edge_arcs(header, tmp_path):
    path = tmp_path / "flop.lib"
    write_library(path, "flop", header, [flop_model()], GENERATOR)
    cell = KitLibrary.read(path).cell("test_dff")
    assert cell.storage == {"kind": "ff", "names": "IQ,IQN", "clocked_on": "CLK", "next_state": "D",
                            "clear": "!RESET_B"}
    assert cell.clocks == ("CLK",)
    assert cell.sequential_arcs() == {("CLK", "Q", "rising_edge", "non_unate"),
                                      ("RESET_B", "Q", "clear", "positive_unate")}
    (clear,) = [arc for arc in cell.arcs if arc.timing_type == "clear"]
    assert set(clear.tables) == {"cell_fall", "fall_transition"}


def test_sequential_models_that_cannot_be_written_are_refused(header, tmp_path):
    from utsens.liberty.writer import Storage

    path = tmp_path / "flop.lib"
    with pytest.raises(LibertyWriteError, match="storage kind 'flop' is neither ff nor latch"):
        write_library(path, "flop", header, [flop_model(Storage("flop", "CLK", "D"))], GENERATOR)
    with pytest.raises(LibertyWriteError, match="clear_preset_var1 and var2 go together"):
        write_library(path, "flop", header, [flop_model(Storage("ff", "CLK", "D", "!R", None, "L", "H"))],
                      GENERATOR)
    half = dataclasses.replace(edge_group("CLK", "rising_edge", "non_unate"), fall_transition=None)
    with pytest.raises(LibertyWriteError, match="not a delay and a transition for each edge it times"):
        write_library(path, "flop", header, [flop_model(timings=[half])], GENERATOR)
    one_edge = edge_group("A", "combinational", "positive_unate", edges=("rise",))
    with pytest.raises(LibertyWriteError, match="a combinational group that times one edge only"):
        write_library(path, "flop", header, [flop_model(timings=[dataclasses.replace(one_edge, related_pin="D")])],
                      GENERATOR)
    assert not path.exists()


def test_the_default_of_an_edge_arc_is_held_to_the_when_groups_of_each_edge(header, tmp_path):
    path = tmp_path / "flop.lib"

    def write(default_rise, rise_twin=True):
        default = edge_group("CLK", "rising_edge", "non_unate")
        default = dataclasses.replace(default, cell_rise=Table(SLEWS, LOADS, default_rise))
        timings = [default, edge_group("CLK", "rising_edge", "non_unate", "!D", ("fall",))]
        if rise_twin:
            timings.append(edge_group("CLK", "rising_edge", "non_unate", "D", ("rise",)))
        write_library(path, "flop", header, [flop_model(timings=timings)], GENERATOR)
        return default_arc_problems(path)

    assert write(SLOW_LOW) == []
    problems = write(SLOW_HIGH)
    assert len(problems) == 1 and "default cell_rise differs from the slowest when arc" in problems[0]
    assert write(SLOW_LOW, rise_twin=False) == [
        "test_dff Q from CLK (rising_edge): default arc has cell_rise, which no when arc gives",
        "test_dff Q from CLK (rising_edge): default arc has rise_transition, which no when arc gives"]
