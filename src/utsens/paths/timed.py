import statistics
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..characterize.runs import pdk_root
from ..files import unwritable
from ..liberty import reader
from ..liberty.header import read_header
from . import sta
from .annotation import read_design
from .classes import CLASSES, walk
from .design import PathError
from .flatten import flatten
from .simulate import Stimulus, simulate
from .vectors import Vector, evaluate, nets_of, sample, schedule, sta_vector, toggling, undriven
from .wires import pin_directions, wires, write_spef

BOUNDS = {"S": 0.10, "M": 0.20}   # the specification's 10% over a whole path, and its wider class
                                  # bound for simultaneous switching, measured reason in doc/method.md
SEED = 1
WIRINGS = ("no wires", "wires")
STA_TIMEOUT = 600                 # s for one OpenSTA run
WORST_SHOWN = 5


@dataclass(frozen=True)
class Case:
    """A vector named in a cases file."""
    name: str
    vector: Vector
    why: str


@dataclass(frozen=True)
class PathResult:
    """One toggling output of one vector in one wiring, in OpenSTA and in ngspice."""
    id: str
    name: str               # the case's name, or "" for a drawn vector
    vector: Vector
    output: str
    output_edge: str
    wiring: str
    kind: str | None        # S or M, None when the run gave no path
    sta: float | None       # s, OpenSTA's arrival
    spice: float | None     # s, ngspice's delay from input to output at the delay threshold
    run: object = None      # classes.PathRun
    timed: object = None    # sta.TimedPath

    @property
    def error(self):
        if self.sta is None or self.spice is None:
            return None
        return (self.sta - self.spice) / self.spice


@dataclass
class PathsRun:
    results: list
    problems: list
    lines: list
    cost: object


# CASES

def read_cases(path, design, logics) -> list:
    """The named vectors of a cases file: each [[vector]] gives name, input, edge, held (a table
    of every other input's value) and why. A vector that toggles no output fails."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError) as error:
        raise PathError(f"{path}: cannot read the cases ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise PathError(f"{path}: not TOML ({error})") from None
    unknown = set(data) - {"vector"}
    if unknown or not isinstance(data.get("vector"), list) or not data["vector"]:
        raise PathError(f"{path}: holds [[vector]] entries only, at least one")
    cases = []
    for index, entry in enumerate(data["vector"], 1):
        where = f"{path}: vector {index}"
        keys = {"name", "input", "edge", "held", "why"}
        if not isinstance(entry, dict) or set(entry) != keys:
            raise PathError(f"{where}: needs exactly {', '.join(sorted(keys))}")
        name, toggled, edge, held = entry["name"], entry["input"], entry["edge"], entry["held"]
        if not isinstance(name, str) or not name.replace("_", "").isalnum():
            raise PathError(f"{where}: name {name!r} is not one word of letters, digits and _")
        if name in {case.name for case in cases}:
            raise PathError(f"{where}: name {name} repeats")
        if toggled not in design.inputs:
            raise PathError(f"{where}: {toggled!r} is no input of {design.name}")
        if edge not in ("rise", "fall"):
            raise PathError(f"{where}: edge {edge!r} is neither rise nor fall")
        others = [net for net in design.inputs if net != toggled]
        if not isinstance(held, dict) or sorted(held) != sorted(others):
            raise PathError(f"{where}: held must give every other input of {design.name} once")
        if any(value not in (0, 1) or isinstance(value, bool) for value in held.values()):
            raise PathError(f"{where}: held values must be 0 or 1")
        values = {net: held[net] for net in others}
        values[toggled] = 0 if edge == "rise" else 1
        before = evaluate(design, logics, values)
        values[toggled] = 1 - values[toggled]
        after = evaluate(design, logics, values)
        floating = sorted(set(undriven(before)) | set(undriven(after)))
        if floating:
            raise PathError(f"{where} ({name}): {', '.join(floating)} float or are unknown around {toggled} {edge} "
                            f"under {held}, and only driven paths are timed")
        outputs = tuple((output, "rise" if after[output] else "fall") for output in design.outputs
                        if before[output] != after[output])
        if not outputs:
            raise PathError(f"{where} ({name}): {toggled} {edge} toggles no output under {held}")
        cases.append(Case(name, Vector(toggled, edge, tuple((net, held[net]) for net in others), outputs),
                          str(entry["why"])))
    return cases


# THE CHECK

@dataclass
class PathSetup:
    """A design with its fixed list of vectors, its SPEF and its two flattened netlists."""
    design: object
    logics: dict
    listed: list            # (id, case name or "", Vector)
    sta_vectors: list
    flats: list
    spef: Path
    header: object
    slew: float
    load: float
    lines: list


def setup_paths(liberty, verilog, sdc, folder, corner, count=None, seed=SEED, cases=None):
    """Everything the OpenSTA and ngspice runs of a design need, before any run."""
    liberty, verilog, sdc, folder = map(Path, (liberty, verilog, sdc, folder))
    place = unwritable(folder / "paths.spef")
    if place:
        raise PathError(place)
    design, subckts, logics = read_design(verilog)
    header = library_header(liberty, corner)
    slew, load = sta.sdc_values(sdc)
    order = schedule(design, logics)

    every = toggling(design, logics)
    groups = len({(vector.input, vector.edge) for vector in every})
    drawn = sample(every, groups if count is None else count, seed)
    named = read_cases(cases, design, logics) if cases is not None else []
    listed = [(f"d{index}", "", vector) for index, vector in enumerate(drawn)]
    listed += [(f"case-{case.name}", case.name, case.vector) for case in named]

    folder.mkdir(parents=True, exist_ok=True)
    star = wires(design, pin_directions(subckts))
    spef = write_spef(folder / "paths.spef", design, star)
    flats = [flatten(design, subckts, folder / "flat_no_wires.sp"),
             flatten(design, subckts, folder / "flat_wires.sp", spef=spef)]
    lines = [f"vectors: {len(drawn)} of {len(every)} drawn with seed {seed}, one or more for each of the {groups} "
             f"inputs and edges, and {len(named)} named in {cases}",
             f"input transition {slew * 1e12:g} ps and output load {load * 1e15:g} fF from {sdc}, corner {corner.name}"]
    sta_vectors = [sta_vector(identifier, vector, design, logics, order) for identifier, _, vector in listed]
    return PathSetup(design, logics, listed, sta_vectors, flats, spef, header, slew, load, lines)


def simulate_paths(setup, corner, folder, jobs):
    """Every listed vector in ngspice, without and with wires."""
    stimuli = [Stimulus(identifier, vector.input, vector.edge, vector.side, vector.outputs)
               for identifier, _, vector in setup.listed]
    return simulate(setup.flats, stimuli, corner, setup.header, setup.slew, setup.load, Path(folder) / "run", jobs,
                    pdk_root(), design_name=setup.design.name)


def time_paths(setup, liberty, verilog, sdc, tcl, folder, path_delay="max"):
    """OpenSTA's reports of every listed vector, without and with the SPEF, by wiring."""
    reports = {}
    for wiring in WIRINGS:
        stem = wiring.replace(" ", "_")
        job = sta.job(liberty, verilog, setup.design.name, sdc, setup.sta_vectors, driver=tcl,
                      spef=setup.spef if wiring == "wires" else None, vector_arcs=True, path_delay=path_delay)
        reports[wiring] = sta.parse_reports(sta.run_sta(job, Path(folder) / f"sta_{stem}", STA_TIMEOUT), path_delay)
    return reports


def check_paths(liberty, verilog, sdc, tcl, folder, corner, jobs, count=None, seed=SEED, cases=None, show=print,
                classes=CLASSES):
    """Time each vector of a fixed list in OpenSTA, without and with the SPEF, and in ngspice on
    the design flattened to the kit's subcircuits with the SPEF's R and C. The list is a seeded
    draw of count vectors, by default one for every input and edge, and the vectors of the cases
    file; it must hold a path of each of classes. Returns every path's result and the bounds missed."""
    classes = class_list(",".join(classes))
    setup = setup_paths(liberty, verilog, sdc, folder, corner, count, seed, cases)
    lines = list(setup.lines)
    lines.append(f"classes that must each hold a path: {', '.join(classes)}")
    for line in lines:
        show(line)
    reports = time_paths(setup, liberty, verilog, sdc, tcl, folder)
    waves, cost = simulate_paths(setup, corner, folder, jobs)

    results, problems = compare(setup.listed, setup.flats, reports, waves, setup.design, setup.logics, corner.vdd)
    problems += bound_problems(results)
    problems += class_problems(results, classes)
    summary = summarise(results)
    lines += summary
    lines.append(f"ngspice: {cost.runs} runs, {cost.cpu:.0f} s CPU, {cost.wall:.0f} s wall on {jobs} workers")
    for line in summary + lines[-1:]:
        show(line)
    for result in results:
        if result.name:
            show(f"case {result.name} ({result.wiring}): {result.vector.input} {result.vector.edge} to "
                 f"{result.output} {result.output_edge}, class {result.kind}, "
                 + (f"error {result.error:+.2%}" if result.error is not None else "no error, a run or report is missing"))
    return PathsRun(results, problems, lines, cost)


def library_header(liberty, corner):
    """The thresholds and derate of the library, whose nominal voltage must be the corner's."""
    try:
        library = reader.parse(Path(liberty).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise PathError(f"{liberty}: cannot read ({error})") from None
    except reader.LibertyError as error:
        raise PathError(f"{liberty}: Liberty does not parse: {error}") from None
    header = read_header(library)
    voltage = library.attributes.get("nom_voltage")
    if voltage is None or abs(float(voltage) - corner.vdd) > 1e-9:
        raise PathError(f"{liberty}: nom_voltage {voltage} is not the supply {corner.vdd:g} V of corner {corner.name}")
    return header


# FIGURES

def node_finder(flat, design):
    """The SPICE node of a port or an instance pin (_27_/A) in a flattened netlist."""
    pins = {f"{instance.name}/{pin}": net for instance in design.instances for pin, net in instance.pins}

    def node_of(name):
        if name in flat.node:
            return flat.node[name]
        if name not in pins:
            raise PathError(f"{name} is neither a net nor an instance pin of {design.name}")
        return flat.node[pins[name]]
    return node_of


def compare(listed, flats, reports, waves, design, logics, vdd):
    """Each toggling output of each listed vector in each wiring, with OpenSTA's arrival and the
    ngspice path. An output without an OpenSTA report or path, or that never settles, is a problem."""
    order = schedule(design, logics)
    results, problems = [], []
    for flat in flats:
        node_of = node_finder(flat, design)
        for identifier, name, vector in listed:
            run = waves[(flat.wiring, identifier)]
            before, after = nets_of(design, logics, vector, order)
            for output, output_edge in vector.outputs:
                label = f"{flat.wiring}: {vector.input} {vector.edge} to {output} {output_edge} (vector {identifier})"
                key = ("path", identifier, output)
                report = reports[flat.wiring].get(key)
                if key not in reports[flat.wiring]:
                    problems.append(f"{label}: OpenSTA printed no report")
                elif report is None:
                    problems.append(f"{label}: OpenSTA finds no path")
                arrival = report.arrival if report is not None else None
                if output in run.late:
                    problems.append(f"{label}: the output never settles at its new rail in ngspice")
                    results.append(PathResult(identifier, name, vector, output, output_edge, flat.wiring, None,
                                              arrival, None, None, report))
                    continue
                path = walk(design, logics, before, after, node_of, run, vector.input, output, vdd)
                results.append(PathResult(identifier, name, vector, output, output_edge, flat.wiring, path.kind,
                                          arrival, path.delay, path, report))
    return results, problems


def bound_problems(results):
    """Each path whose error magnitude exceeds its class bound."""
    problems = []
    for result in results:
        if result.error is not None and abs(result.error) > BOUNDS[result.kind]:
            problems.append(f"{result.wiring}: {result.vector.input} {result.vector.edge} to {result.output} "
                            f"{result.output_edge} (vector {result.id}): class {result.kind}, OpenSTA "
                            f"{result.sta * 1e12:.2f} ps against ngspice {result.spice * 1e12:.2f} ps, "
                            f"{result.error:+.2%}, over the class bound of {BOUNDS[result.kind]:.0%}")
    return problems


def class_list(text) -> tuple:
    """The classes named in a comma-separated list, each once, in the order of CLASSES."""
    names = [name.strip() for name in str(text).split(",")]
    unknown = [name for name in names if name not in CLASSES]
    if unknown:
        raise PathError(f"class {unknown[0]!r} is none of {', '.join(CLASSES)}")
    if len(set(names)) != len(names):
        raise PathError(f"classes {text!r} name one class twice")
    return tuple(kind for kind in CLASSES if kind in names)


def class_problems(results, classes=CLASSES):
    """Each of classes with no path in the list fails. The mapped design's list is known to hold
    both; a design without reconvergent paths can hold class S only."""
    return [f"class {kind} has no path among the {len(results)} timed" for kind in classes
            if not any(result.kind == kind for result in results)]


def worst(results):
    """The result with the largest error magnitude; a tie goes to the first listed."""
    best = None
    for result in results:
        if result.error is not None and (best is None or abs(result.error) > abs(best.error)):
            best = result
    return best


def summarise(results) -> list:
    lines = []
    for kind in CLASSES:
        for wiring in WIRINGS:
            chosen = [result for result in results if result.kind == kind and result.wiring == wiring
                      and result.error is not None]
            if not chosen:
                lines.append(f"class {kind}, {wiring}: no path")
                continue
            top = worst(chosen)
            lines.append(f"class {kind}, {wiring}: {len(chosen)} paths, median {statistics.median(r.error for r in chosen):+.2%}, "
                         f"worst {top.error:+.2%} ({top.vector.input} {top.vector.edge} to {top.output}, vector "
                         f"{top.id}), bound {BOUNDS[kind]:.0%}")
    return lines


# REPORT

def ranked(results):
    """The results with an error, largest share of their class bound first; ties keep list order."""
    timed = [result for result in results if result.error is not None]
    return sorted(timed, key=lambda result: -abs(result.error) / BOUNDS[result.kind])


def report_text(run, command, commit) -> str:
    results = run.results
    lines = ["# Timed paths", "",
             f"Written by `{command}` at commit {commit}. Each path is one input edge under one vector of the "
             "other inputs, timed by OpenSTA with `sta/paths.tcl` and run in ngspice on the mapped design "
             "flattened to the kit's subcircuits, without wires and with the SPEF's R and C. The error is "
             "OpenSTA's arrival less ngspice's delay, over ngspice's delay. A path is class M when a side input "
             "of one of its stages moves by more than 10% of the supply inside that stage's window, from its "
             "on-path input leaving 10% of the swing to its output's 50% crossing, and class S otherwise.", ""]
    lines += [f"- {line}" for line in run.lines]
    lines += ["", "| class | wiring | paths | median | worst | bound |", "|---|---|---|---|---|---|"]
    for kind in CLASSES:
        for wiring in WIRINGS:
            chosen = [r for r in results if r.kind == kind and r.wiring == wiring and r.error is not None]
            if chosen:
                top = worst(chosen)
                lines.append(f"| {kind} | {wiring} | {len(chosen)} | {statistics.median(r.error for r in chosen):+.2%} "
                             f"| {top.error:+.2%} | {BOUNDS[kind]:.0%} |")
            else:
                lines.append(f"| {kind} | {wiring} | 0 | | | {BOUNDS[kind]:.0%} |")
    lines += ["", f"## Worst paths", "",
              f"The {WORST_SHOWN} paths with the largest error for their class bound, each with its stages as "
              "ngspice shows them (input 50% to output 50%) and as OpenSTA times them.", ""]
    for result in ranked(results)[:WORST_SHOWN]:
        vector = result.vector
        held = " ".join(f"{net}={value}" for net, value in vector.side)
        lines += [f"### {vector.input} {vector.edge} to {result.output} {result.output_edge}, {result.wiring}",
                  "", f"Vector {result.id}{' (' + result.name + ')' if result.name else ''}, held {held}. "
                  f"Class {result.kind}, OpenSTA {result.sta * 1e12:.2f} ps, ngspice {result.spice * 1e12:.2f} ps, "
                  f"error {result.error:+.2%}.", "",
                  "| stage | cell | pin | edges | ngspice | side inputs moved in the window |", "|---|---|---|---|---|---|"]
        for stage in result.run.stages:
            side = ", ".join(f"{pin} {moved * 1e3:.0f} mV" for pin, moved in stage.side) or "none"
            lines.append(f"| {stage.instance} | {stage.cell} | {stage.pin} | {stage.input_edge} to {stage.output_edge} "
                         f"| {stage.delay * 1e12:.2f} ps | {side} |")
        if result.timed is not None:
            lines += ["", "OpenSTA: " + ", ".join(f"{stage.pin} {stage.edge} {stage.delay * 1e12:.2f} ps"
                                                  for stage in result.timed.stages if stage.delay)]
        lines.append("")
    named = [result for result in results if result.name]
    if named:
        lines += ["## Named cases", "", "| case | path | wiring | class | OpenSTA | ngspice | error |",
                  "|---|---|---|---|---|---|---|"]
        for result in named:
            figures = (f"{result.sta * 1e12:.2f} ps | {result.spice * 1e12:.2f} ps | {result.error:+.2%}"
                       if result.error is not None else "| | no error, a run or report is missing")
            lines.append(f"| {result.name} | {result.vector.input} {result.vector.edge} to {result.output} "
                         f"{result.output_edge} | {result.wiring} | {result.kind} | {figures} |")
        lines.append("")
    missed = run.problems
    lines += ["## Problems", ""] + ([f"- {problem}" for problem in missed] or ["None."])
    return "\n".join(lines) + "\n"


def write_report(run, path, command, commit):
    path = Path(path)
    place = unwritable(path)
    if place:
        raise PathError(place)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report_text(run, command, commit), encoding="utf-8")
    return path
