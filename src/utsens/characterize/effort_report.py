from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..discovery import logic, netlist
from ..errors import UsageError
from ..liberty.check import written_effort
from .effort import cell_effort, chainless_pins, check_fanouts, held_out_misses, left_out_items, pin_chains, \
    reference_tau, written_problems
from .lecture import pin_values, read_lecture
from .library import reference_entry
from .refinement import ARC_BOUND
from .runs import open_pool


@dataclass
class EffortReport:
    lines: list
    misses: list = field(default_factory=list)
    summary: str | None = None


def _fanouts(fanouts):
    return ",".join(f"{fanout:g}" for fanout in fanouts)


# ONE CELL

def fit_cell(cell, reference, fanouts, held_out, corner_name, jobs, cache, run_dir, lecture=None):
    """The effort command: each input pin's fit beside the lecture's figures, and every
    held-out fanout that misses. lecture is a table file, or None for the packaged one."""
    check_fanouts(fanouts, held_out)
    corner = kit.CORNERS[corner_name]
    lecture_rows = read_lecture(lecture)
    library = kit.KitLibrary.read(kit.liberty_path(corner))
    subckts = netlist.parse(kit.spice_netlist())
    found = reference_entry(reference, subckts, library)
    if isinstance(found, str):
        raise UsageError(found)
    if cell not in subckts or cell not in library.cell_names:
        raise UsageError(f"{cell} is not in the kit SPICE netlist and Liberty")
    derived = logic.analyse(subckts[cell])
    bound = ARC_BOUND

    with open_pool(jobs, cache, run_dir) as pool:
        fitted = cell_effort(pool, found.cell, found.subckt, found.logic, found.kit_cell, library.header, corner,
                             fanouts, held_out)
        result = fitted if cell == found.cell else cell_effort(
            pool, cell, subckts[cell], derived, library.cell(cell), library.header, corner, fanouts, held_out)
        runs = f"ngspice points: {pool.simulated} simulated, {pool.cached} from the cache"
    tau = reference_tau(fitted)
    (reference_pin, reference_effort), = fitted.pins.items()
    lines = [f"reference {found.cell} {reference_pin}: tau {tau * 1e12:.3f} ps, p {reference_effort.p(tau):.3f}, "
             f"rms residual {reference_effort.line.residual * 1e12:.3f} ps",
             f"{cell}: d = p + g*h fitted on fanouts {_fanouts(fanouts)}, held out {_fanouts(held_out) or 'none'}, "
             f"{corner.name} corner; the lecture's figures are for comparison only",
             *effort_table(result, tau, pin_values(derived, lecture_rows), bound),
             *[f"{pin:<6} no chain in the lecture's test, so no g or p" for pin in sorted(chainless_pins(derived))],
             runs]
    misses = {**{f"reference {pin}": line for pin, line in held_out_misses(fitted, bound).items()},
              **held_out_misses(result, bound)}
    return EffortReport(lines, list(misses.values()))


def effort_table(result, tau, lecture, bound):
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


# A WRITTEN LIBRARY

def check_library(library_path, pending_rows, held_out, corner_name, jobs, cache, run_dir):
    """The check-effort command: the written g, p and tau of every input pin against direct
    chain runs at the held-out fanouts, with the pins that the pending rows leave out. The
    misses are the problems found."""
    tau, cells = written_effort(Path(library_path))
    left_out = left_out_items(pending_rows)
    corner = kit.CORNERS[corner_name]
    library = kit.KitLibrary.read(kit.liberty_path(corner))
    subckts = netlist.parse(kit.spice_netlist())
    absent = [cell for cell in cells if cell not in subckts or cell not in library.cell_names]
    if absent:
        raise UsageError(f"{', '.join(absent)} of {library_path} are not in the kit SPICE netlist and Liberty")

    measured, chainless = {}, set()
    with open_pool(jobs, cache, run_dir) as pool:
        for cell in cells:
            derived = logic.analyse(subckts[cell])
            chainless |= {f"{cell}/{pin}" for pin in chainless_pins(derived)}
            chains = pin_chains(pool, cell, subckts[cell], derived, library.cell(cell), library.header, corner,
                                held_out)
            for pin, (_, runs) in chains.items():
                measured[(cell, pin)] = {fanout: run.delay for fanout, run in runs.items()}
        runs = f"ngspice points: {pool.simulated} simulated, {pool.cached} from the cache"
    lines, problems = written_problems(tau, cells, measured, left_out, ARC_BOUND, chainless)
    summary = (f"{library_path}: {len(lines)} input pins checked at held-out fanouts {_fanouts(held_out)}, "
               f"{len(problems)} problems")
    return EffortReport([*lines, runs], problems, summary)
