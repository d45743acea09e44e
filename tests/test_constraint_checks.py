import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from utsens import cli, kit
from utsens.characterize import constraint_checks as checks
from utsens.characterize.constraints import read_table
from utsens.characterize.runs import open_pool

ROOT = Path(__file__).parent.parent
LATCH = ROOT / "liberty" / "utsens_latch_tt.lib"
SAMPLE = ROOT / "liberty" / "utsens_sample_tt.lib"
POINTS = ROOT / "tests" / "cases" / "constraint_points.toml"
PS = 1e-12


def flat_table(value, levels=(1,)):
    """A 2x2 setup table that reads value everywhere, or a pulse width with one state per level."""
    cases = tuple(SimpleNamespace(level=level) for level in levels)
    if len(levels) > 1:
        return checks.WrittenTable("cell", "min_pulse_width", "CLK", "CLK", "fall", (10 * PS, 20 * PS), (),
                                   ((value,), (value,)), cases)
    return checks.WrittenTable("cell", "setup_rising", "D", "CLK", "rise", (10 * PS, 20 * PS), (10 * PS, 20 * PS),
                               ((value, value), (value, value)), cases)


def between(written, searched):
    table = flat_table(written)
    (row,) = checks.check_rows(checks.Check(checks.BETWEEN, table, (15 * PS, 15 * PS), (0,), False), {0: searched})
    return row


@pytest.fixture
def no_runs(monkeypatch):
    def never(*args, **kwargs):
        raise AssertionError("a worker pool was started")

    monkeypatch.setattr("utsens.spice.pool.Pool", never)


# THE BOUND

@pytest.mark.parametrize("searched, inside, past", [
    (200 * PS, 209.9 * PS, 210.1 * PS),     # 5% of 200 ps is 10 ps
    (20 * PS, 21.9 * PS, 22.1 * PS),        # 5% of 20 ps is 1 ps, under the 2 ps floor
])
def test_a_point_just_inside_the_bound_passes_and_one_just_past_it_misses(searched, inside, past):
    for sign in (1, -1):
        row = between(searched + sign * (inside - searched), searched)
        assert row.verdict == checks.PASS and 0.9 < row.share < 1
        row = between(searched + sign * (past - searched), searched)
        assert row.verdict == checks.MISS and 1 < row.share < 1.1


@pytest.mark.parametrize("values", [{0: 50 * PS, 1: 60 * PS}, {0: 60 * PS, 1: 50 * PS}])
def test_a_point_between_grid_points_takes_the_widest_state(values):
    table = flat_table(60 * PS, levels=(1, 0))
    check = checks.Check(checks.BETWEEN, table, (15 * PS, 15 * PS), (0, 1), False)
    (row,) = checks.check_rows(check, values)
    assert row.searched == 60 * PS and row.verdict == checks.PASS and row.share == 0


def test_a_state_passes_under_a_wider_written_width_and_misses_over_a_shorter_one():
    table = flat_table(100 * PS, levels=(1, 0))
    check = checks.Check(checks.STATE, table, (10 * PS, 10 * PS), (0, 1), True)
    wider, shorter = checks.check_rows(check, {0: 60 * PS, 1: 110 * PS})
    assert (wider.state, wider.level, wider.verdict, wider.share) == (0, 1, checks.PASS, 0)
    assert (shorter.state, shorter.level, shorter.verdict) == (1, 0, checks.MISS)
    assert shorter.share == pytest.approx(10 / 5.5)


def test_the_report_names_the_command_the_commit_and_every_row():
    rows = [between(104 * PS, 100 * PS), between(110 * PS, 100 * PS),
            checks.not_run(checks.NAMED, "cell", "label", (1 * PS, 1 * PS), "corner ss", "far", True)]
    text = checks.report_text(rows, "x.lib", "tt", "utsens check-constraints x.lib --corner tt", "abc")
    assert "`utsens check-constraints x.lib --corner tt` at commit abc" in text
    assert "3 rows: 1 pass, 1 miss, 1 not run" in text and "worst 2.00 of the bound" in text
    assert text.count("| between | cell |") == 2 and "| not run: corner ss |" in text


# READING A WRITTEN TABLE

def test_a_table_is_read_bilinearly_off_the_grid_in_both_axes():
    constrained, related = (0.0, 10.0, 30.0), (0.0, 100.0, 300.0)
    values = ((1.0, 2.0, 4.0), (3.0, 5.0, 11.0), (7.0, 13.0, 17.0))
    # the first cell, halfway along both axes
    assert read_table(constrained, related, values, 5.0, 50.0) == pytest.approx((1 + 2 + 3 + 5) / 4)
    # the last interval of both axes, a quarter along one and three quarters along the other
    corners = {(0, 0): 5.0, (1, 0): 13.0, (0, 1): 11.0, (1, 1): 17.0}
    u, v = 0.25, 0.75
    expected = ((1 - u) * (1 - v) * corners[(0, 0)] + u * (1 - v) * corners[(1, 0)]
                + (1 - u) * v * corners[(0, 1)] + u * v * corners[(1, 1)])
    assert read_table(constrained, related, values, 15.0, 250.0) == pytest.approx(expected)
    assert read_table(constrained, related, values, 30.0, 300.0) == 17.0


def test_a_pulse_width_is_read_linearly_along_its_one_index():
    constrained, values = (10.0, 20.0, 40.0), ((1.0,), (3.0,), (11.0,))
    assert read_table(constrained, (), values, 15.0, 15.0) == pytest.approx(2.0)
    assert read_table(constrained, (), values, 35.0, 35.0) == pytest.approx(9.0)
    assert read_table(constrained, (), values, 40.0, 40.0) == 11.0


def test_the_written_tables_of_the_latch_sample_are_read_with_their_cases():
    plans, skipped, _ = checks.plan_checks(LATCH, "tt", checks.read_points(POINTS))
    (plan,) = plans
    labels = [table.label() for table in plan.tables]
    assert labels == [f"{kind} on GATE {edge}_constraint" for kind in ("setup_falling D", "hold_falling D")
                      for edge in ("rise", "fall")] + ["min_pulse_width GATE on GATE rise_constraint"]
    pulse = plan.tables[-1]
    assert pulse.written(pulse.first) == pytest.approx(75.9375 * PS, abs=1e-3 * PS)
    assert sorted(case.level for case in pulse.cases) == [0, 1]
    kinds = [check.kind for check in plan.checks]
    cells = sum((len(table.constrained) - 1) * max(1, len(table.related_slews) - 1) for table in plan.tables)
    assert kinds.count(checks.BETWEEN) == cells
    assert kinds.count(checks.STATE) == len(pulse.constrained)

    # the latch's points at tt run, and every other named point is a row not run, none dropped
    points = checks.read_points(POINTS)
    here = [point.name for point in points if point.cell == "sg13g2_dlhq_1" and point.corner == "tt"]
    assert here and [check.name for check in plan.checks if check.kind == checks.NAMED] == here
    assert [row.name for row in skipped] == [point.name for point in points if point.name not in here]
    assert all(row.verdict == checks.NOT_RUN for row in skipped)


def test_a_derived_table_that_the_library_leaves_out_is_a_row_not_run(tmp_path):
    text = LATCH.read_text()
    cut = re.sub(r"(timing_type : hold_falling;.*?)fall_constraint \(.*?\n        \}\n", r"\1", text, count=1,
                 flags=re.DOTALL)
    assert len(cut) < len(text)
    library = tmp_path / "latch.lib"
    library.write_text(cut)
    plans, skipped, _ = checks.plan_checks(library, "tt", [])
    assert len(plans[0].tables) == 4
    (row,) = skipped
    assert (row.kind, row.verdict) == (checks.TABLE, checks.NOT_RUN)
    assert row.table == "hold_falling D on GATE fall_constraint"
    assert "leaves this table out" in checks.row_line(row)


def test_a_named_slew_within_a_tenth_of_a_picosecond_is_the_index_value():
    first = kit.KitLibrary.read(LATCH).cell("sg13g2_dlhq_1").constraint("GATE", "GATE", "min_pulse_width")
    index = first.grids["rise"][0]
    assert checks.snapped(index[0] + 0.09 * PS, index) == index[0]
    assert checks.snapped(index[0] + 0.2 * PS, index) == index[0] + 0.2 * PS


# REFUSALS

def written_points(tmp_path, text):
    path = tmp_path / "points.toml"
    path.write_text(text)
    return path


GATE_LOW = """[[point]]
name = "gate_low"
cell = "sg13g2_dlhq_1"
corner = "tt"
timing_type = "min_pulse_width"
pin = "GATE"
related = "GATE"
edge = "fall"
constrained_ps = 18.6
why = "The latch writes no low pulse of GATE."
"""


@pytest.mark.parametrize("change, says", [
    (("why = ", "reason = "), "unknown key reason"),
    (('edge = "fall"\n', ""), "no edge"),
    (("constrained_ps = 18.6", 'constrained_ps = "fast"'), "constrained_ps 'fast' is not a positive number"),
    (("constrained_ps = 18.6", "constrained_ps = -18.6"), "is not a positive number"),
    (("constrained_ps = 18.6", "constrained_ps = 18.6\nrelated_ps = 18.6"), "a pulse width has one slew"),
    (("constrained_ps = 18.6", "constrained_ps = 18.6\nstores = 2"), "stores 2 is neither 0 nor 1"),
    (("[[point]]", "[point]"), "holds [[point]] entries only"),
    (("18.6\n", "18.6 ps\n"), "not TOML"),
])
def test_a_garbled_cases_file_fails(tmp_path, change, says):
    path = written_points(tmp_path, GATE_LOW.replace(*change))
    with pytest.raises(checks.ConstraintCheckError, match=says.replace("[", r"\[").replace("]", r"\]")):
        checks.read_points(path)


def test_a_named_point_on_a_table_that_is_not_written_fails_before_any_run(tmp_path, no_runs):
    path = written_points(tmp_path, GATE_LOW)
    says = "writes no min_pulse_width GATE on GATE fall_constraint table"
    with pytest.raises(checks.ConstraintCheckError, match=says):
        checks.check_library(LATCH, "tt", path, 2, None, tmp_path / "run")


def test_a_library_without_constraint_tables_fails_before_any_run(tmp_path, no_runs):
    with pytest.raises(checks.ConstraintCheckError, match="no cell has a constraint table"):
        checks.check_library(SAMPLE, "tt", POINTS, 2, None, tmp_path / "run")


def test_a_library_of_another_corner_fails_before_any_run(tmp_path, no_runs):
    with pytest.raises(checks.ConstraintCheckError, match="nom_voltage 1.2 is not the 1.08 of corner ss"):
        checks.check_library(LATCH, "ss", POINTS, 2, None, tmp_path / "run")


def test_a_missing_library_is_one_line_and_exit_2(tmp_path, capsys, no_runs):
    missing = tmp_path / "absent.lib"
    assert cli.main(["check-constraints", str(missing), "--corner", "tt", "--cases", str(POINTS),
                     "--run-dir", str(tmp_path / "run")]) == 2
    assert capsys.readouterr().err == f"utsens: {missing}: no such Liberty file\n"


def test_a_garbled_cases_file_is_one_line_and_exit_2(tmp_path, capsys, no_runs):
    path = written_points(tmp_path, GATE_LOW.replace("why = ", "reason = "))
    assert cli.main(["check-constraints", str(LATCH), "--corner", "tt", "--cases", str(path),
                     "--run-dir", str(tmp_path / "run")]) == 2
    printed = capsys.readouterr().err
    assert "unknown key reason" in printed and printed.count("\n") == 1
    assert not (tmp_path / "run").exists()


# ONE DIRECT SEARCH

def test_the_search_at_a_written_grid_point_of_the_latch_pulse_width_finds_its_value(tmp_path):
    plans, _, header = checks.plan_checks(LATCH, "tt", [])
    (plan,) = plans
    pulse = plan.tables[-1]
    plan.checks = [checks.Check(checks.STATE, pulse, pulse.first, (0,), True)]
    with open_pool(2, tmp_path / "cache", tmp_path / "run") as pool:
        (row,), runs = checks.search_cell(pool, plan, header, kit.CORNERS["tt"])
    assert row.verdict == checks.PASS and runs <= 17
    assert abs(row.error) <= 0.01 * row.written


# HISTORIES
def fake_drive(surfaces, taken):
    """drive for a cell that works at an offset at or past its history's surface, with a 100 ps
    delay there and a 1 ns one short of it, counting each history's runs."""
    from utsens.spice.pool import Outcome

    def drive(pool, measurer, generators, load, phase):
        returned = []
        for steps in generators:
            try:
                runs = next(steps)
                while True:
                    outcomes = []
                    for case, slews, offset in runs:
                        taken[case.history] = taken.get(case.history, 0) + 1
                        works = offset >= surfaces[case.history](*slews)
                        rail = 1.2 * case.level
                        outcomes.append(Outcome("k", {"final": rail, "edge": 0.0,
                                                      "delay": 100 * PS if works else 1e-9}, None))
                    runs = steps.send(outcomes)
            except StopIteration as finished:
                returned.append(finished.value)
        return returned
    return drive


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("past", [0.5, 3.0])
def test_a_history_table_searches_its_lead_and_runs_the_other_once_past_it(monkeypatch, order, past):
    plans, _, header = checks.plan_checks(LATCH, "tt", [])
    (plan,) = plans
    table = next(table for table in plan.tables if table.timing_type == "setup_falling" and table.edge == "fall")
    assert table.histories and len(table.cases) == 2
    points = ((30 * PS, 30 * PS), (100 * PS, 500 * PS), (900 * PS, 1500 * PS))
    plan.checks = [checks.Check(checks.BETWEEN, table, slews, (0, 1), False) for slews in points]

    # the lead 20 ps later at the first check; past the lead's value by past resolutions at the third
    later, other = (table.cases[order].history, table.cases[1 - order].history)
    base = lambda c, r: 40 * PS + 0.01 * c
    surfaces = {later: base, other: lambda c, r: base(c, r) - 20 * PS if (c, r) == points[0] else
                base(c, r) + (past * 0.01 * base(c, r) if (c, r) == points[2] else -5 * PS)}
    taken = {}
    monkeypatch.setattr(checks, "drive", fake_drive(surfaces, taken))
    rows, _ = checks.search_cell(None, plan, header, kit.CORNERS["tt"])

    expected = [max(surfaces[later](*slews), surfaces[other](*slews)) for slews in points]
    if past < 1:
        expected[2] = surfaces[later](*points[2])
    for row, value in zip(rows, expected):
        assert value <= row.searched <= value + 0.01 * value + 1e-15
    # the other history searches at the first check, runs once at each of the other two, and searches again
    # at the third only when it lies more than one resolution past the lead there (17 and 24 runs, the lead 38)
    assert (taken[other] <= taken[later] / 2) is (past < 1)
