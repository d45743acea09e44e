import argparse
import math
import os
import resource
import shlex
import sys
import time
from pathlib import Path

ARC_BOUND = (5.0, 2e-12)   # the specification's bound for unseen points: 5% or 2 ps


class UsageError(Exception):
    """A command line or input file that the command refuses before any run."""


# INPUT FILES

def check_input(path, what):
    """Refuse a missing, unreadable or empty input file with one line that names it."""
    path = Path(path)
    if not path.exists():
        raise UsageError(f"{path}: no such {what}")
    if not path.is_file():
        raise UsageError(f"{path}: the {what} is not a file")
    try:
        text = path.read_bytes().decode()
    except OSError as error:
        raise UsageError(f"{path}: the {what} cannot be read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise UsageError(f"{path}: the {what} is not UTF-8 text (byte {error.start})") from None
    if not text.strip():
        raise UsageError(f"{path}: the {what} is empty")


def input_files(args):
    """(path, what) of each input file the command reads, checked before any run."""
    if args.command == "discover":
        return [(args.netlist, "netlist")]
    if args.command in ("liberty", "rank"):
        return [(args.cells, "cells file")] if args.cells else []
    if args.command == "report":
        signoff = Path(args.signoff)
        return [(signoff / "report.json", "signoff report"),
                (signoff / "models" / f"reference.{args.corner}.csv", "signoff reference table"),
                (args.probes, "probes file")]
    if args.command == "replay":
        return [(Path(args.cache) / f"{args.key}.sp", "cached deck")]
    if args.command == "check-default":
        return [(args.library, "Liberty file")]
    if args.command == "pending":
        return [(args.path, "pending list")]
    if args.command == "effort":
        return [(args.lecture, "lecture table")]
    if args.command == "check-effort":
        return [(args.library, "Liberty file"), (args.pending, "pending list")]
    raise UsageError(f"no input files are listed for the command {args.command!r}")


def unwritable(path):
    """Why the file path cannot be written, or None: it is a folder, or its nearest existing
    folder is a file or refuses writing."""
    path = Path(path)
    if path.is_dir():
        return f"{path} is a folder, not a file to write"
    parent = path.parent
    while not parent.exists() and parent != parent.parent:
        parent = parent.parent
    if not parent.is_dir():
        return f"{path} cannot be written: {parent} is not a folder"
    if not os.access(parent, os.W_OK | os.X_OK):
        return f"{path} cannot be written: {parent} refuses writing"
    return None


def _cells(path):
    cells = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if len(line.split()) != 1:
            raise UsageError(f"{path}:{number}: one cell name a line, not {line!r}")
        if line in cells:
            raise UsageError(f"{path}:{number}: {line} is listed twice (first on line {cells[line]})")
        cells[line] = number
    if not cells:
        raise UsageError(f"{path}: no cells")
    return list(cells)


# DISCOVER

def discover(args):
    from . import kit
    from .discovery import logic, netlist

    corner = kit.CORNERS[args.corner]
    subckt = netlist.read_cell(args.netlist, args.cell)
    derived = logic.analyse(subckt)
    library = kit.KitLibrary.read(kit.liberty_path(corner))
    kit_cell = library.cell(args.cell)
    print(logic.format_discover(derived, kit_cell.whens()))
    mismatches = logic.diff_against_kit(derived, kit_cell.functions, kit_cell.default_arcs())
    for line in mismatches:
        print(f"mismatch: {line}")
    print(f"{args.cell}: {'MISMATCH' if mismatches else 'matches'} the kit Liberty "
          f"{kit.liberty_path(corner).name}")
    return 1 if mismatches else 0


# LIBERTY

class PrepareError(RuntimeError):
    pass


def _prepare(cells, corner, output, written=(), reference=None):
    """Everything that can fail before the first run: each cell is in the kit's
    netlist, Liberty and LEF, its logic derives, the effort reference is an inverter,
    and the library has a plain name and a place that can be written."""
    from . import kit
    from .discovery import logic, netlist
    from .liberty.writer import plain_name

    problems = [place for place in map(unwritable, (output, *written)) if place]
    if not plain_name(output.stem):
        problems.append(f"library name {output.stem!r}, taken from {output}, is not a plain name "
                        f"(a letter or _, then letters, digits and _)")
    library = kit.KitLibrary.read(kit.liberty_path(corner))
    subckts = netlist.parse(kit.spice_netlist())
    prepared = []
    for cell in cells:
        absent = [where for where, names in (("the kit SPICE netlist", subckts), ("the kit Liberty",
                                                                                  library.cell_names))
                  if cell not in names]
        if absent:
            problems.append(f"{cell} is not in {' or '.join(absent)}")
            continue
        try:
            derived = logic.analyse(subckts[cell])
            kit_cell = library.cell(cell)
            for output_pin in derived.outputs:
                kit_cell.indices(output_pin)
            area = kit.lef_area(cell)
        except (kit.KitError, logic.LogicError) as error:
            problems.append(f"{cell}: {error}")
            continue
        prepared.append((cell, subckts[cell], derived, kit_cell, area))
    if reference is not None:
        found = _reference(reference, subckts, library)
        if isinstance(found, str):
            problems.append(found)
        else:
            prepared.append(found)
    if len(problems) == 1:
        raise PrepareError(f"nothing was simulated, because {problems[0]}")
    if problems:
        raise PrepareError("nothing was simulated, because:\n  " + "\n  ".join(problems))
    return library, prepared


def _reference(name, subckts, library):
    """The effort reference as (name, subckt, logic, kit cell, None), or the problem with it."""
    from . import kit
    from .characterize.effort import is_inverter
    from .discovery import logic

    if name not in subckts or name not in library.cell_names:
        return f"the effort reference {name} is not in the kit SPICE netlist and Liberty"
    try:
        derived = logic.analyse(subckts[name])
        kit_cell = library.cell(name)
        kit_cell.indices(derived.outputs[0])
    except (kit.KitError, logic.LogicError) as error:
        return f"the effort reference {name}: {error}"
    if not is_inverter(derived):
        return f"the effort reference {name} is not an inverter, so its g is not 1 by definition"
    return name, subckts[name], derived, kit_cell, None


def liberty(args):
    from . import kit
    from .characterize.cells import characterize_cell
    from .characterize.effort import check_fanouts
    from .characterize.refinement import Bound
    from .liberty.writer import write_library
    from .reports.errors import probe_rows, write_probes
    from .spice.pool import Pool

    check_fanouts(args.fanout, args.held_out)
    corner = kit.CORNERS[args.corner]
    cells = _cells(args.cells)
    output = Path(args.output)
    library, prepared = _prepare(cells, corner, output, (Path(args.report), Path(args.probes)), args.ref)
    reference = prepared.pop()
    bound = Bound(*ARC_BOUND)
    pdk_root = os.environ.get("PDK_ROOT") or str(kit.kit_root().parent)
    started = time.monotonic()

    with Pool(args.jobs, Path(args.run_dir), None if args.no_cache else _cache(args, pdk_root),
              pdk_root, kit.KIT, progress="ngspice runs" if sys.stderr.isatty() else None) as pool:
        models, misses, runs, phases, probes, measurers = [], [], 0, {}, [], {}
        for cell, subckt, derived, kit_cell, area in prepared:
            result = characterize_cell(pool, cell, subckt, derived, kit_cell, library.header,
                                       corner, bound, area)
            runs += result.runs
            for phase, count in result.phases.items():
                phases[phase] = phases.get(phase, 0) + count
            misses.extend(result.misses)
            probes += probe_rows(result, bound)
            if result.model:
                models.append(result.model)
                measurers[cell] = result.measurer
            _print_cell(result, bound)
        tau, effort_lines, effort_runs = _effort_attributes(pool, prepared, reference, models, measurers,
                                                            library.header, corner, args, bound)
        misses += effort_lines
        runs += effort_runs
        phases["effort"] = effort_runs
        simulated, cached = pool.simulated, pool.cached

    output.parent.mkdir(parents=True, exist_ok=True)
    write_library(output, output.stem, library.header, models, generator(args.argv), tau)
    write_probes(args.probes, probes)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    summary = [f"written: {output} ({len(models)} of {len(cells)} cells)",
               f"points: {runs}, of which {simulated} simulated in ngspice and {cached} taken from the cache",
               f"wall {time.monotonic() - started:.0f} s, CPU {cpu:.0f} s, {args.jobs} workers",
               "points by step: " + ", ".join(f"{phase} {count}" for phase, count in phases.items())]
    summary.append(f"effort: tau {tau * 1e12:.4g} ps from {args.ref}, g and p on "
                   f"{sum(pin.logical_effort is not None for model in models for pin in model.inputs)} of "
                   f"{sum(len(model.inputs) for model in models)} input pins")
    summary += [f"miss: {line}" for line in misses]
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(summary) + "\n")
    print("\n".join(summary))
    return 0


def _effort_attributes(pool, prepared, reference, models, measurers, header, corner, args, bound):
    """tau and each written input pin's g and p. A pin whose fit misses a held-out fanout
    carries neither, and every pin does so when the reference misses."""
    from .characterize.effort import cell_effort, held_out_misses, reference_tau

    entries = {cell: (subckt, derived, kit_cell) for cell, subckt, derived, kit_cell, _ in prepared}
    name, subckt, derived, kit_cell, _ = reference
    fitted = cell_effort(pool, name, subckt, derived, kit_cell, header, corner, args.fanout, args.held_out,
                         measurers.get(name))
    tau = reference_tau(fitted)
    reference_misses = held_out_misses(fitted, bound)
    lines = [f"effort {line}, so no pin carries g and p" for line in reference_misses.values()]

    efforts = {name: fitted}
    for model in models:
        if model.name not in efforts:
            subckt, derived, kit_cell = entries[model.name]
            efforts[model.name] = cell_effort(pool, model.name, subckt, derived, kit_cell, header, corner,
                                              args.fanout, args.held_out, measurers.get(model.name))
        misses = held_out_misses(efforts[model.name], bound)
        lines += [f"effort {line}, left out of the effort attributes" for line in misses.values()]
        for pin in model.inputs:
            if reference_misses or pin.name in misses:
                continue
            effort = efforts[model.name].pins[pin.name]
            pin.logical_effort, pin.parasitic_delay = effort.g(tau), effort.p(tau)
    return tau, lines, sum(result.runs for result in efforts.values())


def _effort_table(result, tau, lecture, bound):
    lines = [f"{'pin':<6} {'vector':<20} {'g':>7} {'p':>7} {'rms ps':>7}  {'worst held-out':<26} "
             f"{'lecture g':>9} {'lecture p':>9}"]
    for pin, effort in result.pins.items():
        vector = " ".join(f"{name}={value}" for name, value in effort.vector.side) or "-"
        worst = effort.held_out_excess(bound)
        if worst is None:
            held = "-"
        else:
            share, fanout, predicted, measured = worst
            held = f"{100 * (predicted - measured) / measured:+.2f}% at {fanout:g} ({share:.2f} bound)"
        lecture_g, lecture_p = lecture.get(pin, (None, None))
        lines.append(f"{pin:<6} {vector:<20} {effort.g(tau):>7.3f} {effort.p(tau):>7.3f} "
                     f"{effort.line.residual * 1e12:>7.3f}  {held:<26} {lecture_g or '-':>9} {lecture_p or '-':>9}")
    return lines


def effort(args):
    from . import kit
    from .characterize.effort import cell_effort, check_fanouts, held_out_misses, reference_tau
    from .characterize.lecture import pin_values, read_lecture
    from .characterize.refinement import Bound
    from .discovery import logic, netlist
    from .spice.pool import Pool

    check_fanouts(args.fanout, args.held_out)
    corner = kit.CORNERS[args.corner]
    lecture_rows = read_lecture(args.lecture)
    library = kit.KitLibrary.read(kit.liberty_path(corner))
    subckts = netlist.parse(kit.spice_netlist())
    reference = _reference(args.ref, subckts, library)
    if isinstance(reference, str):
        raise UsageError(reference)
    if args.cell not in subckts or args.cell not in library.cell_names:
        raise UsageError(f"{args.cell} is not in the kit SPICE netlist and Liberty")
    derived = logic.analyse(subckts[args.cell])
    bound = Bound(*ARC_BOUND)

    pdk_root = os.environ.get("PDK_ROOT") or str(kit.kit_root().parent)
    with Pool(args.jobs, Path(args.run_dir), None if args.no_cache else _cache(args, pdk_root),
              pdk_root, kit.KIT) as pool:
        name, ref_subckt, ref_logic, ref_kit, _ = reference
        fitted = cell_effort(pool, name, ref_subckt, ref_logic, ref_kit, library.header, corner,
                             args.fanout, args.held_out)
        result = fitted if args.cell == name else cell_effort(
            pool, args.cell, subckts[args.cell], derived, library.cell(args.cell), library.header, corner,
            args.fanout, args.held_out)
        runs = f"ngspice points: {pool.simulated} simulated, {pool.cached} from the cache"
    tau = reference_tau(fitted)
    (ref_pin, ref_effort), = fitted.pins.items()
    print(f"reference {name} {ref_pin}: tau {tau * 1e12:.3f} ps, p {ref_effort.p(tau):.3f}, "
          f"rms residual {ref_effort.line.residual * 1e12:.3f} ps")
    print(f"{args.cell}: d = p + g*h fitted on fanouts {','.join(f'{f:g}' for f in args.fanout)}, "
          f"held out {','.join(f'{f:g}' for f in args.held_out) or 'none'}, {corner.name} corner; "
          "the lecture's figures are for comparison only")
    print("\n".join(_effort_table(result, tau, pin_values(derived, lecture_rows), bound)))
    print(runs)
    misses = {**{f"reference {pin}": line for pin, line in held_out_misses(fitted, bound).items()},
              **held_out_misses(result, bound)}
    for line in misses.values():
        print(f"miss: {line}")
    return 1 if misses else 0


def check_effort(args):
    from . import kit
    from .characterize.effort import left_out_items, pin_chains, written_problems
    from .characterize.refinement import Bound
    from .discovery import logic, netlist
    from .liberty.check import written_effort
    from .reports.pending import read_rows
    from .spice.pool import Pool

    tau, cells = written_effort(Path(args.library))
    left_out = left_out_items(read_rows(args.pending))
    corner = kit.CORNERS[args.corner]
    library = kit.KitLibrary.read(kit.liberty_path(corner))
    subckts = netlist.parse(kit.spice_netlist())
    absent = [cell for cell in cells if cell not in subckts or cell not in library.cell_names]
    if absent:
        raise UsageError(f"{', '.join(absent)} of {args.library} are not in the kit SPICE netlist and Liberty")

    measured = {}
    pdk_root = os.environ.get("PDK_ROOT") or str(kit.kit_root().parent)
    with Pool(args.jobs, Path(args.run_dir), None if args.no_cache else _cache(args, pdk_root),
              pdk_root, kit.KIT) as pool:
        for cell in cells:
            derived = logic.analyse(subckts[cell])
            chains = pin_chains(pool, cell, subckts[cell], derived, library.cell(cell), library.header, corner,
                                args.held_out)
            for pin, (_, runs) in chains.items():
                measured[(cell, pin)] = {fanout: run.delay for fanout, run in runs.items()}
        runs = f"ngspice points: {pool.simulated} simulated, {pool.cached} from the cache"
    lines, problems = written_problems(tau, cells, measured, left_out, Bound(*ARC_BOUND))
    print("\n".join(lines))
    print(runs)
    for problem in problems:
        print(f"effort: {problem}")
    print(f"{args.library}: {len(lines)} input pins checked at held-out fanouts "
          f"{','.join(f'{f:g}' for f in args.held_out)}, {len(problems)} problems")
    return 1 if problems else 0


# RANK

def _arc_key(text):
    pin, colon, output = text.partition(":")
    if not colon or not pin or not output:
        raise UsageError(f"--arc takes IN:OUT, not {text!r}")
    return pin, output


def rank(args):
    from . import kit
    from .characterize.timing import Measurer, render_circuit
    from .discovery import logic, netlist
    from .rank.calibrate import calibrate
    from .rank.confirm import RankError, rank_arc, reference_of, sweep
    from .rank.report import arc_lines, calibration_line, sweep_report
    from .spice.pool import Pool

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
    place = unwritable(args.report) if args.report else None
    if place:
        raise UsageError(place)
    cells = _cells(args.cells) if args.cells else [args.cell]
    wanted = _arc_key(args.arc) if args.arc else None

    corner = kit.CORNERS[args.corner]
    library = kit.KitLibrary.read(kit.liberty_path(corner))
    subckts = netlist.parse(kit.spice_netlist())
    prepared = []
    for cell in cells:
        if cell not in subckts:
            raise RankError(f"{cell} is not in the kit SPICE netlist")
        subckt = subckts[cell]
        derived = logic.analyse(subckt)
        arcs = [arc for arc in derived.arcs if wanted is None or (arc.input, arc.output) == wanted]
        if not arcs:
            raise RankError(f"{cell} has no arc {args.arc}; its arcs are "
                            + ", ".join(f"{arc.input}:{arc.output}" for arc in derived.arcs))
        prepared.append((cell, subckt, derived, arcs, library.cell(cell)))

    pdk_root = os.environ.get("PDK_ROOT") or str(kit.kit_root().parent)
    rows, problems = [], []
    with Pool(args.jobs, Path(args.run_dir), None if args.no_cache else _cache(args, pdk_root),
              pdk_root, kit.KIT) as pool:
        calibration = calibrate(pool, corner)
        print(calibration_line(calibration))
        for cell, subckt, derived, arcs, kit_cell in prepared:
            measurer = Measurer(cell, library.header, corner, render_circuit(cell, subckt, corner), subckt)
            for arc in arcs:
                slew, load = reference_of(kit_cell, arc.output)
                ranked = rank_arc(pool, measurer, subckt, derived, calibration, arc, slew, load, args.mode)
                delays = sweep(pool, measurer, arc, slew, load) if args.exhaustive else None
                lines, found = arc_lines(ranked, delays)
                print("\n".join(lines))
                rows.append((ranked, delays))
                problems += found
        runs = f"ngspice points: {pool.simulated} simulated, {pool.cached} from the cache"
    print(runs)

    if args.exhaustive:
        if args.report:
            report = Path(args.report)
            report.parent.mkdir(parents=True, exist_ok=True)
            from .spice.cache import batch_version

            run_lines = [("commit", _commit()),
                         ("kit", f"{kit.KIT} at {kit.kit_root()}, standard-cell Liberty {library.revision}"),
                         ("ngspice", batch_version()), ("ngspice points", runs)]
            command = "utsens " + " ".join(shlex.quote(a) for a in args.argv)
            report.write_text(sweep_report(rows, calibration, command, run_lines, ARC_BOUND))
            print(f"written: {report}")
        for problem in problems:
            print(f"rank: {problem}")
        print(f"rank: {len(problems)} picks differ from the exhaustive sweep")
        return 1 if problems else 0
    return 0


# REPORT

def _commit():
    import subprocess

    from .reports.errors import ReportError

    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True, timeout=60)
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ReportError(f"git could not name the commit ({error})") from None
    if head.returncode != 0 or changes.returncode != 0:
        raise ReportError(f"git could not name the commit ({head.stderr.strip() or changes.stderr.strip()})")
    state = "with uncommitted changes" if changes.stdout.strip() else "with no uncommitted changes"
    return f"{head.stdout.strip()} {state}"


def report(args):
    from . import kit
    from .characterize.refinement import Bound
    from .discovery import netlist
    from .reports.errors import (QUANTITIES, Classifier, ReportError, draw, grouped, kit_table, probe_table,
                                 read_probes, read_reference, read_signoff, sim_table)
    from .spice.cache import batch_version

    output = Path(args.output)
    place = unwritable(output / f"errors_{args.corner}.md")
    if place:
        raise UsageError(place)
    corner = kit.CORNERS[args.corner]
    bound = Bound(*ARC_BOUND)
    signoff = Path(args.signoff)
    verdict, figures, version, simulated = read_signoff(signoff / "report.json")
    median = figures.get(f"kit_median_error_{args.corner}_plain_pct")
    if not isinstance(median, (int, float)):
        raise ReportError(f"{signoff / 'report.json'}: no figure kit_median_error_{args.corner}_plain_pct")
    kit_points = read_reference(signoff / "models" / f"reference.{args.corner}.csv")
    probes = read_probes(args.probes)
    classify = Classifier(netlist.parse(kit.spice_netlist()))
    command = "utsens " + " ".join(shlex.quote(a) for a in args.argv)
    commit = _commit()
    kit_library = kit.KitLibrary.read(kit.liberty_path(corner))
    ngspice = batch_version()

    def by_edge(point):
        return classify(point.cell, point.arc, point.edge, point.quantity)

    kit_classes = grouped(kit_points, lambda point: classify(point.cell, point.arc, *QUANTITIES[point.table]))
    sim_classes = grouped(simulated, by_edge)
    probe_classes = grouped(probes, by_edge)

    output.mkdir(parents=True, exist_ok=True)
    kit_picture = output / f"kit_error_{args.corner}.png"
    sim_picture = output / f"ngspice_error_{args.corner}.png"
    draw(kit_picture, kit_classes, lambda point: point.error_pct, "error against the kit (%)",
         f"Our tables against the kit's, {args.corner}")
    widest = max(max(point.share(bound) for point in simulated), 1.0)
    draw(sim_picture, sim_classes, lambda point: point.share(bound),
         "error against ngspice (share of the bound)", f"Our tables against signoff's ngspice runs, {args.corner}",
         bins=[0.05 * step for step in range(math.ceil(widest / 0.05) + 1)])

    lines = [
        f"# Error per arc class, {args.corner} corner",
        "",
        "| run | |",
        "|---|---|",
        f"| command | `{command}` |",
        f"| commit | {commit} |",
        f"| kit | {kit.KIT} at {kit.kit_root()}, standard-cell Liberty {kit_library.revision} |",
        f"| ngspice | {ngspice} |",
        f"| signoff | report version {version}, verdict `{verdict}` |",
        "",
        "An arc class is the arc's structure (the most channel-connected stages on a path from its input "
        "to its output in the transistor netlist, and for a one-stage arc the deepest stack at the output), "
        "the sense of the arc (its vector's for a `when` arc), the output edge and the quantity. The bound "
        "against ngspice is 5% or 2 ps, whichever is larger.",
        "",
        "## Against the kit's tables",
        "",
        f"signoff's median over every entry: {median:.2f}%. "
        f"Read from {signoff / 'models' / f'reference.{args.corner}.csv'} ({len(kit_points)} entries); "
        f"the picture is {kit_picture.name}. The bins count entries by absolute error.",
        "",
        *kit_table(kit_classes),
        "",
        "## Against ngspice",
        "",
        f"The table_ps and ngspice_ps figures of the delay and slew items of signoff's arcs check "
        f"({len(simulated)} items, on the grid and between points); the picture is {sim_picture.name}. "
        "Where signoff gives two side states, the error is taken to the nearer end of their range. "
        "The bins count items by share of the bound.",
        "",
        *sim_table(sim_classes, bound),
        "",
        "## Refinement probes",
        "",
        f"The worst remaining probe of each arc, edge and table, from {args.probes}, on the slowest vector "
        "of each edge. A probe checks bilinear interpolation of the grid against an ngspice run at the "
        "middle of an interval. Probes lie on grid lines only (the table edges and the middle lines of the "
        "first index), and interpolation misses most at cell centres, so these figures can be lower than "
        "the error between points (design review row B5).",
        "",
        *probe_table(probe_classes),
        "",
        "Not in these tables: the capacitance items of the arcs check, and signoff's other checks.",
    ]
    markdown = output / f"errors_{args.corner}.md"
    markdown.write_text("\n".join(lines) + "\n")
    print(f"written: {markdown}, {kit_picture}, {sim_picture}")
    return 0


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


def _cache(args, pdk_root):
    from . import kit
    from .spice.cache import Cache, batch_version

    return Cache(Path(args.cache), kit.spiceinit(), pdk_root, kit.KIT, batch_version())


def _print_cell(result, bound):
    from .characterize.refinement import excess

    for arc_result in result.arcs:
        arc = arc_result.arc
        worst = max(excess(error, reference, bound) for error, reference, _, _ in arc_result.probe_error.values())
        state = "MISS" if arc_result.miss else "kept"
        print(f"{result.cell} {arc.input}->{arc.output} {arc.sense}: {len(arc.vectors)} vectors, "
              f"grid {len(arc_result.slews)}x{len(arc_result.loads)} after {arc_result.rounds} rounds "
              f"and {arc_result.probes} probes, "
              f"worst probe {worst:.2f} of the bound, {state}")
    for (pin, edge), value in sorted(result.capacitances.items()):
        print(f"{result.cell} {pin} {edge}_capacitance {value * 1e15:.4f} fF")


# REPLAY AND CHECKS

def replay(args):
    from . import kit
    from .spice.cache import replay as run_deck

    deck = Path(args.cache) / f"{args.key}.sp"
    pdk_root = os.environ.get("PDK_ROOT") or str(kit.kit_root().parent)
    for line in run_deck(deck, Path(args.run_dir) / "replay", pdk_root, kit.KIT):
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


class Parser(argparse.ArgumentParser):
    """argparse with its refusals on one line: the error and where the help is."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message} (see {self.prog} --help)\n")


def _workers(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} workers; give 1 or more")
    return count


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


def _corner(command):
    from .kit import CORNERS

    command.add_argument("--corner", choices=sorted(CORNERS), default="tt",
                         help="process corner from the kit's corner table (default: tt)")


def _run_options(command):
    _corner(command)
    command.add_argument("-j", "--jobs", type=_workers, default=os.cpu_count() or 1, metavar="N",
                         help="ngspice workers, one thread a run (default: every core)")
    command.add_argument("--cache", default="build/cache", metavar="DIR",
                         help="deck-hash cache of ngspice results (default: build/cache)")
    command.add_argument("--no-cache", action="store_true",
                         help="simulate every point and neither read nor write the cache")
    command.add_argument("--run-dir", default="build/run", metavar="DIR",
                         help="one run folder a worker under DIR (default: build/run)")


def build_parser():
    from .characterize.effort import HELD_OUT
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
    _effort_options(command)
    command.set_defaults(handler=liberty)

    command = commands.add_parser("effort", help="fit g and p of each input pin in the lecture's test chain")
    command.add_argument("cell", help="cell name, for example sg13g2_mux2_1")
    _effort_options(command)
    command.add_argument("--lecture", default="tests/fixtures/lecture_effort.tsv", metavar="FILE",
                         help="the lecture's tables of g and p, printed for comparison only "
                              "(default: tests/fixtures/lecture_effort.tsv)")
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
    _run_options(command)
    command.set_defaults(handler=rank)

    command = commands.add_parser("report", help="error per arc class from signoff's report and the probes")
    command.add_argument("--signoff", default="build/signoff/utsens", metavar="DIR",
                         help="signoff's output folder with report.json and models/ "
                              "(default: build/signoff/utsens)")
    command.add_argument("--probes", default="build/report/probes_tt.csv", metavar="FILE",
                         help="probes file written by utsens liberty (default: build/report/probes_tt.csv)")
    _corner(command)
    command.add_argument("-o", "--output", default="build/report", metavar="DIR",
                         help="folder for the Markdown report and its histograms (default: build/report)")
    command.set_defaults(handler=report)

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
    from .characterize.effort import EffortError
    from .characterize.lecture import LectureError
    from .characterize.pick import PickError
    from .characterize.timing import CharacterizationError
    from .discovery.logic import LogicError
    from .discovery.netlist import NetlistError
    from .discovery.switch import SwitchError
    from .kit import KitError
    from .liberty.reader import LibertyError
    from .liberty.writer import LibertyWriteError
    from .rank.calibrate import CalibrationError
    from .rank.confirm import RankError
    from .rank.elmore import ElmoreError
    from .reports.errors import ReportError
    from .reports.pending import PendingError
    from .spice.measure import RunError
    try:
        for path, what in input_files(args):
            check_input(path, what)
        return args.handler(args)
    except RunError as error:
        hash_note = f" (deck {error.deck_hash})" if getattr(error, "deck_hash", None) else ""
        print(f"utsens: run failed{hash_note}: {error}", file=sys.stderr)
        return 2
    except (CharacterizationError, EffortError, LectureError, KitError, LibertyError, LibertyWriteError, LogicError, NetlistError,
            PendingError, PickError, PrepareError, ReportError, SwitchError, CalibrationError, ElmoreError,
            RankError, UsageError) as error:
        print(f"utsens: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
