import resource
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..discovery import logic, netlist
from ..errors import UtsensError
from ..files import unwritable
from ..liberty.writer import plain_name, write_library
from .cells import characterize_cell
from .effort import cell_effort, check_fanouts, held_out_misses, is_inverter, reference_tau
from .probes import probe_rows, write_probes
from .refinement import ARC_BOUND, excess
from .runs import open_pool


class PrepareError(UtsensError):
    pass


@dataclass
class Prepared:
    cell: str
    subckt: object
    logic: object
    kit_cell: object
    area: float | None = None
    start_cell: object = None   # the cell in the library to start from, whose indices it probes


@dataclass
class LibraryRun:
    output: Path
    cells: int
    models: list
    tau: float
    summary: list = field(default_factory=list)


# CHECKS BEFORE THE FIRST RUN

def reference_entry(name, subckts, library, source="the kit SPICE netlist"):
    """The effort reference, or the problem with it as text."""
    if name not in subckts or name not in library.cell_names:
        return f"the effort reference {name} is not in {source} and the kit Liberty"
    try:
        derived = logic.analyse(subckts[name])
        kit_cell = library.cell(name)
        kit_cell.indices(derived.outputs[0], "rise")
    except (kit.KitError, logic.LogicError) as error:
        return f"the effort reference {name}: {error}"
    if not is_inverter(derived):
        return f"the effort reference {name} is not an inverter, so its g is not 1 by definition"
    return Prepared(name, subckts[name], derived, kit_cell)


def netlists(cells, extracted):
    """Each cell's subcircuit: from the kit's SPICE netlist, or with extracted from the file
    CELL.spice in that folder. A cell missing from them is left out of the mapping."""
    if extracted is None:
        return netlist.parse(kit.spice_netlist()), "the kit SPICE netlist"
    found = {}
    for cell in cells:
        path = Path(extracted) / f"{cell}.spice"
        if path.is_file():
            subckts = netlist.parse(path)
            if cell in subckts:
                found[cell] = subckts[cell]
    return found, f"the extracted netlists of {extracted}"


def prepare(cells, corner, output, written=(), reference=None, extracted=None, start_from=None):
    """Everything that can fail before the first run: each cell is in the kit's netlist (or the
    extracted folder), Liberty and LEF, its logic derives, its pins are the kit Liberty's, the
    effort reference is an inverter, the library to start from reads, and the library has a
    plain name and a place that can be written (when output is given). Every problem is named at once."""
    problems = [place for place in map(unwritable, (*([output] if output is not None else []), *written)) if place]
    if output is not None and not plain_name(output.stem):
        problems.append(f"library name {output.stem!r}, taken from {output}, is not a plain name "
                        f"(a letter or _, then letters, digits and _)")
    library = kit.KitLibrary.read(kit.liberty_path(corner))
    wanted = list(cells) + ([reference] if reference is not None else [])
    subckts, source = netlists(wanted, extracted)
    started = None
    if start_from is not None:
        try:
            started = kit.KitLibrary.read(Path(start_from))
        except kit.KitError as error:
            problems.append(f"the library to start from: {error}")
    prepared = []
    for cell in cells:
        absent = [where for where, names in ((source, subckts), ("the kit Liberty", library.cell_names))
                  if cell not in names]
        if absent:
            problems.append(f"{cell} is not in {' or '.join(absent)}")
            continue
        try:
            kit_cell = library.cell(cell)
            subckt = netlist.in_pin_order(subckts[cell], kit_cell.inputs, kit_cell.outputs)
            derived = logic.analyse(subckt)
            for output_pin in derived.outputs:
                for edge in ("rise", "fall"):
                    kit_cell.indices(output_pin, edge)
            area = kit.lef_area(cell)
        except (kit.KitError, logic.LogicError, netlist.NetlistError) as error:
            problems.append(f"{cell}: {error}")
            continue
        start_cell = None
        if started is not None:
            if cell in started.cell_names:
                start_cell = started.cell(cell)
            else:
                problems.append(f"{cell} is not in the library to start from, {start_from}")
        prepared.append(Prepared(cell, subckt, derived, kit_cell, area, start_cell))
    found = None
    if reference is not None:
        found = reference_entry(reference, subckts, library, source)
        if isinstance(found, str):
            problems.append(found)
    if len(problems) == 1:
        raise PrepareError(f"nothing was simulated, because {problems[0]}")
    if problems:
        raise PrepareError("nothing was simulated, because:\n  " + "\n  ".join(problems))
    return library, prepared, found


# LIBRARY BUILD

def build_library(cells, corner_name, output, report, probes, jobs, cache, run_dir, reference, fanouts,
                  held_out, command, show=print, extracted=None, start_from=None):
    """Characterise the cells at the corner and write the library, its probes and its run summary.
    show takes each line as it is known: a cell's lines as the cell finishes, then the summary.
    With extracted each cell is read from that folder's CELL.spice, and with start_from each arc
    starts from that library's index for it instead of the kit's."""
    check_fanouts(fanouts, held_out)
    corner = kit.CORNERS[corner_name]
    output, report, probes = Path(output), Path(report), Path(probes)
    library, prepared, reference = prepare(cells, corner, output, (report, probes), reference, extracted,
                                           start_from)
    bound = ARC_BOUND
    started = time.monotonic()

    with open_pool(jobs, cache, run_dir, progress="ngspice runs") as pool:
        models, misses, runs, phases, probe_lines, measurers = [], [], 0, {}, [], {}
        for entry in prepared:
            result = characterize_cell(pool, entry.cell, entry.subckt, entry.logic, entry.kit_cell,
                                       library.header, corner, bound, entry.area, show, entry.start_cell)
            runs += result.runs
            for phase, count in result.phases.items():
                phases[phase] = phases.get(phase, 0) + count
            misses.extend(result.misses)
            probe_lines += probe_rows(result, bound)
            if result.model:
                models.append(result.model)
                measurers[entry.cell] = result.measurer
            for line in cell_lines(result, bound):
                show(line)
        tau, effort_lines, effort_runs = effort_attributes(pool, prepared, reference, models, measurers,
                                                           library.header, corner, fanouts, held_out, bound)
        misses += effort_lines
        runs += effort_runs
        phases["effort"] = effort_runs
        simulated, cached = pool.simulated, pool.cached

    output.parent.mkdir(parents=True, exist_ok=True)
    write_library(output, output.stem, library.header, models, command, tau)
    write_probes(probes, probe_lines)

    summary = [f"written: {output} ({len(models)} of {len(cells)} cells)",
               f"points: {runs}, of which {simulated} simulated in ngspice and {cached} taken from the cache",
               f"wall {time.monotonic() - started:.0f} s, CPU {cpu_seconds():.0f} s, {jobs} workers",
               "points by step: " + ", ".join(f"{phase} {count}" for phase, count in phases.items())]
    summary.append(f"effort: tau {tau * 1e12:.4g} ps from {reference.cell}, g and p on "
                   f"{sum(pin.logical_effort is not None for model in models for pin in model.inputs)} of "
                   f"{sum(len(model.inputs) for model in models)} input pins")
    summary += [f"miss: {line}" for line in misses]
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(summary) + "\n")
    for line in summary:
        show(line)
    return LibraryRun(output, len(cells), models, tau, summary)


def cpu_seconds():
    """User and system time of this process and of its finished workers."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def cell_lines(result, bound):
    lines = []
    for arc_result in result.arcs:
        arc = arc_result.arc
        worst = max(excess(error, reference, bound) for error, reference, _, _ in arc_result.probe_error.values())
        state = "MISS" if arc_result.miss else "kept"
        kind = "" if arc.timing_type == "combinational" else f" {arc.timing_type}"
        lines.append(f"{result.cell} {arc.input}->{arc.output}{kind} {arc.sense}: {len(arc.vectors)} vectors, "
                     f"grid {arc_result.grid_text()} after {arc_result.rounds} rounds "
                     f"and {arc_result.probes} probes, worst probe {worst:.2f} of the bound, {state}")
    for (pin, edge), value in sorted(result.capacitances.items()):
        lines.append(f"{result.cell} {pin} {edge}_capacitance {value * 1e15:.4f} fF")
    for table in result.constraints:
        case = table.case
        values = list(table.values.values())
        span = f"{min(values) * 1e12:.4g} to {max(values) * 1e12:.4g} ps" if values else "no value"
        calm = [f"{_point(point)} {table.values[point] * 1e12:.4g} ps" for point in table.calm()]
        late = [f"{_point(point)} {table.values[point] * 1e12:.4g} ps" for point in table.late()]
        worst = max((excess(*found, table.bound) for found in table.probe_error.values()), default=None)
        probes = ("no probe" if not table.probes else "every probe within half the bound" if worst is None
                  else f"worst probe {worst:.2f} of the bound")
        written = ", ".join(str(k) for k in sorted(set(table.widest.values())))
        if len(table.cases) == 1:
            states = ""
        elif not table.histories:
            states = f", widest of {len(table.cases)} states (state {written} written)"
        elif table.lead is not None:
            states = (f", history {table.lead} of {len(table.cases)} searched, the others working one resolution "
                      f"past the written value at {min(table.checked.values(), default=0)} of {table.check_points} "
                      "grid points")
        else:
            states = f", widest of {len(table.cases)} histories (history {written} written)"
        lines.append(f"{result.cell} {case.pin} {case.timing_type} {case.edge}_constraint on {case.related}: "
                     f"{len(table.values)} of {len(table.points())} points, grid {table.grid_text()} after "
                     f"{table.rounds} rounds and {table.probes} probes, {probes}{states}, {span}, "
                     f"{sum(table.runs.values())} runs, {'MISS' if table.miss else 'kept'}; not disturbed 30% "
                     f"short: {', '.join(calm) or 'none'}; stored there but over 10% late: {', '.join(late) or 'none'}")
    for output, off in result.outputs_off.items():
        for (state, edge), value in off.states.items():
            levels = " ".join(f"{pin}={level}" for pin, level in state)
            lines.append(f"{result.cell} {output} {edge}_capacitance with the driver off at {levels}: "
                         f"{value * 1e15:.4f} fF")
    return lines


def _point(slews):
    return "(" + ", ".join(f"{slew * 1e12:.4g}" for slew in dict.fromkeys(slews)) + " ps)"


def effort_attributes(pool, prepared, reference, models, measurers, header, corner, fanouts, held_out, bound):
    """tau and each written input pin's g and p. A pin whose fit misses a held-out fanout
    carries neither, and every pin does so when the reference misses."""
    entries = {entry.cell: entry for entry in prepared}
    fitted = cell_effort(pool, reference.cell, reference.subckt, reference.logic, reference.kit_cell, header,
                         corner, fanouts, held_out, measurers.get(reference.cell))
    tau = reference_tau(fitted)
    reference_misses = held_out_misses(fitted, bound)
    lines = [f"effort {line}, so no pin carries g and p" for line in reference_misses.values()]

    efforts = {reference.cell: fitted}
    for model in models:
        if model.name not in efforts:
            entry = entries[model.name]
            efforts[model.name] = cell_effort(pool, model.name, entry.subckt, entry.logic, entry.kit_cell, header,
                                              corner, fanouts, held_out, measurers.get(model.name))
        misses = held_out_misses(efforts[model.name], bound)
        lines += [f"effort {line}, left out of the effort attributes" for line in misses.values()]
        for pin in model.inputs:
            # a pin with three-state arcs only has no chain (chainless_pins) and carries neither
            if reference_misses or pin.name in misses or pin.name not in efforts[model.name].pins:
                continue
            effort = efforts[model.name].pins[pin.name]
            pin.logical_effort, pin.parasitic_delay = effort.g(tau), effort.p(tau)
    return tau, lines, sum(result.runs for result in efforts.values())
