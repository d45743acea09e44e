from pathlib import Path

from .. import kit
from ..characterize.refinement import ARC_BOUND
from ..characterize.runs import open_pool
from ..characterize.timing import Measurer, render_circuit
from ..discovery import logic, netlist
from ..errors import UsageError
from ..reports.provenance import commit
from ..spice.cache import batch_version
from .calibrate import calibrate
from .confirm import RankError, rank_arc, reference_of, sweep
from .report import arc_lines, calibration_line, corner_lines, corner_report, difference_lines, sweep_report


# SHARED STEPS

def _prepare(cells, wanted, libraries):
    """(cell, subckt, logic, arcs, {corner: kit cell}) of each cell, every check done before a run."""
    subckts = netlist.parse(kit.spice_netlist())
    prepared = []
    for cell in cells:
        if cell not in subckts:
            raise RankError(f"{cell} is not in the kit SPICE netlist")
        subckt = subckts[cell]
        derived = logic.analyse(subckt)
        if derived.storage is not None:
            # The Elmore rank orders the side vectors of a gate; a stored cell's states come from its storage
            if wanted is not None:
                raise RankError(f"{cell} is a {derived.storage.kind}, whose arcs rank does not order")
            continue
        arcs = [arc for arc in derived.arcs if wanted is None or (arc.input, arc.output) == wanted]
        if not arcs:
            raise RankError(f"{cell} has no arc {':'.join(wanted)}; its arcs are "
                            + ", ".join(f"{arc.input}:{arc.output}" for arc in derived.arcs))
        kit_cells = {name: library.cell(cell) for name, library in libraries.items()}
        prepared.append((cell, subckt, derived, arcs, kit_cells))
    return prepared


def _measurer(cell, subckt, library, corner):
    return Measurer(cell, library.header, corner, render_circuit(cell, subckt, corner), subckt)


def _rank_at(pool, measurer, subckt, derived, calibration, arc, kit_cell, mode, exhaustive):
    """The rank of one arc at the corner's reference point, and the sweep there when asked."""
    slew, load = reference_of(kit_cell, arc.output)
    ranked = rank_arc(pool, measurer, subckt, derived, calibration, arc, slew, load, mode)
    delays = sweep(pool, measurer, arc, slew, load) if exhaustive else None
    return ranked, delays


def _points(pool):
    return f"{pool.simulated} simulated, {pool.cached} from the cache"


def _write(report, text, show):
    report = Path(report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    show(f"written: {report}")


# ONE CORNER

def rank_cells(cells, wanted, corner_name, jobs, cache, run_dir, mode, exhaustive=False, report=None,
               command="", show=print):
    """Rank the arcs of each cell, every arc or only wanted (input, output), and with exhaustive
    sweep every vector too. show takes the lines as each arc is done. The result is the list of
    picks that differ from the sweep, and report, when given, receives the sweep in Markdown."""
    corner = kit.CORNERS[corner_name]
    library = kit.KitLibrary.read(kit.liberty_path(corner))
    prepared = _prepare(cells, wanted, {corner_name: library})

    rows, problems = [], []
    with open_pool(jobs, cache, run_dir) as pool:
        calibration = calibrate(pool, corner)
        show(calibration_line(calibration))
        for cell, subckt, derived, arcs, kit_cells in prepared:
            measurer = _measurer(cell, subckt, library, corner)
            for arc in arcs:
                ranked, delays = _rank_at(pool, measurer, subckt, derived, calibration, arc, kit_cells[corner_name],
                                          mode, exhaustive)
                lines, found = arc_lines(ranked, delays)
                show("\n".join(lines))
                rows.append((ranked, delays))
                problems += found
        runs = f"ngspice points: {_points(pool)}"
    show(runs)

    if exhaustive and report:
        run_lines = [("commit", commit()),
                     ("kit", f"{kit.KIT} at {kit.kit_root()}, standard-cell Liberty {library.revision}"),
                     ("ngspice", batch_version()), ("ngspice points", runs)]
        _write(report, sweep_report(rows, calibration, command, run_lines, (ARC_BOUND.percent, ARC_BOUND.seconds)),
               show)
    return problems


# SEVERAL CORNERS

def corner_names(text):
    """The corners of --corners: two or more from the corner table, each named once."""
    names = kit.corner_list(text)
    if len(names) < 2:
        raise UsageError("--corners takes two corners or more; give --corner for one")
    return names


def rank_corners(cells, wanted, corners, jobs, cache, run_dir, mode, exhaustive=False, report=None,
                 command="", show=print):
    """Rank each arc as rank_cells does at every corner, each at its own reference point, and mark
    the arcs and edges whose slowest or fastest pick differs between corners. The result is the
    list of picks that differ from the sweep at any corner."""
    libraries = {name: kit.KitLibrary.read(kit.liberty_path(kit.CORNERS[name])) for name in corners}
    prepared = _prepare(cells, wanted, libraries)

    rows, problems = [], []
    with open_pool(jobs, cache, run_dir) as pool:
        calibrations = {}
        for name in corners:
            calibrations[name] = calibrate(pool, kit.CORNERS[name])
            show(calibration_line(calibrations[name]))
        for cell, subckt, derived, arcs, kit_cells in prepared:
            measurers = {name: _measurer(cell, subckt, libraries[name], kit.CORNERS[name]) for name in corners}
            for arc in arcs:
                results = {name: _rank_at(pool, measurers[name], subckt, derived, calibrations[name], arc,
                                          kit_cells[name], mode, exhaustive)
                           for name in corners}
                lines, found = corner_lines(results)
                show("\n".join(lines))
                rows.append(results)
                problems += found
        points = _points(pool)

    summary = difference_lines(rows)
    show("\n".join(summary))
    show(f"ngspice points: {points}")

    if exhaustive and report:
        run_lines = [("commit", commit()), ("kit", f"{kit.KIT} at {kit.kit_root()}"),
                     ("ngspice", batch_version()), ("ngspice points", points)]
        for name, library in libraries.items():
            corner = kit.CORNERS[name]
            run_lines.append((f"corner {name}", f"{corner.models_section} at {corner.vdd:g} V and {corner.temp:g} C, "
                                                f"{corner.liberty_stem} {library.revision}"))
        _write(report, corner_report(rows, calibrations, command, run_lines), show)
    return problems
