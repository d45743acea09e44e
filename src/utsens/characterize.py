import math
from dataclasses import dataclass, field
from importlib import resources
from string import Template

from . import pick
from .liberty.writer import CellModel, InputPin, OutputPin, Table, TimingGroup
from .measure import RunError
from .spice.pool import Job

EDGES = ("rise", "fall")
TABLES = ("delay", "transition")
MAX_AXIS_POINTS = 16
RETRIES = 3
RAMP_START = 10e-12       # the DC state holds until here
STEPS = 1000              # maximum step is the stop time over this
WINDOW_RESISTANCE = 10e3  # ohms, a generous output resistance for the first window


class CharacterizationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bound:
    percent: float
    seconds: float

    def allows(self, error: float, reference: float) -> bool:
        return abs(error) <= max(self.percent / 100 * abs(reference), self.seconds)

    def half(self) -> "Bound":
        return Bound(self.percent / 2, self.seconds / 2)


# INTERPOLATION

def _interval(axis, x):
    if x < axis[0] or x > axis[-1]:
        raise ValueError(f"{x:g} lies outside the index {axis[0]:g} to {axis[-1]:g}")
    for i in range(len(axis) - 1):
        if x <= axis[i + 1]:
            return i
    return len(axis) - 2


def bilinear(slews, loads, values, slew, load):
    i = _interval(slews, slew)
    j = _interval(loads, load)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


# GRID

def initial_loads(kit_loads):
    first, second = kit_loads[0], kit_loads[1]
    ratio = second / first
    added = [first * ratio ** (k / 4) for k in (1, 2, 3)]
    return tuple(sorted([kit_loads[0], *added, *kit_loads[1:]]))


def midpoint(axis, i, logarithmic):
    low, high = axis[i], axis[i + 1]
    if logarithmic and low > 0:
        return math.sqrt(low * high)
    return (low + high) / 2


def fraction(axis, i, f, logarithmic):
    low, high = axis[i], axis[i + 1]
    if logarithmic and low > 0:
        return low * (high / low) ** f
    return low + f * (high - low)


def probe_points(slews, loads):
    """Probes at a quarter, half and three quarters of each interval, along the
    four table edges and the two centre lines. Each probe lies on a grid line of
    one axis, so a miss names the interval of the other axis to split."""
    fractions = (0.25, 0.5, 0.75)
    slew_lines = sorted({0, len(slews) // 2, len(slews) - 1})
    load_lines = sorted({0, len(loads) // 2, len(loads) - 1})
    probes = []
    for i in slew_lines:
        for j in range(len(loads) - 1):
            for f in fractions:
                probes.append(("load", j, slews[i], fraction(loads, j, f, True)))
    for j in load_lines:
        for i in range(len(slews) - 1):
            for f in fractions:
                probes.append(("slew", i, fraction(slews, i, f, False), loads[j]))
    return probes


# DECKS

def _template(name):
    return Template(resources.files("utsens.decks").joinpath(name).read_text())


def render_circuit(cell, subckt, corner):
    inputs = list(subckt.inputs)
    sources = "\n".join(f"v_{pin.lower()} {pin} 0 pwl(0 0 1 0)" for pin in inputs)
    loads = "\n".join(f"c_{pin.lower()} {pin} 0 1f" for pin in subckt.outputs)
    return _template("arc.sp").substitute(
        cell=cell, corner=corner.name, section=corner.models_section,
        temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", subckt=subckt.text.strip(),
        sources=sources, ports=" ".join(subckt.ports), loads=loads)


@dataclass(frozen=True)
class Stimulus:
    """One edge of one input with the side inputs held, into one load."""
    pin: str
    input_edge: str
    side: tuple[tuple[str, int], ...]
    output: str
    output_edge: str
    slew: float
    load: float


class Measurer:
    """Turns stimuli into ngspice jobs with the kit's thresholds."""

    def __init__(self, cell, header, corner, circuit, subckt):
        self.cell = cell
        self.header = header
        self.corner = corner
        self.circuit = circuit
        self.inputs = list(subckt.inputs)
        self.outputs = list(subckt.outputs)
        self.memo = {}
        self.runs = 0
        self.phases = {}
        self.steps = STEPS

    def ramp(self, slew, edge):
        h = self.header
        if edge == "rise":
            span = (h.slew_upper_rise - h.slew_lower_rise) / 100
        else:
            span = (h.slew_upper_fall - h.slew_lower_fall) / 100
        return slew * h.slew_derate / span

    def window(self, stimulus):
        ramp = self.ramp(stimulus.slew, stimulus.input_edge)
        return 0.5 * ramp + 3 * WINDOW_RESISTANCE * (stimulus.load + 5e-15) + 50e-12

    def _sources(self, stimulus, ramp):
        vdd = self.corner.vdd
        side = dict(stimulus.side)
        lines = []
        for pin in self.inputs:
            if pin == stimulus.pin:
                start, end = (0.0, vdd) if stimulus.input_edge == "rise" else (vdd, 0.0)
            elif pin in side:
                start = end = vdd * side[pin]
            else:
                raise CharacterizationError(f"input {pin} has no value in {stimulus}")
            lines.append(f"alter @v_{pin.lower()}[pwl] = [ 0 {start:g} {RAMP_START:.6g} {start:g} "
                         f"{RAMP_START + ramp:.6g} {end:g} ]")
        return lines

    def job(self, stimulus, attempt=0, charge=False):
        h = self.header
        vdd = self.corner.vdd
        ramp = self.ramp(stimulus.slew, stimulus.input_edge)
        stop = RAMP_START + ramp + self.window(stimulus) * 2 ** attempt
        step = stop / self.steps
        commands = [f"alter c_{output.lower()} = {stimulus.load:.6g}" for output in self.outputs
                    if output == stimulus.output]
        commands += [f"alter c_{output.lower()} = 1e-15" for output in self.outputs
                     if output != stimulus.output]
        commands += self._sources(stimulus, ramp)
        commands.append(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}")

        pin, out = stimulus.pin.lower(), stimulus.output.lower()
        in_dir = "rise" if stimulus.input_edge == "rise" else "fall"
        out_dir = "rise" if stimulus.output_edge == "rise" else "fall"
        in_pct = h.input_threshold_rise if in_dir == "rise" else h.input_threshold_fall
        out_pct = h.output_threshold_rise if out_dir == "rise" else h.output_threshold_fall
        if out_dir == "rise":
            first, second = h.slew_lower_rise, h.slew_upper_rise
        else:
            first, second = h.slew_upper_fall, h.slew_lower_fall
        commands.append(f"meas tran delay trig v({pin}) val={vdd * in_pct / 100:.6g} {in_dir}=1 "
                        f"targ v({out}) val={vdd * out_pct / 100:.6g} {out_dir}=LAST")
        commands.append(f"meas tran transition trig v({out}) val={vdd * first / 100:.6g} {out_dir}=LAST "
                        f"targ v({out}) val={vdd * second / 100:.6g} {out_dir}=LAST")
        measures = ["delay", "transition"]
        if charge:
            commands.append(f"meas tran charge integ i(v_{pin}) from={RAMP_START:.6g} to={stop:.6g}")
            measures.append("charge")
        return Job(self.circuit, tuple(commands), tuple(measures))


def run_stimuli(pool, measurer, stimuli, charge=False, phase="other"):
    """Runs every stimulus, retrying a run whose output never crossed with a
    doubled window, at most three times. Anything else that fails stops."""
    results = {s: measurer.memo[(s, charge)] for s in stimuli if (s, charge) in measurer.memo}
    pending = [s for s in dict.fromkeys(stimuli) if s not in results]
    last_failures = []
    for attempt in range(RETRIES + 1):
        if not pending:
            break
        outcomes = pool.run([measurer.job(s, attempt, charge) for s in pending])
        failed = []
        for stimulus, outcome in zip(pending, outcomes):
            if outcome.values is None:
                failed.append((stimulus, outcome))
                continue
            values = dict(outcome.values)
            values["transition"] /= measurer.header.slew_derate
            if charge:
                values["capacitance"] = _capacitance(values["charge"], stimulus, measurer.corner.vdd,
                                                     outcome.key)
            results[stimulus] = values
            measurer.memo[(stimulus, charge)] = values
        measurer.runs += len(pending)
        measurer.phases[phase] = measurer.phases.get(phase, 0) + len(pending)
        pending = [stimulus for stimulus, _ in failed]
        last_failures = failed
    if pending:
        stimulus, outcome = last_failures[0]
        raise RunError(f"{len(pending)} runs never crossed their thresholds after {RETRIES} longer "
                       f"windows, first {stimulus}: {outcome.error}", outcome.key)
    return results


def _capacitance(charge, stimulus, vdd, key):
    # The source current is negative while it charges the pin, so a rising edge draws negative charge
    sign = -1 if stimulus.input_edge == "rise" else 1
    capacitance = sign * charge / vdd
    if not capacitance > 0:
        raise RunError(f"charge {charge:g} C has the wrong sign for a {stimulus.input_edge} edge", key)
    return capacitance


# ARCS

def input_edge(vector, output_edge):
    if vector.sense == "positive_unate":
        return output_edge
    return "fall" if output_edge == "rise" else "rise"


@dataclass
class ArcResult:
    arc: object
    slews: tuple
    loads: tuple
    tables: dict = field(default_factory=dict)      # (vector index, edge, table) -> values[slew][load]
    probe_error: dict = field(default_factory=dict)  # (edge, table) -> worst (error, reference, slew, load)
    slowest: dict = field(default_factory=dict)      # edge -> vector index at the reference point
    rounds: int = 0
    miss: str | None = None


def _stimulus(arc, vector, edge, slew, load):
    return Stimulus(arc.input, input_edge(vector, edge), vector.side, arc.output, edge, slew, load)


def characterize_arc(pool, measurer, arc, slews, loads, bound, log=print):
    result = ArcResult(arc, tuple(slews), tuple(loads))
    vectors = list(arc.vectors)

    # slowest vector of each edge at the reference point
    reference = (slews[len(slews) // 2], loads[len(loads) // 2])
    stimuli = [_stimulus(arc, v, edge, *reference) for v in vectors for edge in EDGES]
    measured = run_stimuli(pool, measurer, stimuli, phase="reference")
    for edge in EDGES:
        delays = {k: measured[_stimulus(arc, v, edge, *reference)]["delay"] for k, v in enumerate(vectors)}
        result.slowest[edge] = pick.slowest(delays)

    # index refinement on the slowest vectors
    slews, loads = list(slews), list(loads)
    while True:
        result.rounds += 1
        grid = [(s, l) for s in slews for l in loads]
        probes = probe_points(slews, loads)
        stimuli = [_stimulus(arc, vectors[result.slowest[edge]], edge, s, l)
                   for edge in EDGES for s, l in grid]
        stimuli += [_stimulus(arc, vectors[result.slowest[edge]], edge, s, l)
                    for edge in EDGES for _, _, s, l in probes]
        measured = run_stimuli(pool, measurer, stimuli, phase="refinement")

        split_slews, split_loads = set(), set()
        result.probe_error = {}
        for edge in EDGES:
            vector = vectors[result.slowest[edge]]
            for table in TABLES:
                values = [[measured[_stimulus(arc, vector, edge, s, l)][table] for l in loads] for s in slews]
                worst = None
                for axis, interval, s, l in probes:
                    simulated = measured[_stimulus(arc, vector, edge, s, l)][table]
                    error = bilinear(slews, loads, values, s, l) - simulated
                    if worst is None or excess(error, simulated, bound) > excess(*worst[:2], bound):
                        worst = (error, simulated, s, l)
                    if not bound.half().allows(error, simulated):
                        (split_slews if axis == "slew" else split_loads).add(interval)
                result.probe_error[(edge, table)] = worst

        added = False
        if split_slews and len(slews) < MAX_AXIS_POINTS:
            room = MAX_AXIS_POINTS - len(slews)
            new = [midpoint(slews, i, False) for i in sorted(split_slews)][:room]
            slews = sorted(slews + new)
            added = True
        if split_loads and len(loads) < MAX_AXIS_POINTS:
            room = MAX_AXIS_POINTS - len(loads)
            new = [midpoint(loads, j, True) for j in sorted(split_loads)][:room]
            loads = sorted(loads + new)
            added = True
        if not added:
            break

    result.slews, result.loads = tuple(slews), tuple(loads)
    missed = [(key, worst) for key, worst in result.probe_error.items() if not bound.allows(*worst[:2])]
    if missed:
        (edge, table), (error, simulated, s, l) = max(missed, key=lambda item: excess(*item[1][:2], bound))
        result.miss = (f"{arc.input}->{arc.output} {edge} {table}: bilinear misses ngspice by "
                           f"{error * 1e12:+.2f} ps ({100 * error / simulated:+.1f}%) at "
                           f"{s * 1e9:.4g} ns, {l * 1e15:.4g} fF after {result.rounds} rounds "
                           f"({len(slews)}x{len(loads)}), worst of {len(missed)} tables out of bound")
    if result.miss:
        log(f"miss: {measurer.cell} {result.miss}")
        return result

    # every vector on the final grid
    stimuli = [_stimulus(arc, v, edge, s, l) for v in vectors for edge in EDGES
               for s in slews for l in loads]
    measured = run_stimuli(pool, measurer, stimuli, phase="grid")
    for k, vector in enumerate(vectors):
        for edge in EDGES:
            for table in TABLES:
                result.tables[(k, edge, table)] = [
                    [measured[_stimulus(arc, vector, edge, s, l)][table] for l in loads] for s in slews]
    return result


def excess(error, reference, bound):
    return abs(error) / max(bound.percent / 100 * abs(reference), bound.seconds)


def pin_capacitances(pool, measurer, arcs_by_pin, slews, loads):
    """Charge over swing at the middle slew and load, side inputs at the
    slowest vector of the pin's arc."""
    slew, load = slews[len(slews) // 2], loads[len(loads) // 2]
    stimuli = {}
    for pin, (arc, vector) in arcs_by_pin.items():
        for edge in EDGES:
            output_edge = edge if vector.sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
            stimuli[(pin, edge)] = Stimulus(pin, edge, vector.side, arc.output, output_edge, slew, load)
    measured = run_stimuli(pool, measurer, list(stimuli.values()), charge=True, phase="capacitance")
    return {key: measured[stimulus]["capacitance"] for key, stimulus in stimuli.items()}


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
    return CellResult(cell, model, results, capacitances, misses, measurer.runs, dict(measurer.phases))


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
