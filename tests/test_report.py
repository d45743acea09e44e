import json
import shutil
from pathlib import Path

import pytest

from utsens import cli, kit
from utsens.characterize.cells import ArcResult, CellResult
from utsens.characterize.probes import probe_rows, write_probes
from utsens.characterize.refinement import Bound
from utsens.discovery import netlist, switch
from utsens.discovery.logic import analyse
from utsens.reports.errors import (KIT_BINS, QUANTITIES, SHARE_BINS, ArcClass, Classifier, ConstraintItem, KitPoint,
                                   ReportError, SimPoint, bin_counts, constraint_table, grouped, kit_table, read_probes,
                                   read_constraint_reference, read_reference, read_signoff, read_signoff_constraints,
                                   worst)
from utsens.spice.cache import batch_version

CASES = Path(__file__).parent / "cases"
BOUND = Bound(5.0, 2e-12)


@pytest.fixture(scope="module")
def subckts():
    return netlist.parse(kit.spice_netlist())


@pytest.fixture(scope="module")
def classify(subckts):
    return Classifier(subckts)


# STRUCTURE

@pytest.mark.parametrize("cell, arc, stages", [
    ("sg13g2_mux2_1", ("A0", "X"), 2), ("sg13g2_mux2_1", ("A1", "X"), 2), ("sg13g2_mux2_1", ("S", "X"), 3),
    ("sg13g2_buf_8", ("A", "X"), 2), ("sg13g2_inv_1", ("A", "Y"), 1),
])
def test_an_arc_counts_the_stages_on_its_own_path(subckts, cell, arc, stages):
    # mux2_1: S drives the inverter to Sb and the select stack; A0 and A1 enter the select stack only
    assert switch.arc_stages(subckts[cell], *arc) == stages


def test_an_arc_structure_counts_stages_and_the_deepest_stack(subckts):
    expected = {("sg13g2_inv_1", "A"): "one stage", ("sg13g2_nand2_1", "B"): "one stage, 2-stack",
                ("sg13g2_o21ai_1", "B1"): "one stage, 2-stack", ("sg13g2_a221oi_1", "C1"): "one stage, 3-stack",
                ("sg13g2_nand4_1", "D"): "one stage, 4-stack", ("sg13g2_buf_8", "A"): "two stages",
                ("sg13g2_xnor2_1", "A"): "two stages", ("sg13g2_mux2_1", "A0"): "two stages",
                ("sg13g2_mux2_1", "S"): "three stages"}
    found = {(cell, pin): switch.arc_structure(subckts[cell], pin, subckts[cell].outputs[0])
             for cell, pin in expected}
    assert found == expected


@pytest.mark.parametrize("name", ["stages_short_first", "stages_long_first"])
def test_the_longer_of_two_paths_counts_in_either_netlist_order(name):
    subckt = netlist.read_cell(CASES / f"{name}.sp", name)
    assert switch.arc_stages(subckt, "A", "Y") == 2
    assert switch.arc_stages(subckt, "n1", "Y") == 1


def test_a_path_into_a_loop_ends_before_it_comes_round():
    # EN -> n1 -> n2 -> Y, and Y feeds n1 again
    subckt = netlist.read_cell(CASES / "ring_cell.sp", "ring_cell")
    assert switch.arc_stages(subckt, "EN", "Y") == 3
    assert switch.arc_stages(subckt, "EN", "n1") == 1


def test_an_input_that_reaches_no_output_is_refused():
    subckt = netlist.read_cell(CASES / "float_cell.sp", "float_cell")
    with pytest.raises(switch.SwitchError, match="no path of stages leads from VDD to Y"):
        switch.arc_stages(subckt, "VDD", "Y")
    with pytest.raises(switch.SwitchError, match="no channel-connected component drives A"):
        switch.arc_stages(subckt, "B", "A")


def test_an_arc_structure_of_a_cell_with_a_floating_branch_still_counts_its_stack():
    subckt = netlist.read_cell(CASES / "float_cell.sp", "float_cell")
    assert switch.arc_structure(subckt, "B", "Y") == "one stage, 2-stack"


def test_the_two_arcs_of_the_mux_fall_in_two_classes(classify):
    assert classify("sg13g2_mux2_1", "A0-X", "rise", "delay").structure == "two stages"
    assert classify("sg13g2_mux2_1", "S-X", "rise", "delay").structure == "three stages"


# KIT ENTRIES

def test_two_entries_fall_in_two_classes_with_hand_figures(classify):
    points = read_reference(CASES / "reference_two_classes.csv")
    classes = grouped(points, lambda point: classify(point.cell, point.arc, *QUANTITIES[point.table]))
    assert list(classes) == [ArcClass("one stage", "negative_unate", "rise", "delay"),
                             ArcClass("two stages", "positive_unate", "fall", "slew")]
    first, second = [points[0] for points in classes.values()]
    assert first.error_pct == pytest.approx(10.0)      # (110 - 100) / 100
    assert second.error_pct == pytest.approx(-5.0)     # (95 - 100) / 100


def test_a_garbled_number_fails_with_its_line():
    with pytest.raises(ReportError, match=r"reference_garbled.csv:3: own_ps '11O' is not a number"):
        read_reference(CASES / "reference_garbled.csv")


def test_a_short_row_fails():
    with pytest.raises(ReportError, match=r":2: 6 fields, expected 7"):
        read_reference(CASES / "reference_short_row.csv")


def test_a_missing_csv_fails(tmp_path):
    with pytest.raises(ReportError, match="no such file"):
        read_reference(tmp_path / "reference.tt.csv")


def test_a_csv_with_only_a_header_fails(tmp_path):
    path = tmp_path / "reference.tt.csv"
    path.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n")
    with pytest.raises(ReportError, match="no rows"):
        read_reference(path)


def test_a_csv_with_another_header_fails(tmp_path):
    path = tmp_path / "reference.tt.csv"
    path.write_text("cell,arc,table,own_ps,kit_ps\nsg13g2_inv_1,A-Y,cell_rise,1,1\n")
    with pytest.raises(ReportError, match=":1: header"):
        read_reference(path)


# CLASSES

def test_a_non_unate_default_and_its_when_arcs_take_their_own_senses(classify):
    assert classify("sg13g2_xnor2_1", "A-Y", "rise", "delay").sense == "non_unate"
    assert classify("sg13g2_xnor2_1", "A-Y@B", "rise", "delay").sense == "positive_unate"
    assert classify("sg13g2_xnor2_1", "A-Y@!B", "rise", "delay").sense == "negative_unate"
    assert classify("sg13g2_mux2_1", "S-X@A0&!A1", "fall", "slew").sense == "negative_unate"


def test_an_unknown_arc_or_cell_fails(classify):
    with pytest.raises(ReportError, match="no arc or when 'A-Y@A'"):
        classify("sg13g2_xnor2_1", "A-Y@A", "rise", "delay")
    with pytest.raises(ReportError, match="sg13g2_nokit_1 is not in the kit netlist"):
        classify("sg13g2_nokit_1", "A-Y", "rise", "delay")


def test_edge_and_quantity_come_from_the_table_name():
    assert QUANTITIES["cell_rise"] == ("rise", "delay")
    assert QUANTITIES["fall_transition"] == ("fall", "slew")


# BINS AND WORST

def test_a_value_on_a_bin_edge_counts_in_the_bin_above():
    assert bin_counts([4.999, 5.0, 25.0, 0.0], KIT_BINS) == [1, 0, 1, 1, 0, 1]
    assert bin_counts([0.9999, 1.0], SHARE_BINS) == [0, 0, 0, 1, 1]


def test_a_value_below_the_first_bin_fails():
    with pytest.raises(ReportError, match="below the first bin"):
        bin_counts([-0.1], KIT_BINS)
    with pytest.raises(ReportError, match="below the first bin"):
        bin_counts([float("nan")], KIT_BINS)


def test_worst_picks_the_greatest_in_either_order():
    assert worst([1.0, 3.0], abs) == 3.0
    assert worst([3.0, 1.0], abs) == 3.0
    assert worst([-4.0, 3.0], abs) == -4.0
    assert worst([3.0, -4.0], abs) == -4.0
    assert worst([], abs) is None


# SIGNOFF REPORT

def test_signoff_figures_against_a_hand_calculation():
    verdict, figures, version, points = read_signoff(CASES / "signoff_report.json")
    assert figures["kit_median_error_tt_plain_pct"] == 7.5
    on_grid, between = points
    assert (on_grid.cell, on_grid.arc, on_grid.edge, on_grid.quantity, on_grid.between) == \
        ("sg13g2_inv_1", "A-Y", "rise", "delay", False)
    assert on_grid.error == pytest.approx(2.0)
    assert on_grid.share(BOUND) == pytest.approx(0.4)        # 2 ps over 5% of 100 ps
    assert (between.arc, between.edge, between.quantity, between.between) == ("A-Y@!B", "fall", "slew", True)
    assert between.share(BOUND) == pytest.approx(0.5)        # 1 ps over the 2 ps floor


def test_a_table_inside_the_range_of_side_states_has_no_error():
    inside = SimPoint("c", "A-Y", "rise", "delay", False, 105.0, 100.0, 110.0)
    above = SimPoint("c", "A-Y", "rise", "delay", False, 121.0, 100.0, 110.0)
    below = SimPoint("c", "A-Y", "rise", "delay", False, 90.0, 100.0, 110.0)
    assert inside.error == 0.0
    assert above.error == pytest.approx(11.0) and above.error_pct == pytest.approx(10.0)
    assert below.error == pytest.approx(-10.0) and below.error_pct == pytest.approx(-10.0)


def test_an_item_without_figures_fails():
    with pytest.raises(ReportError, match="has no table_ps and ngspice_ps figures"):
        read_signoff(CASES / "signoff_report_no_figures.json")


def test_a_report_without_an_arcs_check_or_unreadable_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"verdict": "x", "figures": {}, "checks": {}}')
    with pytest.raises(ReportError, match="not a signoff report with an arcs check"):
        read_signoff(path)
    path.write_text('{"verdict": "x", "figures": {}, "checks": {"arcs": {"items": [')
    with pytest.raises(ReportError, match="not a signoff report"):
        read_signoff(path)
    with pytest.raises(ReportError, match="no such file"):
        read_signoff(tmp_path / "absent.json")


def test_an_item_of_another_shape_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"verdict": "x", "figures": {}, "checks": {"arcs": {"items": ['
                    '{"name": "sg13g2_inv_1/tt/delay/A-Y", "table_ps": 1, "ngspice_ps": [1]}]}}}')
    with pytest.raises(ReportError, match="is not CELL/CORNER"):
        read_signoff(path)


def one_item(tmp_path, name):
    path = tmp_path / "report.json"
    item = {"name": name, "table_ps": 10, "ngspice_ps": [12]}
    path.write_text(json.dumps({"verdict": "x", "figures": {}, "checks": {"arcs": {"items": [item]}}}))
    return path


@pytest.mark.parametrize("suffix", ["bend1", "bend12"])
def test_an_item_at_a_sharp_bend_is_read_as_a_grid_point(tmp_path, suffix):
    _, _, _, (point,) = read_signoff(one_item(tmp_path, f"sg13g2_ebufn_2/ss/slew/A-Z/rise/{suffix}"))
    assert (point.cell, point.arc, point.edge, point.quantity, point.between) == \
        ("sg13g2_ebufn_2", "A-Z", "rise", "slew", False)
    assert point.error == pytest.approx(-2.0)


@pytest.mark.parametrize("suffix", ["bend", "bend0", "bendx", "bend1/between", "Bend1"])
def test_a_garbled_bend_item_fails(tmp_path, suffix):
    with pytest.raises(ReportError, match="is not CELL/CORNER"):
        read_signoff(one_item(tmp_path, f"sg13g2_ebufn_2/ss/slew/A-Z/rise/{suffix}"))


# PROBES

def test_probe_rows_give_the_share_of_the_bound_of_each_worst_probe(subckts):
    arc = analyse(subckts["sg13g2_xnor2_1"]).arcs[0]
    result = ArcResult(arc, (1e-11, 1e-9), (1e-15, 1e-13))
    result.slowest = {"rise": 1, "fall": 0}
    result.probe_error = {("rise", "delay"): (-3e-12, 100e-12, 5e-10, 1e-14),
                          ("fall", "transition"): (1e-12, 20e-12, 5e-10, 1e-14)}
    cell = CellResult("sg13g2_xnor2_1", None, [result], {}, [], 0, {})
    rows = {(row["edge"], row["table"]): row for row in probe_rows(cell, BOUND)}
    assert rows[("rise", "delay")]["share"] == "0.6000"          # 3 ps over 5% of 100 ps
    assert rows[("fall", "transition")]["share"] == "0.5000"     # 1 ps over the 2 ps floor
    assert rows[("rise", "delay")]["vector"] == arc.vectors[1].when
    assert rows[("fall", "transition")]["vector"] == arc.vectors[0].when
    assert rows[("rise", "delay")]["error_ps"] == "-3.0000"
    assert rows[("rise", "delay")]["load_ff"] == "10.0000"


def test_probes_round_trip_and_the_worst_is_picked_in_either_order(tmp_path, classify):
    points = read_probes(CASES / "probes_two_classes.csv")
    for ordered in (points, points[::-1]):
        classes = grouped(ordered, lambda point: classify(point.cell, point.arc, point.edge, point.quantity))
        inverter = classes[ArcClass("one stage", "negative_unate", "rise", "delay")]
        assert worst(inverter, lambda point: point.share).error == -3.0
        assert classes[ArcClass("two stages", "non_unate", "fall", "slew")][0].state == "miss"

    rows = [dict(zip(("cell", "arc", "sense", "vector", "edge", "table", "error_ps", "ngspice_ps",
                      "slew_ps", "load_ff", "share", "state"), line.split(",")))
            for line in (CASES / "probes_two_classes.csv").read_text().splitlines()[1:]]
    write_probes(tmp_path / "probes.csv", rows)
    assert read_probes(tmp_path / "probes.csv") == points


def test_a_probe_of_an_unknown_state_fails(tmp_path):
    path = tmp_path / "probes.csv"
    text = (CASES / "probes_two_classes.csv").read_text().replace(",kept\n", ",kep\n", 1)
    path.write_text(text)
    with pytest.raises(ReportError, match=":2: state 'kep'"):
        read_probes(path)


# COMMAND

def signoff_folder(tmp_path):
    folder = tmp_path / "signoff"
    (folder / "models").mkdir(parents=True)
    shutil.copy(CASES / "signoff_report.json", folder / "report.json")
    shutil.copy(CASES / "reference_two_classes.csv", folder / "models" / "reference.tt.csv")
    return folder


def report_argv(folder, output, *options):
    return ["report", "--signoff", str(folder), "--probes", str(CASES / "probes_two_classes.csv"), *options,
            "-o", str(output)]


def test_the_command_writes_tables_and_pictures(tmp_path, capsys):
    folder = signoff_folder(tmp_path)
    output = tmp_path / "report"
    assert cli.main(report_argv(folder, output)) == 0, capsys.readouterr().err
    text = (output / "errors_tt.md").read_text()
    assert "| one stage, negative_unate, rise delay | 1 | 10.00% | +10.00% (sg13g2_inv_1 A-Y cell_rise" in text
    assert "| two stages, positive_unate, fall slew | 1 | 5.00% | -5.00%" in text
    assert "0.40 of the bound, +2.00 ps (+2.00%), sg13g2_inv_1 A-Y" in text
    assert "| two stages, negative_unate, fall slew | 1 | none | 0.50 of the bound, +1.00 ps (+5.00%)" in text
    assert "| 0.60 of the bound, -3.00 ps (-3.00%), sg13g2_inv_1 A-Y | 77.1 ps, 10.6 fF | 0 |" in text
    assert "signoff's median over every entry: 7.50%" in text
    assert f"| ngspice | {batch_version()} |" in text
    assert "| commit | " in text and "standard-cell Liberty revision" in text
    for picture in ("kit_error_tt.png", "ngspice_error_tt.png"):
        assert (output / picture).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_the_command_fails_without_the_signoff_report(tmp_path, capsys):
    folder = signoff_folder(tmp_path)
    (folder / "report.json").unlink()
    status = cli.main(["report", "--signoff", str(folder), "--probes", str(CASES / "probes_two_classes.csv"),
                       "-o", str(tmp_path / "report")])
    assert status == 2
    assert "report.json: no such signoff report" in capsys.readouterr().err
    assert not (tmp_path / "report" / "errors_tt.md").exists()


def test_the_command_fails_on_a_garbled_reference(tmp_path, capsys):
    folder = signoff_folder(tmp_path)
    shutil.copy(CASES / "reference_garbled.csv", folder / "models" / "reference.tt.csv")
    status = cli.main(["report", "--signoff", str(folder), "--probes", str(CASES / "probes_two_classes.csv"),
                       "-o", str(tmp_path / "report")])
    assert status == 2
    assert "is not a number" in capsys.readouterr().err


def test_kit_table_gives_the_median_and_worst_in_either_order():
    points = [KitPoint("sg13g2_inv_1", "A-Y", "cell_rise", "0 0", 110.0, 100.0),
              KitPoint("sg13g2_inv_1", "A-Y", "cell_rise", "0 1", 190.0, 200.0),
              KitPoint("sg13g2_inv_1", "A-Y", "cell_rise", "0 2", 303.0, 300.0)]
    arc_class = ArcClass("one stage", "negative_unate", "rise", "delay")
    for ordered in (points, points[::-1]):
        row = kit_table({arc_class: ordered})[2]
        assert row.startswith("| one stage, negative_unate, rise delay | 3 | 5.00% | +10.00% (sg13g2_inv_1 A-Y "
                              "cell_rise [0 0]) | 0 | 1 | 0 | 1 | 1 | 0 |")


def test_the_command_fails_without_the_median_figure(tmp_path, capsys):
    folder = signoff_folder(tmp_path)
    report = folder / "report.json"
    report.write_text(report.read_text().replace('"kit_median_error_tt_plain_pct": 7.5', '"other": 1'))
    status = cli.main(["report", "--signoff", str(folder), "--probes", str(CASES / "probes_two_classes.csv"),
                       "-o", str(tmp_path / "report")])
    assert status == 2
    assert "no figure kit_median_error_tt_plain_pct" in capsys.readouterr().err
    assert not (tmp_path / "report").exists()


def test_a_probe_with_no_ngspice_figure_fails(tmp_path):
    path = tmp_path / "probes.csv"
    text = (CASES / "probes_two_classes.csv").read_text()
    path.write_text(text.replace(",100.0000,77.1000,31.2000", ",0,77.1000,31.2000", 1))
    with pytest.raises(ReportError, match=":2: ngspice_ps is 0"):
        read_probes(path)


# THREE-STATE ARCS

def test_three_state_rows_are_read_under_their_timing_type_and_other_types_fail(tmp_path):
    path = tmp_path / "reference.tt.csv"
    head = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
    path.write_text(head + "sg13g2_ebufn_2,TE_B-Z,three_state_enable,cell_rise,0 0,66.6,64.0\n"
                    "sg13g2_ebufn_2,A-Z,combinational,cell_rise,0 0,70.0,71.0\n")
    assert [point.arc for point in read_reference(path)] == ["TE_B-Z~three_state_enable", "A-Z"]
    path.write_text(head + "sg13g2_dlhq_1,D-GATE,setup_falling,cell_rise,0 0,66.6,64.0\n")
    with pytest.raises(ReportError, match=":2: timing type 'setup_falling' is not combinational, three-state "
                                          "or sequential"):
        read_reference(path)


def test_a_three_state_arc_is_classed_by_its_timing_type_under_either_name(classify):
    enable = classify("sg13g2_ebufn_2", "TE_B-Z~three_state_enable", "rise", "delay")
    assert enable.structure.endswith(", three_state_enable") and enable.sense == "negative_unate"
    # signoff names the enable of the active-low pin by its sense
    assert classify("sg13g2_ebufn_2", "TE_B-Z~neg", "rise", "delay") == enable
    disable = classify("sg13g2_ebufn_2", "TE_B-Z~pos", "fall", "delay")
    assert disable.structure.endswith(", three_state_disable") and disable.sense == "positive_unate"
    with pytest.raises(ReportError, match="no arc or when 'TE_B-Z'"):
        classify("sg13g2_ebufn_2", "TE_B-Z", "rise", "delay")


def test_a_sequential_arc_is_classed_by_its_storage_and_timing_type(classify):
    edge = classify("sg13g2_dfrbp_1", "CLK-Q", "rise", "delay")
    assert (edge.structure, edge.sense) == ("ff, rising_edge", "non_unate")
    assert classify("sg13g2_dfrbp_1", "CLK-Q~rising_edge", "rise", "delay") == edge
    assert classify("sg13g2_dfrbp_1", "RESET_B-Q_N@CLK&D", "rise", "delay").structure == "ff, preset"
    assert classify("sg13g2_dlhq_1", "D-Q@GATE", "fall", "slew").structure == "latch, combinational"


# CONSTRAINTS

CONSTRAINT_ITEMS = ('{"verdict": "SIGNOFF PASS", "figures": {}, "checks": {"arcs": {"items": ['
                    '{"name": "sg13g2_inv_1/tt/delay/A-Y/rise", "table_ps": 10, "ngspice_ps": [10.1]},'
                    '{"name": "sg13g2_dlhq_1/tt/setup/GATE-D/rise", "status": "pass", "text": "works"},'
                    '{"name": "sg13g2_dlhq_1/tt/pulse/GATE-GATE/rise", "status": "fail", "text": "not disturbed"}'
                    ']}}}')


def test_constraint_items_are_read_apart_from_delays_and_slews(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(CONSTRAINT_ITEMS)
    _, _, _, points = read_signoff(path)
    assert [(point.cell, point.quantity) for point in points] == [("sg13g2_inv_1", "delay")]
    assert [(item.kind, item.arc, item.edge, item.status) for item in read_signoff_constraints(path)] == \
        [("setup", "GATE-D", "rise", "pass"), ("pulse", "GATE-GATE", "rise", "fail")]


@pytest.mark.parametrize("name", ["sg13g2_dlhq_1/tt/setup/GATE-D", "sg13g2_dlhq_1/tt/hold/GATE-D/up"])
def test_a_constraint_item_of_another_shape_fails(tmp_path, name):
    path = tmp_path / "report.json"
    path.write_text(CONSTRAINT_ITEMS.replace("sg13g2_dlhq_1/tt/setup/GATE-D/rise", name))
    with pytest.raises(ReportError, match="is not CELL/CORNER/setup"):
        read_signoff(path)
    with pytest.raises(ReportError, match="is not CELL/CORNER/setup"):
        read_signoff_constraints(path)


REFERENCE_HEAD = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
CONSTRAINT_ROWS = ("sg13g2_dlhq_1,GATE-D,setup_falling,rise_constraint,0 0,100.0,90.0\n"
                   "sg13g2_dlhq_1,GATE-D,setup_falling,rise_constraint,0 1,80.0,95.0\n"
                   "sg13g2_dlhq_1,GATE-D,setup_falling,rise_constraint,1 0,1.0,0.0\n"
                   "sg13g2_dlhq_1,D-Q,combinational,cell_rise,0 0,70.0,71.0\n")


def test_constraint_rows_are_read_apart_and_kept_in_ps(tmp_path):
    path = tmp_path / "reference.tt.csv"
    path.write_text(REFERENCE_HEAD + CONSTRAINT_ROWS)
    assert [point.table for point in read_reference(path)] == ["cell_rise"]
    found = read_constraint_reference(path)
    # a kit value of 0 ps is no error here: constraints are compared in ps
    assert [point.difference for point in found] == pytest.approx([10.0, -15.0, 1.0])
    path.write_text(REFERENCE_HEAD + "sg13g2_dlhq_1,GATE-D,combinational,rise_constraint,0 0,1,1\n")
    with pytest.raises(ReportError, match=":2: a rise_constraint under timing type 'combinational'"):
        read_constraint_reference(path)
    with pytest.raises(ReportError, match=":2: a rise_constraint under timing type 'combinational'"):
        read_reference(path)


@pytest.mark.parametrize("order", [1, -1])
def test_the_constraint_table_gives_the_median_and_the_largest_difference_in_either_order(tmp_path, order):
    path = tmp_path / "reference.tt.csv"
    rows = CONSTRAINT_ROWS.splitlines(keepends=True)[:3]
    path.write_text(REFERENCE_HEAD + "".join(rows[::order]))
    items = [ConstraintItem("sg13g2_dlhq_1", "setup", "GATE-D", "rise", "pass", ""),
             ConstraintItem("sg13g2_dlhq_1", "setup", "GATE-D", "fall", "fail", "")]
    (line,) = constraint_table(read_constraint_reference(path), items)[2:]
    assert line == ("| sg13g2_dlhq_1 GATE-D setup_falling | rise_constraint | 1 of 1 | 3 | +1.0 ps | "
                    "-15.0 ps (80.0 against 95.0 at [0 1]) |")


def test_the_report_of_one_corner_leaves_out_the_items_of_another(tmp_path, capsys):
    # signoff/utsens_corners.toml judges ff and ss in one report.json; an ss item 4 times the bound
    # must not reach the ff report, nor an ss constraint item its count
    folder = signoff_folder(tmp_path)
    report = json.loads((folder / "report.json").read_text())
    items = report["checks"]["arcs"]["items"]
    items.append({"name": "sg13g2_inv_1/ss/delay/A-Y/fall/between", "status": "fail", "text": "between points",
                  "table_ps": 120.0, "ngspice_ps": [100.0, 100.0]})
    items.append({"name": "sg13g2_dlhq_1/ss/setup/GATE-D/rise", "status": "pass", "text": "works"})
    (folder / "report.json").write_text(json.dumps(report))
    output = tmp_path / "report"
    assert cli.main(report_argv(folder, output)) == 0, capsys.readouterr().err
    text = (output / "errors_tt.md").read_text()
    assert "(2 items, on the grid and between points)" in text
    assert "4.00 of the bound" not in text

    shutil.copy(CASES / "reference_two_classes.csv", folder / "models" / "reference.ff.csv")
    assert cli.main(report_argv(folder, output, "--corner", "ff")) == 2
    assert "no delay or slew item at ff" in capsys.readouterr().err
