import itertools
import os
from pathlib import Path

import pytest

from utsens import kit
from utsens.discovery import logic, netlist
from utsens.paths.design import Design, Instance, PathError
from utsens.paths.vectors import Vector, evaluate, sample, toggling
from utsens.paths.verilog import read_mapped

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CASES = Path(__file__).parent / "cases"
CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1")


@pytest.fixture(scope="module")
def logics():
    os.environ.setdefault("PDK_ROOT", PDK_ROOT)
    cells = netlist.parse(kit.spice_netlist())
    return {name: logic.analyse(cells[name]) for name in CELLS}


def nand(name, a, b, y):
    return Instance(name, "sg13g2_nand2_1", (("A", a), ("B", b), ("Y", y)))


def group_sizes(vectors):
    sizes = {}
    for vector in vectors:
        sizes[vector.input, vector.edge] = sizes.get((vector.input, vector.edge), 0) + 1
    return sizes


# READER

def test_reader_two_gates():
    design = read_mapped(CASES / "paths_two_gates.v")
    assert design.name == "two_gates"
    assert design.inputs == ["a", "b", "c"]
    assert design.outputs == ["y"]
    assert design.instances == [
        nand("_1_", "a", "b", "_0_"),
        Instance("_2_", "sg13g2_nor2_1", (("A", "_0_"), ("B", "c"), ("Y", "y"))),
    ]
    assert design.aliases == {}


def test_reader_takes_ports_in_header_order():
    design = read_mapped(CASES / "paths_two_gates_swapped.v")
    assert design.inputs == ["c", "b", "a"]
    assert design.outputs == ["y"]


def test_reader_expands_buses_as_declared():
    design = read_mapped(CASES / "paths_buses.v")
    assert design.inputs == ["a[1]", "a[0]", "s[0]", "s[1]"]
    assert design.outputs == ["y[3]", "y[2]", "y[1]", "y[0]", "z[1]", "z[0]"]
    assert design.instances == [
        Instance("_0_", "sg13g2_inv_1", (("A", "a[1]"), ("Y", "n[1]"))),
        nand("_1_", "a[0]", "s[1]", "n[0]"),
    ]
    assert design.aliases == {"y[3]": "0", "y[2]": "1", "y[1]": "n[1]", "y[0]": "s[0]",
                              "z[1]": "n[1]", "z[0]": "n[0]"}


@pytest.mark.parametrize("case, line, words", [
    ("paths_second_module.v", 12, "second module"),
    ("paths_positional.v", 7, "by position"),
    ("paths_concatenation.v", 9, "concatenation"),
    ("paths_unknown_statement.v", 7, "unsupported statement 'always'"),
    ("paths_unterminated.v", 7, "not closed by ';'"),
    ("paths_instance_unterminated.v", 8, "instance _1_ is not closed by ';'"),
    ("paths_undeclared_net.v", 9, "net q is not declared"),
    ("paths_part_select.v", 7, "part select"),
    ("paths_bit_range.v", 8, "a[4] is outside [3:0]"),
    ("paths_no_endmodule.v", 2, "no endmodule"),
    ("paths_open_comment.v", 7, "never closed"),
    ("paths_undeclared_port.v", 2, "port b has no input or output"),
    ("paths_wide_constant.v", 5, "not a single bit"),
])
def test_reader_refuses_garbled(case, line, words):
    first = (CASES / case).read_text().splitlines()[0]
    assert first.startswith("// Garbled:")
    with pytest.raises(PathError) as error:
        read_mapped(CASES / case)
    assert f"{case}:{line}: " in str(error.value)
    assert words in str(error.value)


def test_reader_refuses_missing_file(tmp_path):
    with pytest.raises(PathError, match=r"absent\.v:0: cannot read"):
        read_mapped(tmp_path / "absent.v")


# EVALUATION

def test_evaluate_two_gates_truth_table(logics):
    design = read_mapped(CASES / "paths_two_gates.v")
    # a b c : _0_ y
    table = [
        (0, 0, 0, 1, 0),
        (0, 0, 1, 1, 0),
        (0, 1, 0, 1, 0),
        (0, 1, 1, 1, 0),
        (1, 0, 0, 1, 0),
        (1, 0, 1, 1, 0),
        (1, 1, 0, 0, 1),
        (1, 1, 1, 0, 0),
    ]
    for a, b, c, inner, y in table:
        assert evaluate(design, logics, {"a": a, "b": b, "c": c}) == {"a": a, "b": b, "c": c, "_0_": inner, "y": y}


def test_evaluate_follows_assigns(logics):
    design = read_mapped(CASES / "paths_buses.v")
    nets = evaluate(design, logics, {"a[1]": 1, "a[0]": 1, "s[0]": 0, "s[1]": 1})
    assert [nets[net] for net in design.outputs] == [0, 1, 0, 0, 0, 0]
    nets = evaluate(design, logics, {"a[1]": 0, "a[0]": 1, "s[0]": 1, "s[1]": 0})
    assert [nets[net] for net in design.outputs] == [0, 1, 1, 1, 1, 1]


def test_evaluate_refuses_loop(logics):
    latch = Design("latch", ["s", "r"], ["q"], [nand("_0_", "s", "p", "q"), nand("_1_", "r", "q", "p")])
    with pytest.raises(PathError, match="combinational loop through instance _0_, instance _1_"):
        evaluate(latch, logics, {"s": 1, "r": 1})


def test_evaluate_refuses_undriven_net(logics):
    design = Design("open", ["a"], ["y"], [nand("_0_", "a", "floating", "y")])
    with pytest.raises(PathError, match="net floating read by instance _0_ has no driver"):
        evaluate(design, logics, {"a": 1})


@pytest.mark.parametrize("instances, aliases, words", [
    ([nand("_0_", "a", "b", "y"), nand("_1_", "a", "b", "y")], {}, "y is driven by both instance _0_ and instance _1_"),
    ([nand("_0_", "a", "b", "y")], {"a": "1"}, "a is driven by both primary input and assign a"),
    ([Instance("_0_", "sg13g2_xor2_1", (("A", "a"), ("B", "b"), ("X", "y")))], {}, "no logic for cell sg13g2_xor2_1"),
    ([Instance("_0_", "sg13g2_inv_1", (("A", "a"), ("B", "b"), ("Y", "y")))], {}, "sg13g2_inv_1 has no pin B"),
    ([Instance("_0_", "sg13g2_nand2_1", (("A", "a"), ("Y", "y")))], {}, "input B of sg13g2_nand2_1 is not connected"),
    ([], {}, "output y has no driver"),
])
def test_evaluate_refuses_bad_connections(logics, instances, aliases, words):
    design = Design("bad", ["a", "b"], ["y"], instances, aliases)
    with pytest.raises(PathError, match=words):
        evaluate(design, logics, {"a": 0, "b": 0})


def test_evaluate_refuses_partial_assignment(logics):
    design = read_mapped(CASES / "paths_two_gates.v")
    with pytest.raises(PathError, match="no value for input c"):
        evaluate(design, logics, {"a": 1, "b": 1})
    with pytest.raises(PathError, match="not 0 or 1"):
        evaluate(design, logics, {"a": 1, "b": 1, "c": 2})


# TOGGLING

def test_toggling_drops_the_blocked_vector_in_both_input_orders(logics):
    # y = a.b.!c, so c = 1 blocks a and b, and c passes only at a = b = 1
    forward = toggling(read_mapped(CASES / "paths_two_gates.v"), logics)
    assert forward == [
        Vector("a", "rise", (("b", 1), ("c", 0)), (("y", "rise"),)),
        Vector("a", "fall", (("b", 1), ("c", 0)), (("y", "fall"),)),
        Vector("b", "rise", (("a", 1), ("c", 0)), (("y", "rise"),)),
        Vector("b", "fall", (("a", 1), ("c", 0)), (("y", "fall"),)),
        Vector("c", "rise", (("a", 1), ("b", 1)), (("y", "fall"),)),
        Vector("c", "fall", (("a", 1), ("b", 1)), (("y", "rise"),)),
    ]

    swapped = toggling(read_mapped(CASES / "paths_two_gates_swapped.v"), logics)
    assert swapped == [
        Vector("c", "rise", (("b", 1), ("a", 1)), (("y", "fall"),)),
        Vector("c", "fall", (("b", 1), ("a", 1)), (("y", "rise"),)),
        Vector("b", "rise", (("c", 0), ("a", 1)), (("y", "rise"),)),
        Vector("b", "fall", (("c", 0), ("a", 1)), (("y", "fall"),)),
        Vector("a", "rise", (("c", 0), ("b", 1)), (("y", "rise"),)),
        Vector("a", "fall", (("c", 0), ("b", 1)), (("y", "fall"),)),
    ]

    for vectors in (forward, swapped):
        blocked = [vector for vector in vectors if vector.input == "a" and ("c", 1) in vector.side]
        assert blocked == []


def test_toggling_counts_side_inputs_in_binary(logics):
    design = read_mapped(CASES / "paths_buses.v")
    vectors = toggling(design, logics)

    # s[1] passes the NAND2 only at a[0] = 1
    rises = [vector.side for vector in vectors if (vector.input, vector.edge) == ("s[1]", "rise")]
    sides = [(("a[1]", high), ("a[0]", 1), ("s[0]", low)) for high in (0, 1) for low in (0, 1)]
    assert rises == sides
    edges = {vector.outputs for vector in vectors if vector.input == "s[1]"}
    assert edges == {(("z[0]", "fall"),), (("z[0]", "rise"),)}

    # a[1] reaches y[1] and z[1] through the same inverter
    falls = [vector for vector in vectors if (vector.input, vector.edge) == ("a[1]", "fall")]
    assert len(falls) == 8
    assert {vector.outputs for vector in falls} == {(("y[1]", "rise"), ("z[1]", "rise"))}

    assert list(group_sizes(vectors).items()) == [
        (("a[1]", "rise"), 8), (("a[1]", "fall"), 8), (("a[0]", "rise"), 4), (("a[0]", "fall"), 4),
        (("s[0]", "rise"), 8), (("s[0]", "fall"), 8), (("s[1]", "rise"), 4), (("s[1]", "fall"), 4)]


def test_toggling_agrees_with_evaluate(logics):
    design = read_mapped(CASES / "paths_buses.v")
    for vector in toggling(design, logics):
        values = dict(vector.side)
        values[vector.input] = 0 if vector.edge == "rise" else 1
        before = evaluate(design, logics, values)
        values[vector.input] ^= 1
        after = evaluate(design, logics, values)
        changed = tuple((net, "rise" if after[net] else "fall") for net in design.outputs if before[net] != after[net])
        assert vector.outputs == changed


# SAMPLING

def made_up(sizes):
    """Vectors in (input, edge) groups of the given sizes."""
    groups = list(itertools.product(("a", "b", "c"), ("rise", "fall")))[:len(sizes)]
    return [Vector(input, edge, (("k", index),), (("y", edge),))
            for (input, edge), size in zip(groups, sizes) for index in range(size)]


def counts(vectors):
    return list(group_sizes(vectors).values())


def test_sample_keeps_all_when_few():
    vectors = made_up([3, 4, 5])
    assert sample(vectors, 12, 1) == vectors
    assert sample(vectors, 13, 1) == vectors


def test_sample_draws_exactly_count_in_order():
    vectors = made_up([3, 4, 5])
    drawn = sample(vectors, 11, 1)
    assert len(drawn) == 11
    assert drawn == [vector for vector in vectors if vector in drawn]


def test_sample_is_fixed_by_its_seed():
    vectors = made_up([40, 40, 40, 40])
    assert sample(vectors, 10, 7) == sample(vectors, 10, 7)
    assert sample(vectors, 10, 7) != sample(vectors, 10, 8)


def test_sample_shares_count_across_groups():
    assert counts(sample(made_up([10, 10, 10, 10]), 6, 1)) == [2, 2, 1, 1]
    assert counts(sample(made_up([10, 10, 10, 10]), 4, 1)) == [1, 1, 1, 1]


def test_sample_passes_on_the_share_of_a_small_group():
    assert counts(sample(made_up([1, 5, 20]), 9, 1)) == [1, 4, 4]
    assert counts(sample(made_up([1, 2, 20]), 9, 1)) == [1, 2, 6]


def test_sample_refuses_too_small_a_count():
    vectors = made_up([3, 4, 5])
    with pytest.raises(PathError, match="below 1"):
        sample(vectors, 0, 1)
    with pytest.raises(PathError, match="below the 3"):
        sample(vectors, 2, 1)
    assert counts(sample(vectors, 3, 1)) == [1, 1, 1]
