"""The runs of the sequential cells: a deck that starts from its stored state, checked against a
separately written deck that clocks the value in after a reset (sequential_reference), and a
run that starts from the wrong stored value, which must fail."""
import dataclasses
import os
from pathlib import Path

import pytest

import sequential_reference as reference
from utsens import kit
from utsens.characterize.sequential import quiet_start, storage_model
from utsens.characterize.timing import Measurer, arc_stimulus, render_circuit, run_stimuli
from utsens.discovery import logic, netlist
from utsens.spice.measure import RunError
from utsens.spice.pool import Pool

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOP = "sg13g2_dfrbp_1"


@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    with Pool(2, tmp_path_factory.mktemp("run"), None, PDK_ROOT) as running:
        yield running


@pytest.fixture(scope="module")
def flop():
    library = kit.KitLibrary.read(kit.liberty_path(kit.CORNERS["tt"]))
    subckt = netlist.parse(kit.spice_netlist())[FLOP]
    derived = logic.analyse(subckt)
    measurer = Measurer(FLOP, library.header, kit.CORNERS["tt"], render_circuit(FLOP, subckt, kit.CORNERS["tt"]),
                        subckt)
    (arc,) = [arc for arc in derived.sequential_arcs if (arc.input, arc.output) == ("CLK", "Q")]
    return subckt, derived, measurer, arc


def vector_of(arc, edge):
    (vector,) = [vector for vector in arc.vectors if vector.edge == edge]
    return vector


@pytest.fixture(scope="module")
def clock_to_q(pool, flop):
    _, _, measurer, arc = flop
    found = {}
    for edge in ("rise", "fall"):
        stimulus = arc_stimulus(arc, vector_of(arc, edge), edge, 18.6e-12, 1e-15)
        found[edge] = (run_stimuli(pool, measurer, [stimulus])[stimulus], reference.clock_to_q(18.6e-12, 1e-15, edge))
    return found


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_stored_state_gives_the_clock_to_q_delay_of_a_value_clocked_in(clock_to_q, edge):
    ours, theirs = clock_to_q[edge]
    assert abs(ours["delay"] / theirs["delay"] - 1) <= 0.01, (ours, theirs)


def test_the_two_edges_swapped_fail_that_comparison(clock_to_q):
    rise, fall = clock_to_q["rise"][0]["delay"], clock_to_q["fall"][0]["delay"]
    assert abs(rise / clock_to_q["fall"][1]["delay"] - 1) > 0.01
    assert abs(fall / clock_to_q["rise"][1]["delay"] - 1) > 0.01


def test_a_run_that_starts_from_the_wrong_stored_value_fails(pool, flop):
    _, _, measurer, arc = flop
    # Q should rise, but the deck sets the state that stores 1
    wrong = dataclasses.replace(vector_of(arc, "rise"), state=vector_of(arc, "fall").state)
    stimulus = arc_stimulus(arc, wrong, "rise", 18.6e-12, 1e-15)
    with pytest.raises(RunError, match="Q starts at .* before the edge, not at 0 V, so the stored state was not set"):
        run_stimuli(pool, measurer, [stimulus])


def test_a_run_without_its_state_is_refused(flop):
    _, _, measurer, arc = flop
    bare = dataclasses.replace(vector_of(arc, "rise"), state=())
    with pytest.raises(Exception, match="a rising_edge run needs the loop nodes' levels"):
        measurer.circuit_of(arc_stimulus(arc, bare, "rise", 18.6e-12, 1e-15))


def test_the_charge_start_has_every_loop_node_known(flop):
    subckt, derived, _, _ = flop
    vector, nodes = quiet_start(subckt, derived.storage, "D", 0)
    assert dict(vector)["D"] == 0 and dict(vector)["RESET_B"] == 1
    assert [node for node, _ in nodes] == list(derived.storage.loop_nodes)


def test_the_storage_model_carries_the_group():
    assert storage_model(None) is None
