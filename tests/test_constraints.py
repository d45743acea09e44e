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
    job = constraint_job(measurer, case, (18.6 * PS, 18.6 * PS), -1e-9, 1e-15)
    results = store.Cache(tmp_path / "cache", kit.spiceinit(), str(PDK_ROOT), kit.KIT, store.batch_version())
    answers = []
    for _ in range(2):
        with Pool(1, tmp_path / "run", results, PDK_ROOT) as pool:
            (found,) = pool.run([job])
            answers.append((pool.simulated, pool.cached, judge(measurer, case, found, 200 * PS)))
    (simulated, cached, step), (again_simulated, again_cached, again) = answers
    assert (simulated, cached, again_simulated, again_cached) == (1, 0, 0, 1)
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
