import re
from pathlib import Path

import pytest

from liberty_tables import interpolate
from utsens import cli, kit
from utsens.discovery import logic, netlist
from utsens.liberty import reader
from utsens.paths import sta, timed
from utsens.paths.design import PathError
from utsens.paths.vectors import Vector, evaluate, sta_vector, toggling, undriven
from utsens.paths.verilog import read_mapped

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SAMPLE = ROOT / "liberty" / "utsens_sample_tt.lib"
THREE_STATE_SAMPLE = ROOT / "liberty" / "utsens_three_state_tt.lib"
DRIVER = ROOT / "sta" / "paths.tcl"
LOAD = CASES / "three_state_load.v"
PATH = CASES / "three_state_path.v"
PICOSECOND = 1e-12
FEMTOFARAD = 1e-15


@pytest.fixture(scope="module")
def subckts():
    return netlist.parse(kit.spice_netlist())


def logics_of(subckts, design):
    return {cell: logic.analyse(subckts[cell]) for cell in {instance.cell for instance in design.instances}}


def result(kind):
    vector = Vector("a", "rise", (("te_b", 0),), (("y", "rise"),))
    return timed.PathResult("d0", "", vector, "y", "rise", "no wires", kind, 101e-12, 100e-12)


# EVALUATION

def test_a_disabled_driver_floats_its_net_and_every_reader_is_unknown(subckts):
    design = read_mapped(PATH)
    logics = logics_of(subckts, design)

    nets = evaluate(design, logics, {"a": 1, "te_b": 1, "xnor_a": 0, "nand_b": 1})
    assert nets["a_inverted"] == 0 and nets["z_inv"] == "Z"
    assert undriven(nets) == ["buf_fanout0", "buf_fanout1", "buf_fanout2", "compared", "inv_fanout0",
                              "inv_fanout1", "y", "z_buf", "z_inv"]
    assert {nets[net] for net in undriven(nets) if net != "z_inv"} == {"X"}

    nets = evaluate(design, logics, {"a": 1, "te_b": 0, "xnor_a": 0, "nand_b": 1})
    assert undriven(nets) == []
    assert (nets["z_inv"], nets["z_buf"], nets["compared"], nets["y"], nets["inv_fanout0"]) == (1, 1, 0, 1, 0)


def test_only_vectors_with_both_drivers_enabled_toggle(subckts):
    design = read_mapped(LOAD)
    vectors = toggling(design, logics_of(subckts, design))
    outputs = {("a_inv", "rise"): "z_inv fall", ("a_inv", "fall"): "z_inv rise",
               ("a_buf", "rise"): "z_buf rise", ("a_buf", "fall"): "z_buf fall"}
    expected = [Vector(toggled, edge, ((other, level), ("te_b", 0)), (tuple(outputs[toggled, edge].split()),))
                for toggled, other in (("a_inv", "a_buf"), ("a_buf", "a_inv")) for edge in ("rise", "fall")
                for level in (0, 1)]
    assert vectors == expected

    design = read_mapped(PATH)
    vectors = toggling(design, logics_of(subckts, design))
    assert {vector.input for vector in vectors} == {"a", "xnor_a", "nand_b"}
    assert all(("te_b", 0) in vector.side for vector in vectors)


# NAMED VECTORS

CASE = """[[vector]]
name = "einvn_a_fall"
input = "a_inv"
edge = "fall"
held = { "a_buf" = 0, "te_b" = 0 }
why = "sg13g2_einvn_2 alone"
"""


def write_cases(tmp_path, text):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    return path


def test_a_named_vector_through_an_enabled_driver_gives_its_output(tmp_path, subckts):
    design = read_mapped(LOAD)
    cases = timed.read_cases(write_cases(tmp_path, CASE), design, logics_of(subckts, design))
    assert [(case.name, case.vector.outputs) for case in cases] == [("einvn_a_fall", (("z_inv", "rise"),))]


@pytest.mark.parametrize("text, says", [
    (CASE.replace('"te_b" = 0', '"te_b" = 1'), "z_buf, z_inv float or are unknown"),
    # te_b falling enables both drivers, so their outputs float before the edge
    (CASE.replace('input = "a_inv"', 'input = "te_b"').replace('"te_b" = 0', '"a_inv" = 1'),
     "z_buf, z_inv float or are unknown"),
    (CASE.replace("held", "hold"), "needs exactly"),
    (CASE.replace('"fall"', 'fall'), "not TOML"),
])
def test_a_named_vector_that_floats_a_net_or_a_garbled_file_fails(tmp_path, subckts, text, says):
    design = read_mapped(LOAD)
    with pytest.raises(PathError, match=re.escape(says)):
        timed.read_cases(write_cases(tmp_path, text), design, logics_of(subckts, design))


def test_a_missing_cases_file_fails(tmp_path, subckts):
    design = read_mapped(LOAD)
    with pytest.raises(PathError, match="cannot read the cases"):
        timed.read_cases(tmp_path / "absent.toml", design, logics_of(subckts, design))


@pytest.mark.parametrize("verilog, cases, names", [
    (LOAD, "paths_three_state_load.toml", ["einvn_a_fall", "einvn_a_rise", "ebufn_a_rise", "ebufn_a_fall"]),
    (PATH, "paths_three_state_path.toml", ["path_a_rise", "path_a_fall"]),
])
def test_the_committed_cases_time_the_three_state_cells_enabled(subckts, verilog, cases, names):
    design = read_mapped(verilog)
    read = timed.read_cases(CASES / cases, design, logics_of(subckts, design))
    assert [case.name for case in read] == names
    assert all(("te_b", 0) in case.vector.side for case in read)
    assert all(re.search(r"\d ps", case.why) for case in read)


def test_the_sdc_files_give_the_ramp_and_the_load():
    assert sta.sdc_values(CASES / "three_state_load.sdc") == pytest.approx((50 * PICOSECOND, 2 * FEMTOFARAD))
    assert sta.sdc_values(CASES / "three_state_path.sdc") == pytest.approx((600 * PICOSECOND, 50 * FEMTOFARAD))


# CLASSES

@pytest.mark.parametrize("text, classes", [("S", ("S",)), ("M", ("M",)), ("M,S", ("S", "M")), ("S, M", ("S", "M"))])
def test_a_class_list_reads_in_class_order(text, classes):
    assert timed.class_list(text) == classes


@pytest.mark.parametrize("text, says", [("S,S", "twice"), ("T", "none of"), ("", "none of"), ("S;M", "none of")])
def test_a_garbled_class_list_fails(text, says):
    with pytest.raises(PathError, match=says):
        timed.class_list(text)


def test_only_the_listed_classes_must_hold_a_path():
    assert timed.class_problems([result("S")], ("S",)) == []
    assert timed.class_problems([result("S")]) == ["class M has no path among the 1 timed"]
    assert timed.class_problems([result("M")], ("S",)) == ["class S has no path among the 1 timed"]
    assert timed.class_problems([], ("S",)) == ["class S has no path among the 0 timed"]


def test_the_command_refuses_an_unknown_class(capsys):
    with pytest.raises(SystemExit) as caught:
        cli.main(["check-paths", str(SAMPLE), str(LOAD), "--classes", "S,X"])
    assert caught.value.code == 2
    assert "class 'X' is none of S, M" in capsys.readouterr().err


# OPENSTA

def z_arc(library, cell, edge, slew, load):
    group = next(group for group in library.children("cell") if group.name == cell)
    timing = next(timing for pin in group.children("pin") for timing in pin.children("timing")
                  if timing.attributes["related_pin"] == "A" and timing.attributes.get("when") == "!TE_B")
    return interpolate(library, timing.children(f"cell_{edge}")[0], slew, load)


def z_capacitance(library, cell, edge):
    group = next(group for group in library.children("cell") if group.name == cell)
    pin = next(pin for pin in group.children("pin") if pin.name == "Z")
    return float(pin.attributes[f"{edge}_capacitance"])


def test_opensta_adds_the_written_z_capacitance_of_the_edge_to_the_load(tmp_path, subckts):
    # Both committed samples together hold the design's cells; the driver reads the second one
    driver = tmp_path / "two_libraries.tcl"
    driver.write_text(f"read_liberty {THREE_STATE_SAMPLE}\nsource {DRIVER}\n")
    design = read_mapped(LOAD)
    logics = logics_of(subckts, design)
    chosen = [vector for vector in toggling(design, logics) if vector.side[0][1] == 0]
    vectors = [sta_vector(f"v{index}", vector, design, logics) for index, vector in enumerate(chosen)]
    job = sta.job(SAMPLE, LOAD, design.name, CASES / "three_state_load.sdc", vectors, driver=driver,
                  vector_arcs=True)
    reports = sta.parse_reports(sta.run_sta(job, tmp_path / "sta", 60))
    library = reader.read(THREE_STATE_SAMPLE)

    cells = {"inverter": "sg13g2_einvn_2", "buffer": "sg13g2_ebufn_2"}
    for identifier, toggled, _, _, outputs, _, _ in vectors:
        (output, edge), = outputs
        instance = "inverter" if toggled == "a_inv" else "buffer"
        stages = {stage.pin: stage for stage in reports[("path", identifier, output)].stages}
        driven = stages[f"{instance}/Z"]
        assert driven.edge == edge
        load = 2 * FEMTOFARAD + z_capacitance(library, cells[instance], edge) * 1e-12
        assert driven.cap == pytest.approx(load, abs=0.002 * FEMTOFARAD)
        delay = z_arc(library, cells[instance], edge, stages[f"{instance}/A"].slew * 1e9, driven.cap * 1e12)
        assert driven.delay == pytest.approx(delay * 1e-9, abs=0.05 * PICOSECOND)
