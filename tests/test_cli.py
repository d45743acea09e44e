import os
from pathlib import Path

import pytest

from utsens import cli

CASES = Path(__file__).parent / "cases"
CDL = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"


def test_discover_matches_the_kit_on_its_own_cdl(capsys):
    assert cli.main(["discover", "sg13g2_a221oi_1", "--netlist", str(CDL)]) == 0
    printed = capsys.readouterr().out
    assert "arc C1 -> Y negative_unate, 9 vectors" in printed
    assert printed.rstrip().endswith("matches the kit Liberty sg13g2_stdcell_typ_1p20V_25C.lib")


def test_discover_exits_one_on_a_function_that_differs(capsys):
    status = cli.main(["discover", "sg13g2_inv_1", "--netlist", str(CASES / "discover_wrong_inv.sp")])
    printed = capsys.readouterr().out
    assert status == 1
    assert "mismatch:" in printed and "MISMATCH" in printed


def test_check_default_fails_on_a_default_from_one_twin(capsys):
    assert cli.main(["check-default", str(CASES / "liberty_default_first_twin.lib")]) == 1
    assert cli.main(["check-default", str(CASES / "liberty_default_max.lib")]) == 0


def test_pending_fails_on_an_accuracy_row(tmp_path):
    path = tmp_path / "pending"
    path.write_text("utsens:reference:tt  median 30%\n")
    assert cli.main(["pending", str(path)]) == 1
    path.write_text("release1:rank  not built yet\n")
    assert cli.main(["pending", str(path)]) == 0


def test_check_default_fails_on_a_library_without_cells(capsys):
    assert cli.main(["check-default", str(CASES / "liberty_empty.lib")]) == 1
    assert "holds no cell" in capsys.readouterr().out


# CHECKS BEFORE THE FIRST RUN
def liberty_without_runs(monkeypatch, tmp_path, cells, output, *options):
    import utsens.characterize.library

    def never(*args, **kwargs):
        raise AssertionError("a cell was characterised before every cell was checked")

    monkeypatch.setattr(utsens.characterize.library, "characterize_cell", never)
    listing = tmp_path / "cells.txt"
    listing.write_text("\n".join(cells) + "\n")
    return cli.main(["liberty", "--cells", str(listing), "-o", str(tmp_path / output), "-j", "1",
                     "--run-dir", str(tmp_path / "run"), "--cache", str(tmp_path / "cache"),
                     "--report", str(tmp_path / "report.txt"), *options])


def test_a_cell_missing_from_the_extracted_folder_stops_the_command_before_any_run(monkeypatch, tmp_path, capsys):
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / "sg13g2_inv_1.spice").write_text(
        (Path(__file__).parent / "cases" / "extracted_nand2.spice").read_text().replace("sg13g2_nand2_1", "other"))
    status = liberty_without_runs(monkeypatch, tmp_path, ["sg13g2_inv_1"], "utsens_tt_extracted.lib",
                                  "--extracted", str(folder))
    assert status == 2
    # the effort reference, sg13g2_inv_1 too, must come from the same folder
    assert capsys.readouterr().err == (f"utsens: nothing was simulated, because:\n  sg13g2_inv_1 is not in the "
                                       f"extracted netlists of {folder}\n  the effort reference sg13g2_inv_1 is not in "
                                       f"the extracted netlists of {folder} and the kit Liberty\n")


def test_a_start_library_without_the_cell_stops_the_command_before_any_run(monkeypatch, tmp_path, capsys):
    start = Path(__file__).parents[1] / "liberty" / "utsens_latch_tt.lib"
    status = liberty_without_runs(monkeypatch, tmp_path, ["sg13g2_inv_1"], "utsens_tt.lib", "--start-from", str(start))
    assert status == 2
    assert capsys.readouterr().err == (f"utsens: nothing was simulated, because sg13g2_inv_1 is not in the library to "
                                       f"start from, {start}\n")


def test_a_missing_second_cell_stops_the_command_before_any_run(monkeypatch, tmp_path, capsys):
    status = liberty_without_runs(monkeypatch, tmp_path, ["sg13g2_inv_1", "sg13g2_missing_1"], "utsens_tt.lib")
    printed = capsys.readouterr().err
    assert status == 2
    assert printed == "utsens: nothing was simulated, because sg13g2_missing_1 is not in the kit SPICE netlist " \
                      "or the kit Liberty\n"
    assert not (tmp_path / "run").exists() and not (tmp_path / "utsens_tt.lib").exists()


def test_a_hyphen_in_the_library_name_stops_the_command_before_any_run(monkeypatch, tmp_path, capsys):
    status = liberty_without_runs(monkeypatch, tmp_path, ["sg13g2_inv_1"], "utsens-tt.lib")
    printed = capsys.readouterr().err
    assert status == 2
    assert "library name 'utsens-tt'" in printed and "not a plain name" in printed
    assert not (tmp_path / "run").exists()


def test_every_problem_is_named_at_once(monkeypatch, tmp_path, capsys):
    status = liberty_without_runs(monkeypatch, tmp_path, ["sg13g2_missing_1", "sg13g2_inv_1", "sg13g2_nokit_2"],
                                  "utsens-tt.lib")
    printed = capsys.readouterr().err
    assert status == 2
    assert "not a plain name" in printed
    assert "sg13g2_missing_1 is not" in printed and "sg13g2_nokit_2 is not" in printed


# LIBERTY COMMENT

def test_the_generator_leaves_out_options_that_steer_the_run_only():
    argv = ["liberty", "--cells", "liberty/sample_cells.txt", "-o", "build/lib/utsens_sample_tt.lib",
            "--corner", "tt", "-j", "2", "--cache=build/cache", "--run-dir", "build/run", "--no-cache",
            "--report", "build/report/sample_tt.txt", "--probes", "build/report/p.csv", "-j8"]
    assert cli.generator(argv) == ("utsens liberty --cells liberty/sample_cells.txt "
                                   "-o build/lib/utsens_sample_tt.lib --corner tt")
    assert cli.generator(argv[:7]) == cli.generator(argv)


# RANK ARGUMENTS

@pytest.mark.parametrize("argv, says", [
    (["rank"], "give a cell or --cells"),
    (["rank", "sg13g2_nand4_1"], "give --arc IN:OUT or --all"),
    (["rank", "sg13g2_nand4_1", "--arc", "B"], "--arc takes IN:OUT"),
    (["rank", "sg13g2_nand4_1", "--cells", "cells.txt", "--exhaustive"], "not both"),
    (["rank", "--cells", "cells.txt"], "needs --exhaustive"),
    (["rank", "sg13g2_nand4_1", "--all", "--report", "rank.md"], "needs --exhaustive"),
])
def test_rank_refuses_its_arguments(argv, says, capsys):
    assert cli.main(argv) == 2
    printed = capsys.readouterr().err
    assert says in printed and printed.count("\n") == 1


def test_rank_refuses_an_arc_the_cell_lacks_before_any_run(monkeypatch, capsys):
    def no_pool(*args, **kwargs):
        raise AssertionError("a pool was started")

    monkeypatch.setattr("utsens.spice.pool.Pool", no_pool)
    assert cli.main(["rank", "sg13g2_nand4_1", "--arc", "E:Y"]) == 2
    assert "has no arc E:Y; its arcs are A:Y, B:Y, C:Y, D:Y" in capsys.readouterr().err
    assert cli.main(["rank", "sg13g2_missing_1", "--all"]) == 2
    assert "not in the kit SPICE netlist" in capsys.readouterr().err


# A LOG THAT MOVES

STALLED_BUILD = """
import sys

import utsens.characterize.library as library
from utsens import cli


def build(*args, show, **options):
    show("first cell done")
    sys.stdin.readline()
    show("summary")


library.build_library = build
sys.exit(cli.main(["liberty", "--cells", sys.argv[1], "-o", "x.lib"]))
"""


def test_a_cell_line_reaches_a_pipe_before_the_build_ends(tmp_path):
    import selectors
    import subprocess
    import sys

    cells = tmp_path / "cells.txt"
    cells.write_text("sg13g2_inv_1\n")
    script = tmp_path / "stalled.py"
    script.write_text(STALLED_BUILD)
    # PYTHONUNBUFFERED would flush every line whatever the command does
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONUNBUFFERED"}
    process = subprocess.Popen([sys.executable, str(script), str(cells)], cwd=tmp_path, text=True, env=environment,
                               stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    try:
        with selectors.DefaultSelector() as selector:
            selector.register(process.stdout, selectors.EVENT_READ)
            ready = selector.select(timeout=60)
        assert ready, "no line reached the pipe while the build was still running"
        assert process.stdout.readline() == "first cell done\n"
        assert process.poll() is None
        rest, errors = process.communicate("\n", timeout=60)
    finally:
        process.kill()
    assert (rest, errors, process.returncode) == ("summary\n", "", 0)
