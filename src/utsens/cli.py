import argparse
import os
import shlex
import sys
from pathlib import Path

from .errors import UsageError, UtsensError
from .files import check_input, read_cells, unwritable
from .liberty.reader import LibertyError
from .liberty.writer import LibertyWriteError


# INPUT FILES

def input_files(args):
    """(path, what) of each input file the command reads, checked before any run."""
    if args.command == "discover":
        return [(args.netlist, "netlist")]
    if args.command == "liberty":
        return [(args.cells, "cells file"), *([(args.start_from, "library to start from")] if args.start_from else [])]
    if args.command == "rank":
        return [(args.cells, "cells file")] if args.cells else []
    if args.command == "report":
        from .reports.extracted import plain_library

        signoff = Path(args.signoff)
        found = [(signoff / "report.json", "signoff report"),
                 (signoff / "models" / f"reference.{args.corner}.csv", "signoff reference table"),
                 (args.probes, "probes file")]
        if args.extracted_lib:
            found += [(plain_library(args.plain_lib, args.corner), "plain library"),
                      (args.extracted_lib, "extracted library"),
                      (Path(args.extracted_signoff) / "models" / f"reference.{args.corner}.csv",
                       "extracted signoff reference table")]
        return found
    if args.command == "release-report":
        return [(Path(args.signoff) / "report.json", "signoff report"),
                *[(Path(args.reports) / f"liberty_{corner}.txt", "liberty report") for corner in args.corners],
                *[(Path(args.reports) / f"constraints_{corner}.txt", "constraints report") for corner in args.corners],
                (args.pending, "pending list")]
    if args.command == "replay":
        return [(Path(args.cache) / f"{args.key}.sp", "cached deck")]
    if args.command == "check-default":
        return [(args.library, "Liberty file")]
    if args.command == "pending":
        return [(args.path, "pending list")]
    if args.command == "effort":
        return [(args.lecture, "lecture table")] if args.lecture else []
    if args.command == "check-effort":
        return [(args.library, "Liberty file"), (args.pending, "pending list")]
    if args.command == "capacitance-study":
        return [(args.library, "Liberty file"), (args.netlist, "mapped netlist"), (args.sdc, "SDC file"),
                (args.tcl, "OpenSTA script"), (args.cells, "cells file"), *((path, "case design") for path in args.design),
                *([(args.cases, "cases file")] if args.cases else [])]
    if args.command == "check-extracted":
        return [(args.plain, "plain library"), (args.library, "extracted library")]
    if args.command == "extract":
        return [(args.cells, "cells file")] if args.cells else []
    if args.command == "check-paths":
        return [(args.library, "Liberty file"), (args.netlist, "mapped netlist"), (args.sdc, "SDC file"),
                (args.tcl, "OpenSTA script"), *([(args.cases, "cases file")] if args.cases else [])]
    if args.command == "check-sdf":
        return [(args.library, "Liberty file"), (args.netlist, "mapped netlist"), (args.sdc, "SDC file"),
                (args.tcl, "OpenSTA script")]
    if args.command == "check-constraints":
        return [(args.library, "Liberty file"), (args.cases, "cases file")]
    raise UsageError(f"no input files are listed for the command {args.command!r}")


RUN_OPTIONS = {"-j": True, "--jobs": True, "--cache": True, "--no-cache": False, "--run-dir": True,
               "--report": True, "--probes": True}   # option: takes a value


def generator(argv):
    """The command as written into the Liberty, less the options that steer the run and not
    the figures, so that the same cells give the same file on any machine."""
    kept = []
    words = iter(argv)
    for word in words:
        name = word.split("=", 1)[0]
        if name in RUN_OPTIONS:
            if RUN_OPTIONS[name] and "=" not in word:
                next(words, None)
            continue
        if word.startswith("-j") and word[2:].isdigit():
            continue
        kept.append(word)
    return "utsens " + " ".join(shlex.quote(word) for word in kept)


def command_line(args):
    return "utsens " + " ".join(shlex.quote(word) for word in args.argv)


def runs(args):
    """The worker count, cache folder (None for --no-cache) and run folder of a command."""
    return args.jobs, None if args.no_cache else args.cache, args.run_dir


# COMMANDS

def discover(args):
    from .discovery.logic import discover as discover_cell
    from .kit import CORNERS

    lines, mismatched = discover_cell(args.cell, args.netlist, CORNERS[args.corner])
    print("\n".join(lines))
    return 1 if mismatched else 0


def liberty(args):
    from .characterize.library import build_library

    build_library(read_cells(args.cells), args.corner, args.output, args.report, args.probes, *runs(args),
                  args.ref, args.fanout, args.held_out, generator(args.argv), show=print, extracted=args.extracted,
                  start_from=args.start_from)
    return 0


def effort(args):
    from .characterize.effort_report import fit_cell

    report = fit_cell(args.cell, args.ref, args.fanout, args.held_out, args.corner, *runs(args), args.lecture)
    print("\n".join(report.lines))
    for line in report.misses:
        print(f"miss: {line}")
    return 1 if report.misses else 0


def check_effort(args):
    from .characterize.effort_report import check_library
    from .reports.pending import read_rows

    report = check_library(args.library, read_rows(args.pending), args.held_out, args.corner, *runs(args))
    print("\n".join(report.lines))
    for problem in report.misses:
        print(f"effort: {problem}")
    print(report.summary)
    return 1 if report.misses else 0


def _arc_key(text):
    pin, colon, output = text.partition(":")
    if not colon or not pin or not output:
        raise UsageError(f"--arc takes IN:OUT, not {text!r}")
    return pin, output


def rank(args):
    from .rank.cells import corner_names, rank_cells, rank_corners

    if args.cells and args.cell:
        raise UsageError("give a cell or --cells, not both")
    if not args.cells and not args.cell:
        raise UsageError("give a cell or --cells")
    if args.cell and not args.all and not args.arc:
        raise UsageError("give --arc IN:OUT or --all")
    if args.cells and (args.arc or not args.exhaustive):
        raise UsageError("--cells ranks every arc of each cell and needs --exhaustive")
    if args.report and not args.exhaustive:
        raise UsageError("--report writes the sweep and needs --exhaustive")
    if args.report and unwritable(args.report):
        raise UsageError(unwritable(args.report))
    cells = read_cells(args.cells) if args.cells else [args.cell]
    wanted = _arc_key(args.arc) if args.arc else None

    step, corners = (rank_corners, corner_names(args.corners)) if args.corners else (rank_cells, args.corner)
    problems = step(cells, wanted, corners, *runs(args), args.mode, args.exhaustive, args.report, command_line(args),
                    show=print)
    if not args.exhaustive:
        return 0
    for problem in problems:
        print(f"rank: {problem}")
    print(f"rank: {len(problems)} picks differ from the exhaustive sweep")
    return 1 if problems else 0


def check_sdf(args):
    from .paths.annotation import check_annotation

    run = check_annotation(args.library, args.netlist, args.sdc, args.tcl, args.folder, args.sample, args.seed,
                           show=print)
    for problem in run.problems:
        print(f"sdf: {problem}")
    print(f"{args.netlist}: SPEF and SDF read back, {len(run.problems)} problems")
    return 1 if run.problems else 0


def extract(args):
    from .discovery.extracted import extract as extract_cells
    from .kit import kit_root

    if bool(args.cell) == bool(args.cells):
        raise UsageError("give cells or --cells, not both or neither")
    cells = read_cells(args.cells) if args.cells else args.cell
    for path in extract_cells(cells, args.folder, kit_root().parent):
        print(f"written: {path}")
    return 0


def capacitance_study(args):
    from .reports.capacitance_study import run_study

    designs = [(args.netlist, args.vectors, args.cases)] + [(path, STUDY_ALL, None) for path in args.design]
    written, chosen = run_study(args.library, read_cells(args.cells), designs, args.sdc, args.tcl, args.folder,
                                args.output, args.corner, *runs(args), command_line(args), show=print)
    print(f"written: {written}; the study chooses the charge to the {chosen}")
    return 0


STUDY_ALL = 100000      # vectors of a case design: all of them
EXTRACTED_CHECKS = ("discover", "shift", "capacitance")


def check_extracted(args):
    from .characterize.extracted_checks import capacitance_check, discover_problems, shift_check
    from .kit import CORNERS, spice_netlist

    corner = CORNERS[args.corner]
    checks = args.only or EXTRACTED_CHECKS
    problems = []
    if "discover" in checks:
        cells = read_cells(args.cells) if args.cells else sorted(_library_cells(args.library))
        found = discover_problems(cells, args.extracted, spice_netlist(), corner)
        print(f"discover: {len(cells)} cells on Magic's netlists against the kit's, {len(found)} differences")
        problems += found
    if "shift" in checks:
        problems += shift_check(args.plain, args.library, args.extracted, spice_netlist(), corner, args.folder)[1]
    if "capacitance" in checks:
        problems += capacitance_check(args.plain, args.library, args.extracted)[1]
    for problem in problems:
        print(problem)
    print(f"{args.library}: {', '.join(checks)} checked against {args.plain}, {len(problems)} problems")
    return 1 if problems else 0


def _library_cells(path):
    from .liberty import reader

    return {group.name for group in reader.read(Path(path)).children("cell")}


def check_paths(args):
    from .kit import CORNERS
    from .paths.timed import check_paths as check, write_report
    from .reports.provenance import commit

    if args.report and unwritable(args.report):
        raise UsageError(unwritable(args.report))
    run = check(args.library, args.netlist, args.sdc, args.tcl, args.folder, CORNERS[args.corner], args.jobs,
                args.vectors, args.seed, args.cases, show=print, classes=args.classes)
    for problem in run.problems:
        print(f"paths: {problem}")
    if args.report:
        print(f"written: {write_report(run, args.report, command_line(args), commit())}")
    print(f"{args.netlist}: {len(run.results)} paths timed, {len(run.problems)} problems")
    return 1 if run.problems else 0


def check_constraints(args):
    from .characterize.constraint_checks import MISS, check_library, row_line, summary, write_report
    from .reports.provenance import commit

    if args.report and unwritable(args.report):
        raise UsageError(unwritable(args.report))
    revision = commit() if args.report else None
    rows = check_library(args.library, args.corner, args.cases, *runs(args), show=print)
    for row in rows:
        print(row_line(row))
    if args.report:
        print(f"written: {write_report(rows, args.report, args.library, args.corner, command_line(args), revision)}")
    print(f"{args.library}: {summary(rows)}")
    return 1 if any(row.verdict == MISS for row in rows) else 0


def report(args):
    from .reports.error_report import write_error_report
    from .reports.extracted import plain_library, write_extracted_report

    if args.plain_lib and not args.extracted_lib:
        raise UsageError("--plain-lib goes with --extracted-lib")
    written = write_error_report(args.signoff, args.probes, args.corner, args.output, command_line(args))
    if args.extracted_lib:
        written += (write_extracted_report(plain_library(args.plain_lib, args.corner), args.extracted_lib,
                                           args.signoff, args.extracted_signoff, args.corner, args.output,
                                           command_line(args)),)
    print(f"written: {', '.join(map(str, written))}")
    return 0


def release_report(args):
    from .reports.release import write_release_report

    written = write_release_report(args.signoff, args.reports, args.corners, args.pending, args.output,
                                   command_line(args))
    print(f"written: {written}")
    return 0


def replay(args):
    from .characterize.runs import replay_cached

    for line in replay_cached(args.cache, args.key, args.run_dir):
        print(line)
    return 0


def check_default(args):
    from .liberty.check import default_arc_report

    checked, problems = default_arc_report(Path(args.library))
    for problem in problems:
        print(f"default arc: {problem}")
    print(f"{args.library}: {checked} default arcs with when twins checked, {len(problems)} problems")
    return 1 if problems else 0


def pending(args):
    from .reports.pending import accuracy_rows, read_rows

    rows = read_rows(args.path)
    found = accuracy_rows(args.path)
    print(f"{args.path}: {len(rows)} open rows")
    for number, key, reason in rows:
        print(f"  {key}  {reason}")
    for line in found:
        print(f"error: {line}")
    return 1 if found else 0


# PARSER

class Parser(argparse.ArgumentParser):
    """argparse with its refusals on one line: the error and where the help is."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message} (see {self.prog} --help)\n")


def _count(text, what):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} {what}; give 1 or more")
    return count


def _workers(text):
    return _count(text, "workers")


def _path_classes(text):
    from .paths.design import PathError
    from .paths.timed import class_list

    try:
        return class_list(text)
    except PathError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def _fanouts(text):
    from .characterize.effort import EffortError, fanout_list

    try:
        return fanout_list(text)
    except EffortError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def _effort_options(command):
    from .characterize.effort import FANOUTS, HELD_OUT, REFERENCE

    command.add_argument("--ref", default=REFERENCE, metavar="CELL",
                         help=f"inverter whose chain slope is tau (default: {REFERENCE})")
    command.add_argument("--fanout", type=_fanouts, default=FANOUTS, metavar="H,H,...",
                         help="fanouts of the fit, each 1 or more (default: "
                              f"{','.join(map(str, FANOUTS))})")
    command.add_argument("--held-out", type=_fanouts, default=HELD_OUT, metavar="H,H,...",
                         help="fanouts run directly and never fitted, each within 5%% or 2 ps of the fit "
                              f"(default: {','.join(map(str, HELD_OUT))})")


def _corner_list(text):
    from .kit import corner_list

    try:
        return corner_list(text)
    except UsageError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def _corner(command):
    from .kit import CORNERS

    command.add_argument("--corner", choices=sorted(CORNERS), default="tt",
                         help="process corner from the kit's corner table (default: tt)")


def _run_options(command, corner=None):
    _corner(corner or command)
    _worker_options(command)


def _worker_options(command):
    command.add_argument("-j", "--jobs", type=_workers, default=os.cpu_count() or 1, metavar="N",
                         help="ngspice workers, one thread a run (default: every core)")
    command.add_argument("--cache", default="build/cache", metavar="DIR",
                         help="deck-hash cache of ngspice results (default: build/cache)")
    command.add_argument("--no-cache", action="store_true",
                         help="simulate every point and neither read nor write the cache")
    command.add_argument("--run-dir", default="build/run", metavar="DIR",
                         help="one run folder a worker under DIR (default: build/run)")


def _design_options(command):
    """The mapped design and its OpenSTA inputs, which check-sdf and check-paths share."""
    command.add_argument("library", help="Liberty file that the design is mapped onto")
    command.add_argument("netlist", help="the mapped design as Yosys writes it (write_verilog -noattr)")
    command.add_argument("--sdc", default="sta/paths.sdc", metavar="FILE",
                         help="input transition and output load (default: sta/paths.sdc)")
    command.add_argument("--tcl", default="sta/paths.tcl", metavar="FILE",
                         help="OpenSTA script that times the vectors (default: sta/paths.tcl)")


def build_parser():
    from .characterize.effort import HELD_OUT
    from .kit import CORNERS
    from .paths.annotation import SAMPLE, SEED
    from .rank.elmore import MODES

    parser = Parser(prog="utsens", description="Characterise IHP SG13G2 standard cells from their transistor "
                                               "netlists and write Liberty.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    command = commands.add_parser("discover", help="function, arcs and sensitising vectors of a cell")
    command.add_argument("cell", help="cell name, for example sg13g2_a221oi_1")
    command.add_argument("--netlist", required=True, metavar="FILE",
                         help="SPICE or CDL netlist that holds the cell's subcircuit")
    _corner(command)
    command.set_defaults(handler=discover)

    command = commands.add_parser("liberty", help="characterise cells and write Liberty")
    command.add_argument("--cells", required=True, metavar="FILE",
                         help="cells file, one cell name a line, # starts a comment")
    command.add_argument("-o", "--output", required=True, metavar="LIB",
                         help="Liberty file to write; its stem names the library")
    _run_options(command)
    command.add_argument("--report", default="build/report/liberty.txt", metavar="FILE",
                         help="run summary: points, runs, CPU and every miss (default: build/report/liberty.txt)")
    command.add_argument("--probes", default="build/report/probes.csv", metavar="FILE",
                         help="worst refinement probe of each arc, edge and table, CSV "
                              "(default: build/report/probes.csv)")
    command.add_argument("--extracted", metavar="DIR",
                         help="read each cell from DIR/CELL.spice, a netlist extracted from layout, instead of the "
                              "kit's SPICE netlist")
    command.add_argument("--start-from", metavar="LIB",
                         help="start each arc from this library's index for it and only probe it, instead of "
                              "refining from the kit's index")
    _effort_options(command)
    command.set_defaults(handler=liberty)

    command = commands.add_parser("effort", help="fit g and p of each input pin in the lecture's test chain")
    command.add_argument("cell", help="cell name, for example sg13g2_mux2_1")
    _effort_options(command)
    command.add_argument("--lecture", metavar="FILE",
                         help="the lecture's tables of g and p, printed for comparison only "
                              "(default: the table installed with utsens)")
    _run_options(command)
    command.set_defaults(handler=effort)

    command = commands.add_parser("check-effort",
                                  help="hold a library's g, p and tau to direct chain runs at held-out fanouts")
    command.add_argument("library", help="Liberty file written by utsens liberty")
    command.add_argument("--held-out", type=_fanouts, default=HELD_OUT, metavar="H,H,...",
                         help=f"fanouts to run (default: {','.join(map(str, HELD_OUT))})")
    command.add_argument("--pending", default="signoff/pending", metavar="FILE",
                         help="pending list whose liberty_effort rows name the pins left out "
                              "(default: signoff/pending)")
    _run_options(command)
    command.set_defaults(handler=check_effort)

    command = commands.add_parser("rank", help="order an arc's vectors by Elmore and confirm the extremes in ngspice")
    command.add_argument("cell", nargs="?", help="cell name; or give --cells")
    command.add_argument("--arc", metavar="IN:OUT", help="the arc to rank, input pin and output pin")
    command.add_argument("--all", action="store_true", help="rank every arc of the cell")
    command.add_argument("--cells", metavar="FILE", help="cells file; every arc of each cell, with --exhaustive")
    command.add_argument("--exhaustive", action="store_true",
                         help="also run every vector and fail when a confirmed pick is not the sweep's")
    command.add_argument("--mode", choices=MODES, default="switching",
                         help="Elmore network: lecture (on devices of the conducting polarity) or switching "
                              "(also the opposing network's on devices off its rail) (default: switching)")
    command.add_argument("--report", metavar="FILE", help="Markdown report of the sweep, with --exhaustive")
    corners = command.add_mutually_exclusive_group()
    corners.add_argument("--corners", metavar="C,C,...", help="rank at two or more corners instead of --corner and "
                                                              "mark the picks that differ (default: one --corner)")
    _run_options(command, corners)
    command.set_defaults(handler=rank)

    command = commands.add_parser("check-sdf", help="write SPEF and SDF of a mapped design and hold what "
                                                    "OpenSTA reads back to them")
    _design_options(command)
    command.add_argument("--folder", default="build/sta", metavar="DIR",
                         help="folder for the SPEF, the SDF and the OpenSTA runs (default: build/sta)")
    command.add_argument("--sample", type=lambda text: _count(text, "vectors"), default=SAMPLE, metavar="N",
                         help=f"vectors to time when the design has more, a fixed sample (default: {SAMPLE})")
    command.add_argument("--seed", type=int, default=SEED, metavar="N",
                         help=f"seed of the sample (default: {SEED})")
    command.set_defaults(handler=check_sdf)

    command = commands.add_parser("capacitance-study", help="both definitions of pin capacitance on every pin and "
                                                            "on the timed paths, and the one they choose")
    _design_options(command)
    command.add_argument("--cells", default="cells.txt", metavar="FILE",
                         help="cells whose input pins are studied (default: cells.txt)")
    command.add_argument("--design", action="append", default=[], metavar="NETLIST",
                         help="a case design timed on all its vectors too; may be given again (default: none)")
    command.add_argument("--vectors", type=lambda text: _count(text, "vectors"), default=256, metavar="N",
                         help="vectors of the seeded draw of NETLIST (default: 256)")
    command.add_argument("--cases", metavar="FILE", help="named vectors of NETLIST (TOML)")
    command.add_argument("--folder", default="build/study", metavar="DIR",
                         help="folder for the libraries and runs of the study (default: build/study)")
    command.add_argument("-o", "--output", default="doc/capacitance_study.md", metavar="FILE",
                         help="the study's report (default: doc/capacitance_study.md)")
    _run_options(command)
    command.set_defaults(handler=capacitance_study)

    command = commands.add_parser("check-extracted", help="hold an extracted library to Magic's netlists and to "
                                                          "the plain library: discover, one table shift, pin "
                                                          "capacitance")
    command.add_argument("plain", help="library written from the kit's netlists")
    command.add_argument("library", help="library written from the extracted netlists (utsens liberty --extracted)")
    command.add_argument("--extracted", default="build/extracted", metavar="DIR",
                         help="folder of the extracted netlists CELL.spice (default: build/extracted)")
    command.add_argument("--cells", metavar="FILE",
                         help="cells whose logic discover compares (default: the cells of the extracted library)")
    command.add_argument("--only", nargs="+", choices=EXTRACTED_CHECKS, metavar="CHECK",
                         help=f"run only these of {', '.join(EXTRACTED_CHECKS)} (default: all)")
    command.add_argument("--folder", default="build/extracted_check", metavar="DIR",
                         help="run folder of the second deck (default: build/extracted_check)")
    _corner(command)
    command.set_defaults(handler=check_extracted)

    command = commands.add_parser("extract", help="extract cells from the kit's layout with Magic into canonical "
                                                  "SPICE netlists")
    command.add_argument("cell", nargs="*", help="cell names; or give --cells")
    command.add_argument("--cells", metavar="FILE", help="cells file, one cell name a line, # starts a comment")
    command.add_argument("--folder", default="build/extracted", metavar="DIR",
                         help="folder for CELL.spice and Magic's own files (default: build/extracted)")
    command.set_defaults(handler=extract)

    command = commands.add_parser("check-paths", help="hold OpenSTA's arrival of each vector path of a mapped "
                                                      "design to ngspice on its transistors, by class")
    _design_options(command)
    command.add_argument("--folder", default="build/paths", metavar="DIR",
                         help="folder for the SPEF, the flattened netlists and the runs (default: build/paths)")
    command.add_argument("--vectors", type=lambda text: _count(text, "vectors"), default=None, metavar="N",
                         help="vectors of the seeded draw (default: one for every input and edge)")
    command.add_argument("--seed", type=int, default=SEED, metavar="N",
                         help=f"seed of the draw (default: {SEED})")
    command.add_argument("--cases", metavar="FILE", help="named vectors to time beside the draw (TOML)")
    command.add_argument("--classes", type=_path_classes, default=("S", "M"), metavar="LIST",
                         help="path classes that must each hold a path, S and M comma-separated (default: S,M)")
    command.add_argument("--report", metavar="FILE", help="write the classes, worst paths and run here (Markdown)")
    _corner(command)
    command.add_argument("-j", "--jobs", type=_workers, default=os.cpu_count() or 1, metavar="N",
                         help="ngspice workers, one thread a run (default: every core)")
    command.set_defaults(handler=check_paths)

    command = commands.add_parser("check-constraints", help="hold a library's constraint and pulse-width tables "
                                                            "to the constraint search run directly")
    command.add_argument("library", help="Liberty file written by utsens liberty")
    command.add_argument("--corner", choices=sorted(CORNERS), required=True,
                         help="the corner the library was written at, from the kit's corner table")
    command.add_argument("--cases", default="tests/cases/constraint_points.toml", metavar="FILE",
                         help="named points to check beside the grid (TOML) "
                              "(default: tests/cases/constraint_points.toml)")
    command.add_argument("--report", metavar="FILE", help="write the rows and the run here (Markdown)")
    _worker_options(command)
    command.set_defaults(handler=check_constraints)

    command = commands.add_parser("report", help="error per arc class from signoff's report and the probes")
    command.add_argument("--signoff", default="build/signoff/utsens", metavar="DIR",
                         help="signoff's output folder with report.json and models/ "
                              "(default: build/signoff/utsens)")
    command.add_argument("--probes", default="build/report/probes_tt.csv", metavar="FILE",
                         help="probes file written by utsens liberty (default: build/report/probes_tt.csv)")
    command.add_argument("--extracted-lib", metavar="LIB",
                         help="library from netlists extracted from layout; when given, extracted_CORNER.md "
                              "compares it with the plain library (default: none)")
    command.add_argument("--plain-lib", metavar="LIB",
                         help="library from the kit's netlists, for --extracted-lib "
                              "(default: build/lib/utsens_CORNER.lib)")
    command.add_argument("--extracted-signoff", default="build/signoff/utsens_extracted", metavar="DIR",
                         help="signoff's output folder of the extracted library, with models/ "
                              "(default: build/signoff/utsens_extracted)")
    _corner(command)
    command.add_argument("-o", "--output", default="build/report", metavar="DIR",
                         help="folder for the Markdown report and its histograms (default: build/report)")
    command.set_defaults(handler=report)

    command = commands.add_parser("release-report", help="doc/release.md from the release libraries' run "
                                                         "reports and signoff's release run")
    command.add_argument("--signoff", default="build/signoff/utsens_release", metavar="DIR",
                         help="signoff's output folder with report.json (default: build/signoff/utsens_release)")
    command.add_argument("--reports", default="build/release/report", metavar="DIR",
                         help="folder of the run reports liberty_CORNER.txt of utsens liberty and "
                              "constraints_CORNER.txt of utsens check-constraints (default: build/release/report)")
    command.add_argument("--corners", type=_corner_list, default="tt,ff,ss", metavar="C,C,...",
                         help=f"corners of the release, each from the kit's corner table "
                              f"({', '.join(sorted(CORNERS))}) (default: tt,ff,ss)")
    command.add_argument("--pending", default="signoff/pending", metavar="FILE",
                         help="pending list whose rows let an open item stand (default: signoff/pending)")
    command.add_argument("-o", "--output", default="doc/release.md", metavar="FILE",
                         help="Markdown report to write (default: doc/release.md)")
    command.set_defaults(handler=release_report)

    command = commands.add_parser("replay", help="rerun a cached deck in batch ngspice")
    command.add_argument("key", help="deck hash, the cached deck's file name without .sp")
    command.add_argument("--cache", default="build/cache", metavar="DIR",
                         help="deck-hash cache that holds the deck (default: build/cache)")
    command.add_argument("--run-dir", default="build/run", metavar="DIR",
                         help="the replay runs in DIR/replay (default: build/run)")
    command.set_defaults(handler=replay)

    command = commands.add_parser("check-default", help="each default table is the slowest of its twins")
    command.add_argument("library", help="Liberty file to check")
    command.set_defaults(handler=check_default)

    command = commands.add_parser("pending", help="print the pending list; fail on an accuracy row")
    command.add_argument("path", nargs="?", default="signoff/pending",
                         help="pending list, a key and its reason a row (default: signoff/pending)")
    command.set_defaults(handler=pending)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    args.argv = sys.argv[1:] if argv is None else list(argv)

    # A cell's lines reach a pipe, as a CI log, when the cell finishes and not at the end
    if hasattr(sys.stdout, "reconfigure"):
        sys.stdout.reconfigure(line_buffering=True)
    try:
        for path, what in input_files(args):
            check_input(path, what)
        return args.handler(args)
    except UtsensError as error:
        print(f"utsens: {error.line()}", file=sys.stderr)
        return 2
    except (LibertyError, LibertyWriteError) as error:
        print(f"utsens: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
