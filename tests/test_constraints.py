"""The constraint runs: where each event sits on the time axis, how a step is judged, and a
step that does not store, which is an answer of the search and is cached as one."""
import os
from pathlib import Path

import pytest

from utsens import kit
from utsens.characterize import constraints
from utsens.characterize.constraints import (PUSHOUT, RAIL_SHARE, constraint_job, judge, long_offset,
                                             short_offset, timeline, waveform)
from utsens.characterize.timing import Measurer, render_circuit
from utsens.discovery import logic, netlist
from utsens.spice import cache as store
from utsens.spice.measure import RunError
from utsens.spice.pool import Outcome, Pool

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TT = kit.CORNERS["tt"]
PS = 1e-12


@pytest.fixture(scope="module")
def cells():
    library = kit.KitLibrary.read(kit.liberty_path(TT))
    subckts = netlist.parse(kit.spice_netlist())
    found = {}
    for name in ("sg13g2_dfrbp_1", "sg13g2_dlhq_1"):
        derived = logic.analyse(subckts[name])
        measurer = Measurer(name, library.header, TT, render_circuit(name, subckts[name], TT), subckts[name])
        found[name] = (measurer, {(case.timing_type, case.pin, case.edge): case for case in derived.constraint_cases},
                       library.cell(name))
    return found


def crossings(measurer, case, offset, slews=(100 * PS, 300 * PS)):
    line = timeline(measurer, case, slews, offset)
    return {pin: crossing for (pin, _), crossing in zip(case.events, line.crossings)}, line


# TIME AXIS

def test_setup_puts_the_data_edge_before_the_clock_and_hold_after_it(cells):
    measurer, cases, _ = cells["sg13g2_dfrbp_1"]
    at, _ = crossings(measurer, cases[("setup_rising", "D", "rise")], 40 * PS)
    assert at["CLK"] - at["D"] == pytest.approx(40 * PS)
    at, _ = crossings(measurer, cases[("hold_rising", "D", "rise")], 40 * PS)
    assert at["D"] - at["CLK"] == pytest.approx(40 * PS)
    # a negative hold moves the data edge before the clock, as Liberty reads it
    at, _ = crossings(measurer, cases[("hold_rising", "D", "rise")], -40 * PS)
    assert at["D"] - at["CLK"] == pytest.approx(-40 * PS)


def test_recovery_releases_the_reset_before_the_clock_and_removal_after_it(cells):
    measurer, cases, _ = cells["sg13g2_dfrbp_1"]
    at, _ = crossings(measurer, cases[("recovery_rising", "RESET_B", "rise")], 60 * PS)
    assert at["CLK"] - at["RESET_B"] == pytest.approx(60 * PS)
    at, _ = crossings(measurer, cases[("removal_rising", "RESET_B", "rise")], 60 * PS)
    assert at["RESET_B"] - at["CLK"] == pytest.approx(60 * PS)


def test_the_latch_stores_on_the_closing_edge(cells):
    measurer, cases, _ = cells["sg13g2_dlhq_1"]
    case = cases[("setup_falling", "D", "rise")]
    assert case.events == (("D", 1), ("GATE", 0)) and case.timed == 0 and case.level == 1
    assert cases[("hold_falling", "D", "rise")].timed is None


def test_the_window_ends_a_fixed_time_after_the_related_edge(cells):
    measurer, cases, _ = cells["sg13g2_dfrbp_1"]
    case = cases[("setup_rising", "D", "rise")]
    ends = []
    for offset in (-50 * PS, 20 * PS, 200 * PS):
        at, line = crossings(measurer, case, offset)
        ends.append(line.end - at["CLK"])
    assert ends == pytest.approx([ends[0]] * 3)
    assert ends[0] == pytest.approx(measurer.ramp(300 * PS, "rise") + constraints.SETTLE)


def test_the_long_offset_keeps_the_events_apart(cells):
    measurer, cases, _ = cells["sg13g2_dfrbp_1"]
    case = cases[("hold_rising", "D", "rise")]
    slews = (2.5e-9, 2.5e-9)
    _, line = crossings(measurer, case, long_offset(measurer, case, slews), slews)
    # the data edge starts after the window has closed
    assert line.starts[1] > line.end


def test_a_pulse_shorter_than_its_ramps_is_their_sum():
    # a 1 V pulse whose two 100 ps ramps overlap by half peaks at half the swing
    points = waveform(0, [(10e-12, 100e-12, 1), (60e-12, 100e-12, 0)], 1.0).split()
    pairs = [(float(time), float(value)) for time, value in zip(points[::2], points[1::2])]
    assert [time for time, _ in pairs] == sorted(time for time, _ in pairs)
    assert max(value for _, value in pairs) == pytest.approx(0.5)
    assert pairs[-1][1] == pytest.approx(0.0)


def test_the_short_offset_is_always_the_less_safe_side():
    assert short_offset(100 * PS) == pytest.approx(70 * PS)
    assert short_offset(-100 * PS) == pytest.approx(-130 * PS)
    assert short_offset(0.0) == 0.0


# JUDGEMENT

def outcome(values=None, found=None, error=None):
    return Outcome("k", values, error, found)


def test_a_held_output_works_only_within_the_rail_share_on_either_side(cells):
    measurer, cases, _ = cells["sg13g2_dfrbp_1"]
    case = cases[("removal_rising", "RESET_B", "rise")]
    near = RAIL_SHARE * TT.vdd
    inside, past = 0.999 * near, 1.001 * near
    assert judge(measurer, case, outcome({"final": 0.0, "low": 0.0, "high": inside})).works
    assert not judge(measurer, case, outcome({"final": 0.0, "low": 0.0, "high": past})).works
    assert judge(measurer, case, outcome({"final": 0.0, "low": -inside, "high": 0.0})).works
    assert not judge(measurer, case, outcome({"final": 0.0, "low": -past, "high": 0.0})).works


def test_a_stored_edge_works_up_to_the_pushout(cells):
    measurer, cases, _ = cells["sg13g2_dfrbp_1"]
    case = cases[("setup_rising", "D", "rise")]
    reference = 150 * PS
    stored = {"final": TT.vdd, "edge": 1e-9}
    assert judge(measurer, case, outcome({**stored, "delay": 0.999 * (1 + PUSHOUT) * reference}), reference).works
    assert not judge(measurer, case, outcome({**stored, "delay": 1.001 * (1 + PUSHOUT) * reference}), reference).works


def test_a_step_that_did_not_store_is_an_answer_and_not_an_error(cells):
    measurer, cases, _ = cells["sg13g2_dfrbp_1"]
    case = cases[("setup_rising", "D", "rise")]
    step = judge(measurer, case, outcome(None, {"final": 0.02, "edge": 1e-9}, "no crossing for delay"), 150 * PS)
    assert not step.works and step.delay is None


def test_a_pulse_that_never_crosses_its_threshold_does_not_work(cells):
    measurer, cases, _ = cells["sg13g2_dfrbp_1"]
    case = cases[("min_pulse_width", "CLK", "fall")]
    assert not judge(measurer, case, outcome(None, {"final": TT.vdd}, "no crossing for edge"), 150 * PS).works


@pytest.mark.parametrize("cell, key", [
    ("sg13g2_dfrbp_1", ("setup_rising", "D", "rise")),
    ("sg13g2_dfrbp_1", ("hold_rising", "D", "fall")),
    ("sg13g2_dfrbp_1", ("recovery_rising", "RESET_B", "rise")),
    ("sg13g2_dlhq_1", ("setup_falling", "D", "rise")),
], ids=["flop_setup", "flop_hold", "flop_recovery", "latch_setup"])
def test_a_timed_input_that_never_crosses_its_threshold_fails(cells, cell, key):
    # the output ends at its rail, so only the missing edge tells the run from a stored step
    measurer, cases, _ = cells[cell]
    case = cases[key]
    with pytest.raises(RunError, match=f"{case.timing_type} of {case.pin}: .*no crossing for edge") as failed:
        judge(measurer, case, outcome(None, {"final": TT.vdd * case.level}, "no crossing for edge"), 150 * PS)
    assert failed.value.deck_hash == "k"


@pytest.mark.parametrize("values, found, message", [
    (None, {}, "no output level at the window's end"),
    (None, {"final": 1.2, "edge": 1e-9}, "but its edge was not timed"),
])
def test_a_run_without_its_measures_fails(cells, values, found, message):
    measurer, cases, _ = cells["sg13g2_dfrbp_1"]
    case = cases[("setup_rising", "D", "rise")]
    with pytest.raises(RunError, match=message):
        judge(measurer, case, outcome(values, found, "no crossing"), 150 * PS)


def test_the_kit_grid_names_each_table(cells):
    _, cases, kit_cell = cells["sg13g2_dfrbp_1"]
    for (timing_type, pin, edge), case in cases.items():
        assert edge in kit_cell.constraint(pin, case.related, timing_type).grids


# A RUN THAT DOES NOT STORE

def test_a_step_that_does_not_store_is_cached_and_read_back_as_one(cells, tmp_path):
    measurer, cases, _ = cells["sg13g2_dlhq_1"]
    case = cases[("setup_falling", "D", "rise")]
    # D rises a nanosecond after GATE has closed, so Q keeps its 0
    results = store.Cache(tmp_path / "cache", kit.spiceinit(), str(PDK_ROOT), kit.KIT, store.batch_version())
    answers = []
    for _ in range(2):
        with Pool(1, tmp_path / "run", results, PDK_ROOT) as pool:
            measurer.starts.clear()
            constraints.run_histories(pool, measurer, [case], 1e-15)
            job = constraint_job(measurer, case, (18.6 * PS, 18.6 * PS), -1e-9, 1e-15)
            (found,) = pool.run([job])
            answers.append((pool.simulated, pool.cached, judge(measurer, case, found, 200 * PS)))
    (simulated, cached, step), (again_simulated, again_cached, again) = answers
    assert (simulated, cached, again_simulated, again_cached) == (2, 0, 0, 2)
    assert not step.works and step == again and abs(step.final) < 0.1


def test_the_short_offset_report_tells_calm_from_late_points(cells):
    from utsens.characterize.constraints import ConstraintResult, Step
    _, cases, _ = cells["sg13g2_dfrbp_1"]
    result = ConstraintResult(cases[("setup_rising", "D", "rise")], (1e-11, 2e-11), (1e-11,))
    result.short = {(0, 0): (70 * PS, Step(True, 160 * PS, 1.2)),     # works 30% short: not disturbed
                    (1, 0): (140 * PS, Step(False, 190 * PS, 1.2))}   # stored, but the edge over 10% late
    assert result.calm() == [(0, 0)] and result.late() == [(1, 0)]
    result.short = {(1, 0): (140 * PS, Step(False, None, 0.0)), (0, 0): (70 * PS, Step(False, None, 0.0))}
    assert result.calm() == [] and result.late() == []


# HISTORIES
def vectors(case):
    return [" ".join(f"{pin}={level}" for pin, level in vector) for vector in case.history]


def test_a_history_ends_with_the_constrained_pin_moving_into_the_state(cells):
    _, cases, _ = cells["sg13g2_dlhq_1"]
    assert vectors(cases[("hold_falling", "D", "rise")]) == ["D=1 GATE=1", "D=0 GATE=1"]
    assert vectors(cases[("hold_falling", "D", "fall")]) == ["D=0 GATE=1", "D=1 GATE=1"]
    _, cases, _ = cells["sg13g2_dfrbp_1"]
    # cleared, a 1 clocked in, then D falls to the 0 that the clock edge stores over it
    assert vectors(cases[("hold_rising", "D", "rise")]) == [
        "CLK=0 D=1 RESET_B=0", "CLK=0 D=1 RESET_B=1", "CLK=1 D=1 RESET_B=1", "CLK=0 D=1 RESET_B=1",
        "CLK=0 D=0 RESET_B=1"]
    assert vectors(cases[("recovery_rising", "RESET_B", "rise")])[-2:] == ["CLK=0 D=1 RESET_B=1",
                                                                            "CLK=0 D=1 RESET_B=0"]


def test_a_state_that_no_change_of_its_pin_enters_takes_the_walks_own_path(cells):
    # CLK rising into CLK=1 would store the 1 on D, so the low pulse starts from the walk's path
    _, cases, _ = cells["sg13g2_dfrbp_1"]
    case = cases[("min_pulse_width", "CLK", "fall")]
    assert vectors(case) == ["CLK=0 D=1 RESET_B=0", "CLK=1 D=1 RESET_B=0", "CLK=1 D=1 RESET_B=1"]
    for before, after in zip(case.history, case.history[1:]):
        assert sum(a != b for a, b in zip(before, after)) == 1
    assert case.history[-1] == case.inputs


def test_the_history_deck_holds_each_vector_and_reads_every_node(cells):
    measurer, cases, _ = cells["sg13g2_dlhq_1"]
    job = constraints.history_job(measurer, cases[("hold_falling", "D", "rise")], 1e-15)
    assert ".ic" not in job.circuit
    assert "alter @v_d[pwl] = [ 0 1.2 5e-10 1.2 5.1e-10 0 ]" in job.commands
    assert "alter @v_gate[pwl] = [ 0 1.2 ]" in job.commands
    assert "meas tran node_0 find v(q) at=1e-09" in job.commands
    assert len(job.measures) == len(measurer.nodes) and "net4" in measurer.nodes and "D" not in measurer.nodes
    assert measurer.node_name("net4") == "xdut.net4"


def outcome_of(measurer, volts):
    return Outcome("k", {f"node_{k}": volts.get(node, 0.0) for k, node in enumerate(measurer.nodes)}, None)


def test_a_history_that_leaves_an_output_off_its_level_is_refused(cells):
    measurer, cases, _ = cells["sg13g2_dfrbp_1"]
    case = cases[("hold_rising", "D", "rise")]
    assert case.outputs == (("Q", 1), ("Q_N", 0))
    # a loop node between two off devices may float anywhere; the outputs must be at their rails
    levels = {"Q": 1.2, "Q_N": 0.0, "net7": 0.6}
    start = constraints.history_start(measurer, case, outcome_of(measurer, levels))
    assert dict(start)["net7"] == 0.6 and len(start) == len(measurer.nodes)
    # 10% of 1.2 V is 0.12 V, from either rail
    constraints.history_start(measurer, case, outcome_of(measurer, {**levels, "Q": 1.081, "Q_N": 0.119}))
    with pytest.raises(RunError, match="after its history Q is 1.08 V, not within 10% of the supply from 1.2 V"):
        constraints.history_start(measurer, case, outcome_of(measurer, {**levels, "Q": 1.079}))
    with pytest.raises(RunError, match="after its history Q_N is 0.121 V, not within 10% of the supply from 0 V"):
        constraints.history_start(measurer, case, outcome_of(measurer, {**levels, "Q_N": 0.121}))


def test_a_case_without_output_levels_is_refused(cells):
    from dataclasses import replace
    measurer, cases, _ = cells["sg13g2_dfrbp_1"]
    case = replace(cases[("hold_rising", "D", "rise")], outputs=())
    with pytest.raises(constraints.CharacterizationError, match="gives no output levels"):
        constraints.history_start(measurer, case, outcome_of(measurer, {}))


def test_a_failed_or_short_history_run_is_refused(cells):
    measurer, cases, _ = cells["sg13g2_dlhq_1"]
    case = cases[("hold_falling", "D", "rise")]
    with pytest.raises(RunError, match="the history run failed"):
        constraints.history_start(measurer, case, Outcome("k", None, "no convergence"))
    values = outcome_of(measurer, {}).values
    values.pop("node_1")
    with pytest.raises(RunError, match="node voltages for"):
        constraints.history_start(measurer, case, Outcome("k", values, None))


def test_a_run_before_its_history_is_refused(cells):
    measurer, cases, _ = cells["sg13g2_dlhq_1"]
    measurer.starts.clear()
    with pytest.raises(constraints.CharacterizationError, match="has not run its history"):
        constraint_job(measurer, cases[("hold_falling", "D", "rise")], (18.6 * PS, 18.6 * PS), 0.0, 1e-15)


def test_a_run_starts_from_the_voltages_at_the_end_of_its_history(cells):
    measurer, cases, _ = cells["sg13g2_dlhq_1"]
    case = cases[("hold_falling", "D", "rise")]
    measurer.starts[(case, 1e-15)] = tuple((node, 0.25 * k) for k, node in enumerate(measurer.nodes))
    job = constraint_job(measurer, case, (18.6 * PS, 18.6 * PS), 0.0, 1e-15)
    ic = next(line for line in job.circuit.splitlines() if line.startswith(".ic"))
    assert ic.split()[1:3] == ["v(q)=0", f"v({measurer.node_name(measurer.nodes[1])})=0.25"]
    assert len(ic.split()) == 1 + len(measurer.nodes)


def test_a_case_without_a_history_into_its_inputs_is_refused(cells):
    from dataclasses import replace
    measurer, cases, _ = cells["sg13g2_dlhq_1"]
    case = cases[("hold_falling", "D", "rise")]
    for history in ((), case.history[:-1]):
        with pytest.raises(constraints.CharacterizationError, match="no history that ends on its inputs"):
            constraints.history_job(measurer, replace(case, history=history), 1e-15)
