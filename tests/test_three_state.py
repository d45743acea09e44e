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
from utsens.characterize.timing import DISABLE, ENABLE, RAMP_START, Measurer, Stimulus, render_circuit, run_stimuli
from utsens.discovery import logic, netlist
from utsens.liberty import reader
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


# THE DRIVEN TABLES OF THE SAMPLE AGAINST THE SECOND SIMULATION
# A timing tool adds Z's written capacitance of an edge to the net it drives, so the sample's load
# index value L of that edge's tables is run with max(L - C_Z, 0) on Z.

DRIVEN_STEP = 0.1e-12
DRIVEN_SETTLE = 2e-9      # after the end of the input ramp
SETTLED_SHARE = 0.1       # Z ends within this share of the supply from its far rail
TABLE_OF = {"rise": "cell_rise", "fall": "cell_fall"}
OTHER_EDGE = {"rise": "fall", "fall": "rise"}
FIRST, MIDDLE = "first", "middle"


@pytest.fixture(scope="module")
def sample():
    library = kit.KitLibrary.read(SAMPLE)
    header = library.header
    fields = reference.corner_fields("tt")
    assert float(header.attributes["nom_voltage"]) == fields["vdd"]
    assert float(header.attributes["nom_temperature"]) == fields["temperature"]

    own = {}
    for group in reader.read(SAMPLE).children("cell"):
        if group.name in CELLS:
            (pin,) = [pin for pin in group.children("pin") if pin.name == "Z"]
            own[group.name] = {edge: reader.number(pin.attributes[f"{edge}_capacitance"], pin, f"{edge}_capacitance")
                               * header.capacitance_unit for edge in ("rise", "fall")}
    assert set(own) == set(CELLS)
    return SimpleNamespace(header=header, cells={cell: library.cell(cell) for cell in CELLS}, own=own)


def ramp_of(header, slew, edge):
    """The full rail-to-rail time of a linear ramp whose time between the slew thresholds is the
    table's slew scaled by slew_derate_from_library."""
    if edge == "rise":
        share = (header.slew_upper_rise - header.slew_lower_rise) / 100
    else:
        share = (header.slew_upper_fall - header.slew_lower_fall) / 100
    return slew * header.slew_derate / share


def driven_delay(header, cell, deck, pin, pin_edge, edge, slew, load):
    """Delay of one run of a_to_z.sp (pin A) or enable.sp (pin TE_B) from the pin's input
    threshold to Z's output threshold, with load farads on Z."""
    fields = reference.corner_fields("tt")
    vdd = fields["vdd"]
    ramp = ramp_of(header, slew, pin_edge)
    stop = reference.HOLD + ramp + DRIVEN_SETTLE
    input_share = header.input_threshold_rise if pin_edge == "rise" else header.input_threshold_fall
    output_share = header.output_threshold_rise if edge == "rise" else header.output_threshold_fall
    a_rises_z = reference.DRIVES_LOW[cell] == 0
    if pin == "A":
        start, end = (0, vdd) if pin_edge == "rise" else (vdd, 0)
        levels = {"a_start": start, "a_end": end}
    else:
        # A holds the level that drives Z to the end of its edge, and Z starts at the other rail
        levels = {"a_level": vdd if a_rises_z == (edge == "rise") else 0, "start": 0 if edge == "rise" else vdd}
    text = reference.render(deck, cell=cell, edge=edge, load=f"{load:.6e}", input_edge=pin_edge,
                            hold=f"{reference.HOLD:.6e}", edge_end=f"{reference.HOLD + ramp:.6e}",
                            input_threshold=vdd * input_share / 100, output_threshold=vdd * output_share / 100,
                            step=f"{DRIVEN_STEP:.6e}", stop=f"{stop:.6e}", **levels, **fields)
    values = reference.run(text, ["cell_delay", "settled"])
    far = vdd if edge == "rise" else 0
    if abs(values["settled"] - far) > SETTLED_SHARE * vdd:
        raise reference.SimulationError(f"{cell} Z ends at {values['settled']:.3f} V, not near {far} V")
    return values["cell_delay"]


def a_edge(cell, edge):
    return edge if reference.DRIVES_LOW[cell] == 0 else OTHER_EDGE[edge]


def driven_groups(kit_cell, related_pin, timing_type):
    groups = [arc for arc in kit_cell.arcs if arc.related_pin == related_pin and arc.timing_type == timing_type]
    assert groups, f"{kit_cell.name}: no {timing_type} group from {related_pin}"
    return groups


@pytest.fixture(scope="module")
def driven(sample):
    """Each point of the A to Z tables: Z's edge, the position on the load index, the written
    delay of every A to Z group and the deck's delay with the index value less C_Z and with the
    index value itself."""
    found = {}
    for cell in CELLS:
        for group in driven_groups(sample.cells[cell], "A", "combinational"):
            for edge in ("rise", "fall"):
                slews, loads = group.grids[edge]
                for position, column in ((FIRST, 0), (MIDDLE, len(loads) // 2)):
                    written = group.tables[TABLE_OF[edge]][0][column]
                    point = found.setdefault((cell, edge, position), {"written": []})
                    point["written"].append(written)
                    point.setdefault("grid", (slews[0], loads[column]))
                    assert point["grid"] == (slews[0], loads[column]), (cell, group.when, edge)
    for (cell, edge, position), point in found.items():
        slew, index = point["grid"]
        net = max(index - sample.own[cell][edge], 0.0)
        point["net"] = driven_delay(sample.header, cell, "a_to_z.sp", "A", a_edge(cell, edge), edge, slew, net)
        point["index"] = driven_delay(sample.header, cell, "a_to_z.sp", "A", a_edge(cell, edge), edge, slew, index)
    return found


def figures(point):
    return (f"written {[round(value * 1e12, 2) for value in point['written']]} ps, deck at index - C_Z "
            f"{point['net'] * 1e12:.2f} ps, deck at index {point['index'] * 1e12:.2f} ps")


@pytest.mark.spice
@pytest.mark.parametrize("position", [FIRST, MIDDLE])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("cell", CELLS)
def test_the_written_a_to_z_agrees_with_the_deck_at_the_index_less_z_capacitance(driven, cell, edge, position):
    point = driven[(cell, edge, position)]
    for written in point["written"]:
        assert within(written, point["net"], 5, 2e-12), figures(point)


@pytest.mark.spice
@pytest.mark.parametrize("cell", CELLS)
def test_the_deck_at_the_index_value_itself_misses_the_first_entry(driven, cell):
    # What signoff's arcs item runs; it counts Z's capacitance twice
    missed = [edge for edge in ("rise", "fall")
              if not any(within(written, driven[(cell, edge, FIRST)]["index"], 5, 2e-12)
                         for written in driven[(cell, edge, FIRST)]["written"])]
    assert missed, [figures(driven[(cell, edge, FIRST)]) for edge in ("rise", "fall")]


@pytest.mark.spice
@pytest.mark.parametrize("position", [FIRST, MIDDLE])
@pytest.mark.parametrize("cell", CELLS)
def test_the_a_to_z_edges_swapped_fail_that_comparison(driven, cell, position):
    for edge in ("rise", "fall"):
        swapped = driven[(cell, OTHER_EDGE[edge], position)]["written"]
        deck = driven[(cell, edge, position)]["net"]
        assert not any(within(written, deck, 5, 2e-12) for written in swapped), (edge, swapped, deck)


@pytest.fixture(scope="module")
def enabled(sample):
    """The first point of each edge of the enable table: written, the deck with Z starting at
    the other rail and the index value less C_Z, and the deck with the index value itself."""
    found = {}
    for cell in CELLS:
        (group,) = driven_groups(sample.cells[cell], "TE_B", ENABLE)
        for edge in ("rise", "fall"):
            slews, loads = group.grids[edge]
            net = max(loads[0] - sample.own[cell][edge], 0.0)
            found[(cell, edge)] = {
                "written": [group.tables[TABLE_OF[edge]][0][0]],
                "net": driven_delay(sample.header, cell, "enable.sp", "TE_B", "fall", edge, slews[0], net),
                "index": driven_delay(sample.header, cell, "enable.sp", "TE_B", "fall", edge, slews[0], loads[0])}
    return found


@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("cell", CELLS)
def test_the_written_enable_agrees_with_the_deck_at_the_index_less_z_capacitance(enabled, cell, edge):
    point = enabled[(cell, edge)]
    (written,) = point["written"]
    assert within(written, point["net"], 5, 2e-12), figures(point)
