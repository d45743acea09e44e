import re
from pathlib import Path

import pytest

from utsens import kit
from utsens.kit import CORNERS, KitError, KitLibrary

CASES = Path(__file__).parent / "cases"
A221OI_INPUTS = ("A1", "A2", "B1", "B2", "C1")


@pytest.fixture(scope="module")
def typical() -> KitLibrary:
    return KitLibrary.read(kit.liberty_path(CORNERS["tt"]))


# KIT FILES

def test_kit_files_exist():
    for path in (kit.spice_netlist(), kit.cdl_netlist(), kit.spiceinit(), kit.lef_path(),
                 kit.liberty_path(CORNERS["tt"])):
        assert path.is_file(), path
    assert (kit.models_dir() / "cornerMOSlv.lib").is_file()
    assert kit.kit_root().name == kit.KIT


def test_kit_root_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.kit_root()


def test_kit_root_refuses_other_kit(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="does not exist"):
        kit.kit_root()
    with pytest.raises(KitError):
        kit.spice_netlist()


def test_missing_kit_file(monkeypatch, tmp_path):
    (tmp_path / kit.KIT).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="sg13g2_stdcell.lef"):
        kit.lef_path()


# LEF AREA

def test_lef_area_is_the_size_product():
    text = kit.lef_path().read_text()
    macro = text[text.index("MACRO sg13g2_inv_1\n"):text.index("END sg13g2_inv_1\n")]
    width, height = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro).groups()
    assert kit.lef_area("sg13g2_inv_1") == float(width) * float(height)
    assert kit.lef_area("sg13g2_buf_8") > kit.lef_area("sg13g2_inv_1")


def test_lef_area_errors():
    lef = CASES / "liberty_lef_no_size.lef"
    assert kit.lef_area("case_inv_sized", lef) == pytest.approx(1.92 * 3.78)
    with pytest.raises(KitError, match="no MACRO no_such_cell"):
        kit.lef_area("no_such_cell")
    with pytest.raises(KitError, match="0 SIZE"):
        kit.lef_area("case_inv_unsized", lef)
    with pytest.raises(KitError, match="not numeric"):
        kit.lef_area("case_inv_garbled", lef)
    with pytest.raises(KitError, match="cannot read"):
        kit.lef_area("case_inv_sized", CASES / "liberty_missing.lef")


# HEADER

def test_header(typical):
    header = typical.header
    assert header.library == "sg13g2_stdcell_typ_1p20V_25C"
    assert (header.time_unit, header.capacitance_unit, header.voltage_unit) == (1e-9, 1e-12, 1.0)
    assert (header.input_threshold_rise, header.input_threshold_fall) == (50.0, 50.0)
    assert (header.output_threshold_rise, header.output_threshold_fall) == (50.0, 50.0)
    assert (header.slew_lower_rise, header.slew_upper_rise) == (20.0, 80.0)
    assert (header.slew_lower_fall, header.slew_upper_fall) == (20.0, 80.0)
    assert header.slew_derate == 1.0
    assert header.attributes["capacitive_load_unit"] == "1,pf"
    assert header.attributes["time_unit"] == "1ns"
    assert header.operating_conditions[0] == "sg13g2_stdcell_typ_1p20V_25C"
    assert header.operating_conditions[1]["voltage"] == "1.2"

    keys = list(header.attributes)
    assert keys.index("delay_model") < keys.index("capacitive_load_unit") < keys.index("current_unit")


# CELLS

def test_inverter(typical):
    cell = typical.cell("sg13g2_inv_1")
    assert cell.area == 5.4432
    assert cell.inputs == ("A",) and cell.outputs == ("Y",)
    assert cell.functions == {"Y": "!(A)"}
    assert cell.default_arcs() == {("A", "Y", "negative_unate")}
    assert cell.whens() == {}

    arc = cell.arcs[0]
    assert set(arc.tables) == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}
    assert arc.tables["cell_rise"][0][0] == pytest.approx(0.0205647e-9, rel=1e-12)
    assert arc.tables["fall_transition"][6][6] == pytest.approx(1.43025e-9, rel=1e-12)
    assert len(arc.tables["cell_fall"]) == 7 and all(len(row) == 7 for row in arc.tables["cell_fall"])


def test_indices_follow_the_drive(typical):
    slews, loads = typical.cell("sg13g2_inv_1").indices("Y")
    big_slews, big_loads = typical.cell("sg13g2_buf_8").indices("X")
    assert loads[-1] == pytest.approx(0.3e-12, rel=1e-12)
    assert big_loads[-1] == pytest.approx(2.4e-12, rel=1e-12)
    assert loads[0] == big_loads[0] == pytest.approx(1e-15, rel=1e-12)
    assert slews == big_slews
    assert slews[0] == pytest.approx(18.6e-12, rel=1e-12) and slews[-1] == pytest.approx(2.5074e-9, rel=1e-12)
    with pytest.raises(KitError, match="no timing tables on output A"):
        typical.cell("sg13g2_inv_1").indices("A")


def test_a221oi_arcs(typical):
    cell = typical.cell("sg13g2_a221oi_1")
    assert cell.inputs == A221OI_INPUTS
    assert cell.default_arcs() == {(pin, "Y", "negative_unate") for pin in A221OI_INPUTS}
    whens = cell.whens()
    assert {key: len(value) for key, value in whens.items()} == {
        ("A1", "Y"): 3, ("A2", "Y"): 3, ("B1", "Y"): 3, ("B2", "Y"): 3, ("C1", "Y"): 5}
    assert "(A2 * B1 * !B2 * !C1)" in whens[("A1", "Y")]


def test_non_unate_twins(typical):
    cell = typical.cell("sg13g2_xnor2_1")
    assert cell.default_arcs() == {("A", "Y", "non_unate"), ("B", "Y", "non_unate")}
    assert sorted(cell.whens()[("A", "Y")]) == ["!B", "B"]


def test_three_state_cell_keeps_a_grid_for_each_edge(typical):
    cell = typical.cell("sg13g2_ebufn_2")
    assert cell.three_state == {"Z": "TE_B"}
    assert cell.functions == {"Z": "A"}
    rise_slews, rise_loads = cell.indices("Z", "rise")
    fall_slews, fall_loads = cell.indices("Z", "fall")
    assert rise_slews == fall_slews
    # The kit offsets each edge's loads by Z's own rise (4.4993 fF) or fall (7.40361 fF) capacitance
    assert rise_loads[0] == pytest.approx(5.4993e-15, rel=1e-9)
    assert fall_loads[0] == pytest.approx(8.40361e-15, rel=1e-9)
    with pytest.raises(KitError, match="sg13g2_ebufn_2: tables on output Z use 2 different grids"):
        cell.indices("Z")
    with pytest.raises(KitError, match="edge 'up'"):
        cell.indices("Z", "up")


def test_three_state_arcs_are_read_apart_from_the_combinational_ones(typical):
    cell = typical.cell("sg13g2_ebufn_2")
    assert cell.default_arcs() == {("A", "Z", "positive_unate")}
    assert cell.state_arcs() == {("TE_B", "Z", "three_state_enable", "negative_unate"),
                                 ("TE_B", "Z", "three_state_disable", "positive_unate")}
    assert cell.whens() == {}
    assert typical.cell("sg13g2_inv_1").three_state == {}
    assert typical.cell("sg13g2_inv_1").state_arcs() == set()


def test_a_timing_group_whose_edge_tables_disagree_is_refused(tmp_path):
    # cell_fall keeps the template's loads and fall_transition overrides them
    text = (CASES / "liberty_default_max.lib").read_text()
    head = "fall_transition (delay_2x2) {\n"
    broken = tmp_path / "split.lib"
    broken.write_text(text.replace(head, head + '          index_2 ("0.002, 0.1");\n', 1))
    with pytest.raises(KitError, match="twin_xor2 fall_transition from A has other indices than cell_fall"):
        KitLibrary.read(broken).cell("twin_xor2")


def test_absent_cell(typical):
    with pytest.raises(KitError, match="no cell no_such_cell"):
        typical.cell("no_such_cell")


def test_case_library_reads():
    cell = KitLibrary.read(CASES / "liberty_default_max.lib").cell("twin_xor2")
    assert cell.default_arcs() == {("A", "Y", "non_unate"), ("B", "Y", "non_unate")}
    assert cell.whens() == {("A", "Y"): ["!B", "B"]}
    slews, loads = cell.indices("Y")
    assert slews == pytest.approx((0.02e-9, 0.5e-9), rel=1e-12)
    assert loads == pytest.approx((1e-15, 0.1e-12), rel=1e-12)


# BROKEN LIBERTY

def test_garbled_liberty_fails():
    with pytest.raises(KitError, match=r"liberty_garbled_brace.lib:\d+: unbalanced brace"):
        KitLibrary.read(CASES / "liberty_garbled_brace.lib")
    with pytest.raises(KitError, match=r"liberty_garbled_line.lib:\d+: 'timing_sense' is neither"):
        KitLibrary.read(CASES / "liberty_garbled_line.lib")


def test_garbled_number_fails_on_its_cell():
    library = KitLibrary.read(CASES / "liberty_garbled_number.lib")
    with pytest.raises(KitError, match="not a list of numbers"):
        library.cell("twin_xor2")


def test_missing_liberty_fails():
    with pytest.raises(KitError, match="cannot read Liberty file"):
        KitLibrary.read(CASES / "liberty_missing.lib")


def test_a_timing_group_without_a_sense_is_refused_whatever_its_type(tmp_path):
    text = (CASES / "liberty_default_max.lib").read_text()
    first = text.index("timing_sense : non_unate;")
    broken = tmp_path / "senseless.lib"
    broken.write_text(text[:first] + text[first + len("timing_sense : non_unate;"):])
    with pytest.raises(KitError, match="timing without related_pin or timing_sense"):
        KitLibrary.read(broken).cell("twin_xor2")
    broken.write_text(text[:first] + "timing_type : rising_edge;" + text[first + len("timing_sense : non_unate;"):]
                      .replace("timing_type : combinational;", "", 1))
    with pytest.raises(KitError, match="rising_edge timing without related_pin or timing_sense"):
        KitLibrary.read(broken).cell("twin_xor2")
