"""The three-state measures: the disable's held-output current on a synthetic cell whose
current is known in closed form, and the product's disable delay and driver-off capacitance of
sg13g2_ebufn_2 and sg13g2_einvn_2 against the second simulation of three_state_reference."""
import dataclasses
import os
from pathlib import Path
from types import SimpleNamespace

import pytest

import three_state_reference as reference
from utsens import kit
from utsens.characterize.three_state import OffCapacitance, driven_circuit, floating_states, largest, \
    off_job, off_value, output_capacitances
from utsens.characterize.timing import DISABLE, RAMP_START, Measurer, Stimulus, render_circuit, run_stimuli
from utsens.discovery import logic, netlist
from utsens.spice.measure import RunError
from utsens.spice.pool import Pool

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
HEADER = SimpleNamespace(slew_lower_rise=20.0, slew_upper_rise=80.0, slew_lower_fall=20.0, slew_upper_fall=80.0,
                         slew_derate=1.0, input_threshold_rise=50.0, input_threshold_fall=50.0,
                         output_threshold_rise=50.0, output_threshold_fall=50.0)
CORNER = SimpleNamespace(vdd=1.2, name="tt")
CELLS = ("sg13g2_ebufn_2", "sg13g2_einvn_2")
SLEW = 60e-12            # a 100 ps ramp on 20/80 thresholds, crossing 50% at 60 ps
THRESHOLD_TIME = RAMP_START + 50e-12


@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    with Pool(2, tmp_path_factory.mktemp("run"), None, PDK_ROOT) as running:
        yield running


# THE HELD-OUTPUT CURRENT, ON A SYNTHETIC CELL

def synthetic(start, end, share, sign=1.0):
    """A "cell" that draws sign * 100 uA from its output until start, then falls linearly to
    share of it at end; the disable's hold source carries that current."""
    current = sign * 100e-6
    return Measurer("synthetic", HEADER, CORNER, "\n".join([
        "* synthetic three-state cell",
        "v_a A 0 pwl(0 0 1 0)",
        "v_te_b TE_B 0 pwl(0 0 1 0)",
        "c_z Z 0 1f",
        f"i_cell Z 0 pwl(0 {current:g} {start:g} {current:g} {end:g} {share * current:g})",
        ".end"]) + "\n", SimpleNamespace(inputs=["A", "TE_B"], outputs=["Z"]))


def disable(edge, load=1e-15):
    return Stimulus("TE_B", "rise", (("A", 0),), "Z", edge, SLEW, load, (), DISABLE)


def crossing(start, end, share):
    """The time the linear fall from 1 to share passes 0.1, in closed form."""
    return start + (end - start) * (1 - 0.1) / (1 - share)


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_current_that_falls_just_inside_the_share_is_timed_where_it_passes(pool, sign, edge):
    start, end = THRESHOLD_TIME, THRESHOLD_TIME + 100e-12
    measurer = synthetic(start, end, 0.095, sign)
    values = run_stimuli(pool, measurer, [disable(edge)])[disable(edge)]
    assert values["delay"] == pytest.approx(crossing(start, end, 0.095) - THRESHOLD_TIME, abs=0.2e-12)
    assert values["before"] == pytest.approx(-sign * 100e-6, rel=1e-6)


def test_a_current_that_stops_just_past_the_share_is_no_disable(pool):
    measurer = synthetic(THRESHOLD_TIME, THRESHOLD_TIME + 100e-12, 0.105)
    with pytest.raises(RunError, match="never crossed"):
        run_stimuli(pool, measurer, [disable("rise")])


def test_a_current_that_never_falls_is_no_disable(pool):
    measurer = synthetic(THRESHOLD_TIME, THRESHOLD_TIME + 100e-12, 1.0)
    with pytest.raises(RunError, match="never crossed"):
        run_stimuli(pool, measurer, [disable("fall")])


def test_an_output_that_draws_nothing_before_the_edge_is_no_driven_output(pool):
    measurer = synthetic(THRESHOLD_TIME, THRESHOLD_TIME + 100e-12, 0.0, sign=0.005)
    with pytest.raises(RunError, match="less than the 1e-06 A of a driven output"):
        run_stimuli(pool, measurer, [disable("rise")])


def test_a_current_gone_before_the_input_threshold_is_refused(pool):
    measurer = synthetic(RAMP_START, RAMP_START + 20e-12, 0.0)
    with pytest.raises(RunError, match="before the input's threshold"):
        run_stimuli(pool, measurer, [disable("rise")])


def test_the_disable_window_does_not_grow_with_the_load():
    measurer = synthetic(THRESHOLD_TIME, THRESHOLD_TIME + 100e-12, 0.0)
    assert measurer.window(disable("rise", 1e-15)) == measurer.window(disable("rise", 600e-15))
    combinational = Stimulus("A", "rise", (("TE_B", 0),), "Z", "rise", SLEW, 600e-15)
    assert measurer.window(combinational) > measurer.window(disable("rise", 600e-15))


# THE PRODUCT AGAINST THE SECOND SIMULATION

@pytest.fixture(scope="module")
def kit_cells():
    library = kit.KitLibrary.read(kit.liberty_path(kit.CORNERS["tt"]))
    subckts = netlist.parse(kit.spice_netlist())
    found = {}
    for cell in CELLS:
        derived = logic.analyse(subckts[cell])
        measurer = Measurer(cell, library.header, kit.CORNERS["tt"],
                            render_circuit(cell, subckts[cell], kit.CORNERS["tt"]), subckts[cell])
        found[cell] = (derived, measurer, library.cell(cell))
    return found


def product_disable(pool, found, cell, slew):
    """The product's disable delay of each table at the slew and the smallest load."""
    derived, measurer, kit_cell = found[cell]
    (arc,) = [arc for arc in derived.state_arcs if arc.timing_type == DISABLE]
    delays = {}
    for vector in arc.vectors:
        load = kit_cell.indices("Z", vector.edge)[1][0]
        stimulus = Stimulus(arc.input, "rise", vector.side, "Z", vector.edge, slew, load, (), DISABLE)
        delays[vector.edge] = run_stimuli(pool, measurer, [stimulus])[stimulus]["delay"]
    return delays


def within(ours, theirs, percent, seconds=0.0):
    return abs(ours - theirs) <= max(percent / 100 * abs(theirs), seconds)


@pytest.fixture(scope="module")
def disables(pool, kit_cells):
    return {cell: (product_disable(pool, kit_cells, cell, 18.6e-12), reference.disable_delays(cell, 18.6e-12))
            for cell in CELLS}


@pytest.mark.parametrize("cell", CELLS)
def test_the_disable_agrees_with_a_separately_written_deck_on_each_edge(disables, cell):
    ours, theirs = disables[cell]
    for edge in ("rise", "fall"):
        assert within(ours[edge], theirs[edge], 5, 2e-12), (edge, ours, theirs)


@pytest.mark.parametrize("cell", CELLS)
def test_the_disable_edges_swapped_fail_that_comparison(disables, cell):
    ours, theirs = disables[cell]
    assert not within(ours["rise"], theirs["fall"], 5, 2e-12)
    assert not within(ours["fall"], theirs["rise"], 5, 2e-12)


@pytest.mark.parametrize("cell", CELLS)
def test_one_to_z_is_faster_than_zero_to_z(disables, cell):
    # The pull-up's series device is gated by TE_B itself, the pull-down's through an inverter
    ours, _ = disables[cell]
    assert ours["fall"] < ours["rise"]


@pytest.fixture(scope="module")
def off(pool, kit_cells):
    found = {}
    for cell in CELLS:
        derived, measurer, kit_cell = kit_cells[cell]
        slews, _ = kit_cell.indices("Z", "rise")
        ours = output_capacitances(pool, measurer, derived, "Z", slews)
        theirs = {(state, edge): reference.z_capacitance(cell, dict(state)["A"], edge)
                  for state, edge in ours.states}
        found[cell] = (ours, theirs)
    return found


def written_against_current(ours, theirs, edge, other=None):
    """Our written edge against the constant-current figure of other (default: the same edge),
    each the largest over the floating states, as a signed share."""
    current = largest(theirs, other or edge)
    return getattr(ours, edge) / current - 1


# ebufn_2's fall with A high (the pull-up's series node following Z) charges 4.2% more over
# the ramp and 1 ns than over the constant current's swing; the bound is the specification's 4%.
FALL_MISS = pytest.mark.xfail(strict=True, reason="listed miss: the fall capacitance with the driver off is 4.2% "
                              "above the 10 uA constant-current figure (bound 4%), doc/method.md")


@pytest.mark.parametrize("cell,edge", [(cell, "rise") for cell in CELLS]
                         + [pytest.param(cell, "fall", marks=FALL_MISS) for cell in CELLS])
def test_each_edge_of_the_output_capacitance_agrees_with_a_constant_current(off, cell, edge):
    ours, theirs = off[cell]
    assert abs(written_against_current(ours, theirs, edge)) <= 0.04


@pytest.mark.parametrize("cell", CELLS)
def test_the_output_capacitance_edges_swapped_fail_that_comparison(off, cell):
    ours, theirs = off[cell]
    assert abs(written_against_current(ours, theirs, "rise", "fall")) > 0.04
    assert abs(written_against_current(ours, theirs, "fall", "rise")) > 0.04


def test_the_output_capacitance_taken_with_the_driver_on_differs_by_more_than_a_tenth(pool, kit_cells):
    derived, measurer, _ = kit_cells["sg13g2_ebufn_2"]
    slew = 329.4e-12
    on = [(("A", 1), ("TE_B", 0)), (("A", 0), ("TE_B", 0))]
    jobs = [off_job(measurer, "Z", state, edge, slew) for state in on for edge in ("rise", "fall")]
    outcomes = pool.run(jobs)
    ours = output_capacitances(pool, measurer, derived, "Z", [slew])
    for outcome, (state, edge) in zip(outcomes, [(state, edge) for state in on for edge in ("rise", "fall")]):
        charge = outcome.values["charge"]
        driven = (-charge if edge == "rise" else charge) / measurer.corner.vdd
        assert abs(driven / getattr(ours, edge) - 1) > 0.10, (state, edge, driven)


# OUTPUT CAPACITANCE PARTS

def test_the_largest_is_taken_over_the_states_in_either_order():
    states = {((("A", 0),), "rise"): 4e-15, ((("A", 1),), "rise"): 5e-15, ((("A", 0),), "fall"): 6e-15}
    assert largest(states, "rise") == 5e-15
    assert largest(dict(reversed(states.items())), "rise") == 5e-15
    assert largest(states, "fall") == 6e-15
    with pytest.raises(Exception, match="no rise capacitance"):
        largest({}, "rise")


def test_a_charge_of_the_wrong_sign_fails():
    assert off_value(-6e-15, "rise", 1.2, "key") == pytest.approx(5e-15)
    assert off_value(6e-15, "fall", 1.2, "key") == pytest.approx(5e-15)
    with pytest.raises(RunError, match="wrong sign for a rise ramp"):
        off_value(6e-15, "rise", 1.2, "key")
    with pytest.raises(RunError, match="wrong sign for a fall ramp"):
        off_value(-6e-15, "fall", 1.2, "key")


def test_the_driven_circuit_swaps_the_load_for_the_ramp_source():
    circuit = "* cell\nv_a A 0 pwl(0 0 1 0)\nc_z Z 0 1f\nc_q Q 0 1f\n.end\n"
    text = driven_circuit(circuit, "Z")
    assert "c_z Z 0 1f" not in text and "c_q Q 0 1f" in text
    assert text.rstrip().endswith("v_drive_z Z 0 pwl(0 0 1 0)\n.end")
    with pytest.raises(Exception, match="no single load line c_z"):
        driven_circuit("* cell\n.end\n", "Z")


def test_an_output_that_never_floats_has_no_driver_off_capacitance(kit_cells):
    inverter = logic.analyse(netlist.read_cell(kit.spice_netlist(), "sg13g2_inv_1"))
    with pytest.raises(Exception, match="output Y never floats"):
        floating_states(inverter, "Y")
    derived, _, _ = kit_cells["sg13g2_ebufn_2"]
    assert floating_states(derived, "Z") == [(("A", 0), ("TE_B", 1)), (("A", 1), ("TE_B", 1))]


def test_off_capacitance_holds_both_edges():
    held = OffCapacitance(1e-15, 2e-15)
    assert (held.rise, held.fall, held.states) == (1e-15, 2e-15, {})


# THE WRITTEN TABLES OF THE COMMITTED THREE-STATE SAMPLE

SAMPLE = Path(__file__).parents[1] / "liberty" / "utsens_three_state_tt.lib"


@pytest.fixture(scope="module")
def written():
    library = kit.KitLibrary.read(SAMPLE)
    return {cell: library.cell(cell) for cell in CELLS}


def disable_group(written, cell):
    (group,) = [arc for arc in written[cell].arcs if arc.timing_type == DISABLE]
    return group


def test_the_sample_holds_both_cells_with_their_three_state_groups(written):
    for cell in CELLS:
        assert written[cell].three_state == {"Z": "TE_B"}
        assert written[cell].state_arcs() == {("TE_B", "Z", "three_state_enable", "negative_unate"),
                                              ("TE_B", "Z", "three_state_disable", "positive_unate")}


def one_to_z_faster(group):
    """Whether every written 1 to Z (cell_fall) is faster than 0 to Z (cell_rise) at the same
    slew, read on each table's own grid; the two edges may have other slews and loads."""
    rise_slews, _ = group.grids["rise"]
    fall_slews, _ = group.grids["fall"]
    shared = sorted(set(rise_slews) & set(fall_slews))
    assert shared, "no slew of both tables"
    for slew in shared:
        rise = group.tables["cell_rise"][rise_slews.index(slew)]
        fall = group.tables["cell_fall"][fall_slews.index(slew)]
        if not max(fall) < min(rise):
            return False
    return True


@pytest.mark.parametrize("cell", CELLS)
def test_the_written_disable_has_one_to_z_faster_than_zero_to_z(written, cell):
    group = disable_group(written, cell)
    assert one_to_z_faster(group)
    swapped = dataclasses.replace(group, tables={**group.tables, "cell_rise": group.tables["cell_fall"],
                                                 "cell_fall": group.tables["cell_rise"]},
                                  grids={"rise": group.grids["fall"], "fall": group.grids["rise"]})
    assert not one_to_z_faster(swapped)


@pytest.mark.parametrize("cell", CELLS)
def test_the_written_disable_agrees_with_the_second_simulation_at_its_first_slew(written, cell):
    group = disable_group(written, cell)
    slew = group.grids["rise"][0][0]
    assert slew == group.grids["fall"][0][0]
    theirs = reference.disable_delays(cell, slew)
    for edge, table in (("rise", "cell_rise"), ("fall", "cell_fall")):
        ours = group.tables[table][0][0]
        assert within(ours, theirs[edge], 5, 2e-12), (edge, ours, theirs)
    assert not within(group.tables["cell_rise"][0][0], theirs["fall"], 5, 2e-12)


@pytest.mark.parametrize("cell", CELLS)
def test_the_written_disable_slews_are_zero_and_flat_in_load(written, cell):
    group = disable_group(written, cell)
    for table in ("rise_transition", "fall_transition"):
        assert all(value == 0 for row in group.tables[table] for value in row)
    for edge, table in (("rise", "cell_rise"), ("fall", "cell_fall")):
        assert len(group.grids[edge][1]) == 2
        for row in group.tables[table]:
            assert within(row[1], row[0], 5, 2e-12)
