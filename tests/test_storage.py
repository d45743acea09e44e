"""Sequential cells from sequences of input vectors: the evaluator that keeps the loops' levels,
the storage group, the arcs, and their comparison with the kit."""
import dataclasses
from pathlib import Path

import pytest

from utsens import kit
from utsens.discovery import logic, netlist, storage, switch
from utsens.discovery.logic import LogicError, analyse, format_discover, storage_messages
from utsens.discovery.storage import StorageError, run_sequence

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def cells():
    return netlist.parse(kit.spice_netlist())


@pytest.fixture(scope="module")
def library():
    return kit.KitLibrary.read(kit.liberty_path(kit.CORNERS["tt"]))


def outputs(subckt, sequence, start=None):
    return [levels[subckt.outputs[0]] for levels in run_sequence(subckt, sequence, start)]


# THE SEQUENCE EVALUATOR

def test_a_latch_follows_its_data_while_open_and_holds_through_its_closed_level(cells):
    latch = cells["sg13g2_dlhq_1"]
    sequence = [{"D": 1, "GATE": 1}, {"D": 0, "GATE": 1}, {"D": 1, "GATE": 1}, {"D": 1, "GATE": 0},
                {"D": 0, "GATE": 0}, {"D": 1, "GATE": 0}, {"D": 0, "GATE": 0}]
    assert outputs(latch, sequence) == [1, 0, 1, 1, 1, 1, 1]
    # the same closed level holds a stored 0 as well
    sequence = [{"D": 0, "GATE": 1}, {"D": 0, "GATE": 0}, {"D": 1, "GATE": 0}]
    assert outputs(latch, sequence) == [0, 0, 0]


def test_a_flip_flop_changes_only_at_the_rising_clock_edge(cells):
    flop = cells["sg13g2_dfrbp_1"]
    reset = {"CLK": 0, "D": 0, "RESET_B": 0}
    sequence = [reset, {"CLK": 0, "D": 0, "RESET_B": 1}, {"CLK": 0, "D": 1, "RESET_B": 1},
                {"CLK": 1, "D": 1, "RESET_B": 1}, {"CLK": 1, "D": 0, "RESET_B": 1},
                {"CLK": 0, "D": 0, "RESET_B": 1}, {"CLK": 1, "D": 0, "RESET_B": 1},
                {"CLK": 0, "D": 0, "RESET_B": 1}, {"CLK": 0, "D": 1, "RESET_B": 1}]
    # D moves while the clock is low or high and Q follows only at each rise
    assert outputs(flop, sequence) == [0, 0, 0, 1, 1, 1, 0, 0, 0]


def test_an_unknown_start_stays_unknown_until_the_loops_are_set(cells):
    flop = cells["sg13g2_dfrbp_1"]
    assert outputs(flop, [{"CLK": 0, "D": 1, "RESET_B": 1}]) == ["X"]


def test_a_loop_that_does_not_settle_in_the_pass_limit_is_refused():
    ring = netlist.read_cell(CASES / "ring_cell.sp", "ring_cell")
    with pytest.raises(switch.SwitchError, match="ring_cell does not settle in 4 passes"):
        run_sequence(ring, [{"EN": 0}, {"EN": 1}])
    # analyse names the unknown output and the sequential walk that failed too
    with pytest.raises(LogicError, match="output Y is X .* and as a sequential cell: .*does not settle"):
        analyse(ring)


@pytest.mark.parametrize("step", [{"D": 1}, {"D": 1, "GATE": 2}, {"D": 1, "GATE": True}, ["D", "GATE"],
                                  {"D": 1, "GATE": 1, "Q": 0}])
def test_a_garbled_sequence_fails(cells, step):
    with pytest.raises(StorageError, match="step 2 of the sequence"):
        run_sequence(cells["sg13g2_dlhq_1"], [{"D": 1, "GATE": 1}, step])


# STORAGE

def test_the_flip_flop_storage_from_sequences(cells):
    found = analyse(cells["sg13g2_dfrbp_1"])
    group = found.storage
    assert (group.kind, group.clock, group.data, group.clear, group.preset) == ("ff", "CLK", "D", "!RESET_B", None)
    assert found.functions == {"Q": "IQ", "Q_N": "IQN"}
    assert found.arcs == []
    kinds = {(arc.input, arc.output): (arc.timing_type, arc.sense) for arc in found.sequential_arcs}
    assert kinds == {("CLK", "Q"): ("rising_edge", "non_unate"), ("CLK", "Q_N"): ("rising_edge", "non_unate"),
                     ("RESET_B", "Q"): ("clear", "positive_unate"), ("RESET_B", "Q_N"): ("preset", "negative_unate")}
    (clock_q,) = [arc for arc in found.sequential_arcs if (arc.input, arc.output) == ("CLK", "Q")]
    assert [(vector.when, vector.edge, vector.pin_edge) for vector in clock_q.vectors] == \
        [("!D&RESET_B", "fall", "rise"), ("D&RESET_B", "rise", "rise")]
    # every state names the level of each loop node that a deck sets
    assert all(len(vector.state) == len(group.loop_nodes) for vector in clock_q.vectors)
    assert found.constraints == {("D", "CLK", "setup_rising"), ("D", "CLK", "hold_rising"),
                                 ("RESET_B", "CLK", "recovery_rising"), ("RESET_B", "CLK", "removal_rising"),
                                 ("CLK", "CLK", "min_pulse_width"), ("RESET_B", "RESET_B", "min_pulse_width")}


def test_the_latch_storage_from_sequences(cells):
    found = analyse(cells["sg13g2_dlhq_1"])
    group = found.storage
    assert (group.kind, group.clock, group.data, group.clear, group.preset) == ("latch", "GATE", "D", None, None)
    (through,) = found.arcs
    assert (through.input, through.output, through.sense, [vector.when for vector in through.vectors]) == \
        ("D", "Q", "positive_unate", ["GATE"])
    (opens,) = found.sequential_arcs
    assert (opens.input, opens.timing_type, [vector.edge for vector in opens.vectors]) == \
        ("GATE", "rising_edge", ["fall", "rise"])
    assert found.constraints == {("D", "GATE", "setup_falling"), ("D", "GATE", "hold_falling"),
                                 ("GATE", "GATE", "min_pulse_width")}


def test_an_active_low_enable_and_a_clear_on_a_latch(cells):
    # sg13g2_dllr_1 is not in the library; its storage is derived the same way
    group = analyse(cells["sg13g2_dllr_1"]).storage
    assert (group.kind, group.clock, group.data, group.clear) == ("latch", "!GATE_N", "D", "!RESET_B")


@pytest.mark.parametrize("left_out, table", [
    (lambda vector: vector["RESET_B"] == 1, "setup_rising fall_constraint of D on CLK"),
    (lambda vector: vector["RESET_B"] == 0 and vector["CLK"] == 0, "recovery_rising rise_constraint of RESET_B on CLK"),
], ids=["setup", "recovery"])
def test_a_table_with_no_qualifying_state_fails(cells, monkeypatch, left_out, table):
    # the walk is left without the states that every such table of the flip-flop starts from
    flop = cells["sg13g2_dfrbp_1"]
    found = storage.derive(flop)
    states, paths = storage.walk(flop)
    states = {state: levels for state, levels in states.items() if not left_out(state.inputs())}
    monkeypatch.setattr(storage, "walk", lambda subckt, held=None: (states, paths))
    with pytest.raises(StorageError, match=f"sg13g2_dfrbp_1: no reachable state qualifies for the {table}"):
        storage.constraint_cases(flop, found)


def test_a_pulse_that_leaves_the_output_where_it_was_is_no_table(cells):
    flop = cells["sg13g2_dfrbp_1"]
    found = storage.derive(flop)
    cases = storage.constraint_cases(flop, found)
    widths = {(case.pin, case.edge) for case in cases if case.timing_type == "min_pulse_width"}
    assert widths == {("CLK", "fall"), ("CLK", "rise"), ("RESET_B", "fall")}
    # with no state at all, a pulse width is dropped where a setup fails
    pulse = (("CLK", 1), ("CLK", 0))
    assert storage._case(flop, found, ({}, {}), "CLK", "CLK", "min_pulse_width", "rise", pulse, {"CLK": 0}, ()) is None


def test_a_pulse_width_protects_both_stored_values_and_a_setup_one_state_through_each_history(cells):
    flop = cells["sg13g2_dfrbp_1"]
    found = storage.derive(flop)
    cases = {(case.timing_type, case.pin, case.edge): case for case in storage.constraint_cases(flop, found)}

    # the clock's low pulse stores the data, which may be either value
    low = cases[("min_pulse_width", "CLK", "fall")]
    states = storage.protected_states(flop, found, low)
    assert states[0] == low and low.level == 1
    assert {state.level for state in states} == {0, 1}
    assert {dict(state.inputs)["D"] for state in states} == {0, 1}
    assert len(set(states)) == len(states)
    assert all(len(state.state) == len(found.loop_nodes) and state.timed is not None for state in states)

    # the reset's low pulse clears whatever the clock and data hold
    reset = storage.protected_states(flop, found, cases[("min_pulse_width", "RESET_B", "fall")])
    assert {state.level for state in reset} == {0}
    assert {(dict(state.inputs)["CLK"], dict(state.inputs)["D"]) for state in reset} == {(0, 0), (0, 1), (1, 0), (1, 1)}

    # D rising from 0 to the 1 the clock edge stores: D fallen one vector before, or 0 since the DC point
    setup = cases[("setup_rising", "D", "rise")]
    moved, still = storage.protected_states(flop, found, setup)
    assert moved == setup and moved.history == setup.histories[0]
    assert still.history == setup.histories[1] == (
        (("CLK", 0), ("D", 0), ("RESET_B", 0)), (("CLK", 0), ("D", 0), ("RESET_B", 1)))
    assert (still.inputs, still.state, still.events, still.level) == (moved.inputs, moved.state, moved.events, 1)


# HISTORIES
def described(history):
    return [storage.describe(vector) for vector in history]


def test_each_setup_and_hold_has_its_pin_moved_one_vector_before_and_still_since_the_dc_point(cells):
    latch = cells["sg13g2_dlhq_1"]
    cases = {(case.timing_type, case.edge): case for case in storage.constraint_cases(latch, storage.derive(latch))}
    for kind in ("setup_falling", "hold_falling"):
        assert [described(history) for history in cases[(kind, "fall")].histories] == [
            ["D=0 GATE=1", "D=1 GATE=1"], ["D=1 GATE=1"]]
        assert [described(history) for history in cases[(kind, "rise")].histories] == [
            ["D=1 GATE=1", "D=0 GATE=1"], ["D=0 GATE=1"]]
    assert len(cases[("min_pulse_width", "rise")].histories) == 1

    flop = cells["sg13g2_dfrbp_1"]
    cases = {(case.timing_type, case.edge): case for case in storage.constraint_cases(flop, storage.derive(flop))}
    assert [described(history) for history in cases[("recovery_rising", "rise")].histories] == [
        ["CLK=0 D=1 RESET_B=0", "CLK=0 D=1 RESET_B=1", "CLK=0 D=1 RESET_B=0"], ["CLK=0 D=1 RESET_B=0"]]
    # no change of D alone gives the loaded 1 that D falls from, so only the walk's path stands, D still on it
    (only,) = cases[("setup_rising", "fall")].histories
    assert described(only) == ["CLK=0 D=1 RESET_B=0", "CLK=0 D=1 RESET_B=1", "CLK=1 D=1 RESET_B=1",
                                "CLK=0 D=1 RESET_B=1"]


def test_a_held_walk_never_moves_its_pin(cells):
    flop = cells["sg13g2_dfrbp_1"]
    states, paths = storage.walk(flop, {"D": 1})
    assert states and all(dict(vector)["D"] == 1 for path in paths.values() for vector in path)
    assert len(states) < len(storage.walk(flop)[0])


def test_a_floating_node_is_alike_to_either_level_and_a_driven_one_only_to_its_own():
    vector = (("D", 1), ("GATE", 1))
    state = storage.State(vector, (("Q", 1), ("net9", 0)))
    assert storage.alike(storage.State(vector, (("Q", 1), ("net9", "Z"))), state)
    assert storage.alike(state, storage.State(vector, (("Q", 1), ("net9", "Z"))))
    assert not storage.alike(storage.State(vector, (("Q", 1), ("net9", 1))), state)
    assert not storage.alike(storage.State(vector, (("Q", 0), ("net9", 0))), state)
    assert not storage.alike(storage.State((("D", 0), ("GATE", 1)), state.nodes), state)
    assert not storage.alike(storage.State(vector, (("Q", 1), ("net8", 0))), state)
    with pytest.raises(ValueError):
        storage.alike(storage.State(vector, (("Q", 1),)), state)


def test_a_cell_with_no_loop_stores_nothing(cells):
    with pytest.raises(StorageError, match="sg13g2_inv_1 has no loop"):
        storage.derive(cells["sg13g2_inv_1"])


# AGAINST THE KIT

@pytest.mark.parametrize("cell", ["sg13g2_dfrbp_1", "sg13g2_dlhq_1"])
def test_the_derived_storage_matches_the_kit(cells, library, cell):
    found = analyse(cells[cell])
    assert storage_messages(found, library.cell(cell)) == []
    assert logic.diff_against_kit(found, library.cell(cell).functions, library.cell(cell).default_arcs()) == []


def test_each_difference_from_the_kit_is_named(cells, library):
    found = analyse(cells["sg13g2_dfrbp_1"])
    kit_cell = library.cell("sg13g2_dfrbp_1")
    wrong = dataclasses.replace(found.storage, clock="!CLK", data="!D", clear=None, preset="!RESET_B")
    messages = storage_messages(dataclasses.replace(found, storage=wrong), kit_cell)
    assert messages[:4] == ["sg13g2_dfrbp_1: clocked_on is '!CLK', the kit has 'CLK'",
                            "sg13g2_dfrbp_1: next_state is '!D', the kit has 'D'",
                            "sg13g2_dfrbp_1: clear is None, the kit has '!RESET_B'",
                            "sg13g2_dfrbp_1: preset is '!RESET_B', the kit has None"]
    latch = dataclasses.replace(found.storage, kind="latch")
    assert storage_messages(dataclasses.replace(found, storage=latch), kit_cell) == \
        ["sg13g2_dfrbp_1: the derived cell is a latch, the kit has a ff"]
    fewer = dataclasses.replace(found, sequential_arcs=found.sequential_arcs[1:],
                                constraints=found.constraints - {("D", "CLK", "setup_rising")})
    messages = storage_messages(fewer, kit_cell)
    assert "sg13g2_dfrbp_1: missing arc CLK -> Q rising_edge (kit non_unate)" in messages
    assert "sg13g2_dfrbp_1: missing constraint setup_rising of D on CLK" in messages
    assert storage_messages(dataclasses.replace(found, storage=None), kit_cell) == \
        ["sg13g2_dfrbp_1: the kit has a ff group, and the derived cell stores nothing"]


def test_discover_prints_the_storage_group(cells):
    text = format_discover(analyse(cells["sg13g2_dfrbp_1"]))
    assert "ff (IQ, IQN): clocked_on CLK, next_state D, clear !RESET_B" in text
    assert "arc RESET_B -> Q clear positive_unate, fall at !CLK&!D, fall at !CLK&D, fall at CLK&!D, fall at CLK&D" \
        in text
    assert "constraint setup_rising of D on CLK" in text
