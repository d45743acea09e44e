import os
import re
import shutil
from pathlib import Path

import pytest

from utsens import kit
from utsens.characterize import extracted_checks as checks
from utsens.characterize.timing import Measurer, Stimulus, render_circuit, run_stimuli
from utsens.discovery import netlist
from utsens.spice.pool import Pool

CASES = Path(__file__).parent / "cases"
PLAIN = CASES / "extracted_checks_plain.lib"
MAGIC = {cell: CASES / f"extracted_checks_magic_{cell[len('sg13g2_'):]}.spice"
         for cell in ("sg13g2_inv_1", "sg13g2_nand4_1")}
CORNER = kit.CORNERS["tt"]
SLEW, LOAD = 96.6e-12, 23.4e-15     # the case library's point nearest 100 ps and 20 fF
PLAIN_DELAY = 0.261764e-9


def magic_folder(tmp_path, replace=None, cells=tuple(MAGIC)):
    """A folder of Magic netlists named CELL.spice, with one line of nand4_1 replaced if asked."""
    folder = tmp_path / "extracted"
    folder.mkdir(exist_ok=True)
    for cell in cells:
        text = MAGIC[cell].read_text()
        if replace and cell == "sg13g2_nand4_1":
            text, count = re.subn(rf"(?m)^{re.escape(replace[0])}$", replace[1], text)
            assert count == 1
        (folder / f"{cell}.spice").write_text(text)
    return folder


def library_copy(tmp_path, name, old, new, count=1):
    text = PLAIN.read_text()
    assert text.count(old) == count
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# LIMITS
@pytest.mark.parametrize("product, second, agrees", [
    (0.028, 0.0329, True), (0.0329, 0.028, True),
    (0.028, 0.0331, False), (0.0331, 0.028, False),
    (-0.021, 0.028, False), (0.028, -0.021, False),
])
def test_shifts_agree_within_half_a_point(product, second, agrees):
    assert checks.shift_agrees(product, second) is agrees


@pytest.mark.parametrize("share, agrees", [(0.76, True), (0.74, False), (1.24, True), (1.26, False)])
def test_capacitance_agrees_within_a_quarter_of_the_sum(share, agrees):
    assert checks.capacitance_agrees(share * 0.433e-15, 0.433e-15) is agrees


def test_the_nearest_grid_value_and_a_tie_to_the_first():
    slews = (18.6e-12, 38.1e-12, 57.6e-12, 96.6e-12, 174e-12)
    assert checks.nearest(slews, 100e-12) == 3
    assert checks.nearest((10.0, 20.0), 15.0) == 0


# CAPACITOR SUM
def test_the_capacitor_sum_by_hand():
    # 2 x 0.1 to Y, then 0.2 to VDD, 0.3 to VSS, 0.05 to the internal net and the 0 to VDD once each
    subckt = netlist.read_cell(CASES / "extracted_checks_capacitors.spice", "sg13g2_inv_1")
    assert checks.capacitor_sum(subckt.capacitors, "A") == pytest.approx(0.75e-15, rel=1e-12)


def test_the_capacitor_sum_of_magics_inverter():
    subckt = netlist.read_cell(MAGIC["sg13g2_inv_1"], "sg13g2_inv_1")
    assert checks.capacitor_sum(subckt.capacitors, "A") == pytest.approx((2 * 0.07236 + 0.11028 + 0.17806) * 1e-15)


def test_capacitance_check_on_the_case_library(tmp_path):
    # rise grows by 0.385 fF, just inside the sum of 0.433 fF; fall by 0.30 fF, 31% short
    extracted = library_copy(tmp_path, "extracted.lib", "rise_capacitance : 0.00374878;",
                             "rise_capacitance : 0.00413378;")
    extracted.write_text(extracted.read_text().replace("fall_capacitance : 0.00374903;",
                                                       "fall_capacitance : 0.00404903;"))
    lines, problems = checks.capacitance_check(PLAIN, extracted, magic_folder(tmp_path), show=lambda line: None)
    assert lines[0].startswith("capacitor sum: 0.4331 fF")
    assert len(problems) == 1
    assert problems[0].startswith("capacitance check: sg13g2_inv_1 A fall_capacitance moves +0.3000 fF")


def test_a_missing_magic_netlist_fails_the_capacitance_check(tmp_path):
    with pytest.raises(netlist.NetlistError, match=re.escape(f"{tmp_path / 'sg13g2_inv_1.spice'}:0: cannot read")):
        checks.capacitance_check(PLAIN, PLAIN, tmp_path)


def test_a_magic_netlist_without_capacitors_on_a_fails_the_capacitance_check(tmp_path):
    text = MAGIC["sg13g2_inv_1"].read_text()
    (tmp_path / "sg13g2_inv_1.spice").write_text("\n".join(line for line in text.split("\n")
                                                          if not line.startswith("C")))
    with pytest.raises(checks.ExtractedCheckError, match="no capacitor on net A of sg13g2_inv_1"):
        checks.capacitance_check(PLAIN, PLAIN, tmp_path)


# LOGIC OF THE TWO NETLISTS
def test_magics_inverter_and_nand4_derive_the_kits_logic(tmp_path):
    assert checks.discover_problems(list(MAGIC), magic_folder(tmp_path), kit.spice_netlist(), CORNER) == []


def test_a_missing_magic_netlist_is_a_problem(tmp_path):
    folder = magic_folder(tmp_path, cells=("sg13g2_inv_1",))
    problems = checks.discover_problems(list(MAGIC), folder, kit.spice_netlist(), CORNER)
    assert problems == [f"sg13g2_nand4_1: no Magic netlist at {folder / 'sg13g2_nand4_1.spice'}"]


def test_a_gate_moved_to_vss_gives_each_changed_key(tmp_path):
    # the pull-down stack never conducts, so Y is driven high or floats
    folder = magic_folder(tmp_path, ("X7 Y A a_350_122# VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u "
                                     "w=0.74u l=0.13u",
                                     "X7 Y VSS a_350_122# VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u "
                                     "w=0.74u l=0.13u"))
    problems = checks.discover_problems(["sg13g2_nand4_1"], folder, kit.spice_netlist(), CORNER)
    labels = {problem.split(": ")[1] for problem in problems}
    arcs = {f"arc {pin} -> Y {kind}" for pin in "ABCD"
            for kind in ("combinational", "three_state_enable", "three_state_disable")}
    assert labels == {"function of Y", "three_state of Y"} | arcs
    assert len(problems) == len(labels)
    assert all(problem.startswith("sg13g2_nand4_1: ") for problem in problems)
    assert ("sg13g2_nand4_1: arc A -> Y combinational: Magic's netlist gives none, the kit's netlist gives "
            "negative_unate at B&C&D") in problems


def test_a_gate_moved_to_another_input_gives_one_problem(tmp_path):
    folder = magic_folder(tmp_path, ("X7 Y A a_350_122# VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u "
                                     "w=0.74u l=0.13u",
                                     "X7 Y B a_350_122# VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u "
                                     "w=0.74u l=0.13u"))
    problems = checks.discover_problems(["sg13g2_nand4_1"], folder, kit.spice_netlist(), CORNER)
    assert len(problems) == 1
    assert problems[0].startswith("sg13g2_nand4_1: logic: none derives from Magic's netlist")
    assert "conducts to both rails" in problems[0]


@pytest.mark.parametrize("case, line, message", [
    ("extracted_checks_no_subckt.spice", 2, "unexpected statement outside a subckt"),
    ("extracted_checks_one_node.spice", 6, "capacitor C1 needs two nodes"),
    ("extracted_checks_unknown_model.spice", 3, "X0 uses unknown model sg13_xv_nmos"),
])
def test_a_garbled_magic_netlist_fails_with_its_file_and_line(tmp_path, case, line, message):
    path = tmp_path / "sg13g2_inv_1.spice"
    shutil.copyfile(CASES / case, path)
    with pytest.raises(netlist.NetlistError, match=re.escape(f"{path}:{line}: {message}")):
        checks.discover_problems(["sg13g2_inv_1"], tmp_path, kit.spice_netlist(), CORNER)


# TABLE POINT
def test_the_table_point_nearest_100_ps_and_20_ff():
    plain = checks.read_library(PLAIN)
    slew, load, before, after = checks.table_point(plain, plain)
    assert (slew, load) == pytest.approx((SLEW, LOAD))
    assert before == after == pytest.approx(PLAIN_DELAY)


def test_an_extracted_index_without_the_load_fails(tmp_path):
    moved = library_copy(tmp_path, "moved.lib", 'index_2 ("0.0106393, 0.0234, 0.039");',
                         'index_2 ("0.0106393, 0.0235, 0.039");', count=2)
    with pytest.raises(checks.ExtractedCheckError, match="lacks slew 96.6 ps or load 23.4 fF"):
        checks.table_point(checks.read_library(PLAIN), checks.read_library(moved))


def test_an_extracted_library_without_the_table_fails(tmp_path):
    other = library_copy(tmp_path, "rise.lib", "cell_fall (delay_template_3x3)", "cell_rise (delay_template_3x3)")
    with pytest.raises(checks.ExtractedCheckError, match="has no cell_fall table"):
        checks.table_point(checks.read_library(PLAIN), checks.read_library(other))


# SECOND DECK
def product_delay(pool, path):
    library = kit.KitLibrary.read(kit.liberty_path(CORNER))
    kit_cell = library.cell(checks.SHIFT_CELL)
    subckt = netlist.in_pin_order(netlist.read_cell(path, checks.SHIFT_CELL), kit_cell.inputs, kit_cell.outputs)
    measurer = Measurer(checks.SHIFT_CELL, library.header, CORNER, render_circuit(checks.SHIFT_CELL, subckt, CORNER),
                        subckt)
    stimulus = Stimulus("A", "rise", (("B", 1), ("C", 1), ("D", 1)), "Y", "fall", SLEW, LOAD)
    return run_stimuli(pool, measurer, [stimulus])[stimulus]["delay"]


@pytest.mark.spice
def test_the_second_deck_agrees_with_the_products_runs(tmp_path):
    header = checks.read_library(PLAIN).header
    paths = {"kit": kit.spice_netlist(), "magic": MAGIC["sg13g2_nand4_1"]}
    second = {name: checks.second_delay(path, SLEW, LOAD, CORNER, header, tmp_path / name)
              for name, path in paths.items()}
    with Pool(1, tmp_path / "run", None, os.environ["PDK_ROOT"]) as pool:
        product = {name: product_delay(pool, path) for name, path in paths.items()}
    print(f"second deck {second}, product {product}")
    for name in paths:
        assert second[name] == pytest.approx(product[name], rel=1e-3)

    # Magic's capacitors slow the fall by a few percent, near the review's +2.8% at 100 ps and 20 fF
    shift = checks.shift(second["magic"], second["kit"])
    assert 0.015 < shift < 0.04
    assert checks.shift_agrees(checks.shift(product["magic"], product["kit"]), shift)


@pytest.mark.spice
def test_the_second_deck_with_a_falling_a_never_crosses(tmp_path):
    header = checks.read_library(PLAIN).header
    path = kit.spice_netlist()
    deck = checks.second_deck(path, checks.subckt_ports(path, checks.SHIFT_CELL), SLEW, LOAD, CORNER, header)
    deck, count = re.subn(r"(?m)^v_a A 0 pwl\(0 0 (\S+) 0 (\S+) 1\.2\)$", r"v_a A 0 pwl(0 1.2 \1 1.2 \2 0)", deck)
    assert count == 1
    with pytest.raises(checks.ExtractedCheckError, match="0 lines for measure delay"):
        checks.measured(checks.run_deck(deck, tmp_path), "delay", tmp_path / "deck.sp")


def test_a_netlist_with_other_ports_is_refused(tmp_path):
    path = tmp_path / "sg13g2_nand4_1.spice"
    path.write_text(MAGIC["sg13g2_nand4_1"].read_text().replace(".subckt sg13g2_nand4_1 VDD Y B C VSS A D",
                                                                ".subckt sg13g2_nand4_1 VDD Y B C VSS A D a_146_122#"))
    with pytest.raises(checks.ExtractedCheckError, match=re.escape(f"{path}:2: sg13g2_nand4_1 has ports")):
        checks.subckt_ports(path, checks.SHIFT_CELL)


# THE WHOLE SHIFT CHECK
@pytest.mark.spice
def test_a_library_that_keeps_the_capacitors_agrees_with_the_second_deck(tmp_path):
    kept = library_copy(tmp_path, "kept.lib", "0.261764", f"{PLAIN_DELAY * 1.023 * 1e9:.6f}")
    lines, problems = checks.shift_check(PLAIN, kept, magic_folder(tmp_path), kit.spice_netlist(), CORNER,
                                         tmp_path / "decks", show=lambda line: None)
    assert problems == []
    assert lines[1].endswith("shift +2.30%")


@pytest.mark.spice
def test_a_library_that_drops_the_capacitors_misses_the_second_deck(tmp_path):
    # -2.1%, as the review measured without Magic's capacitors, against the second deck's +2.3%
    dropped = library_copy(tmp_path, "dropped.lib", "0.261764", f"{PLAIN_DELAY * 0.979 * 1e9:.6f}")
    shown = []
    lines, problems = checks.shift_check(PLAIN, dropped, magic_folder(tmp_path), kit.spice_netlist(), CORNER,
                                         tmp_path / "decks", show=shown.append)
    assert lines == shown and len(lines) == 4
    assert lines[1].endswith("shift -2.10%")
    assert len(problems) == 1
    assert problems[0].startswith("shift check: sg13g2_nand4_1 A to Y cell_fall at 96.6 ps and 23.4 fF shifts "
                                  "-2.10% from the plain library to the extracted one and +")
    second = float(re.search(r"and ([-+][\d.]+)% in the second deck", problems[0]).group(1))
    assert 1.5 < second < 4.0
