import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..characterize.capacitance_study import DEFINITION_TEXT, DEFINITIONS, pin_spreads, study_cells
from ..files import unwritable
from ..paths.classes import CLASSES
from ..paths.timed import BOUNDS, WIRINGS, compare, setup_paths, simulate_paths, time_paths, worst
from .errors import ReportError
from .provenance import commit

PICOFARAD = 1e-12
PATH_DELAYS = ("max", "min")
# The largest change of a path's error between CI's list run at 500 and at 2,000 steps
# (doc/method.md, Timed paths): worst path errors closer than this are a tie.
RESOLUTION_POINTS = 0.03


@dataclass(frozen=True)
class Variant:
    name: str               # end, threshold, end+range, threshold+range
    definition: str
    ranges: bool
    path: Path


# LIBRARIES WITH EACH DEFINITION

def written_values(points, definition):
    """Each (cell, pin, edge)'s figure of the definition at the library's own point: the slowest
    vector and the middle slew."""
    values = {}
    for point in points:
        if point.vector == "slowest":
            values.setdefault((point.cell, point.pin, point.edge), {})[point.slew] = getattr(point, definition)
    return {key: by_slew[sorted(by_slew)[len(by_slew) // 2]] for key, by_slew in values.items()}


def pin_block(text, cell, pin):
    """The span of the pin group of the cell in a written library."""
    start = text.find(f"  cell ({cell}) {{")
    if start < 0:
        raise ReportError(f"the library holds no cell {cell}")
    found = re.compile(rf"\n    pin \({re.escape(pin)}\) {{\n").search(text, start)
    if found is None or text.find("\n  cell (", start + 1, found.start()) >= 0:
        raise ReportError(f"the library's {cell} holds no pin {pin}")
    end = text.index("\n    }", found.end())
    return found.start(), end


def with_capacitances(text, values, ranges=None):
    """The library text with each studied pin's rise and fall capacitance replaced, capacitance
    their mean, and with ranges the rise_capacitance_range and fall_capacitance_range added."""
    pins = sorted({(cell, pin) for cell, pin, _ in values})
    for cell, pin in pins:
        start, end = pin_block(text, cell, pin)
        block = text[start:end]
        rise, fall = values[(cell, pin, "rise")], values[(cell, pin, "fall")]
        for name, value in (("capacitance", (rise + fall) / 2), ("rise_capacitance", rise),
                            ("fall_capacitance", fall)):
            block, count = re.subn(rf"(\n      {name} : )[^;]+;", rf"\g<1>{value / PICOFARAD:.6g};", block)
            if count != 1:
                raise ReportError(f"{cell} pin {pin} has {count} {name} lines, not one")
        if ranges is not None:
            lines = "".join(f"\n      {edge}_capacitance_range ({ranges[(cell, pin, edge)][0] / PICOFARAD:.6g}, "
                            f"{ranges[(cell, pin, edge)][1] / PICOFARAD:.6g});" for edge in ("rise", "fall"))
            block = block.replace(f"\n      fall_capacitance : ", lines + "\n      fall_capacitance : ", 1)
        text = text[:start] + block + text[end:]
    return text


def write_variants(liberty, points, folder):
    """The library as written (the charge to the end), with the charge to the threshold, and each
    with the ranges of its definition over the vectors and slews studied."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(liberty).read_text()
    # a studied cell that the library leaves out has no path to time
    present = {cell for cell, _, _ in pin_spreads(points) if f"  cell ({cell}) {{" in text}
    points = [point for point in points if point.cell in present]
    spreads = pin_spreads(points)
    variants = []
    for definition in DEFINITIONS:
        values = written_values(points, definition)
        ranges = {key: spread[definition] for key, spread in spreads.items()}
        for with_ranges in (False, True):
            name = definition + ("+range" if with_ranges else "")
            path = folder / f"{Path(liberty).stem}_{name.replace('+', '_')}.lib"
            path.write_text(with_capacitances(text, values, ranges if with_ranges else None))
            variants.append(Variant(name, definition, with_ranges, path))
    return variants


# PATHS

def study_paths(variants, designs, sdc, tcl, folder, corner, jobs, show=print):
    """Each design's fixed list of vectors in ngspice once, and in OpenSTA with every variant, max
    and min. designs is [(netlist, count, cases)]. Returns {(variant, path delay): results} and
    the runs' cost."""
    folder = Path(folder)
    results = {}
    costs = []
    for netlist, count, cases in designs:
        stem = Path(netlist).stem
        place = folder / stem
        setup = setup_paths(variants[0].path, netlist, sdc, place, corner, count, cases=cases)
        for line in setup.lines:
            show(f"{stem}: {line}")
        waves, cost = simulate_paths(setup, corner, place, jobs)
        costs.append((stem, cost))
        for variant in variants:
            for path_delay in PATH_DELAYS:
                reports = time_paths(setup, variant.path, netlist, sdc, tcl,
                                     place / f"sta_{variant.name.replace('+', '_')}_{path_delay}", path_delay)
                found, problems = compare(setup.listed, setup.flats, reports, waves, setup.design, setup.logics,
                                          corner.vdd)
                if problems:
                    raise ReportError(f"{stem}, {variant.name} {path_delay}: {problems[0]}")
                for result in found:
                    results.setdefault((variant.name, path_delay), []).append((stem, result))
    return results, costs


def figures(entries):
    errors = [result.error for _, result in entries]
    top = worst([result for _, result in entries])
    return len(errors), statistics.median(errors), top, next(stem for stem, result in entries if result is top)


def class_worsts(entries):
    """Each class's worst path error, with its share of the class bound."""
    found = {}
    for kind in CLASSES:
        chosen = [result for _, result in entries if result.kind == kind]
        if chosen:
            top = worst(chosen)
            found[kind] = (top.error, abs(top.error) / BOUNDS[kind])
    return found


def choice(results):
    """The definition whose worst max path without ranges, with and without wires, stands nearest
    its class bound has the larger worst error, as the path gate judges it: the share of 10% for a
    class-S path and of 20% for a class-M one. The other is chosen. Shares within RESOLUTION_POINTS
    of the 10% bound of each other tie, and a tie keeps today's definition, the charge to the end."""
    shares = {definition: max(share for _, share in class_worsts(results[(definition, "max")]).values())
              for definition in DEFINITIONS}
    if abs(shares["end"] - shares["threshold"]) * BOUNDS["S"] * 100 <= RESOLUTION_POINTS:
        return "end", shares, True
    return min(DEFINITIONS, key=lambda definition: shares[definition]), shares, False


# REPORT

def study_report(points, runs, results, costs, command, library, absent=()):
    spreads = pin_spreads(points)
    chosen, shares, tie = choice(results)
    lines = ["# Pin capacitance study", "",
             f"Written by `{command}` at commit {commit()}, from `{library}`. Both definitions come from the same "
             "capacitance run of each pin and edge:", ""]
    lines += [f"- **{name}**: {text}." for name, text in DEFINITION_TEXT.items()]
    if absent:
        lines += ["", f"{', '.join(absent)} of the cells studied {'is' if len(absent) == 1 else 'are'} not in "
                      f"`{library}`, so {'its' if len(absent) == 1 else 'their'} pins stand in the table of each pin "
                      "below and on no timed path."]
    lines += ["", "## Timed paths", "",
              "Each path's error is OpenSTA's arrival less ngspice's delay over ngspice's delay, on the same ngspice "
              "runs for every library. `+range` adds `rise_capacitance_range` and `fall_capacitance_range` over the "
              "vectors and slews studied, as a measurement only: OpenSTA 3.1.0 times a max path with a range's "
              "greatest value and a min path with its least.", "",
              "| library | analysis | wiring | paths | median | worst | worst path |", "|---|---|---|---|---|---|---|"]
    for (variant, path_delay), entries in results.items():
        for wiring in WIRINGS:
            chosen_entries = [(stem, r) for stem, r in entries if r.wiring == wiring]
            count, median, top, stem = figures(chosen_entries)
            lines.append(f"| {variant} | {path_delay} | {wiring} | {count} | {median:+.2%} | {top.error:+.2%} | "
                         f"{stem}: {top.vector.input} {top.vector.edge} to {top.output} (vector {top.id}), class "
                         f"{top.kind} |")
    lines += ["", "Each class's worst path, with its share of the class bound (10% for S, 20% for M):", "",
              "| library | analysis | class S worst | class M worst |", "|---|---|---|---|"]
    for (variant, path_delay), entries in results.items():
        worsts = class_worsts(entries)
        cells = [f"{worsts[kind][0]:+.2%} ({worsts[kind][1]:.2f})" if kind in worsts else "no path"
                 for kind in CLASSES]
        lines.append(f"| {variant} | {path_delay} | {' | '.join(cells)} |")
    raw = {definition: abs(figures(results[(definition, "max")])[2].error) * 100 for definition in DEFINITIONS}
    lines += ["", "## The choice", "",
              "The path gate holds each path to its class bound, so the worst path error is taken as the gate "
              f"takes it, as a share of that bound, over the max paths without ranges, both designs and both "
              f"wirings: {shares['end']:.2f} with the charge to the end and {shares['threshold']:.2f} with the "
              f"charge to the threshold. Taken as a plain percentage over both classes, the worst errors are "
              f"{raw['end']:.2f}% and {raw['threshold']:.2f}%, where today's worst is a class-M path whose error "
              "comes from its switching side input. The paths' resolution is "
              f"{RESOLUTION_POINTS} percentage points, the largest change of a path's error between CI's list run "
              "at 500 and at 2,000 steps (doc/method.md, Timed paths). "
              + ("The two are within it, a tie, and today's definition stays." if tie else
                 f"The definition whose worst path stands further inside its bound is **{chosen}**."), ""]
    lines += ["## Each pin", "",
              f"{runs} runs. Each pin and edge at the slowest and fastest side vector of its first arc and at the "
              "smallest, middle and largest slew of the kit's index, at its middle load.", "",
              "| cell | pin | edge | to the end, fF | to the threshold, fF | threshold over end |",
              "|---|---|---|---|---|---|"]
    for (cell, pin, edge), spread in sorted(spreads.items()):
        end, threshold, ratio = spread["end"], spread["threshold"], spread["ratio"]
        lines.append(f"| {cell} | {pin} | {edge} | {end[0] * 1e15:.3f} to {end[1] * 1e15:.3f} | "
                     f"{threshold[0] * 1e15:.3f} to {threshold[1] * 1e15:.3f} | {ratio[0]:.3f} to {ratio[1]:.3f} "
                     f"(median {spread['median ratio']:.3f}) |")
    lines += ["", "## Cost", ""]
    lines += [f"- {stem}: {cost.runs} ngspice path runs, {cost.cpu:.0f} s of CPU, {cost.wall:.0f} s of wall time"
              for stem, cost in costs]
    return "\n".join(lines) + "\n", chosen


def run_study(liberty, cells, designs, sdc, tcl, folder, output, corner_name, jobs, cache, run_dir, command,
              show=print):
    place = unwritable(output)
    if place:
        raise ReportError(place)
    corner = kit.CORNERS[corner_name]
    points, runs = study_cells(cells, corner_name, jobs, cache, run_dir)
    show(f"pins: {len(points)} points in {runs} runs")
    variants = write_variants(liberty, points, Path(folder) / "lib")
    results, costs = study_paths(variants, designs, sdc, tcl, folder, corner, jobs, show)
    written = Path(liberty).read_text()
    absent = sorted({point.cell for point in points if f"  cell ({point.cell}) {{" not in written})
    text, chosen = study_report(points, runs, results, costs, command, liberty, absent)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    return output, chosen
