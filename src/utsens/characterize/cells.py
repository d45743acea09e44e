from dataclasses import dataclass, field

from ..liberty.writer import CellModel, InputPin, OutputPin, Table, TimingGroup
from . import pick
from .capacitance import pin_capacitances
from .refinement import excess, initial_loads, out_of_bound, refine
from .timing import EDGES, TABLES, Measurer, arc_stimulus, reference_point, render_circuit, run_stimuli


# ARCS

@dataclass
class ArcResult:
    arc: object
    slews: tuple
    loads: tuple
    tables: dict = field(default_factory=dict)      # (vector index, edge, table) -> values[slew][load]
    probe_error: dict = field(default_factory=dict)  # (edge, table) -> worst (error, reference, slew, load)
    slowest: dict = field(default_factory=dict)      # edge -> vector index at the reference point
    rounds: int = 0
    probes: int = 0
    miss: str | None = None


def characterize_arc(pool, measurer, arc, slews, loads, bound, log=print):
    result = ArcResult(arc, tuple(slews), tuple(loads))
    vectors = list(arc.vectors)

    # slowest vector of each edge at the reference point
    reference = reference_point(slews, loads)
    stimuli = [arc_stimulus(arc, v, edge, *reference) for v in vectors for edge in EDGES]
    measured = run_stimuli(pool, measurer, stimuli, phase="reference")
    for edge in EDGES:
        delays = {k: measured[arc_stimulus(arc, v, edge, *reference)]["delay"] for k, v in enumerate(vectors)}
        result.slowest[edge] = pick.slowest(delays)

    # index refinement on the slowest vectors
    def measure(points, role):
        stimuli = {(point, edge): arc_stimulus(arc, vectors[result.slowest[edge]], edge, *point)
                   for point in points for edge in EDGES}
        phase = "refinement grid" if role == "grid" else "probes"
        runs = run_stimuli(pool, measurer, list(stimuli.values()), phase=phase)
        return {point: {(edge, table): runs[stimuli[(point, edge)]][table] for edge in EDGES for table in TABLES}
                for point in points}

    keys = [(edge, table) for edge in EDGES for table in TABLES]
    refined = refine(measure, slews, loads, keys, bound)
    result.slews, result.loads = refined.slews, refined.loads
    result.probe_error, result.rounds, result.probes = refined.probe_error, refined.rounds, refined.probes
    slews, loads = result.slews, result.loads

    missed = out_of_bound(refined, bound)
    if missed:
        (edge, table), (error, simulated, s, l) = max(missed, key=lambda item: excess(*item[1][:2], bound))
        result.miss = (f"{arc.input}->{arc.output} {edge} {table}: bilinear misses ngspice by "
                       f"{error * 1e12:+.2f} ps ({100 * error / simulated:+.1f}%) at "
                       f"{s * 1e9:.4g} ns, {l * 1e15:.4g} fF after {result.rounds} rounds "
                       f"({len(slews)}x{len(loads)}), worst of {len(missed)} tables out of bound")
        log(f"miss: {measurer.cell} {result.miss}")
        return result

    # every vector on the final grid
    stimuli = [arc_stimulus(arc, v, edge, s, l) for v in vectors for edge in EDGES
               for s in slews for l in loads]
    measured = run_stimuli(pool, measurer, stimuli, phase="other vectors")
    for k, vector in enumerate(vectors):
        for edge in EDGES:
            for table in TABLES:
                result.tables[(k, edge, table)] = [
                    [measured[arc_stimulus(arc, vector, edge, s, l)][table] for l in loads] for s in slews]
    return result


# CELLS

@dataclass
class CellResult:
    cell: str
    model: object | None
    arcs: list
    capacitances: dict
    misses: list
    runs: int
    phases: dict
    measurer: object = None   # its memo holds the reference runs that effort picks vectors from


def characterize_cell(pool, cell, subckt, logic, kit_cell, header, corner, bound, area, log=print):
    circuit = render_circuit(cell, subckt, corner)
    measurer = Measurer(cell, header, corner, circuit, subckt)
    results = []
    for arc in logic.arcs:
        kit_slews, kit_loads = kit_cell.indices(arc.output)
        result = characterize_arc(pool, measurer, arc, kit_slews, initial_loads(kit_loads), bound, log)
        results.append(result)
    misses = [f"{cell} {r.miss}" for r in results if r.miss]

    # pin capacitance at the slowest vector of each pin's first arc
    arcs_by_pin = {}
    for result in results:
        if result.arc.input not in arcs_by_pin:
            worst = result.slowest["rise"]
            arcs_by_pin[result.arc.input] = (result.arc, result.arc.vectors[worst])
    kit_slews, kit_loads = kit_cell.indices(logic.outputs[0])
    capacitances = pin_capacitances(pool, measurer, arcs_by_pin, kit_slews, kit_loads)

    kept = [r for r in results if not r.miss]
    model = None
    if kept:
        outputs = []
        for output in logic.outputs:
            ours = [r for r in kept if r.arc.output == output]
            if not ours:
                misses.append(f"{cell}: left out, every arc to {output} misses")
                break
            timings = [group for r in ours for group in _timing_groups(r)]
            largest = max(r.loads[-1] for r in ours)
            outputs.append(OutputPin(output, logic.functions[output], largest, timings))
        else:
            inputs = [InputPin(pin, capacitances[(pin, "rise")], capacitances[(pin, "fall")])
                      for pin in logic.inputs]
            model = CellModel(cell, area, inputs, outputs)
    else:
        misses.append(f"{cell}: left out, every arc misses")
    return CellResult(cell, model, results, capacitances, misses, measurer.runs, dict(measurer.phases), measurer)


def _timing_groups(result):
    arc = result.arc

    def table(values):
        return Table(result.slews, result.loads, values)

    groups = []
    merged = {}
    for edge in EDGES:
        for name in TABLES:
            tables = [result.tables[(k, edge, name)] for k in range(len(arc.vectors))]
            merged[(edge, name)] = pick.slowest_table(tables)
    groups.append(TimingGroup(arc.input, arc.sense, None, None,
                              table(merged[("rise", "delay")]), table(merged[("rise", "transition")]),
                              table(merged[("fall", "delay")]), table(merged[("fall", "transition")])))
    for k, vector in enumerate(arc.vectors):
        if not vector.when:
            continue
        groups.append(TimingGroup(arc.input, vector.sense, vector.when, vector.sdf_cond or None,
                                  table(result.tables[(k, "rise", "delay")]),
                                  table(result.tables[(k, "rise", "transition")]),
                                  table(result.tables[(k, "fall", "delay")]),
                                  table(result.tables[(k, "fall", "transition")])))
    return groups
