import dataclasses
import itertools
import os
import random
import re
from pathlib import Path

import pytest

from utsens.discovery import switch
from utsens.discovery.logic import (LogicError, analyse, diff_against_kit, evaluate_expression, format_discover,
                                    same_function)
from utsens.discovery.sop import literal_count, minimal_sop, prime_implicants
from utsens.discovery.netlist import parse, read_cell
from utsens.discovery.switch import SwitchError, components, evaluate

CASES = Path(__file__).parent / "cases"
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_CDL = STDCELL / "cdl" / "sg13g2_stdcell.cdl"
KIT_SPICE = STDCELL / "spice" / "sg13g2_stdcell.spice"
KIT_LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"

VECTORS = {
    "sg13g2_inv_1": 1,
    "sg13g2_buf_8": 1,
    "sg13g2_nand2_1": 2,
    "sg13g2_nor2_1": 2,
    "sg13g2_nand4_1": 4,
    "sg13g2_o21ai_1": 5,
    "sg13g2_a221oi_1": 21,
    "sg13g2_mux2_1": 6,
    "sg13g2_xnor2_1": 4,
}


# KIT LIBERTY

def read_kit_liberty(path, cells):
    """Functions, default arcs and when lists of the named cells, read from the installed file."""
    found = {}
    stack = []
    cell = pin = timing = None
    group = re.compile(r'(\w+)\s*\(\s*"?([^")]*?)"?\s*\)\s*\{')
    attribute = re.compile(r'(\w+)\s*:\s*"?([^";]*?)"?\s*;')
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if line.endswith("{"):
                match = group.match(line)
                kind, name = match.groups() if match else ("other", "")
                stack.append(kind)
                if kind == "cell":
                    cell = name if name in cells else None
                    if cell:
                        found[cell] = {"functions": {}, "timing": []}
                elif kind == "pin" and len(stack) == 3:
                    pin = name
                elif kind == "timing" and cell:
                    timing = {"output": pin}
                    found[cell]["timing"].append(timing)
                continue
            if line.startswith("}"):
                if stack.pop() == "timing":
                    timing = None
                continue
            match = attribute.match(line)
            if not match or not cell:
                continue
            key, text = match.groups()
            if key == "function" and stack[-1] == "pin":
                found[cell]["functions"][pin] = text
            elif timing is not None and stack[-1] == "timing":
                timing[key] = text

    for name, entry in found.items():
        entry["arcs"] = {(item["related_pin"], item["output"], item["timing_sense"])
                         for item in entry["timing"] if "when" not in item}
        whens = {}
        for item in entry["timing"]:
            if "when" in item:
                whens.setdefault((item["related_pin"], item["output"]), []).append(item["when"])
        entry["whens"] = whens
    return found


@pytest.fixture(scope="module")
def kit():
    assert KIT_LIBERTY.is_file(), f"kit Liberty missing at {KIT_LIBERTY}"
    found = read_kit_liberty(KIT_LIBERTY, set(VECTORS))
    assert set(found) == set(VECTORS)
    return found


@pytest.fixture(scope="module")
def netlists():
    for path in (KIT_CDL, KIT_SPICE):
        assert path.is_file(), f"kit netlist missing at {path}"
    return {"cdl": parse(KIT_CDL), "spice": parse(KIT_SPICE)}


@pytest.fixture(scope="module")
def derived(netlists):
    return {cell: analyse(netlists["cdl"][cell]) for cell in VECTORS}


# KIT CELLS

@pytest.mark.parametrize("source", ["cdl", "spice"])
@pytest.mark.parametrize("cell", list(VECTORS))
def test_function_equals_kit(netlists, kit, cell, source):
    logic = analyse(netlists[source][cell])
    for output in logic.outputs:
        assert kit[cell]["functions"][output]
        assert same_function(logic.functions[output], kit[cell]["functions"][output], logic.inputs)
    assert diff_against_kit(logic, kit[cell]["functions"], kit[cell]["arcs"]) == []
    assert sum(len(arc.vectors) for arc in logic.arcs) == VECTORS[cell]


@pytest.mark.parametrize("cell", list(VECTORS))
def test_written_function_equals_truth_table(derived, cell):
    logic = derived[cell]
    for output, table in logic.truth.items():
        assert len(table) == 2 ** len(logic.inputs)
        for row, level in table.items():
            assert evaluate_expression(logic.functions[output], dict(zip(logic.inputs, row))) == level


def test_a221oi_vectors(derived):
    logic = derived["sg13g2_a221oi_1"]
    assert [(arc.input, arc.output, len(arc.vectors)) for arc in logic.arcs] == \
        [("A1", "Y", 3), ("A2", "Y", 3), ("B1", "Y", 3), ("B2", "Y", 3), ("C1", "Y", 9)]
    assert all(arc.sense == "negative_unate" for arc in logic.arcs)
    assert all(vector.sense == "negative_unate" for arc in logic.arcs for vector in arc.vectors)

    first = logic.arcs[0]
    assert [vector.when for vector in first.vectors] == \
        ["A2&!B1&!B2&!C1", "A2&!B1&B2&!C1", "A2&B1&!B2&!C1"]
    assert first.vectors[2].side == (("A2", 1), ("B1", 1), ("B2", 0), ("C1", 0))
    assert first.vectors[2].sdf_cond == "A2 == 1'b1 && B1 == 1'b1 && B2 == 1'b0 && C1 == 1'b0"


def test_mux2_select_is_non_unate(derived):
    logic = derived["sg13g2_mux2_1"]
    select = next(arc for arc in logic.arcs if arc.input == "S")
    assert select.sense == "non_unate"
    assert [(vector.when, vector.sense) for vector in select.vectors] == \
        [("!A0&A1", "positive_unate"), ("A0&!A1", "negative_unate")]
    assert {arc.input: arc.sense for arc in logic.arcs} == \
        {"A0": "positive_unate", "A1": "positive_unate", "S": "non_unate"}


def test_xnor2_both_non_unate(derived):
    logic = derived["sg13g2_xnor2_1"]
    assert [(arc.input, arc.sense) for arc in logic.arcs] == [("A", "non_unate"), ("B", "non_unate")]
    assert [(vector.when, vector.sense) for vector in logic.arcs[0].vectors] == \
        [("!B", "negative_unate"), ("B", "positive_unate")]


def test_single_input_cells(derived):
    for cell, sense in (("sg13g2_inv_1", "negative_unate"), ("sg13g2_buf_8", "positive_unate")):
        (arc,) = derived[cell].arcs
        (vector,) = arc.vectors
        assert (arc.sense, vector.sense, vector.side, vector.when, vector.sdf_cond) == (sense, sense, (), "", "")


def test_multi_stage_order(netlists):
    cells = netlists["cdl"]
    assert len(components(cells["sg13g2_buf_8"])) == 2
    assert len(components(cells["sg13g2_xnor2_1"])) == 2
    stages = components(cells["sg13g2_mux2_1"])
    assert len(stages) == 3

    # Every stage is gated only by inputs, rails or earlier stages.
    known = set(cells["sg13g2_mux2_1"].inputs) | {"VDD", "VSS"}
    for stage in stages:
        assert all(device.gate in known for device in stage)
        known.update(node for device in stage for node in (device.drain, device.source))


# EVALUATOR

def test_fight_at_output():
    subckt = read_cell(CASES / "fight_cell.sp", "fight_cell")
    assert evaluate(subckt, {"A": 0, "B": 1})["Y"] == "X"
    assert evaluate(subckt, {"A": 0, "B": 0})["Y"] == 1
    with pytest.raises(LogicError, match="fight_cell output Y is X .* at A=0 B=1"):
        analyse(subckt)


def test_floating_output():
    subckt = read_cell(CASES / "float_cell.sp", "float_cell")
    assert evaluate(subckt, {"A": 1, "B": 0})["Y"] == "Z"
    assert evaluate(subckt, {"A": 1, "B": 0}, {"Y": 0})["Y"] == 0
    assert evaluate(subckt, {"A": 1, "B": 0}, {"Y": 1})["Y"] == 1
    assert evaluate(subckt, {"A": 1, "B": 1}, {"Y": 1})["Y"] == 0
    with pytest.raises(LogicError, match="float_cell output Y is Z .* at A=1 B=0"):
        analyse(subckt)


def test_ring_never_settles():
    subckt = read_cell(CASES / "ring_cell.sp", "ring_cell")
    assert evaluate(subckt, {"EN": 0})["Y"] == 1
    with pytest.raises(SwitchError, match="ring_cell does not settle in 4 passes"):
        evaluate(subckt, {"EN": 1}, {"n1": 0, "n2": 1, "Y": 0})
    with pytest.raises(LogicError, match="output Y is X"):
        analyse(subckt)


LATCH_HOLDS_ONE = {"n1": 0, "n2": 1, "n3": 0, "Q": 1, "x0": 0, "x2": 0}


def test_latch_holds_its_state():
    subckt = read_cell(CASES / "slow_latch.sp", "slow_latch")
    assert evaluate(subckt, {"S_B": 1, "R_B": 1}, LATCH_HOLDS_ONE)["Q"] == 1
    assert evaluate(subckt, {"S_B": 1, "R_B": 1}, {"n1": 1, "n2": 0, "n3": 1, "Q": 0})["Q"] == 0
    assert evaluate(subckt, {"S_B": 1, "R_B": 1})["Q"] == "X"


def test_latch_settling_at_the_pass_limit(monkeypatch):
    subckt = read_cell(CASES / "slow_latch.sp", "slow_latch")

    # The reset path needs exactly four passes and the set path five.
    assert evaluate(subckt, {"S_B": 1, "R_B": 0}, LATCH_HOLDS_ONE)["Q"] == 0
    with pytest.raises(SwitchError, match="slow_latch does not settle in 4 passes"):
        evaluate(subckt, {"S_B": 0, "R_B": 1}, LATCH_HOLDS_ONE)

    monkeypatch.setattr(switch, "PASS_LIMIT", 3)
    with pytest.raises(SwitchError):
        evaluate(subckt, {"S_B": 1, "R_B": 0}, LATCH_HOLDS_ONE)
    monkeypatch.setattr(switch, "PASS_LIMIT", 5)
    assert evaluate(subckt, {"S_B": 0, "R_B": 1}, LATCH_HOLDS_ONE)["Q"] == 0


def test_components_leave_out_rails(netlists):
    subckt = netlists["cdl"]["sg13g2_nand2_1"]
    (stage,) = components(subckt)
    assert len(stage) == len(subckt.devices)
    assert components(netlists["cdl"]["sg13g2_decap_4"]) == []


def test_evaluate_checks_inputs(netlists):
    subckt = netlists["cdl"]["sg13g2_nand2_1"]
    assert evaluate(subckt, {"A": 1, "B": 1})["Y"] == 0
    with pytest.raises(SwitchError, match="missing"):
        evaluate(subckt, {"A": 1})
    with pytest.raises(SwitchError, match="not inputs"):
        evaluate(subckt, {"A": 1, "B": 1, "C": 0})
    with pytest.raises(SwitchError, match="expected 0 or 1"):
        evaluate(subckt, {"A": 1, "B": 2})
    with pytest.raises(SwitchError, match="history"):
        evaluate(subckt, {"A": 1, "B": 1}, {"Y": "high"})


# EXPRESSIONS

@pytest.mark.parametrize("expression, values, expected", [
    ("A+B*C", {"A": 0, "B": 1, "C": 0}, 0),
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
    ("(A+B)*C", {"A": 1, "B": 0, "C": 0}, 0),
    ("A B", {"A": 1, "B": 1}, 1),
    ("A B", {"A": 1, "B": 0}, 0),
    ("A'", {"A": 0}, 1),
    ("(A*B)'", {"A": 1, "B": 1}, 0),
    ("!A^B", {"A": 1, "B": 1}, 1),
    ("A^B*C", {"A": 1, "B": 1, "C": 0}, 0),
    ("A*B^C", {"A": 1, "B": 1, "C": 1}, 0),
    ("!!A", {"A": 1}, 1),
    ("1", {}, 1),
    ("0 + A", {"A": 0}, 0),
    ("!((A1*A2)+(B1*B2)+C1)", {"A1": 1, "A2": 0, "B1": 0, "B2": 1, "C1": 0}, 1),
    ("A !B", {"A": 1, "B": 0}, 1),
])
def test_expressions(expression, values, expected):
    assert evaluate_expression(expression, values) == expected


@pytest.mark.parametrize("expression", ["", "A+", "(A", "A)", "A$B", "A**B", "!", "A B +", "2"])
def test_garbled_expressions(expression):
    with pytest.raises(LogicError):
        evaluate_expression(expression, {"A": 1, "B": 0})


def test_expression_values_checked():
    with pytest.raises(LogicError, match="no value for C"):
        evaluate_expression("A*C", {"A": 1})
    with pytest.raises(LogicError, match="not 0 or 1"):
        evaluate_expression("A", {"A": "X"})


def test_same_function():
    assert same_function("!(A*B)", "!A | !B", ["A", "B"])
    assert not same_function("!(A*B)", "!A & !B", ["A", "B"])
    assert not same_function("A", "B", ["A", "B"])
    assert same_function("A^B", "A&!B | !A&B", ["A", "B"])


# MINIMAL SUM OF PRODUCTS

def brute_force_cost(count, minterms):
    primes = prime_implicants(minterms)
    wanted = set(minterms)
    for size in range(1, len(primes) + 1):
        costs = []
        for chosen in itertools.combinations(primes, size):
            covered = {minterm for bits, mask in chosen for minterm in wanted if (minterm & ~mask) == bits}
            if covered == wanted:
                costs.append(sum(literal_count(count, term) for term in chosen))
        if costs:
            return size, min(costs)


def cost_of(expression):
    products = expression.split(" | ")
    return len(products), sum(len(product.split("&")) for product in products)


def test_sop_is_minimal():
    generator = random.Random(11)
    for _ in range(60):
        count = generator.randint(2, 4)
        names = [f"I{index}" for index in range(count)]
        table = {row: generator.randint(0, 1) for row in itertools.product((0, 1), repeat=count)}
        minterms = [int("".join(map(str, row)), 2) for row, level in table.items() if level]
        expression = minimal_sop(names, table)
        assert all(evaluate_expression(expression, dict(zip(names, row))) == level for row, level in table.items())
        if 0 < len(minterms) < 2 ** count:
            assert cost_of(expression) == brute_force_cost(count, minterms)


def test_sop_six_inputs():
    generator = random.Random(5)
    names = [f"I{index}" for index in range(6)]
    for _ in range(20):
        table = {row: generator.randint(0, 1) for row in itertools.product((0, 1), repeat=6)}
        expression = minimal_sop(names, table)
        assert all(evaluate_expression(expression, dict(zip(names, row))) == level for row, level in table.items())


def test_sop_constants_and_order(derived):
    assert minimal_sop(["A", "B"], {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 0}) == "0"
    assert minimal_sop(["A", "B"], {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 1}) == "1"
    assert minimal_sop([], {(): 1}) == "1"
    assert derived["sg13g2_nand2_1"].functions == {"Y": "!A | !B"}
    assert derived["sg13g2_o21ai_1"].functions == {"Y": "!B1 | !A1&!A2"}
    assert cost_of(derived["sg13g2_a221oi_1"].functions["Y"]) == (4, 12)


# KIT DIFF

def test_diff_wrong_function(derived, kit):
    logic = derived["sg13g2_nand2_1"]
    messages = diff_against_kit(logic, {"Y": "!(A+B)"}, kit["sg13g2_nand2_1"]["arcs"])
    assert len(messages) == 1 and "function of Y" in messages[0]
    messages = diff_against_kit(logic, {}, kit["sg13g2_nand2_1"]["arcs"])
    assert messages == ["sg13g2_nand2_1: output Y has no function in the kit"]
    messages = diff_against_kit(logic, {"Y": "!(A*B)", "Q": "A"}, kit["sg13g2_nand2_1"]["arcs"])
    assert len(messages) == 1 and "Q" in messages[0]


def test_diff_missing_and_extra_arc(derived, kit):
    logic = derived["sg13g2_o21ai_1"]
    functions = kit["sg13g2_o21ai_1"]["functions"]
    arcs = kit["sg13g2_o21ai_1"]["arcs"]

    fewer = dataclasses.replace(logic, arcs=[arc for arc in logic.arcs if arc.input != "B1"])
    assert diff_against_kit(fewer, functions, arcs) == \
        ["sg13g2_o21ai_1: missing arc B1 -> Y (kit negative_unate)"]

    partial = {arc for arc in arcs if arc[0] != "A2"}
    assert diff_against_kit(logic, functions, partial) == \
        ["sg13g2_o21ai_1: extra arc A2 -> Y (negative_unate) not in the kit"]


def test_diff_swapped_sense_both_ways(derived):
    buffer = derived["sg13g2_buf_8"]
    assert diff_against_kit(buffer, {"X": "A"}, {("A", "X", "negative_unate")}) == \
        ["sg13g2_buf_8: arc A -> X is positive_unate, the kit has negative_unate"]
    inverter = derived["sg13g2_inv_1"]
    assert diff_against_kit(inverter, {"Y": "!A"}, {("A", "Y", "positive_unate")}) == \
        ["sg13g2_inv_1: arc A -> Y is negative_unate, the kit has positive_unate"]
    assert diff_against_kit(inverter, {"Y": "!A"}, {("A", "Y", "non_unate")}) == \
        ["sg13g2_inv_1: arc A -> Y is negative_unate, the kit has non_unate"]


def test_diff_non_unate_with_twins(derived):
    logic = derived["sg13g2_mux2_1"]
    functions = {"X": "(!S*A0)+(S*A1)"}
    plain = {("A0", "X", "positive_unate"), ("A1", "X", "positive_unate"), ("S", "X", "non_unate")}
    twins = plain | {("S", "X", "positive_unate"), ("S", "X", "negative_unate")}
    assert diff_against_kit(logic, functions, plain) == []
    assert diff_against_kit(logic, functions, twins) == []
    unate = (plain - {("S", "X", "non_unate")}) | {("S", "X", "positive_unate")}
    assert diff_against_kit(logic, functions, unate) == \
        ["sg13g2_mux2_1: arc S -> X is non_unate, the kit has positive_unate"]
    with pytest.raises(LogicError, match="unknown timing_sense"):
        diff_against_kit(logic, functions, plain | {("A0", "X", "rising_edge")})


# DISCOVER TEXT

def test_format_discover(derived, kit):
    logic = derived["sg13g2_mux2_1"]
    text = format_discover(logic)
    assert "function X = A0&!S | A1&S" in text
    assert "arc S -> X non_unate, 2 vectors" in text
    assert "  when !A0&A1 positive_unate" in text and "  when A0&!A1 negative_unate" in text
    assert "arcs 3, vectors 6" in text
    assert "kit when" not in text

    text = format_discover(logic, kit["sg13g2_mux2_1"]["whens"])
    assert text.count("kit when list") == 3
    assert "kit when list lacks 2 of 2: !A1&!S, A1&!S" in text
    assert text.count("kit when list has every vector") == 1


def test_format_discover_kit_whens(derived):
    logic = derived["sg13g2_a221oi_1"]
    whens = {("A1", "Y"): ["(A2 * B1 * !B2 * !C1)", "(A2 * !B1 * B2 * !C1)"]}
    text = format_discover(logic, whens)
    assert "kit when list lacks 1 of 3: A2&!B1&!B2&!C1" in text
    assert "kit when list lacks 9 of 9" in text

    inverter = format_discover(derived["sg13g2_inv_1"], {})
    assert "when (none) negative_unate" in inverter
    assert "kit when list has every vector" in inverter
    with pytest.raises(LogicError):
        format_discover(logic, {("A1", "Y"): ["(A2 * "]})


# THREE-STATE OUTPUTS

THREE_STATE = {"sg13g2_ebufn_2": ("A", "positive_unate"), "sg13g2_einvn_2": ("!A", "negative_unate")}


@pytest.mark.parametrize("cell", list(THREE_STATE))
def test_three_state_output_from_its_driven_and_floating_states(netlists, cell):
    function, sense = THREE_STATE[cell]
    logic = analyse(netlists["spice"][cell])
    assert logic.functions == {"Z": function}
    assert logic.three_state == {"Z": "TE_B"}
    assert logic.truth["Z"][(0, 1)] == "Z" and logic.truth["Z"][(1, 1)] == "Z"
    (arc,) = logic.arcs
    assert (arc.input, arc.output, arc.sense) == ("A", "Z", sense)
    assert [(vector.side, vector.when, vector.sdf_cond) for vector in arc.vectors] == \
        [((("TE_B", 0),), "!TE_B", "TE_B == 1'b0")]

    kinds = {state.timing_type: state for state in logic.state_arcs}
    assert set(kinds) == {"three_state_enable", "three_state_disable"}
    enable, disable = kinds["three_state_enable"], kinds["three_state_disable"]
    assert (enable.input, enable.sense, disable.input, disable.sense) == \
        ("TE_B", "negative_unate", "TE_B", "positive_unate")
    driven_one = 1 if function == "A" else 0
    # An enable times the driven level's own edge; a disable's cell_rise is 0 to Z and its cell_fall 1 to Z
    assert {vector.side: vector.edge for vector in enable.vectors} == \
        {(("A", driven_one),): "rise", (("A", 1 - driven_one),): "fall"}
    assert {vector.side: vector.edge for vector in disable.vectors} == \
        {(("A", driven_one),): "fall", (("A", 1 - driven_one),): "rise"}


def test_three_state_condition_and_sense_diff_with_the_kit(netlists):
    logic = analyse(netlists["spice"]["sg13g2_ebufn_2"])
    arcs = {("A", "Z", "positive_unate")}
    states = {("TE_B", "Z", "three_state_enable", "negative_unate"),
              ("TE_B", "Z", "three_state_disable", "positive_unate")}
    assert diff_against_kit(logic, {"Z": "A"}, arcs, {"Z": "TE_B"}, states) == []
    assert diff_against_kit(logic, {"Z": "A"}, arcs, {"Z": "!TE_B"}, states) == \
        ["sg13g2_ebufn_2: three_state of Z is 'TE_B', the kit has '!TE_B'"]
    assert diff_against_kit(logic, {"Z": "A"}, arcs, {}, states) == \
        ["sg13g2_ebufn_2: output Z floats when TE_B, and the kit has no three_state"]
    swapped = {("TE_B", "Z", "three_state_enable", "positive_unate"),
               ("TE_B", "Z", "three_state_disable", "negative_unate")}
    assert diff_against_kit(logic, {"Z": "A"}, arcs, {"Z": "TE_B"}, swapped) == [
        "sg13g2_ebufn_2: arc TE_B -> Z three_state_disable is positive_unate, the kit has negative_unate",
        "sg13g2_ebufn_2: arc TE_B -> Z three_state_enable is negative_unate, the kit has positive_unate"]
    assert diff_against_kit(logic, {"Z": "A"}, arcs, {"Z": "TE_B"}, set()) == [
        "sg13g2_ebufn_2: extra arc TE_B -> Z three_state_enable (negative_unate) not in the kit",
        "sg13g2_ebufn_2: extra arc TE_B -> Z three_state_disable (positive_unate) not in the kit"]
    # The function is compared on the driven states only, where the kit's A and our A agree
    assert diff_against_kit(logic, {"Z": "A&!TE_B"}, arcs, {"Z": "TE_B"}, states) == []
    assert diff_against_kit(logic, {"Z": "!A"}, arcs, {"Z": "TE_B"}, states) == \
        ["sg13g2_ebufn_2: function of Z is 'A', the kit has '!A'"]


def test_a_driven_output_against_a_kit_three_state(derived):
    assert diff_against_kit(derived["sg13g2_inv_1"], {"Y": "!A"}, {("A", "Y", "negative_unate")}, {"Y": "A"}) == \
        ["sg13g2_inv_1: the kit gives Y three_state 'A', and it never floats here"]


def test_three_state_discover_text(netlists):
    text = format_discover(analyse(netlists["spice"]["sg13g2_ebufn_2"]))
    assert "three_state Z = TE_B" in text
    assert "arc TE_B -> Z three_state_enable negative_unate, fall at !A, rise at A" in text
    assert "arc TE_B -> Z three_state_disable positive_unate, rise at !A, fall at A" in text


def test_dont_care_rows_shorten_the_sum_of_products():
    inputs = ["A", "B"]
    table = {(0, 0): 0, (1, 0): 1}
    assert minimal_sop(inputs, table) == "A&!B"
    assert minimal_sop(inputs, table, dont_care=[(0, 1), (1, 1)]) == "A"
    assert minimal_sop(inputs, {(1, 0): 1}, dont_care=[(0, 0), (0, 1), (1, 1)]) == "1"
    assert minimal_sop(inputs, {(0, 0): 0}, dont_care=[(0, 1), (1, 0), (1, 1)]) == "0"
