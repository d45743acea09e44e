from dataclasses import dataclass, field

from ..discovery import storage
from ..liberty.header import THREE_STATE_TYPES
from ..liberty.writer import CellModel, ConstraintGroup, ConstraintTable, InputPin, OutputPin, Table, TimingGroup
from . import pick
from .capacitance import pin_capacitances
from .constraints import characterize_constraints
from .refinement import excess, initial_loads, out_of_bound, refine
from .three_state import output_capacitances, state_input_capacitances
from .sequential import sequential_capacitances, storage_model
from .timing import DISABLE, EDGES, ENABLE, SEQUENTIAL, TABLES, CharacterizationError, Measurer, arc_stimulus, \
    reference_point, render_circuit, run_stimuli


# ARCS

@dataclass
class ArcResult:
    arc: object
    grids: dict                                      # edge -> (slews, loads)
    tables: dict = field(default_factory=dict)      # (vector index, edge, table) -> values[slew][load]
    probe_error: dict = field(default_factory=dict)  # (edge, table) -> worst (error, reference, slew, load)
    slowest: dict = field(default_factory=dict)      # edge -> vector index at the reference point
    rounds: int = 0
    probes: int = 0
    miss: str | None = None

    @property
    def largest_load(self):
        return max(loads[-1] for _, loads in self.grids.values())

    def grid_text(self):
        sizes = {edge: f"{len(slews)}x{len(loads)}" for edge, (slews, loads) in self.grids.items()}
        if len(sizes) == 2 and self.grids["rise"] == self.grids["fall"]:
            return sizes["rise"]
        return ", ".join(f"{edge} {size}" for edge, size in sizes.items())


def arc_tables(arc):
    """A disabled output does not move, so a disable has delays and no transitions."""
    return ("delay",) if arc.timing_type == DISABLE else TABLES


def edge_vectors(arc, edge):
    """(index, vector) of the states that time the edge: all of a combinational arc's, and
    those of a three-state or sequential arc whose own output edge is that table's."""
    return [(k, vector) for k, vector in enumerate(arc.vectors) if vector.edge in (None, edge)]


def starting_grids(arc, kit_cell):
    """Each edge's slews and loads to refine from: the kit's, with three points added in the
    first load interval. A disable is flat in load, so it takes the kit's smallest and
    largest load. Edges that share the kit's grid are refined together."""
    grids = {}
    for edge in EDGES:
        slews, loads = kit_cell.indices(arc.output, edge)
        grids[edge] = (slews, (loads[0], loads[-1]) if arc.timing_type == DISABLE else initial_loads(loads))
    return grids


def started_grids(arc, start_cell, kit_cell, log=print):
    """Each edge's slews and loads from the library to start from, which the refinement then
    probes; an arc that library left out starts from the kit's, and says so."""
    found = [item for item in start_cell.arcs if (item.related_pin, item.output, item.timing_type)
             == (arc.input, arc.output, arc.timing_type)]
    if not found:
        log(f"note: {kit_cell.name} {arc.input}->{arc.output} {arc.timing_type} is not in the library to "
            f"start from, so it starts from the kit's index")
        return starting_grids(arc, kit_cell)
    grids = {}
    for item in found:
        for edge, grid in item.grids.items():
            if grids.setdefault(edge, grid) != grid:
                raise CharacterizationError(f"{kit_cell.name} {arc.input}->{arc.output} {arc.timing_type}: the "
                                            f"library to start from gives its {edge} tables two indices")
    missing = [edge for edge in EDGES if edge not in grids]
    if missing:
        raise CharacterizationError(f"{kit_cell.name} {arc.input}->{arc.output} {arc.timing_type}: the library "
                                    f"to start from has no {' or '.join(missing)} tables")
    return grids


def below_own(arc, grids, own):
    """A line for each edge of a driven three-state arc whose load index starts below the
    output's own capacitance of that edge, where the run takes no external load."""
    if arc.timing_type not in ("combinational", ENABLE):
        return []
    lines = []
    for edge, (_, loads) in grids.items():
        capacitance = own.get((arc.output, edge))
        below = [load for load in loads if capacitance is not None and load < capacitance]
        if below:
            kind = "" if arc.timing_type == "combinational" else f"{arc.timing_type} "
            lines.append(f"{arc.input}->{arc.output} {kind}{edge}: "
                         f"{', '.join(f'{load * 1e15:.4g}' for load in below)} fF of the load index lie "
                         f"below {arc.output}'s own {edge} capacitance of {capacitance * 1e15:.4g} fF, so those "
                         "runs take no external load")
    return lines


def with_own_loads(arc, grids, own):
    """Each edge's grid of a driven three-state arc with the output's own capacitance of that
    edge added to its loads where it lies inside them: below it the runs take no external load,
    so the table bends there, and a grid point there keeps the bend off every interval."""
    if arc.timing_type not in ("combinational", ENABLE):
        return grids
    found = {}
    for edge, (slews, loads) in grids.items():
        capacitance = own.get((arc.output, edge))
        if capacitance is not None and loads[0] < capacitance < loads[-1] and capacitance not in loads:
            loads = tuple(sorted((*loads, capacitance)))
        found[edge] = (slews, loads)
    return found


def characterize_arc(pool, measurer, arc, grids, bound, log=print):
    tables = arc_tables(arc)
    states = {edge: edge_vectors(arc, edge) for edge in EDGES}
    edges = tuple(edge for edge in EDGES if states[edge])
    if not edges or (len(edges) < 2 and arc.timing_type not in SEQUENTIAL):
        raise CharacterizationError(f"{measurer.cell} {arc.input}->{arc.output} {arc.timing_type} has no state "
                                    f"that times its {' or '.join(edge for edge in EDGES if not states[edge])} table")
    result = ArcResult(arc, {edge: grids[edge] for edge in edges})

    # slowest vector of each edge at its reference point
    stimuli = {(k, edge): arc_stimulus(arc, v, edge, *reference_point(*grids[edge]))
               for edge in edges for k, v in states[edge]}
    measured = run_stimuli(pool, measurer, list(stimuli.values()), phase="reference")
    for edge in edges:
        delays = {k: measured[stimuli[(k, edge)]]["delay"] for k, _ in states[edge]}
        result.slowest[edge] = pick.slowest(delays)

    # index refinement on the slowest vectors, each edge on its own grid unless both share one
    groups = [edges] if len({grids[edge] for edge in edges}) == 1 else [(edge,) for edge in edges]
    missed = []
    for group in groups:
        def measure(points, role, group=group):
            stimuli = {(point, edge): arc_stimulus(arc, arc.vectors[result.slowest[edge]], edge, *point)
                       for point in points for edge in group}
            phase = "refinement grid" if role == "grid" else "probes"
            runs = run_stimuli(pool, measurer, list(stimuli.values()), phase=phase)
            return {point: {(edge, table): runs[stimuli[(point, edge)]][table] for edge in group for table in tables}
                    for point in points}

        keys = [(edge, table) for edge in group for table in tables]
        refined = refine(measure, *grids[group[0]], keys, bound)
        for edge in group:
            result.grids[edge] = (refined.slews, refined.loads)
        result.probe_error.update(refined.probe_error)
        result.rounds += refined.rounds
        result.probes += refined.probes
        missed += out_of_bound(refined, bound)

    if missed:
        (edge, table), (error, simulated, s, l) = max(missed, key=lambda item: excess(*item[1][:2], bound))
        result.miss = (f"{arc.input}->{arc.output}{'' if arc.timing_type == 'combinational' else ' ' + arc.timing_type}"
                       f" {edge} {table}: bilinear misses ngspice by "
                       f"{error * 1e12:+.2f} ps ({100 * error / simulated:+.1f}%) at "
                       f"{s * 1e9:.4g} ns, {l * 1e15:.4g} fF after {result.rounds} rounds "
                       f"({result.grid_text()}), worst of {len(missed)} tables out of bound")
        log(f"miss: {measurer.cell} {result.miss}")
        return result

    # every vector on the final grid of its edge
    stimuli = [arc_stimulus(arc, v, edge, s, l) for edge in edges for _, v in states[edge]
               for s in result.grids[edge][0] for l in result.grids[edge][1]]
    measured = run_stimuli(pool, measurer, stimuli, phase="other vectors")
    for edge in edges:
        slews, loads = result.grids[edge]
        for k, vector in states[edge]:
            for table in tables:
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
    outputs_off: dict = field(default_factory=dict)   # three-state output -> its capacitance with the driver off
    constraints: list = field(default_factory=list)   # a ConstraintResult a table


def characterize_cell(pool, cell, subckt, logic, kit_cell, header, corner, bound, area, log=print,
                      start_cell=None):
    circuit = render_circuit(cell, subckt, corner)
    measurer = Measurer(cell, header, corner, circuit, subckt)
    kit_slews, kit_loads = kit_cell.indices(logic.outputs[0], "rise")
    # A three-state output's capacitance with the driver off comes first: its driven runs take
    # each load index value less that capacitance (Measurer.external_load)
    outputs_off = {output: output_capacitances(pool, measurer, logic, output, kit_slews)
                   for output in logic.three_state}
    measurer.own = {(output, edge): getattr(off, edge) for output, off in outputs_off.items() for edge in EDGES}
    results = []
    for arc in (*logic.arcs, *logic.state_arcs, *logic.sequential_arcs):
        grids = (starting_grids(arc, kit_cell) if start_cell is None
                 else started_grids(arc, start_cell, kit_cell, log))
        for line in below_own(arc, grids, measurer.own):
            log(f"note: {cell} {line}")
        grids = with_own_loads(arc, grids, measurer.own)
        results.append(characterize_arc(pool, measurer, arc, grids, bound, log))
    misses = [f"{cell} {r.miss}" for r in results if r.miss]

    # pin capacitance at the slowest vector of each pin's first arc, at the reference point of
    # the first output's rise grid; a pin with only three-state arcs takes the edge of each
    arcs_by_pin = {}
    for result in results:
        if result.arc.input not in arcs_by_pin and result.arc.timing_type == "combinational":
            worst = result.slowest["rise"]
            arcs_by_pin[result.arc.input] = (result.arc, result.arc.vectors[worst])
    if logic.storage is not None:
        capacitances = sequential_capacitances(pool, measurer, subckt, logic, kit_slews, kit_loads)
    else:
        capacitances = pin_capacitances(pool, measurer, arcs_by_pin, kit_slews, kit_loads)
        state_pins = [pin for pin in logic.inputs if pin not in arcs_by_pin]
        capacitances.update(state_input_capacitances(pool, measurer, state_pins, results, kit_slews, kit_loads))
    constraints = characterize_constraints(pool, measurer, logic.constraint_cases, kit_cell, kit_loads[0],
                                           protected=lambda case: storage.protected_states(subckt, logic.storage, case))
    misses += [f"{cell} {result.miss}, so {result.case.timing_type} of {result.case.pin} is left out"
               for result in constraints if result.miss]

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
            largest = max(r.largest_load for r in ours)
            pin = OutputPin(output, logic.functions[output], largest, timings)
            if output in logic.three_state:
                pin.three_state = logic.three_state[output]
                pin.rise_capacitance = outputs_off[output].rise
                pin.fall_capacitance = outputs_off[output].fall
            outputs.append(pin)
        else:
            clock = logic.storage.clock_pin if logic.storage is not None else None
            inputs = [InputPin(pin, capacitances[(pin, "rise")], capacitances[(pin, "fall")], clock=pin == clock,
                               constraints=constraint_groups(constraints, pin))
                      for pin in logic.inputs]
            model = CellModel(cell, area, inputs, outputs, storage_model(logic.storage))
    else:
        misses.append(f"{cell}: left out, every arc misses")
    return CellResult(cell, model, results, capacitances, misses, measurer.runs, dict(measurer.phases), measurer,
                      outputs_off, constraints)


def constraint_groups(results, pin):
    """The pin's constraint groups, in the order derived; a group any of whose tables missed is
    left out whole."""
    groups = {}
    for result in results:
        if result.case.pin == pin:
            groups.setdefault((result.case.related, result.case.timing_type), []).append(result)
    found = []
    for (related, timing_type), tables in groups.items():
        if any(result.miss for result in tables):
            continue
        edges = {result.case.edge: ConstraintTable(result.constrained, result.related, result.table())
                 for result in tables}
        found.append(ConstraintGroup(related, timing_type, edges.get("rise"), edges.get("fall")))
    return found


def _timing_groups(result):
    """The default group of the arc, taking the slowest state at each point, then a group per
    when of a combinational or sequential arc. A three-state arc is its default group only,
    since its states each give one edge; a sequential state's group holds its own edge only."""
    arc = result.arc
    tables = arc_tables(arc)
    edges = tuple(result.grids)

    def table(edge, values):
        return Table(*result.grids[edge], values)

    merged = {}
    for edge in edges:
        for name in tables:
            merged[(edge, name)] = table(edge, pick.slowest_table(
                [result.tables[(k, edge, name)] for k, _ in edge_vectors(arc, edge)]))
    if arc.timing_type == DISABLE:
        # A disabled output gives its fanout no edge, so its slew is written as 0 (doc/method.md)
        for edge in edges:
            slews, loads = result.grids[edge]
            merged[(edge, "transition")] = table(edge, [[0.0] * len(loads) for _ in slews])

    def group(sense, when, sdf_cond, found):
        return TimingGroup(arc.input, sense, when, sdf_cond,
                           found.get(("rise", "delay")), found.get(("rise", "transition")),
                           found.get(("fall", "delay")), found.get(("fall", "transition")), arc.timing_type)

    groups = [group(arc.sense, None, None, merged)]
    if arc.timing_type in THREE_STATE_TYPES:
        return groups
    for k, vector in enumerate(arc.vectors):
        if not vector.when:
            continue
        own = {(edge, name): table(edge, result.tables[(k, edge, name)])
               for edge in edges for name in tables if (k, edge, name) in result.tables}
        groups.append(group(vector.sense, vector.when, vector.sdf_cond or None, own))
    return groups
