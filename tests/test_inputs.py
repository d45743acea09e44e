import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from test_report import signoff_folder
from utsens import cli, files, kit

CASES = Path(__file__).parent / "cases"
CDL = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
ROOT = Path(__file__).parent.parent


def utsens(*argv, cwd):
    """The command in a fresh interpreter, as python -m utsens, with a time-out."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "utsens", *argv], capture_output=True, text=True, cwd=cwd,
                          timeout=300, env=environment)


def one_line(result):
    assert result.returncode == 2, result.stderr
    assert result.stdout == ""
    assert result.stderr.count("\n") == 1 and result.stderr.endswith("\n"), result.stderr
    return result.stderr


# THE ROWS OF THE ISSUE'S TABLE

def test_a_missing_cells_file_is_one_line_and_no_run(tmp_path):
    said = one_line(utsens("liberty", "--cells", "/nonexistent", "-o", "build/x.lib", cwd=tmp_path))
    assert said == "utsens: /nonexistent: no such cells file\n"
    assert list(tmp_path.iterdir()) == []


def test_an_unknown_corner_is_refused_by_the_parser_with_the_corners(tmp_path):
    shutil.copy(CASES / "first_vector_cells.txt", tmp_path / "cells.txt")
    said = one_line(utsens("liberty", "--cells", "cells.txt", "-o", "build/x.lib", "--corner", "zz", cwd=tmp_path))
    words = re.findall(r"[\w-]+", said)
    assert "zz" in words and "--corner" in words, said
    assert set(kit.CORNERS) <= set(words), said
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cells.txt"]


def test_python_m_utsens_runs_the_same_command_line(tmp_path):
    result = utsens("--help", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == cli.build_parser().format_help()


def options_without_help(parser):
    """Each option of each command with no help, or with a default that its help does not give."""
    commands = next(action for action in parser._actions if isinstance(action, argparse._SubParsersAction))
    found = [f"{name}: no help line" for name in commands.choices
             if name not in {choice.dest for choice in commands._choices_actions}]
    for name, command in commands.choices.items():
        for action in command._actions:
            if isinstance(action, argparse._HelpAction):
                continue
            label = f"{name} {'/'.join(action.option_strings) or action.dest}"
            if not action.help:
                found.append(f"{label}: no help")
            elif action.default not in (None, False) and "default" not in action.help:
                found.append(f"{label}: default {action.default!r} not in its help")
    return found


def test_every_option_of_every_command_has_help_with_its_default():
    parser = cli.build_parser()
    commands = next(action for action in parser._actions if isinstance(action, argparse._SubParsersAction))
    assert set(commands.choices) == {"discover", "liberty", "effort", "check-effort", "rank", "report", "replay",
                                     "check-default", "pending", "check-sdf", "check-paths", "extract", "check-extracted",
                                     "capacitance-study", "check-constraints",
                                     "release-report"}
    assert options_without_help(parser) == []


def test_the_help_check_finds_a_bare_option_and_an_unstated_default():
    parser = cli.build_parser()
    commands = next(action for action in parser._actions if isinstance(action, argparse._SubParsersAction))
    commands.choices["pending"].add_argument("--bare")
    commands.choices["pending"].add_argument("--quiet-default", default="x", help="says nothing of it")
    commands.add_parser("planted")
    assert options_without_help(parser) == ["planted: no help line", "pending --bare: no help",
                                            "pending --quiet-default: default 'x' not in its help"]


# EACH KIND OF BAD INPUT FILE, FOR EACH COMMAND THAT READS ONE

def command_with(root, role, path):
    """The command line that reads path as its input of the given role, every other input sound."""
    cells = root / "sound_cells.txt"
    cells.write_text("sg13g2_inv_1\n")
    folder = signoff_folder(root / "sound")
    run = ["--run-dir", str(root / "run"), "--cache", str(root / "cache"), "-j", "1"]
    if role == "netlist":
        return ["discover", "sg13g2_inv_1", "--netlist", str(path)]
    if role == "liberty cells":
        return ["liberty", "--cells", str(path), "-o", str(root / "out" / "x.lib"), *run,
                "--report", str(root / "out" / "r.txt"), "--probes", str(root / "out" / "p.csv")]
    if role == "rank cells":
        return ["rank", "--cells", str(path), "--exhaustive", *run]
    if role in ("signoff report", "signoff reference table"):
        target = folder / ("report.json" if role == "signoff report" else "models/reference.tt.csv")
        target.unlink()
        if path.exists():
            shutil.move(path, target)
        return ["report", "--signoff", str(folder), "--probes", str(CASES / "probes_two_classes.csv"),
                "-o", str(root / "out")]
    if role == "probes file":
        return ["report", "--signoff", str(folder), "--probes", str(path), "-o", str(root / "out")]
    if role == "cached deck":
        (root / "cache").mkdir(exist_ok=True)
        if path.exists():
            shutil.move(path, root / "cache" / "0123abcd.sp")
        return ["replay", "0123abcd", "--cache", str(root / "cache"), "--run-dir", str(root / "run")]
    if role == "Liberty file":
        return ["check-default", str(path)]
    if role == "pending list":
        return ["pending", str(path)]
    if role == "lecture table":
        return ["effort", "sg13g2_inv_1", "--lecture", str(path), *run]
    if role == "effort Liberty file":
        return ["check-effort", str(path), "--pending", str(ROOT / "signoff" / "pending"), *run]
    if role == "effort pending list":
        return ["check-effort", str(ROOT / "liberty" / "utsens_sample_tt.lib"), "--pending", str(path), *run]
    if role.startswith("sdf "):
        files = {"sdf Liberty file": ROOT / "liberty" / "utsens_sample_tt.lib",
                 "sdf netlist": CASES / "paths_sta_chain.v", "sdf SDC file": ROOT / "sta" / "paths.sdc",
                 "sdf script": ROOT / "sta" / "paths.tcl", role: path}
        return ["check-sdf", str(files["sdf Liberty file"]), str(files["sdf netlist"]),
                "--sdc", str(files["sdf SDC file"]), "--tcl", str(files["sdf script"]), "--folder", str(root / "out")]
    if role in ("extracted plain library", "extracted library"):
        files = {"extracted plain library": ROOT / "liberty" / "utsens_sample_tt.lib",
                 "extracted library": ROOT / "liberty" / "utsens_sample_tt.lib", role: path}
        return ["check-extracted", str(files["extracted plain library"]), str(files["extracted library"]),
                "--folder", str(root / "out")]
    if role.startswith("paths "):
        files = {"paths Liberty file": ROOT / "liberty" / "utsens_sample_tt.lib",
                 "paths netlist": CASES / "paths_sta_chain.v", "paths SDC file": ROOT / "sta" / "paths.sdc",
                 "paths script": ROOT / "sta" / "paths.tcl", "paths cases file": CASES / "paths_adder_mux.toml",
                 role: path}
        return ["check-paths", str(files["paths Liberty file"]), str(files["paths netlist"]),
                "--sdc", str(files["paths SDC file"]), "--tcl", str(files["paths script"]),
                "--cases", str(files["paths cases file"]), "--folder", str(root / "out"), "-j", "1"]
    if role.startswith("constraints "):
        files = {"constraints Liberty file": ROOT / "liberty" / "utsens_latch_tt.lib",
                 "constraints cases file": CASES / "constraint_points.toml", role: path}
        return ["check-constraints", str(files["constraints Liberty file"]), "--corner", "tt",
                "--cases", str(files["constraints cases file"]), *run]
    raise AssertionError(role)


ROLES = {"netlist": "netlist", "liberty cells": "cells file", "rank cells": "cells file",
         "signoff report": "signoff report", "signoff reference table": "signoff reference table",
         "probes file": "probes file", "cached deck": "cached deck", "Liberty file": "Liberty file",
         "pending list": "pending list", "lecture table": "lecture table",
         "effort Liberty file": "Liberty file", "effort pending list": "pending list",
         "sdf Liberty file": "Liberty file", "sdf netlist": "mapped netlist", "sdf SDC file": "SDC file",
         "sdf script": "OpenSTA script", "paths Liberty file": "Liberty file", "paths netlist": "mapped netlist",
         "paths SDC file": "SDC file", "paths script": "OpenSTA script", "paths cases file": "cases file",
         "extracted plain library": "plain library", "extracted library": "extracted library",
         "constraints Liberty file": "Liberty file", "constraints cases file": "cases file"}
KINDS = {"missing": "no such {what}", "empty": "the {what} is empty", "blank": "the {what} is empty",
         "folder": "the {what} is not a file", "not text": "the {what} is not UTF-8 text (byte 1)"}


def bad_file(root, kind):
    path = root / "input"
    if kind == "empty":
        path.write_bytes(b"")
    elif kind == "blank":
        path.write_bytes(b" \n\t\n")
    elif kind == "folder":
        path.mkdir()
    elif kind == "not text":
        path.write_bytes(b"#\xff\n")
    return path


@pytest.fixture
def no_runs(monkeypatch):
    def never(*args, **kwargs):
        raise AssertionError("a worker pool was started")

    monkeypatch.setattr("utsens.spice.pool.Pool", never)
    monkeypatch.setattr("utsens.spice.cache.replay", never)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("role", ROLES)
def test_a_bad_input_file_is_one_line_exit_2_and_no_run(tmp_path, capsys, no_runs, role, kind):
    path = bad_file(tmp_path, kind)
    argv = command_with(tmp_path, role, path)
    named = {"signoff report": tmp_path / "sound" / "signoff" / "report.json",
             "signoff reference table": tmp_path / "sound" / "signoff" / "models" / "reference.tt.csv",
             "cached deck": tmp_path / "cache" / "0123abcd.sp"}.get(role, path)
    assert cli.main(argv) == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err == f"utsens: {named}: {KINDS[kind].format(what=ROLES[role])}\n"
    assert not (tmp_path / "run").exists() and not (tmp_path / "out").exists()


def test_an_unreadable_input_file_is_one_line(tmp_path, capsys, monkeypatch):
    path = tmp_path / "cells.txt"
    path.write_text("sg13g2_inv_1\n")
    original = Path.read_bytes

    def refuse(self):
        if self == path:
            raise PermissionError(13, "Permission denied")
        return original(self)

    monkeypatch.setattr(Path, "read_bytes", refuse)
    assert cli.main(["liberty", "--cells", str(path), "-o", str(tmp_path / "x.lib")]) == 2
    assert capsys.readouterr().err == f"utsens: {path}: the cells file cannot be read (Permission denied)\n"


def test_one_character_is_enough_to_pass_the_input_check(tmp_path):
    path = tmp_path / "one"
    path.write_text("x")
    files.check_input(path, "cells file")


def test_a_cells_file_of_comments_only_names_no_cells(tmp_path, capsys, no_runs):
    path = tmp_path / "cells.txt"
    path.write_text("# no cell here\n")
    assert cli.main(["liberty", "--cells", str(path), "-o", str(tmp_path / "x.lib")]) == 2
    assert capsys.readouterr().err == f"utsens: {path}: no cells\n"


def test_a_cell_listed_twice_is_refused_with_both_lines(tmp_path, capsys, no_runs):
    path = tmp_path / "cells.txt"
    path.write_text("sg13g2_inv_1\n# comment\nsg13g2_nand2_1\nsg13g2_inv_1  # again\n")
    assert cli.main(["liberty", "--cells", str(path), "-o", str(tmp_path / "x.lib")]) == 2
    assert capsys.readouterr().err == f"utsens: {path}:4: sg13g2_inv_1 is listed twice (first on line 1)\n"


# OUTPUTS AND WORKERS

def test_an_output_that_cannot_be_written_stops_the_command_before_any_run(tmp_path, capsys, no_runs):
    cells = tmp_path / "cells.txt"
    cells.write_text("sg13g2_inv_1\n")
    (tmp_path / "file").write_text("x")
    assert cli.main(["liberty", "--cells", str(cells), "-o", str(tmp_path / "file" / "x.lib"),
                     "--run-dir", str(tmp_path / "run")]) == 2
    assert capsys.readouterr().err == (f"utsens: nothing was simulated, because {tmp_path / 'file' / 'x.lib'} "
                                       f"cannot be written: {tmp_path / 'file'} is not a folder\n")
    assert not (tmp_path / "run").exists()


def test_unwritable_names_a_folder_and_a_file_in_the_way_and_passes_a_new_folder(tmp_path):
    (tmp_path / "file").write_text("x")
    assert files.unwritable(tmp_path) == f"{tmp_path} is a folder, not a file to write"
    assert files.unwritable(tmp_path / "file" / "deeper" / "x.lib") == \
        f"{tmp_path / 'file' / 'deeper' / 'x.lib'} cannot be written: {tmp_path / 'file'} is not a folder"
    assert files.unwritable(tmp_path / "new" / "deeper" / "x.lib") is None


def test_the_report_refuses_an_output_folder_that_is_a_file(tmp_path, capsys):
    folder = signoff_folder(tmp_path)
    (tmp_path / "out").write_text("x")
    assert cli.main(["report", "--signoff", str(folder), "--probes", str(CASES / "probes_two_classes.csv"),
                     "-o", str(tmp_path / "out")]) == 2
    assert "is not a folder" in capsys.readouterr().err


@pytest.mark.parametrize("jobs, says", [("0", "0 workers; give 1 or more"), ("-1", "-1 workers; give 1 or more"),
                                        ("two", "'two' is not a whole number")])
def test_the_worker_count_is_refused_below_one(jobs, says, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.build_parser().parse_args(["liberty", "--cells", "c", "-o", "x.lib", "-j", jobs])
    assert stop.value.code == 2
    printed = capsys.readouterr().err
    assert says in printed and printed.count("\n") == 1


def test_one_worker_is_accepted():
    assert cli.build_parser().parse_args(["liberty", "--cells", "c", "-o", "x.lib", "-j", "1"]).jobs == 1


# EFFORT

def effort_argv(tmp_path, *extra):
    return ["effort", "sg13g2_inv_1", "--lecture", str(ROOT / "tests" / "fixtures" / "lecture_effort.tsv"),
            "--run-dir", str(tmp_path / "run"), "--cache", str(tmp_path / "cache"), "-j", "1", *extra]


@pytest.mark.parametrize("extra, says", [
    (["--fanout", "2"], "a fit needs two distinct fanouts, not 2"),
    (["--fanout", "2,2"], "a fit needs two distinct fanouts, not 2,2"),
    (["--fanout", "1,2", "--held-out", "2,3"], "fanout 2 is both fitted and held out"),
    (["--ref", "sg13g2_nand2_1"], "the effort reference sg13g2_nand2_1 is not an inverter"),
    (["--ref", "sg13g2_buf_8"], "the effort reference sg13g2_buf_8 is not an inverter"),
    (["--ref", "nokit_inv"], "the effort reference nokit_inv is not in the kit"),
])
def test_effort_refuses_a_bad_fit_before_any_run(tmp_path, capsys, no_runs, extra, says):
    assert cli.main(effort_argv(tmp_path, *extra)) == 2
    printed = capsys.readouterr()
    assert says in printed.err and printed.err.count("\n") == 1, printed.err
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("fanouts, says", [("0,1", "fanout 0 is below 1"), ("0.5,2", "fanout 0.5 is below 1"),
                                           ("1,x", "fanout 'x' is not a number"), ("1,nan", "not finite")])
def test_a_fanout_below_one_or_garbled_is_refused_by_the_parser(capsys, fanouts, says):
    with pytest.raises(SystemExit) as stop:
        cli.build_parser().parse_args(["effort", "sg13g2_inv_1", "--fanout", fanouts])
    assert stop.value.code == 2
    printed = capsys.readouterr().err
    assert says in printed and printed.count("\n") == 1, printed


@pytest.mark.parametrize("extra, says", [(["--fanout", "2"], "a fit needs two distinct fanouts, not 2"),
                                         (["--held-out", "4"], "fanout 4 is both fitted and held out")])
def test_liberty_refuses_a_bad_fit_before_any_run(tmp_path, capsys, no_runs, extra, says):
    cells = tmp_path / "cells.txt"
    cells.write_text("sg13g2_inv_1\n")
    assert cli.main(["liberty", "--cells", str(cells), "-o", str(tmp_path / "out" / "x.lib"), *extra,
                     "--report", str(tmp_path / "out" / "r.txt"), "--probes", str(tmp_path / "out" / "p.csv"),
                     "--run-dir", str(tmp_path / "run")]) == 2
    printed = capsys.readouterr().err
    assert says in printed and printed.count("\n") == 1, printed
    assert not (tmp_path / "run").exists() and not (tmp_path / "out").exists()


def test_liberty_refuses_a_reference_that_is_no_inverter_before_any_run(tmp_path, capsys, no_runs):
    cells = tmp_path / "cells.txt"
    cells.write_text("sg13g2_inv_1\n")
    assert cli.main(["liberty", "--cells", str(cells), "-o", str(tmp_path / "out" / "x.lib"), "--ref",
                     "sg13g2_nand2_1", "--report", str(tmp_path / "out" / "r.txt"),
                     "--probes", str(tmp_path / "out" / "p.csv"), "--run-dir", str(tmp_path / "run")]) == 2
    printed = capsys.readouterr().err
    assert "the effort reference sg13g2_nand2_1 is not an inverter" in printed
    assert not (tmp_path / "run").exists() and not (tmp_path / "out").exists()


def test_check_effort_refuses_a_library_cell_that_is_not_in_the_kit(tmp_path, capsys, no_runs):
    library = tmp_path / "x.lib"
    library.write_text((ROOT / "liberty" / "utsens_sample_tt.lib").read_text().replace("sg13g2_inv_1", "nokit_inv_1"))
    assert cli.main(["check-effort", str(library), "--pending", str(ROOT / "signoff" / "pending"),
                     "--run-dir", str(tmp_path / "run")]) == 2
    assert "nokit_inv_1 of" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()
