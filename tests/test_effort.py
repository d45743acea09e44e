import dataclasses
import itertools
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from utsens import kit
from utsens.characterize import lecture
from utsens.characterize.effort import (Chain, CellEffort, EffortError, Line, PinEffort, chain_job, check_fanouts,
                                        fanout_list, fit_line, held_out_misses, is_inverter, left_out_items,
                                        render_chain, unsettled, written_problems)
from utsens.characterize.refinement import Bound
from utsens.discovery import logic, netlist
from utsens.kit import CORNERS, KitLibrary
from utsens.liberty.check import written_effort
from utsens.liberty.reader import LibertyError
from utsens.liberty.writer import (CellModel, InputPin, LibertyWriteError, OutputPin, Table, TimingGroup,
                                   write_library)
from utsens.reports.pending import read_rows

FIXTURE = Path(__file__).parent / "fixtures" / "lecture_effort.tsv"
GENERATOR = "utsens liberty --cells cells.txt -o build/utsens_tt.lib"
BOUND = Bound(5.0, 2e-12)
SLOPE = 3.7e-12
INTERCEPT = 8.2e-12
TAU = 10e-12
NAND = "sg13g2_nand2_1"
NAND_CHAIN = Chain("A", "Y", (("B", 1),), "negative_unate", 4)
VDD = 1.2

# Node levels of a settled chain at fanout 4, just before the second input edge and at the end
NEGATIVE_LEVELS = {"a_mid": 0.0, "a_end": VDD, "y_mid": VDD, "y_end": 0.0,
                   "z_mid": 0.0, "z_end": VDD, "s_mid": VDD, "s_end": 0.0}
POSITIVE_LEVELS = {"a_mid": VDD, "a_end": 0.0, "y_mid": VDD, "y_end": 0.0,
                   "z_mid": VDD, "z_end": 0.0, "s_mid": VDD, "s_end": 0.0}


@pytest.fixture(scope="module")
def header():
    return KitLibrary.read(kit.liberty_path(CORNERS["tt"])).header


@pytest.fixture(scope="module")
def subckts():
    return netlist.parse(kit.spice_netlist())


def points_on_line(fanouts):
    return [(fanout, INTERCEPT + SLOPE * fanout) for fanout in fanouts]


# FIT

@pytest.mark.parametrize("fanouts", [(1, 8), (1, 2, 4, 6, 8)])
def test_fit_recovers_a_line(fanouts):
    line = fit_line(points_on_line(fanouts))
    assert line.slope == pytest.approx(SLOPE, rel=1e-9)
    assert line.intercept == pytest.approx(INTERCEPT, rel=1e-9)
    assert line.residual == pytest.approx(0.0, abs=1e-9 * INTERCEPT)
    assert line.fanouts == fanouts
    assert line.at(3) == pytest.approx(INTERCEPT + 3 * SLOPE, rel=1e-9)


def test_fit_does_not_depend_on_point_order():
    scatter = (0.13e-12, -0.41e-12, 0.27e-12, -0.05e-12, 0.31e-12)
    points = [(fanout, delay + offset) for (fanout, delay), offset in zip(points_on_line((1, 2, 4, 6, 8)), scatter)]
    shuffled = [points[k] for k in (3, 0, 4, 2, 1)]
    assert fit_line(points) == fit_line(shuffled) == fit_line(reversed(points))


def test_fit_residual_is_root_mean_square():
    # Offsets sum to zero and are orthogonal to the fanouts, so the fit finds the line itself
    offset = 0.1e-12
    points = [(fanout, INTERCEPT + SLOPE * fanout + scale * offset)
              for fanout, scale in zip((1, 2, 3), (1, -2, 1))]
    line = fit_line(points)
    assert line.slope == pytest.approx(SLOPE, rel=1e-9)
    assert line.intercept == pytest.approx(INTERCEPT, rel=1e-9)
    assert line.residual == pytest.approx(offset * math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("points", [
    [],
    [(2, 20e-12)],
    [(2, 20e-12), (2, 21e-12)],
    [(0, 5e-12), (2, 20e-12)],
    [(0.999, 5e-12), (2, 20e-12)],
    [(1, math.nan), (2, 20e-12)],
    [(1, 10e-12), (2, math.inf)],
    [(1, 10e-12), (2, "20e-12")],
    [("1", 10e-12), (2, 20e-12)],
    [(None, 10e-12), (2, 20e-12)],
    [(math.nan, 10e-12), (2, 20e-12)],
    [(True, 10e-12), (2, 20e-12)],
])
def test_fit_refuses_bad_points(points):
    with pytest.raises(EffortError):
        fit_line(points)


def test_fit_slope_bound():
    bound = 1e-12
    above = [(1, 10e-12), (2, 10e-12 + 1.001e-12)]
    below = [(1, 10e-12), (2, 10e-12 + 0.999e-12)]
    assert fit_line(above, min_slope=bound).slope == pytest.approx(1.001e-12, rel=1e-9)
    with pytest.raises(EffortError, match="not above"):
        fit_line(below, min_slope=bound)


@pytest.mark.parametrize("points", [[(1, 20e-12), (2, 18e-12)], [(1, 20e-12), (4, 20e-12)]])
def test_fit_refuses_a_falling_or_flat_line(points):
    with pytest.raises(EffortError, match="not above"):
        fit_line(points)


# FANOUT LIST

def test_fanout_list_of_whole_numbers():
    fanouts = fanout_list("1,2,4,6,8")
    assert fanouts == (1, 2, 4, 6, 8)
    assert all(type(fanout) is int for fanout in fanouts)


def test_fanout_list_keeps_fractions():
    assert fanout_list("1.5,2") == (1.5, 2)


@pytest.mark.parametrize("text", ["0,1", "0.999,2", "1,x", "", "1,,2", "nan", "inf", "1,-inf"])
def test_fanout_list_refuses_bad_text(text):
    with pytest.raises(EffortError):
        fanout_list(text)


# HELD-OUT FANOUTS

def pin_effort(held_out, pin="A"):
    return PinEffort(pin, object(), Line(2e-12, 10e-12, 0.0, (1, 2, 4, 6, 8)), {}, held_out)


@pytest.mark.parametrize("order", [(3, 5), (5, 3)])
def test_held_out_worst_fanout_in_either_order(order):
    offsets = {3: 3e-12, 5: 10e-12}
    held_out = {fanout: (100e-12 + offsets[fanout], 100e-12) for fanout in order}
    share, fanout, predicted, measured = pin_effort(held_out).held_out_excess(BOUND)
    assert fanout == 5
    assert share == pytest.approx(2.0, rel=1e-9)
    assert (predicted, measured) == held_out[5]


@pytest.mark.parametrize("measured, offset, missed", [
    (100e-12, 5.01e-12, True),
    (100e-12, -5.01e-12, True),
    (100e-12, 4.99e-12, False),
    (100e-12, -4.99e-12, False),
    (20e-12, 2.01e-12, True),
    (20e-12, -2.01e-12, True),
    (20e-12, 1.99e-12, False),
    (20e-12, -1.99e-12, False),
])
def test_held_out_bound(measured, offset, missed):
    held_out = {3: (measured + offset, measured), 5: (measured, measured)}
    misses = held_out_misses(CellEffort(NAND, {"A": pin_effort(held_out)}, 10), BOUND)
    assert ("A" in misses) == missed
    if missed:
        assert misses["A"].startswith(f"{NAND}/A fanout 3:")


def test_held_out_misses_name_only_the_missing_pin():
    pins = {"A": pin_effort({3: (106e-12, 100e-12)}, "A"),
            "B": pin_effort({3: (104e-12, 100e-12)}, "B"),
            "C": pin_effort({}, "C")}
    assert pins["C"].held_out_excess(BOUND) is None
    assert list(held_out_misses(CellEffort("test_nand3", pins, 15), BOUND)) == ["A"]


def test_held_out_nan_is_a_miss():
    held_out = {3: (100e-12, math.nan)}
    assert "A" in held_out_misses(CellEffort(NAND, {"A": pin_effort(held_out)}, 10), BOUND)


# WRITTEN FIGURES

def exact_runs(g, p, fanouts=(1, 2, 4)):
    return {fanout: TAU * (p + g * fanout) for fanout in fanouts}


def test_written_figures_within_bound():
    cells = {NAND: {"A": (1.5, 2.0), "B": (1.6, 2.2)}, "sg13g2_inv_1": {"A": (1.0, 1.1)}}
    measured = {(cell, pin): exact_runs(*values) for cell, pins in cells.items() for pin, values in pins.items()}
    lines, problems = written_problems(TAU, cells, measured, {}, BOUND)
    assert problems == []
    assert [line.split(":")[0] for line in lines] == [f"{NAND}/A", f"{NAND}/B", "sg13g2_inv_1/A"]


@pytest.mark.parametrize("p, problem", [(6.501, True), (6.499, False), (5.499, True), (5.501, False)])
def test_written_figures_bound(p, problem):
    # The run at fanout 4 is 100 ps, so a prediction of 10 ps*(p + 4) is off by (p - 6)*10 ps
    runs = {**exact_runs(1.0, p, (1, 2)), 4: 100e-12}
    lines, problems = written_problems(TAU, {NAND: {"A": (1.0, p)}}, {(NAND, "A"): runs}, {}, BOUND)
    assert len(lines) == 1 and "worst fanout 4" in lines[0]
    assert problems == (lines if problem else [])


@pytest.mark.parametrize("offsets, worst", [({2: 3e-12, 4: 8e-12}, 4), ({2: 8e-12, 4: 3e-12}, 2)])
@pytest.mark.parametrize("order", [(2, 4), (4, 2)])
def test_written_worst_fanout_in_either_order(offsets, worst, order):
    runs = {fanout: TAU * (6 + fanout) - offsets[fanout] for fanout in order}
    lines, problems = written_problems(TAU, {NAND: {"A": (1.0, 6.0)}}, {(NAND, "A"): runs}, {}, BOUND)
    assert f"worst fanout {worst}:" in lines[0]
    assert problems == lines


def test_written_pin_left_out():
    cells = {NAND: {"A": (1.5, 2.0), "B": None}}
    measured = {(NAND, "A"): exact_runs(1.5, 2.0)}
    _, problems = written_problems(TAU, cells, measured, {}, BOUND)
    assert len(problems) == 1 and problems[0].startswith(f"{NAND}/B carries no g and p")

    lines, problems = written_problems(TAU, cells, measured, {f"{NAND}/B": 12}, BOUND)
    assert problems == []
    assert f"{NAND}/B: left out (pending line 12)" in lines


def test_written_pin_with_figures_and_a_pending_line():
    cells = {NAND: {"A": (1.5, 2.0)}}
    _, problems = written_problems(TAU, cells, {(NAND, "A"): exact_runs(1.5, 2.0)}, {f"{NAND}/A": 12}, BOUND)
    assert problems == [f"{NAND}/A carries g and p, so its pending line 12 must go"]


def test_written_pending_line_naming_no_input_pin():
    cells = {NAND: {"A": (1.5, 2.0)}}
    _, problems = written_problems(TAU, cells, {(NAND, "A"): exact_runs(1.5, 2.0)}, {f"{NAND}/Y": 9}, BOUND)
    assert problems == [f"pending line 9 names {NAND}/Y, which is no input pin of the library"]


def test_written_figures_without_tau():
    cells = {NAND: {"A": (1.5, 2.0)}}
    _, problems = written_problems(None, cells, {(NAND, "A"): exact_runs(1.5, 2.0)}, {}, BOUND)
    assert problems == ["the library carries g and p but no utsens_tau_ps"]

    # With every pin left out the library needs no tau
    _, problems = written_problems(None, {NAND: {"A": None}}, {}, {f"{NAND}/A": 3}, BOUND)
    assert problems == []


@pytest.mark.parametrize("measured", [{}, {(NAND, "A"): {}}])
def test_written_pin_without_runs(measured):
    _, problems = written_problems(TAU, {NAND: {"A": (1.5, 2.0)}}, measured, {}, BOUND)
    assert problems == [f"{NAND}/A: no chain run to check g and p against"]


def test_written_nan_run_is_a_problem():
    runs = {**exact_runs(1.5, 2.0), 8: math.nan}
    _, problems = written_problems(TAU, {NAND: {"A": (1.5, 2.0)}}, {(NAND, "A"): runs}, {}, BOUND)
    assert problems


def test_left_out_items_from_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# left out of the effort attributes\n"
                    "release1:liberty_effort  written with effort\n"
                    "utsens:liberty_effort:sg13g2_mux2_1/S  the select has no lecture row\n"
                    "utsens:liberty:sg13g2_inv_1/tt/present  not characterised\n"
                    "utsens:liberty_effort:sg13g2_mux2_1/A0:extra  four parts\n"
                    "utsens:effort:sg13g2_mux2_1/A1  another check\n")
    assert left_out_items(read_rows(path)) == {"sg13g2_mux2_1/S": 3}
    assert left_out_items([]) == {}


# WRITER AND READER

def effort_cell(name, inputs):
    table = Table((1e-10, 5e-10), (1e-15, 2e-14), [[1e-10, 2e-10], [1.5e-10, 2.5e-10]])
    timings = [TimingGroup(pin.name, "negative_unate", None, None, table, table, table, table) for pin in inputs]
    function = "!(A&B)" if len(inputs) == 2 else "!A"
    return CellModel(name, 7.2576, inputs, [OutputPin("Y", function, 2e-14, timings)])


def effort_cells(a=(1.33333, 2.5), b=(1.5, 2.25)):
    return [effort_cell("test_nand2", [InputPin("A", 2.9e-15, 2.7e-15, *a), InputPin("B", 1.5e-15, 1.7e-15, *b)]),
            effort_cell("test_inv", [InputPin("A", 2.0e-15, 2.1e-15)])]


@pytest.fixture
def written(header, tmp_path):
    path = tmp_path / "effort.lib"
    write_library(path, "utsens_tt", header, effort_cells(), GENERATOR, tau=13.6e-12)
    return path


def test_effort_round_trip(written):
    lines = written.read_text().splitlines()
    defines = [lines.index(f"  define ({name}, {group}, float);") for name, group in (
        ("utsens_logical_effort", "pin"), ("utsens_parasitic_delay", "pin"), ("utsens_tau_ps", "library"))]
    assert lines.index("library (utsens_tt) {") < min(defines)
    assert max(defines) < lines.index("  delay_model : table_lookup;")
    assert "  utsens_tau_ps : 13.6;" in lines

    tau, cells = written_effort(written)
    assert tau == pytest.approx(13.6e-12, rel=1e-15)
    assert cells == {"test_inv": {"A": None}, "test_nand2": {"A": (1.33333, 2.5), "B": (1.5, 2.25)}}


def test_library_without_tau(header, tmp_path):
    path = tmp_path / "plain.lib"
    write_library(path, "utsens_tt", header, [effort_cell("test_inv", [InputPin("A", 2.0e-15, 2.1e-15)])],
                  GENERATOR)
    text = path.read_text()
    assert "define (" not in text and "utsens_tau_ps" not in text
    assert written_effort(path) == (None, {"test_inv": {"A": None}})


@pytest.mark.parametrize("cells, tau, reason", [
    (effort_cells(a=(1.33333, None)), 13.6e-12, "given together"),
    (effort_cells(a=(None, 2.5)), 13.6e-12, "given together"),
    (effort_cells(), None, "need the library's tau"),
    (effort_cells(), 0.0, "not a positive time"),
    (effort_cells(), -13.6e-12, "not a positive time"),
    (effort_cells(), math.nan, "not a positive time"),
])
def test_writer_refuses_bad_effort(header, tmp_path, cells, tau, reason):
    path = tmp_path / "refused.lib"
    with pytest.raises(LibertyWriteError, match=reason):
        write_library(path, "utsens_tt", header, cells, GENERATOR, tau=tau)
    assert not path.exists()


@pytest.mark.parametrize("old, new, reason", [
    ("utsens_logical_effort : 1.33333;", "utsens_logical_effort : 1.2x;", "not a number"),
    ("utsens_parasitic_delay : 2.25;", "utsens_parasitic_delay : nan;", "not a number"),
    ("utsens_tau_ps : 13.6;", "utsens_tau_ps : 13.6x;", "not a number"),
    ("      utsens_parasitic_delay : 2.5;\n", "", "pin A has only one of"),
    ("      utsens_logical_effort : 1.5;\n", "", "pin B has only one of"),
    ("utsens_tau_ps : 13.6;", "utsens_tau_ps : 0;", "not a positive time"),
    ("utsens_tau_ps : 13.6;", "utsens_tau_ps : -13.6;", "not a positive time"),
])
def test_reader_refuses_garbled_effort(written, old, new, reason):
    text = written.read_text()
    assert text.count(old) == 1
    written.write_text(text.replace(old, new))
    with pytest.raises(LibertyError, match=reason):
        written_effort(written)


def test_reader_refuses_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        written_effort(tmp_path / "absent.lib")


def test_reader_refuses_library_without_cells(header, tmp_path):
    path = tmp_path / "empty.lib"
    write_library(path, "utsens_tt", header, [], GENERATOR, tau=13.6e-12)
    with pytest.raises(LibertyError, match="holds no cell"):
        written_effort(path)


# CHAIN DECK

def instances(deck, subckt):
    """Each instance's nodes by port of the cell."""
    found = {}
    for line in deck.splitlines():
        if line.startswith("x"):
            words = line.split()
            found[words[0]] = dict(zip(subckt.ports, words[1:1 + len(subckt.ports)]))
    return found


def nodeset(deck):
    (line,) = [line for line in deck.splitlines() if line.startswith(".nodeset")]
    return {match[1]: float(match[2]) for match in re.finditer(r"v\((\w+)\)=(\S+)", line)}


def test_chain_deck_at_fanout_4(subckts):
    subckt = subckts[NAND]
    deck = render_chain(subckt, CORNERS["tt"], NAND_CHAIN)
    lines = deck.splitlines()
    assert lines[0] == f"* utsens effort chain {NAND} A fanout 4 tt"
    assert f"xload z y VDD VDD VSS {NAND} m=4" in lines
    assert f"xfar far z VDD VDD VSS {NAND} m=16" in lines
    assert f"xsibling s a VDD VDD VSS {NAND} m=3" in lines
    assert f"xsibling_load sibling_far s VDD VDD VSS {NAND} m=12" in lines

    placed = instances(deck, subckt)
    assert set(placed) == {"xdriver", "xdut", "xload", "xfar", "xsibling", "xsibling_load"}
    assert all(nodes["B"] == "VDD" for nodes in placed.values())
    assert (placed["xdriver"]["A"], placed["xdriver"]["Y"]) == ("in", "a")
    assert (placed["xdut"]["A"], placed["xdut"]["Y"]) == ("a", "y")
    assert nodeset(deck) == {"a": 1.2, "y": 0.0, "z": 1.2, "far": 0.0, "s": 0.0, "sibling_far": 1.2}


def test_chain_deck_at_fanout_1(subckts):
    deck = render_chain(subckts[NAND], CORNERS["tt"], dataclasses.replace(NAND_CHAIN, fanout=1))
    assert "xsibling" not in deck
    assert f"xload z y VDD VDD VSS {NAND} m=1" in deck.splitlines()
    assert nodeset(deck) == {"a": 1.2, "y": 0.0, "z": 1.2, "far": 0.0}


def test_chain_deck_ties_a_low_side_input_to_ground(subckts):
    subckt = subckts["sg13g2_nor2_1"]
    chain = Chain("A", "Y", (("B", 0),), "negative_unate", 2)
    placed = instances(render_chain(subckt, CORNERS["tt"], chain), subckt)
    assert all(nodes["B"] == "VSS" for nodes in placed.values())


def test_chain_deck_refuses_a_missing_side_input(subckts):
    with pytest.raises(EffortError, match="input B"):
        render_chain(subckts[NAND], CORNERS["tt"], dataclasses.replace(NAND_CHAIN, side=()))


def test_chain_deck_of_positive_sense(subckts):
    chain = Chain("A", "X", (("B", 1),), "positive_unate", 4)
    deck = render_chain(subckts["sg13g2_and2_1"], CORNERS["tt"], chain)
    levels = nodeset(deck)
    assert set(levels) == {"a", "y", "z", "far", "s", "sibling_far"}
    assert set(levels.values()) == {0.0}


# CHAIN JOB

def delay_measure(job, name):
    (command,) = [command for command in job.commands if command.startswith(f"meas tran {name} ")]
    match = re.fullmatch(r"meas tran \w+ trig v\(a\) val=(\S+) (rise|fall)=1 td=(\S+) "
                         r"targ v\(y\) val=(\S+) (rise|fall)=1 td=(\S+)", command)
    assert match, command
    return float(match[1]), match[2], float(match[3]), float(match[4]), match[5], float(match[6])


@pytest.mark.parametrize("skewed", [False, True])
@pytest.mark.parametrize("sense, first, second", [("negative_unate", "fall", "rise"),
                                                  ("positive_unate", "rise", "fall")])
def test_chain_job_edges_and_thresholds(header, skewed, sense, first, second):
    # Unequal thresholds tell each edge's threshold apart from the others
    if skewed:
        header = dataclasses.replace(header, input_threshold_rise=30.0, input_threshold_fall=70.0,
                                     output_threshold_rise=40.0, output_threshold_fall=60.0)
    inputs = {"rise": VDD * header.input_threshold_rise / 100, "fall": VDD * header.input_threshold_fall / 100}
    chain = dataclasses.replace(NAND_CHAIN, sense=sense)
    job = chain_job("deck", header, CORNERS["tt"], chain, 20e-12, 1e-9)

    start, second_edge = 10e-12, 1.01e-9
    trig, trig_edge, trig_delay, targ, targ_edge, targ_delay = delay_measure(job, "rise_delay")
    assert (trig_edge, targ_edge) == (first, "rise")
    assert trig == pytest.approx(inputs[first], rel=1e-6)
    assert targ == pytest.approx(VDD * header.output_threshold_rise / 100, rel=1e-6)
    assert (trig_delay, targ_delay) == pytest.approx((start, start), rel=1e-6)

    trig, trig_edge, trig_delay, targ, targ_edge, targ_delay = delay_measure(job, "fall_delay")
    assert (trig_edge, targ_edge) == (second, "fall")
    assert trig == pytest.approx(inputs[second], rel=1e-6)
    assert targ == pytest.approx(VDD * header.output_threshold_fall / 100, rel=1e-6)
    assert (trig_delay, targ_delay) == pytest.approx((second_edge, second_edge), rel=1e-6)

    assert job.measures == ("rise_delay", "fall_delay", *NEGATIVE_LEVELS)


def test_chain_job_at_fanout_1_leaves_out_the_sibling(header):
    job = chain_job("deck", header, CORNERS["tt"], dataclasses.replace(NAND_CHAIN, fanout=1), 20e-12, 1e-9)
    assert job.measures == ("rise_delay", "fall_delay", "a_mid", "a_end", "y_mid", "y_end", "z_mid", "z_end")


# SETTLING

@pytest.mark.parametrize("sense, levels", [("negative_unate", NEGATIVE_LEVELS),
                                           ("positive_unate", POSITIVE_LEVELS)])
def test_settled_chain_passes(sense, levels):
    chain = dataclasses.replace(NAND_CHAIN, sense=sense)
    assert unsettled(chain, levels, VDD) == []
    fanout_1 = {key: level for key, level in levels.items() if not key.startswith("s_")}
    assert unsettled(dataclasses.replace(chain, fanout=1), fanout_1, VDD) == []


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("key", list(NEGATIVE_LEVELS))
@pytest.mark.parametrize("sense, levels", [("negative_unate", NEGATIVE_LEVELS),
                                           ("positive_unate", POSITIVE_LEVELS)])
def test_unsettled_node_is_flagged(sense, levels, key, direction):
    chain = dataclasses.replace(NAND_CHAIN, sense=sense)
    node, when = key.split("_")
    for offset, flagged in ((0.0505 * VDD, True), (0.04 * VDD, False)):
        values = {**levels, key: levels[key] + direction * offset}
        off = unsettled(chain, values, VDD)
        if flagged:
            assert len(off) == 1 and off[0].startswith(f"v({node}) ") and off[0].endswith(f"at the {when}")
        else:
            assert off == []


# LECTURE GATE TYPE

def hand_logic(inputs, function, outputs=("Y",)):
    rows = itertools.product((0, 1), repeat=len(inputs))
    table = {row: int(function(*row)) for row in rows}
    return SimpleNamespace(inputs=list(inputs), outputs=list(outputs),
                           truth={output: dict(table) for output in outputs}, three_state={}, storage=None)


def mux(select, low, high):
    return high if select else low


@pytest.mark.parametrize("inputs, function, expected", [
    (["A"], lambda a: not a, ("Inverter", 1, ["A"])),
    (["A", "B", "C"], lambda a, b, c: not (a and b and c), ("NAND", 3, ["A", "B", "C"])),
    (["A", "B"], lambda a, b: not (a or b), ("NOR", 2, ["A", "B"])),
    (["A", "B"], lambda a, b: a ^ b, ("XOR, XNOR", 2, ["A", "B"])),
    (["A", "B", "C"], lambda a, b, c: 1 ^ a ^ b ^ c, ("XOR, XNOR", 3, ["A", "B", "C"])),
    (["S", "A0", "A1"], lambda s, a0, a1: mux(s, a0, a1), ("Tristate / mux", 2, ["A0", "A1"])),
    (["A0", "A1", "S"], lambda a0, a1, s: mux(s, a0, a1), ("Tristate / mux", 2, ["A0", "A1"])),
    (["A0", "S", "A1"], lambda a0, s, a1: mux(s, a0, a1), ("Tristate / mux", 2, ["A0", "A1"])),
    (["S", "A1", "A0"], lambda s, a1, a0: mux(s, a0, a1), ("Tristate / mux", 2, ["A0", "A1"])),
    (["A1", "A0", "S"], lambda a1, a0, s: mux(s, a0, a1), ("Tristate / mux", 2, ["A0", "A1"])),
    (["S", "A0", "A1"], lambda s, a0, a1: 1 - mux(s, a0, a1), ("Tristate / mux", 2, ["A0", "A1"])),
    (["A0", "A1", "S"], lambda a0, a1, s: 1 - mux(s, a0, a1), ("Tristate / mux", 2, ["A0", "A1"])),
    (["A", "B"], lambda a, b: a and b, None),
    (["A"], lambda a: a, None),
])
def test_gate_type(inputs, function, expected):
    assert lecture.gate_type(hand_logic(inputs, function)) == expected


def test_gate_type_of_two_outputs():
    assert lecture.gate_type(hand_logic(["A", "B"], lambda a, b: not (a and b), ("X", "Y"))) is None


def test_pin_values_of_the_kit_mux(subckts):
    values = lecture.pin_values(logic.analyse(subckts["sg13g2_mux2_1"]), lecture.read_lecture(FIXTURE))
    assert values == {"A0": ("2", "4"), "A1": ("2", "4"), "S": (None, None)}


# REFERENCE INVERTER

@pytest.mark.parametrize("cell, inverter", [("sg13g2_inv_1", True), (NAND, False), ("sg13g2_buf_8", False)])
def test_is_inverter(subckts, cell, inverter):
    assert is_inverter(logic.analyse(subckts[cell])) is inverter


def test_a_half_period_no_longer_than_the_ramp_is_refused(header):
    circuit = "* chain\n.end\n"
    with pytest.raises(EffortError, match="not longer than the input ramp"):
        chain_job(circuit, header, CORNERS["tt"], NAND_CHAIN, 30e-12, 30e-12)
    assert chain_job(circuit, header, CORNERS["tt"], NAND_CHAIN, 30e-12, 31e-12).commands


@pytest.mark.parametrize("fitted, held_out, says", [
    ((2,), (3,), "two distinct fanouts, not 2"),
    ((2, 2), (3,), "two distinct fanouts, not 2,2"),
    ((0.999, 2), (3,), "fanout 0.999 is below 1"),
    ((1, 2), (0.999,), "fanout 0.999 is below 1"),
    ((1, 2, 4), (4, 3), "fanout 4 is both fitted and held out"),
])
def test_check_fanouts_refuses_a_bad_fit(fitted, held_out, says):
    with pytest.raises(EffortError, match=says):
        check_fanouts(fitted, held_out)


def test_check_fanouts_passes_fanout_one_and_no_held_out():
    check_fanouts((1, 2), ())
    check_fanouts((1, 1.001), (3,))


# PINS WITH NO CHAIN

def test_an_enable_pin_has_no_chain_and_must_carry_neither_figure():
    from utsens.characterize.effort import chainless_pins
    from utsens.discovery import logic, netlist
    from utsens import kit

    derived = logic.analyse(netlist.read_cell(kit.spice_netlist(), "sg13g2_ebufn_2"))
    assert chainless_pins(derived) == {"TE_B"}
    runs = exact_runs(1.5, 2.0)
    cells = {"sg13g2_ebufn_2": {"A": (1.5, 2.0), "TE_B": None}}
    measured = {("sg13g2_ebufn_2", "A"): runs}
    lines, problems = written_problems(TAU, cells, measured, {}, BOUND, {"sg13g2_ebufn_2/TE_B"})
    assert problems == []
    assert "sg13g2_ebufn_2/TE_B: no chain in the lecture's test, so no g or p" in lines
    cells["sg13g2_ebufn_2"]["TE_B"] = (1.5, 2.0)
    _, problems = written_problems(TAU, cells, measured, {}, BOUND, {"sg13g2_ebufn_2/TE_B"})
    assert problems == ["sg13g2_ebufn_2/TE_B carries g and p, but it has no chain in the lecture's test (chainless_pins)"]
    # without the chainless item the same pin is a pin that lacks its figures
    cells["sg13g2_ebufn_2"]["TE_B"] = None
    _, problems = written_problems(TAU, cells, measured, {}, BOUND)
    assert len(problems) == 1 and "sg13g2_ebufn_2/TE_B carries no g and p" in problems[0]
