from pathlib import Path

from .. import kit
from ..characterize.refinement import ARC_BOUND
from ..characterize.runs import open_pool
from ..characterize.timing import Measurer, render_circuit
from ..discovery import logic, netlist
from ..reports.provenance import commit
from ..spice.cache import batch_version
from .calibrate import calibrate
from .confirm import RankError, rank_arc, reference_of, sweep
from .report import arc_lines, calibration_line, sweep_report


def rank_cells(cells, wanted, corner_name, jobs, cache, run_dir, mode, exhaustive=False, report=None,
               command="", show=print):
    """Rank the arcs of each cell, every arc or only wanted (input, output), and with exhaustive
    sweep every vector too. show takes the lines as each arc is done. The result is the list of
    picks that differ from the sweep, and report, when given, receives the sweep in Markdown."""
    corner = kit.CORNERS[corner_name]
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
            raise RankError(f"{cell} has no arc {':'.join(wanted)}; its arcs are "
                            + ", ".join(f"{arc.input}:{arc.output}" for arc in derived.arcs))
        prepared.append((cell, subckt, derived, arcs, library.cell(cell)))

    rows, problems = [], []
    with open_pool(jobs, cache, run_dir) as pool:
        calibration = calibrate(pool, corner)
        show(calibration_line(calibration))
        for cell, subckt, derived, arcs, kit_cell in prepared:
            measurer = Measurer(cell, library.header, corner, render_circuit(cell, subckt, corner), subckt)
            for arc in arcs:
                slew, load = reference_of(kit_cell, arc.output)
                ranked = rank_arc(pool, measurer, subckt, derived, calibration, arc, slew, load, mode)
                delays = sweep(pool, measurer, arc, slew, load) if exhaustive else None
                lines, found = arc_lines(ranked, delays)
                show("\n".join(lines))
                rows.append((ranked, delays))
                problems += found
        runs = f"ngspice points: {pool.simulated} simulated, {pool.cached} from the cache"
    show(runs)

    if exhaustive and report:
        report = Path(report)
        report.parent.mkdir(parents=True, exist_ok=True)
        run_lines = [("commit", commit()),
                     ("kit", f"{kit.KIT} at {kit.kit_root()}, standard-cell Liberty {library.revision}"),
                     ("ngspice", batch_version()), ("ngspice points", runs)]
        report.write_text(sweep_report(rows, calibration, command, run_lines,
                                       (ARC_BOUND.percent, ARC_BOUND.seconds)))
        show(f"written: {report}")
    return problems
