import os
import shutil
from pathlib import Path

import pytest

from liberty_tables import interpolate
from utsens.liberty import reader
from utsens.paths import sta
from utsens.paths.design import PathError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FIXTURE = Path(__file__).parent / "fixtures" / "paths_report.txt"
SAMPLE = ROOT / "liberty" / "utsens_sample_tt.lib"
CHAIN = CASES / "paths_sta_chain.v"
SDC = ROOT / "sta" / "paths.sdc"
DRIVER = ROOT / "sta" / "paths.tcl"
PICOSECOND = 1e-12

# (id, input, edge, side values, outputs with their edges, instance pins after the edge, held pins),
# worked out from the chain's netlist: n1 falls, and n2 follows it when c is 1 and inverts it when c is 0
HELD = ["first/B", "second/B", "fourth/B"]
VECTORS = (
    ("inverting", "a[0]", "rise", {"a[1]": 1, "c": 0, "d": 1}, [("y", "fall"), ("z", "rise")],
     {"first/A": 1, "first/B": 1, "second/A": 0, "second/B": 0, "third/A": 1, "fourth/A": 0, "fourth/B": 1}, HELD),
    ("following", "a[0]", "rise", {"a[1]": 1, "c": 1, "d": 1}, [("y", "rise")],
     {"first/A": 1, "first/B": 1, "second/A": 0, "second/B": 1, "third/A": 0, "fourth/A": 0, "fourth/B": 1}, HELD),
)
# cell stages of each vector to y: instance, cell, related pin, when, output edge
ARCS = {
    "inverting": (("first", "sg13g2_nand2_1", "A", "B", "fall"), ("second", "sg13g2_xnor2_1", "A", "!B", "rise"),
                  ("third", "sg13g2_inv_1", "A", None, "fall")),
    "following": (("first", "sg13g2_nand2_1", "A", "B", "fall"), ("second", "sg13g2_xnor2_1", "A", "B", "fall"),
                  ("third", "sg13g2_inv_1", "A", None, "rise")),
}


def case(name: str) -> str:
    """A case file's text below its comment line."""
    text = (CASES / name).read_text()
    first, rest = text.split("\n", 1)
    assert first.startswith(("# ", "// ")), f"{name} does not start with a comment line"
    return rest


def saved_output() -> str:
    first, rest = FIXTURE.read_text().split("\n", 1)
    assert first.startswith("# Written by tests/fixtures/paths_report.py")
    return rest


def failure(call, *args, **options) -> str:
    with pytest.raises(PathError) as caught:
        call(*args, **options)
    return str(caught.value)


# SDC VALUES

def test_the_sdc_gives_100_ps_and_5_ff():
    transition, load = sta.sdc_values(SDC)
    assert transition == pytest.approx(100e-12, rel=1e-12)
    assert load == pytest.approx(5e-15, rel=1e-12)


@pytest.mark.parametrize("name, line", [
    ("paths_sta_sdc_clock.sdc", ":3:"),
    ("paths_sta_sdc_no_load.sdc", "no set_load"),
    ("paths_sta_sdc_twice.sdc", ":3: second set_load"),
    ("paths_sta_sdc_variable.sdc", ":2:"),
    ("paths_sta_sdc_one_port.sdc", ":1:"),
])
def test_an_sdc_with_anything_else_is_refused(tmp_path, name, line):
    path = tmp_path / "paths.sdc"
    path.write_text(case(name))
    assert line in failure(sta.sdc_values, path)


# JOB FILE

def test_the_job_quotes_bus_ports_and_names_absolute_paths(tmp_path):
    folder = tmp_path / "with space"
    folder.mkdir()
    text = sta.job(SAMPLE, CHAIN, "paths_chain", SDC, VECTORS[:1], driver=DRIVER, write_sdf_to=folder / "chain.sdf")
    assert f"set liberty {SAMPLE.resolve()}\n" in text
    assert f"set write_sdf_to {{{(folder / 'chain.sdf').resolve()}}}\n" in text
    assert ("  {inverting {a[0]} rise {{a[1]} 1 c 0 d 1} {{y fall} {z rise}} {first/A 1 first/B 1 second/A 0 "
            "second/B 0 third/A 1 fourth/A 0 fourth/B 1} {first/B second/B fourth/B}}\n") in text
    assert "set spef" not in text and "set sdf " not in text
    assert text.endswith(f"source {(ROOT / 'sta' / 'paths.tcl').resolve()}\n")


@pytest.mark.parametrize("vector, message", [
    (("one two", "c", "rise", {}, [("y", "rise")], {}, []), "not one word"),
    (("v", "c", "up", {}, [("y", "rise")], {}, []), "neither rise nor fall"),
    (("v", "c", "rise", {"d": 2}, [("y", "rise")], {}, []), "0 or 1"),
    (("v", "c", "rise", {"c": 1}, [("y", "rise")], {}, []), "also held"),
    (("v", "c", "rise", {}, [], {}, []), "no outputs"),
    (("v", "c", "rise", {"a b": 1}, [("y", "rise")], {}, []), "not a port name"),
    (("v", "c", "rise", {}, [("y", "up")], {}, []), "output y edge"),
    (("v", "c", "rise", {}, [("y", "rise")], {"first/A": 2}, []), "pin values must be 0 or 1"),
    (("v", "c", "rise", {}, [("y", "rise")], {}, ["first/A"]), "held pin first/A has no value"),
    (("v", "c{", "rise", {}, [("y", "rise")], {}, []), "one Tcl word"),
])
def test_a_bad_vector_is_refused(vector, message):
    assert message in failure(sta.job, SAMPLE, CHAIN, "paths_chain", SDC, [vector], driver=DRIVER)


# OUTPUT CHECK

def test_the_banner_is_skipped_and_the_saved_output_parses():
    lines = sta.output_lines(saved_output())
    assert lines[0] == "utsens units"
    reports = sta.parse_reports(lines)
    assert set(reports) == {("path", "v1", "y"), ("path", "v1", "z"), ("path", "v2", "y"), ("path", "v3", "y"),
                            ("path", "v3", "z")} | {("default", port, output) for port in ("a[1]", "a[0]", "c", "d")
                                                    for output in ("y", "z")}


@pytest.mark.parametrize("line", ["Warning 366: job.tcl line 1, port 'e' not found.", "Error: cannot read file x."])
def test_a_planted_problem_line_fails_the_check(line):
    text = saved_output() + line + "\n"
    assert line.strip() in failure(sta.output_lines, text)


def test_output_without_the_banner_fails():
    text = saved_output().split("\n", 6)[6]
    assert "banner" in failure(sta.output_lines, text)


# RUN ON A STAND-IN

@pytest.fixture
def fake_sta(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copyfile(CASES / "paths_sta_fake_sta.sh", folder / "sta")
    (folder / "sta").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("UTSENS_FAKE_REPORT", str(FIXTURE))
    return monkeypatch


def test_the_stand_in_output_parses(fake_sta, tmp_path):
    lines = sta.run_sta("puts hello\n", tmp_path / "run", 30)
    assert (tmp_path / "run" / sta.JOB_NAME).read_text() == "puts hello\n"
    assert sta.parse_reports(lines)[("path", "v1", "y")].arrival == pytest.approx(235.921 * PICOSECOND)


def test_a_warning_from_the_stand_in_fails(fake_sta, tmp_path):
    fake_sta.setenv("UTSENS_FAKE_LINE", "Warning 366: job.tcl line 4, port 'q' not found.")
    assert "port 'q' not found" in failure(sta.run_sta, "", tmp_path, 30)


def test_a_non_zero_exit_fails(fake_sta, tmp_path):
    fake_sta.setenv("UTSENS_FAKE_LINE", "Error: cannot read file /absent.lib.")
    fake_sta.setenv("UTSENS_FAKE_EXIT", "1")
    message = failure(sta.run_sta, "", tmp_path, 30)
    assert "exited with 1" in message and "/absent.lib" in message


def test_a_run_over_time_fails(fake_sta, tmp_path):
    fake_sta.setenv("UTSENS_FAKE_SLEEP", "5")
    assert "ran over" in failure(sta.run_sta, "", tmp_path, 0.5)


def test_no_sta_on_the_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert "not on PATH" in failure(sta.run_sta, "", tmp_path, 30)


# REPORT PARSING

def test_a_saved_path_parses_stage_by_stage():
    reports = sta.parse_reports(sta.output_lines(saved_output()))
    path = reports[("path", "v1", "y")]
    assert (path.startpoint, path.endpoint) == ("a[0]", "y")
    assert path.arrival == pytest.approx(235.921 * PICOSECOND)
    assert [stage.pin for stage in path.stages] == ["a[0]", "first/A", "first/Y", "second/A", "second/Y", "third/A",
                                                    "third/Y", "y"]
    assert [stage.cell for stage in path.stages[:3]] == ["in", "sg13g2_nand2_1", "sg13g2_nand2_1"]
    assert path.stages[-1].cell == "out"
    assert [stage.edge for stage in path.stages] == ["rise", "rise", "fall", "fall", "rise", "rise", "fall", "fall"]

    driver = path.stages[2]
    assert driver.delay == pytest.approx(96.277 * PICOSECOND)
    assert driver.slew == pytest.approx(69.758 * PICOSECOND)
    assert driver.cap == pytest.approx(9.529e-15)
    assert path.stages[1].cap is None
    assert sum(stage.delay for stage in path.stages) == pytest.approx(path.arrival)


def test_no_paths_found_gives_none():
    reports = sta.parse_reports(sta.output_lines(saved_output()))
    assert reports[("path", "v3", "z")] is None
    assert reports[("default", "d", "y")] is None


@pytest.mark.parametrize("name, line, message", [
    ("paths_sta_cut_stage.txt", 20, "cut short"),
    ("paths_sta_lone_marker.txt", 9, "marker without a report"),
    ("paths_sta_bad_sum.txt", 22, "is not 0.096277 plus the delay 0.093406"),
    ("paths_sta_unit_ps.txt", 2, "time unit is 1ps"),
    ("paths_sta_no_marker.txt", 31, "report without a marker"),
])
def test_a_garbled_report_fails_on_its_line(name, line, message):
    lines = case(name).split("\n")
    found = failure(sta.parse_reports, lines)
    assert f"report line {line}:" in found and message in found


def test_output_with_no_units_report_fails():
    lines = sta.output_lines(saved_output())
    assert "path report before the units report" in failure(sta.parse_reports, lines[8:])


def test_a_repeated_marker_fails():
    lines = sta.output_lines(saved_output())
    start = lines.index("utsens path v1 z")
    lines[start] = "utsens path v1 y"
    assert "marker repeats" in failure(sta.parse_reports, lines)


# SDF CONDITIONS

def test_the_sample_library_conditions():
    assert sta.library_conditions(SAMPLE.read_text()) == {
        "A == 1'b0", "A == 1'b1", "B == 1'b0", "B == 1'b1", "A1 == 1'b0 && A2 == 1'b1", "A1 == 1'b1 && A2 == 1'b0",
        "A1 == 1'b1 && A2 == 1'b1", "A1 == 1'b0 && B1 == 1'b1", "A2 == 1'b0 && B1 == 1'b1"}


def test_conditions_compare_without_blanks():
    text = case("paths_sta_conditions.sdf")
    assert sta.sdf_conditions(text) == {"B==1'b1", "A == 1'b1", "C == 1'b1"}
    assert sta.check_sdf_conditions(text, SAMPLE.read_text()) == ["C == 1'b1"]


def test_a_cond_without_iopath_fails():
    assert "not followed by an IOPATH" in failure(sta.sdf_conditions, case("paths_sta_cond_no_iopath.sdf"))


def test_condelse_marks_only_plain_iopaths_with_cond_twins():
    text = sta.condelse_defaults(case("paths_sta_conditions.sdf"))
    assert "    (CONDELSE (IOPATH A Y (0.080684::0.080684) (0.096277::0.096277)))\n" in text
    assert "    (CONDELSE (IOPATH B Y (0.085307::0.085307) (0.100783::0.100783)))\n" in text
    assert "    (CONDELSE (IOPATH A Y (0.053893::0.054651) (0.060542::0.061617)))\n" in text
    assert "    (IOPATH A Y (0.039628::0.042874) (0.033234::0.048238))\n" in text
    assert text.count("CONDELSE") == 3
    assert "     (IOPATH A Y (0.080684::0.080684) (0.096277::0.096277)))\n" in text


# OPENSTA ON THE SAMPLE LIBRARY

def lookup(library, cell: str, related: str, when: str | None, edge: str, slew: float, load: float) -> float:
    """The arc's cell_rise or cell_fall at slew (ns) and load (pF), bilinear between grid points."""
    group = next(group for group in library.children("cell") if group.name == cell)
    timing = next(timing for pin in group.children("pin") for timing in pin.children("timing")
                  if timing.attributes["related_pin"] == related and timing.attributes.get("when") == when)
    return interpolate(library, timing.children(f"cell_{edge}")[0], slew, load)


def test_sta_takes_the_when_arcs_and_reads_its_sdf_back(tmp_path):
    written = tmp_path / "chain.sdf"
    text = sta.job(SAMPLE, CHAIN, "paths_chain", SDC, VECTORS, driver=DRIVER, write_sdf_to=written)
    reports = sta.parse_reports(sta.run_sta(text, tmp_path / "first", 60))
    library = reader.read(SAMPLE)

    for identifier, arcs in ARCS.items():
        path = reports[("path", identifier, "y")]
        stages = {stage.pin: stage for stage in path.stages}
        expected = 0.0
        for instance, cell, related, when, edge in arcs:
            output = stages[f"{instance}/Y"]
            source = stages[f"{instance}/{related}"]
            assert output.edge == edge
            delay = lookup(library, cell, related, when, edge, source.slew * 1e9, output.cap * 1e12) * 1e-9
            assert output.delay == pytest.approx(delay, abs=0.05 * PICOSECOND)
            expected += delay
        assert path.arrival == pytest.approx(expected, abs=0.2 * PICOSECOND)
    assert reports[("default", "a[0]", "y")].arrival - reports[("path", "inverting", "y")].arrival > PICOSECOND

    sdf = written.read_text()
    # the chain's cells, which leave out the sample's sg13g2_o21ai_1
    assert sta.sdf_conditions(sdf) == {"A == 1'b0", "A == 1'b1", "B == 1'b0", "B == 1'b1"}
    assert sta.check_sdf_conditions(sdf, SAMPLE.read_text()) == []

    marked = tmp_path / "chain_condelse.sdf"
    marked.write_text(sta.condelse_defaults(sdf))
    again = sta.parse_reports(sta.run_sta(sta.job(SAMPLE, CHAIN, "paths_chain", SDC, VECTORS, driver=DRIVER, sdf=marked),
                                          tmp_path / "again", 60))
    for identifier, _, _, _, outputs, _, _ in VECTORS:
        for output, _ in outputs:
            key = ("path", identifier, output)
            assert again[key].arrival == pytest.approx(reports[key].arrival, abs=PICOSECOND)
