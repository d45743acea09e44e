from pathlib import Path

import pytest

from utsens.paths import annotation, sta
from utsens.paths.design import PathError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SAMPLE = ROOT / "liberty" / "utsens_sample_tt.lib"
CHAIN = CASES / "paths_sta_chain.v"


def check(tmp_path, **options):
    return annotation.check_annotation(SAMPLE, CHAIN, ROOT / "sta" / "paths.sdc", ROOT / "sta" / "paths.tcl",
                                       tmp_path / "sta", show=lambda line: None, **options)


def timed(arrival):
    return sta.TimedPath("a", "y", arrival, ())


# THE WHOLE CHECK ON THE SAMPLE LIBRARY

def test_the_sample_chain_reads_its_spef_and_sdf_back(tmp_path):
    run = check(tmp_path)
    assert run.problems == []
    assert (tmp_path / "sta" / "paths.spef").is_file()
    assert all((tmp_path / "sta" / f"paths_{stem}.sdf").is_file() for stem in ("no_wires", "wires"))
    assert "vectors: 44 of 44" in run.lines[1]
    assert len(run.lines) == 4 and "vector paths move by at most" in run.lines[2]


def test_a_cond_that_matches_no_arc_fails(tmp_path, monkeypatch):
    rewrite = sta.condelse_defaults

    def planted(text):
        return rewrite(text).replace("(COND ", "(COND nokit_pin&", 1)

    # OpenSTA warns of a COND that matches no arc as it reads the SDF, and a warning fails the run
    monkeypatch.setattr(sta, "condelse_defaults", planted)
    with pytest.raises(PathError, match="Warning"):
        check(tmp_path)


def test_an_sdc_with_a_clock_is_refused_before_any_run(tmp_path):
    sdc = tmp_path / "paths.sdc"
    sdc.write_text((ROOT / "sta" / "paths.sdc").read_text() + "create_clock -period 1 [get_ports c]\n")
    with pytest.raises(PathError, match="only set_input_transition and set_load"):
        annotation.check_annotation(SAMPLE, CHAIN, sdc, ROOT / "sta" / "paths.tcl", tmp_path / "sta",
                                    show=lambda line: None)
    assert not (tmp_path / "sta").exists()


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(PathError):
        annotation.check_annotation(SAMPLE, tmp_path / "absent.v", ROOT / "sta" / "paths.sdc",
                                    ROOT / "sta" / "paths.tcl", tmp_path / "sta", show=lambda line: None)


def test_a_fixed_seed_times_the_same_vectors(tmp_path):
    first = check(tmp_path / "one", count=8, seed=3)
    second = check(tmp_path / "two", count=8, seed=3)
    assert first.problems == second.problems == []
    assert (tmp_path / "one" / "sta" / "sta_wires" / "job.tcl").read_text().split("set vectors")[1] == \
        (tmp_path / "two" / "sta" / "sta_wires" / "job.tcl").read_text().split("set vectors")[1]


# THE READ-BACK BOUND

@pytest.mark.parametrize("written, read_back", [(100e-12, 100.9e-12), (100.9e-12, 100e-12)])
def test_a_move_under_a_picosecond_passes(written, read_back):
    problems, largest, moved = annotation.sdf_changes({("path", "0", "y"): timed(written)},
                                                      {("path", "0", "y"): timed(read_back)}, "no wires")
    assert problems == [] and largest == pytest.approx(0.9e-12) and moved == 0


@pytest.mark.parametrize("written, read_back", [(100e-12, 101.1e-12), (101.1e-12, 100e-12)])
def test_a_move_just_past_a_picosecond_fails(written, read_back):
    problems, largest, _ = annotation.sdf_changes({("path", "0", "y"): timed(written)},
                                                  {("path", "0", "y"): timed(read_back)}, "wires")
    assert len(problems) == 1 and "wires" in problems[0] and largest == pytest.approx(1.1e-12)


@pytest.mark.parametrize("order", [(0.2e-12, 0.7e-12), (0.7e-12, 0.2e-12)])
def test_the_largest_move_is_the_greatest_in_either_order(order):
    written = {("path", str(index), "y"): timed(100e-12) for index in range(2)}
    read_back = {("path", str(index), "y"): timed(100e-12 + shift) for index, shift in enumerate(order)}
    problems, largest, _ = annotation.sdf_changes(written, read_back, "no wires")
    assert problems == [] and largest == pytest.approx(0.7e-12)


def test_a_default_path_that_moves_is_reported_and_holds_no_bound():
    problems, largest, moved = annotation.sdf_changes({("default", "a", "y"): timed(100e-12)},
                                                      {("default", "a", "y"): timed(112e-12)}, "no wires")
    assert problems == [] and largest == 0 and moved == pytest.approx(12e-12)


@pytest.mark.parametrize("written, read_back", [
    ({("path", "0", "y"): timed(1e-10)}, {}),
    ({}, {("path", "0", "y"): timed(1e-10)}),
    ({("path", "0", "y"): timed(1e-10)}, {("path", "0", "y"): None}),
    ({("path", "0", "y"): None}, {("path", "0", "y"): timed(1e-10)}),
])
def test_a_path_timed_in_one_run_only_fails(written, read_back):
    problems, _, _ = annotation.sdf_changes(written, read_back, "no wires")
    assert len(problems) == 1 and "only one of the runs" in problems[0]


def test_a_path_found_in_neither_run_passes():
    assert annotation.sdf_changes({("path", "0", "y"): None}, {("path", "0", "y"): None}, "wires") == ([], 0.0, 0.0)


# PATHS THAT THE LOGIC TOGGLES

VECTOR = ("0", "a[0]", "rise", {"a[1]": 1}, [("y", "fall"), ("z", "rise")], {}, [])


def test_every_toggling_output_with_a_path_passes():
    reports = {("path", "0", "y"): timed(1e-10), ("path", "0", "z"): timed(2e-10)}
    assert annotation.untimed(reports, [VECTOR], "no wires") == []


@pytest.mark.parametrize("reports, says", [
    ({("path", "0", "y"): timed(1e-10), ("path", "0", "z"): None}, "finds no path for a[0] rise to z"),
    ({("path", "0", "y"): timed(1e-10)}, "printed no report for a[0] rise to z"),
])
def test_a_toggling_output_without_a_path_fails(reports, says):
    problems = annotation.untimed(reports, [VECTOR], "wires")
    assert len(problems) == 1 and says in problems[0]
