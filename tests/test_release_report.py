import json
import re

import pytest

from utsens import cli
from utsens.characterize.constraint_checks import MISS, NOT_RUN, PASS, Row, row_line, summary
from utsens.reports.errors import ReportError
from utsens.reports.release import write_release_report

LIBERTY_RUN = """written: build/release/lib/utsens_{corner}.lib (2 of 2 cells)
points: 120, of which 100 simulated in ngspice and 20 taken from the cache
wall 30 s, CPU 200 s, 8 workers
points by step: tables 100, effort 20
effort: tau 5.1 ps from sg13g2_inv_1, g and p on 3 of 3 input pins
"""
MEDIANS = {"kit_median_error_tt_plain_pct": 7.5, "kit_median_error_ff_plain_pct": 8.25}

# where summary() names the worst row, as the section quotes it
HOLD_AT = "between sg13g2_dlhq_1 hold_falling D on GATE fall_constraint at (796.4, 703 ps)"
PULSE_AT = "state sg13g2_dlhq_1 min_pulse_width GATE on GATE rise_constraint at (95.45 ps)"
PULSE_MISS = Row("state", "sg13g2_dlhq_1", "min_pulse_width GATE on GATE rise_constraint", (95.45e-12, 95.45e-12),
                 180e-12, 190e-12, MISS, 10 / 9.5, state=1, level=0, pulse=True)     # 10 ps short, bound 9.5 ps


def constraint_run(corner, share, misses=0):
    """What utsens check-constraints prints on the corner's release library, as tee keeps it: a
    passing row at the share given, misses failing pulse-width rows and a named point not run."""
    hold = Row("between", "sg13g2_dlhq_1", "hold_falling D on GATE fall_constraint", (796.4e-12, 703e-12),
               -20.1e-12, -21.6e-12, PASS, share)
    named = Row("named", "sg13g2_dfrbp_1", "setup_rising D on CLK rise_constraint", (267.5e-12, 1885e-12), None, None,
                NOT_RUN, name="dfrbp_setup_rise_between", note=f"corner tt, and the library is checked at {corner}")
    rows = [hold, *[PULSE_MISS] * misses, named]
    return "\n".join([f"sg13g2_dlhq_1: 2 tables, {1 + misses} rows, 40 runs",
                      "runs: 30 simulated in ngspice, 10 taken from the cache", *map(row_line, rows),
                      f"written: build/release/report/constraints_{corner}.md",
                      f"build/release/lib/utsens_{corner}.lib: {summary(rows)}"]) + "\n"


def item(name, table, ngspice):
    return {"name": name, "status": "pass", "text": "within the bound", "table_ps": table, "ngspice_ps": ngspice}


# two unequal items at tt between points, and an inverter item at ff on the grid worse than both
ITEMS = [item("sg13g2_inv_1/tt/delay/A-Y/rise/between", 102.0, [100.0, 100.0]),    # 2 ps over 5 ps: 0.40
         item("sg13g2_nand2_1/tt/slew/A-Y/fall/between", 104.0, [100.0, 98.0]),    # 4 ps over 5 ps: 0.80
         item("sg13g2_inv_1/ff/delay/A-Y/fall", 55.4, [50.0]),                    # 5.4 ps over 2.5 ps: 2.16
         item("sg13g2_inv_1/ff/slew/A-Y/rise/between", 20.5, [20.0]),             # 0.5 ps over 2 ps: 0.25
         {"name": "sg13g2_inv_1/tt/capacitance/A", "status": "pass", "text": "capacitance"}]


def release_inputs(folder, items=ITEMS, verdict="PASS", figures=MEDIANS, checks=None, misses=(), constraints=None):
    """The command line of the release report on a signoff folder, run reports and pending list in folder."""
    constraints = constraints or {"tt": constraint_run("tt", 0.75), "ff": constraint_run("ff", 0.40)}
    (folder / "signoff").mkdir(parents=True)
    (folder / "report").mkdir()
    report = {"version": "1.6c", "name": "utsens_release", "verdict": verdict, "figures": figures,
              "checks": {"arcs": {"status": "pass", "items": items}, **(checks or {})}}
    (folder / "signoff" / "report.json").write_text(json.dumps(report))
    for corner in ("tt", "ff"):
        (folder / "report" / f"liberty_{corner}.txt").write_text(
            LIBERTY_RUN.format(corner=corner) + "".join(f"miss: {line}\n" for line in misses))
        (folder / "report" / f"constraints_{corner}.txt").write_text(constraints[corner])
    (folder / "pending").write_text("# test rows\nrelease2:extracted  the comparison against extracted netlists is not built yet\n")
    return ["release-report", "--signoff", str(folder / "signoff"), "--reports", str(folder / "report"),
            "--corners", "tt,ff", "--pending", str(folder / "pending"), "-o", str(folder / "release.md")]


def written(folder, argv, capsys):
    assert cli.main(argv) == 0, capsys.readouterr().err
    return (folder / "release.md").read_text().splitlines()


def row(lines, start):
    return next(line for line in lines if line.startswith(start))


# FIGURES

def test_the_first_line_names_the_generator(tmp_path, capsys):
    argv = release_inputs(tmp_path)
    lines = written(tmp_path, argv, capsys)
    assert lines[0] == f"Written by `make release` with `utsens {' '.join(argv)}`; do not edit it by hand."
    assert "| verdict | `SIGNOFF PASS` |" in lines and "| signoff | version 1.6c |" in lines
    assert row(lines, "| commit | ").endswith("uncommitted changes |")


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_item_is_picked_in_either_order(tmp_path, capsys, order):
    lines = written(tmp_path, release_inputs(tmp_path, ITEMS[::order]), capsys)
    assert row(lines, "| tt |") == ("| tt | 2 of 2 | 120 | 100 | 200 s | 30 s | 8 | 7.50% | 0.80 of the bound | "
                                    "+4.00 ps | `sg13g2_nand2_1/tt/slew/A-Y/fall/between` |")
    assert row(lines, "| ff |").endswith("| 8.25% | 0.25 of the bound | +0.50 ps | "
                                         "`sg13g2_inv_1/ff/slew/A-Y/rise/between` |")
    assert row(lines, "| sg13g2_inv_1 |") == \
        "| sg13g2_inv_1 | 2.16 | +5.40 ps | ff | `sg13g2_inv_1/ff/delay/A-Y/fall` |"
    assert row(lines, "| sg13g2_nand2_1 |").startswith("| sg13g2_nand2_1 | 0.80 | +4.00 ps | tt |")


def test_the_share_of_the_bound_against_a_hand_calculation(tmp_path, capsys):
    # 5 ps is 5% of 100 ps; 2 ps is the floor above 5% of 1 ps
    items = [item("sg13g2_inv_1/tt/delay/A-Y/rise/between", 105.0, [100.0]),
             item("sg13g2_inv_1/ff/slew/A-Y/fall/between", 3.0, [1.0]),
             item("sg13g2_nand2_1/ff/delay/B-Y/fall", 95.0, [100.0, 110.0])]
    lines = written(tmp_path, release_inputs(tmp_path, items), capsys)
    assert "| 1.00 of the bound | +5.00 ps | `sg13g2_inv_1/tt/delay/A-Y/rise/between` |" in row(lines, "| tt |")
    assert "| 1.00 of the bound | +2.00 ps | `sg13g2_inv_1/ff/slew/A-Y/fall/between` |" in row(lines, "| ff |")
    assert row(lines, "| sg13g2_nand2_1 |") == \
        "| sg13g2_nand2_1 | 1.00 | -5.00 ps | ff | `sg13g2_nand2_1/ff/delay/B-Y/fall` |"


def test_misses_open_items_and_the_configuration_s_pending_rows(tmp_path, capsys):
    checks = {"liberty": {"status": "open", "items": [
        {"name": "sg13g2_mux2_1/ff/present", "status": "fail", "text": "not in the library", "pending": "later"},
        {"name": "sg13g2_inv_1/ff/present", "status": "pass", "text": "present"}]}}
    argv = release_inputs(tmp_path, verdict="OPEN", checks=checks, misses=["sg13g2_mux2_1 S-X rise delay +6.1%"])
    (tmp_path / "pending").write_text("utsens_release:liberty:sg13g2_mux2_1/*/present  left out of this release\n"
                                      "utsens_release:arcs  no arc misses here\n")
    lines = written(tmp_path, argv, capsys)
    assert "- tt: sg13g2_mux2_1 S-X rise delay +6.1%" in lines and "- ff: sg13g2_mux2_1 S-X rise delay +6.1%" in lines
    assert row(lines, "| liberty |") == "| liberty | `sg13g2_mux2_1/ff/present` | fail | not in the library |"
    assert "- `utsens_release:liberty:sg13g2_mux2_1/*/present` left out of this release" in lines
    assert "- `utsens_release:arcs` no arc misses here" in lines


def test_a_passed_release_has_no_misses_and_no_open_items(tmp_path, capsys):
    lines = written(tmp_path, release_inputs(tmp_path), capsys)
    misses, items = lines.index("## Misses"), lines.index("## Open items")
    assert "none" in lines[misses:items]
    assert lines[items + 2].startswith("none, because the verdict is `SIGNOFF PASS`")


def constraint_section(lines):
    start = lines.index("## Constraints between grid points")
    assert lines[start - 1] == "" and lines.index("## Worst item of each cell") < start < lines.index("## Misses")
    return lines[start:lines.index("## Misses")]


@pytest.mark.parametrize("tt, ff", [(0.75, 0.40), (0.40, 0.75)])
def test_the_constraint_section_gives_each_corner_s_summary(tmp_path, capsys, tt, ff):
    inputs = {"tt": constraint_run("tt", tt), "ff": constraint_run("ff", ff)}
    section = constraint_section(written(tmp_path, release_inputs(tmp_path, constraints=inputs), capsys))
    assert "`tests/cases/constraint_points.toml`, within 5% or 2 ps." in section[2]
    assert row(section, "| tt |") == f"| tt | 2 | 1 | 0 | 1 | {tt:.2f} | `{HOLD_AT}` |"
    assert row(section, "| ff |") == f"| ff | 2 | 1 | 0 | 1 | {ff:.2f} | `{HOLD_AT}` |"
    assert section[-2:] == ["No row misses the bound at any corner.", ""]


def test_every_miss_row_is_quoted_with_its_corner(tmp_path, capsys):
    inputs = {"tt": constraint_run("tt", 0.75), "ff": constraint_run("ff", 0.40, misses=2)}
    section = constraint_section(written(tmp_path, release_inputs(tmp_path, constraints=inputs), capsys))
    assert row(section, "| tt |") == f"| tt | 2 | 1 | 0 | 1 | 0.75 | `{HOLD_AT}` |"
    assert row(section, "| ff |") == f"| ff | 4 | 1 | 2 | 1 | 1.05 | `{PULSE_AT}` |"
    assert [line for line in section if line.startswith("- ")] == [f"- ff: `{row_line(PULSE_MISS)}`"] * 2
    assert "No row misses the bound at any corner." not in section


# FAILURES

def test_a_missing_or_garbled_signoff_report_fails(tmp_path):
    release_inputs(tmp_path)
    report = tmp_path / "signoff" / "report.json"
    text = report.read_text()
    report.write_text(text[:len(text) // 2])
    with pytest.raises(ReportError, match="not a signoff report"):
        write_release_report(tmp_path / "signoff", tmp_path / "report", ["tt"], tmp_path / "pending",
                             tmp_path / "release.md", "utsens release-report")
    report.unlink()
    with pytest.raises(ReportError, match="report.json: no such file"):
        write_release_report(tmp_path / "signoff", tmp_path / "report", ["tt"], tmp_path / "pending",
                             tmp_path / "release.md", "utsens release-report")
    assert not (tmp_path / "release.md").exists()


@pytest.mark.parametrize("change, says", [
    (lambda folder: (folder / "report" / "liberty_ff.txt").write_text("wall 30 s, CPU 200 s, 8 workers\n"),
     "liberty_ff.txt: 0 written lines"),
    (lambda folder: (folder / "report" / "liberty_tt.txt").write_text(
        LIBERTY_RUN.format(corner="tt").replace("points: 120,", "points 120,")), "liberty_tt.txt: 0 points lines"),
    (lambda folder: (folder / "report" / "liberty_tt.txt").write_text(
        LIBERTY_RUN.format(corner="tt").replace("wall 30 s", "wall 30s")), "liberty_tt.txt: 0 wall lines"),
])
def test_a_liberty_report_without_its_lines_fails(tmp_path, change, says):
    release_inputs(tmp_path)
    change(tmp_path)
    with pytest.raises(ReportError, match=says):
        write_release_report(tmp_path / "signoff", tmp_path / "report", ["tt", "ff"], tmp_path / "pending",
                             tmp_path / "release.md", "utsens release-report")


def rewrite(folder, corner, old, new):
    path = folder / "report" / f"constraints_{corner}.txt"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("change, says", [
    (lambda folder: (folder / "report" / "constraints_ff.txt").unlink(),
     "constraints_ff.txt: no such constraints report"),
    (lambda folder: rewrite(folder, "tt", "0 miss", "no miss"),
     "constraints_tt.txt: the summary line does not parse as utsens check-constraints prints it"),
    (lambda folder: rewrite(folder, "tt", "1 not run; bound", "1 not run, bound"),
     "constraints_tt.txt: the summary line does not parse"),
    (lambda folder: (folder / "report" / "constraints_ff.txt").write_text(
        "".join(constraint_run("ff", 0.40).splitlines(keepends=True)[:-1])),
     "constraints_ff.txt: 0 summary lines, expected one"),
    (lambda folder: (folder / "report" / "constraints_tt.txt").write_text(constraint_run("tt", 0.75) * 2),
     "constraints_tt.txt: 2 summary lines, expected one"),
    (lambda folder: rewrite(folder, "tt", "2 rows: 1 pass", "3 rows: 1 pass"),
     "constraints_tt.txt: the summary's pass, miss and not run add up to 2, not its 3 rows"),
    (lambda folder: rewrite(folder, "tt", "bound 5% or 2 ps", "bound 10% or 2 ps"),
     "constraints_tt.txt: the rows are held to 10% or 2 ps, not the release's 5% or 2 ps"),
])
def test_a_constraints_report_without_one_good_summary_fails(tmp_path, change, says):
    release_inputs(tmp_path)
    change(tmp_path)
    with pytest.raises(ReportError, match=re.escape(says)):
        write_release_report(tmp_path / "signoff", tmp_path / "report", ["tt", "ff"], tmp_path / "pending",
                             tmp_path / "release.md", "utsens release-report")
    assert not (tmp_path / "release.md").exists()


@pytest.mark.parametrize("counted, printed", [(2, 1), (1, 2), (1, 0)])
def test_a_miss_count_that_differs_from_the_miss_lines_fails(tmp_path, capsys, counted, printed):
    text = constraint_run("ff", 0.40, misses=printed)
    text = text.replace(f"1 pass, {printed} miss, 1 not run", f"1 pass, {counted} miss, 1 not run")
    text = text.replace(f": {printed + 2} rows:", f": {counted + 2} rows:")
    argv = release_inputs(tmp_path, constraints={"tt": constraint_run("tt", 0.75), "ff": text})
    assert cli.main(argv) == 2
    err = capsys.readouterr().err
    assert err == f"utsens: {tmp_path / 'report' / 'constraints_ff.txt'}: the summary gives {counted} miss " \
                  f"against {printed} MISS lines\n"
    assert not (tmp_path / "release.md").exists()


@pytest.mark.parametrize("inputs, says", [
    ({"figures": {"kit_median_error_tt_plain_pct": 7.5}}, "no figure kit_median_error_ff_plain_pct"),
    ({"figures": {**MEDIANS, "kit_median_error_ff_plain_pct": None}}, "no figure kit_median_error_ff_plain_pct"),
    ({"verdict": "SIGNOFF MAYBE utsens_release"}, "verdict 'SIGNOFF MAYBE utsens_release' is none of signoff's"),
    ({"items": ITEMS[:2]}, "holds no delay or slew item at ff"),
    ({"items": ITEMS[:3]}, "holds no item between points at ff"),
])
def test_a_missing_median_a_strange_verdict_or_an_empty_corner_fails(tmp_path, capsys, inputs, says):
    argv = release_inputs(tmp_path, **inputs)
    assert cli.main(argv) == 2
    printed = capsys.readouterr().err
    assert says in printed and printed.count("\n") == 1
    assert not (tmp_path / "release.md").exists()


def test_the_verdict_line_as_signoff_prints_it_is_read(tmp_path, capsys):
    argv = release_inputs(tmp_path, verdict="SIGNOFF FAIL utsens_release (not signed off): 3 passed; failed: arcs")
    assert "| verdict | `SIGNOFF FAIL` |" in written(tmp_path, argv, capsys)


# COMMAND LINE

@pytest.mark.parametrize("name, what", [("report/liberty_ff.txt", "liberty report"),
                                        ("report/constraints_tt.txt", "constraints report"),
                                        ("signoff/report.json", "signoff report"), ("pending", "pending list")])
@pytest.mark.parametrize("kind, says", [("missing", "no such {what}"), ("empty", "the {what} is empty"),
                                        ("not text", "the {what} is not UTF-8 text (byte 1)")])
def test_a_bad_input_file_is_one_line_exit_2_and_no_report(tmp_path, capsys, name, what, kind, says):
    argv = release_inputs(tmp_path)
    path = tmp_path / name
    path.unlink()
    if kind != "missing":
        path.write_bytes(b"" if kind == "empty" else b"#\xff\n")
    assert cli.main(argv) == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err == f"utsens: {path}: {says.format(what=what)}\n"
    assert not (tmp_path / "release.md").exists()


def test_an_unknown_corner_is_refused_with_the_corner_table(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.build_parser().parse_args(["release-report", "--corners", "tt,zz"])
    assert stop.value.code == 2
    printed = capsys.readouterr().err
    assert "'zz' not in the corner table (tt, ff, ss)" in printed and printed.count("\n") == 1


# ITEMS UNDER PENDING ROWS

TOOL = "tool: signoff loads Z with the index value itself"


def pending_item(name, table, ngspice):
    found = item(name, table, ngspice)
    found.update(status="fail", text="the table gives less", pending=TOOL)
    return found


STANDING = [pending_item("sg13g2_einvn_2/tt/delay/A-Z/rise/between", 60.0, [100.0]),   # 40 ps over 5 ps: 8.00
            pending_item("sg13g2_einvn_2/ff/slew/A-Z/fall", 90.0, [100.0])]             # 10 ps over 5 ps: 2.00


@pytest.mark.parametrize("order", [1, -1])
def test_items_under_a_pending_row_stand_apart_from_the_worst(tmp_path, capsys, order):
    items = (ITEMS + STANDING)[::order]
    lines = written(tmp_path, release_inputs(tmp_path, items, verdict="FAIL"), capsys)
    assert row(lines, "| tt |").endswith("| 0.80 of the bound | +4.00 ps | `sg13g2_nand2_1/tt/slew/A-Y/fall/between` |")
    assert row(lines, "| sg13g2_einvn_2 |") == "| sg13g2_einvn_2 | every item stands under a pending row | | | |"
    assert row(lines, f"| {TOOL} |") == \
        f"| {TOOL} | 2 | 8.00 | -40.00 ps | `sg13g2_einvn_2/tt/delay/A-Z/rise/between` |"
    open_items = lines[lines.index("## Open items") + 2]
    assert open_items.startswith("A release run fails on any open item, and each of the 2 items that failed (arcs 2)")


def test_a_failed_item_under_no_row_leaves_the_verdict_unexplained(tmp_path, capsys):
    failed = item("sg13g2_inv_1/tt/delay/A-Y/fall", 50.0, [60.0])
    failed["status"] = "fail"
    lines = written(tmp_path, release_inputs(tmp_path, ITEMS + STANDING + [failed], verdict="FAIL"), capsys)
    assert lines[lines.index("## Open items") + 2].startswith("none, because the verdict is `SIGNOFF FAIL`")
    assert lines[lines.index("## Items under pending rows") + 2] != "none"


def test_a_release_with_no_item_under_a_row_says_none(tmp_path, capsys):
    lines = written(tmp_path, release_inputs(tmp_path), capsys)
    assert lines[lines.index("## Items under pending rows") + 2] == "none"
