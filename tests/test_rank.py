import os
from pathlib import Path

import pytest

from utsens import kit
from utsens.discovery import logic, netlist
from utsens.rank.confirm import (EdgeRank, Entry, RankError, Together, before_after, candidates, reference_of,
                                 together_pins)

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def cells():
    os.environ.setdefault("PDK_ROOT", PDK_ROOT)
    return netlist.parse(kit.spice_netlist())


def derived(cells, name):
    return logic.analyse(cells[name])


def arc_of(logic_, pin, output):
    return next(arc for arc in logic_.arcs if (arc.input, arc.output) == (pin, output))


# CANDIDATES

def test_candidates_keep_every_vector_within_fifteen_percent():
    estimates = {0: 100.0, 1: 85.1, 2: 84.9, 3: 50.0}
    assert candidates(estimates, True) == [0, 1]
    estimates = {0: 100.0, 1: 114.9, 2: 115.1, 3: 200.0}
    assert candidates(estimates, False) == [0, 1]


def test_candidates_take_at_least_two_in_both_orders():
    assert candidates({0: 100.0, 1: 10.0, 2: 50.0}, True) == [0, 2]
    assert candidates({0: 10.0, 1: 100.0, 2: 50.0}, True) == [1, 2]
    assert candidates({0: 100.0, 1: 10.0, 2: 50.0}, False) == [1, 2]
    assert candidates({0: 10.0, 1: 100.0, 2: 50.0}, False) == [0, 2]


def test_candidates_of_one_vector():
    assert candidates({0: 1.0}, True) == [0]


def test_candidates_refuse_nothing():
    with pytest.raises(RankError):
        candidates({}, True)


# STATES

def test_before_after_of_a_negative_arc(cells):
    nand4 = derived(cells, "sg13g2_nand4_1")
    arc = arc_of(nand4, "B", "Y")
    [vector] = arc.vectors
    before, after = before_after(arc, vector, "rise")
    assert before == {"A": 1, "C": 1, "D": 1, "B": 1} and after == {"A": 1, "C": 1, "D": 1, "B": 0}
    before, after = before_after(arc, vector, "fall", ("A",))
    assert before["B"] == 0 and after["B"] == 1 and after["A"] == 0


def test_together_on_nand4_rise_is_every_input(cells):
    nand4 = derived(cells, "sg13g2_nand4_1")
    arc = arc_of(nand4, "B", "Y")
    assert together_pins(nand4, arc, arc.vectors[0], "rise") == (("A", "C", "D"), None)
    pins, reason = together_pins(nand4, arc, arc.vectors[0], "fall")
    assert pins == () and "no other input" in reason


def test_together_on_xnor2_gives_no_edge(cells):
    xnor2 = derived(cells, "sg13g2_xnor2_1")
    arc = arc_of(xnor2, "A", "Y")
    for vector in arc.vectors:
        for edge in ("rise", "fall"):
            pins, reason = together_pins(xnor2, arc, vector, edge)
            assert pins == () and "gives no edge" in reason


def test_together_on_mux2_select(cells):
    mux2 = derived(cells, "sg13g2_mux2_1")
    arc = arc_of(mux2, "S", "X")
    vector = next(v for v in arc.vectors if dict(v.side) == {"A0": 1, "A1": 0})
    # S=0 selects A0=1, so X falls when S rises or when A0 falls alone, and does with both
    assert together_pins(mux2, arc, vector, "fall") == (("A0",), None)


# CONTAMINATION

def edge_rank(fastest_delay, together_delay):
    entries = [Entry(0, 1.0, 3e-10), Entry(1, 0.5, fastest_delay)]
    return EdgeRank("rise", entries, 0, 1, [Together(1, ("B", "A"), 0.2, together_delay)])


def test_contamination_takes_the_faster_in_both_orders():
    value, item = edge_rank(2e-10, 1e-10).contamination()
    assert value == 1e-10 and item.pins == ("B", "A")
    value, item = edge_rank(1e-10, 2e-10).contamination()
    assert value == 1e-10 and item is None


# NGSPICE

@pytest.mark.spice
def test_nand4_simultaneous_rise_against_a_second_deck(cells, tmp_path):
    from utsens.characterize.timing import Measurer, render_circuit
    from utsens.rank.calibrate import calibrate
    from utsens.rank.confirm import rank_arc
    from utsens.spice.cache import replay, standalone_deck
    from utsens.spice.measure import parse_measures
    from utsens.spice.pool import Pool

    corner = kit.CORNERS["tt"]
    library = kit.KitLibrary.read(kit.liberty_path(corner))
    nand4 = derived(cells, "sg13g2_nand4_1")
    arc = arc_of(nand4, "B", "Y")
    slew, load = reference_of(library.cell("sg13g2_nand4_1"), "Y")
    # tests/cases/nand4_together.sp is written for this point
    assert (round(slew * 1e12, 1), round(load * 1e15, 1)) == (329.4, 39.0)

    subckt = cells["sg13g2_nand4_1"]
    measurer = Measurer(subckt.name, library.header, corner, render_circuit(subckt.name, subckt, corner), subckt)
    with Pool(2, tmp_path / "run", None, PDK_ROOT) as pool:
        calibration = calibrate(pool, corner)
        ranked = rank_arc(pool, measurer, subckt, nand4, calibration, arc, slew, load, "switching")
    rise = ranked.edges["rise"]
    [together] = rise.together
    single = rise.entry(0).delay
    assert together.pins == ("B", "A", "C", "D")
    assert together.delay < single

    # The analysis is moved into a control block, because batch ngspice prints a heading and run statistics
    # around a netlist .meas and parse_measures rejects both.
    deck = (CASES / "nand4_together.sp").read_text().split("\n")
    analysis = [line[1:] for line in deck if line.startswith((".tran", ".meas"))]
    circuit = "\n".join(line for line in deck if not line.startswith((".tran", ".meas")))
    (tmp_path / "nand4_together.sp").write_text(standalone_deck(circuit, analysis))
    lines = replay(tmp_path / "nand4_together.sp", tmp_path / "replay", PDK_ROOT)
    second = parse_measures(lines, ["together"])["together"]
    assert abs(together.delay - second) <= 0.05 * second, (together.delay, second)


def test_an_enable_that_floats_the_output_completes_no_edge(cells):
    # TE_B rising alone leaves Z floating, which is no edge, so A to Z has no simultaneous case
    for name in ("sg13g2_ebufn_2", "sg13g2_einvn_2"):
        logic = derived(cells, name)
        arc = arc_of(logic, "A", "Z")
        for edge in ("rise", "fall"):
            pins, reason = together_pins(logic, arc, arc.vectors[0], edge)
            assert pins == () and "no other input" in reason


def test_rank_leaves_the_sequential_cells_out_and_refuses_one_by_name():
    from utsens.rank.cells import RankError, _prepare

    library = kit.KitLibrary.read(kit.liberty_path(kit.CORNERS["tt"]))
    prepared = _prepare(["sg13g2_dfrbp_1", "sg13g2_inv_1", "sg13g2_dlhq_1"], None, {"tt": library})
    assert [entry[0] for entry in prepared] == ["sg13g2_inv_1"]
    with pytest.raises(RankError, match="sg13g2_dlhq_1 is a latch, whose arcs rank does not order"):
        _prepare(["sg13g2_dlhq_1"], ("D", "Q"), {"tt": library})
