import itertools
from dataclasses import dataclass, field

from ..characterize import pick
from ..characterize.refinement import initial_loads
from ..characterize.timing import EDGES, arc_stimulus, input_edge, reference_point, run_stimuli
from ..errors import UtsensError
from .elmore import arc_estimate

NEAR_EXTREME = 0.15   # vectors whose estimate is this close to the extreme go to ngspice
LEAST_CANDIDATES = 2


class RankError(UtsensError):
    pass


@dataclass(frozen=True)
class Entry:
    index: int                   # vector index within the arc
    elmore: float                # seconds
    delay: float | None = None   # ngspice at the reference point, when it was run


@dataclass(frozen=True)
class Together:
    """Every input that alone completes the edge from one vector's before state, switched at once."""
    index: int
    pins: tuple[str, ...]
    elmore: float
    delay: float


@dataclass
class EdgeRank:
    edge: str
    entries: list[Entry]
    slowest: int
    fastest: int
    together: list[Together] = field(default_factory=list)
    no_together: list[str] = field(default_factory=list)   # why a vector has no simultaneous case

    def entry(self, index):
        return next(entry for entry in self.entries if entry.index == index)

    def contamination(self):
        """The cell's fastest completion of this edge: the arc's fastest vector or a simultaneous case."""
        options = {("vector", self.fastest): self.entry(self.fastest).delay}
        options.update({("together", item.index): item.delay for item in self.together})
        kind, index = pick.fastest(options)
        if kind == "vector":
            return options[(kind, index)], None
        return options[(kind, index)], next(item for item in self.together if item.index == index)


@dataclass
class ArcRank:
    cell: str
    arc: object
    slew: float
    load: float
    mode: str
    edges: dict[str, EdgeRank]


# STATES

def before_after(arc, vector, edge, pins=()):
    """Input values before and after the arc's input, and any pins switching with it, change."""
    before = dict(vector.side)
    start = 0 if input_edge(vector, edge) == "rise" else 1
    before[arc.input] = start
    after = dict(before)
    for pin in (arc.input, *pins):
        after[pin] = 1 - before[pin]
    return before, after


def together_pins(logic, arc, vector, edge):
    """The other inputs that each complete the edge alone from the vector's before state, and
    whether switching all of them with the arc's input still gives the edge. On sg13g2_xnor2_1
    switching both inputs gives no edge."""
    before, _ = before_after(arc, vector, edge)
    table = logic.truth[arc.output]

    def output(values):
        return table[tuple(values[name] for name in logic.inputs)]

    # The edge ends at the other driven level; a three-state output that floats makes no edge
    target = 1 - output(before)
    pins = []
    for name in logic.inputs:
        if name == arc.input:
            continue
        flipped = dict(before, **{name: 1 - before[name]})
        if output(flipped) == target:
            pins.append(name)
    if not pins:
        return (), "no other input completes the edge alone"
    final = dict(before)
    for name in (arc.input, *pins):
        final[name] = 1 - final[name]
    if output(final) != target:
        return (), f"switching {' '.join([arc.input, *pins])} together gives no edge"
    return tuple(pins), None


# CANDIDATES

def candidates(estimates, slowest):
    """Vectors whose estimate lies within NEAR_EXTREME of the extreme, and at least
    LEAST_CANDIDATES, nearest the extreme first."""
    if not estimates:
        raise RankError("no estimates to choose candidates from")
    order = sorted(estimates, key=lambda index: -estimates[index] if slowest else estimates[index])
    extreme = estimates[order[0]]
    if slowest:
        near = [index for index in order if estimates[index] >= (1 - NEAR_EXTREME) * extreme]
    else:
        near = [index for index in order if estimates[index] <= (1 + NEAR_EXTREME) * extreme]
    return order[:max(len(near), LEAST_CANDIDATES)]


# RANK

def reference_of(kit_cell, output):
    # The rise grid's point; the three-state cells give the fall edge other loads
    slews, loads = kit_cell.indices(output, "rise")
    return reference_point(slews, initial_loads(loads))


def estimate(subckt, calibration, arc, vector, edge, load, mode, pins=()):
    before, after = before_after(arc, vector, edge, pins)
    loads = {output: (load if output == arc.output else 1e-15) for output in subckt.outputs}
    return arc_estimate(subckt, calibration, before, after, arc.output, mode, loads)


def rank_arc(pool, measurer, subckt, logic, calibration, arc, slew, load, mode):
    vectors = list(arc.vectors)
    edges = {}
    for edge in EDGES:
        estimates = {k: estimate(subckt, calibration, arc, v, edge, load, mode) for k, v in enumerate(vectors)}
        chosen = sorted(set(candidates(estimates, True)) | set(candidates(estimates, False)))
        stimuli = {k: arc_stimulus(arc, vectors[k], edge, slew, load) for k in chosen}
        measured = run_stimuli(pool, measurer, list(stimuli.values()), phase="rank")
        delays = {k: measured[stimuli[k]]["delay"] for k in chosen}

        slowest = pick.slowest({k: delays[k] for k in chosen if k in candidates(estimates, True)})
        fastest = pick.fastest({k: delays[k] for k in chosen if k in candidates(estimates, False)})
        entries = [Entry(k, estimates[k], delays.get(k)) for k in range(len(vectors))]
        result = EdgeRank(edge, entries, slowest, fastest)

        # simultaneous switching
        cases = {}
        for k, vector in enumerate(vectors):
            pins, reason = together_pins(logic, arc, vector, edge)
            if reason:
                result.no_together.append(f"{vector.when or '(none)'}: {reason}")
                continue
            cases[k] = (pins, arc_stimulus(arc, vector, edge, slew, load, pins))
        if cases:
            measured = run_stimuli(pool, measurer, [item for _, item in cases.values()], phase="rank together")
            for k, (pins, item) in cases.items():
                elmore = estimate(subckt, calibration, arc, vectors[k], edge, load, mode, pins)
                result.together.append(Together(k, (arc.input, *pins), elmore, measured[item]["delay"]))
        edges[edge] = result
    return ArcRank(logic.cell, arc, slew, load, mode, edges)


# EXHAUSTIVE SWEEP

def sweep(pool, measurer, arc, slew, load):
    """ngspice delay of every vector and edge at one point: {edge: {vector index: delay}}."""
    stimuli = {(edge, k): arc_stimulus(arc, v, edge, slew, load) for edge in EDGES for k, v in enumerate(arc.vectors)}
    measured = run_stimuli(pool, measurer, list(stimuli.values()), phase="exhaustive")
    return {edge: {k: measured[stimuli[(edge, k)]]["delay"] for k in range(len(arc.vectors))} for edge in EDGES}


def extremes(delays):
    """Slowest and fastest vector of a full sweep, first in vector order on a tie. Written
    apart from the picker module, which it checks."""
    if not delays:
        raise RankError("an empty sweep has no extremes")
    order = sorted(delays)
    for index in order:
        value = delays[index]
        if not isinstance(value, float) or value != value or value in (float("inf"), float("-inf")):
            raise RankError(f"vector {index} has no finite delay ({value!r})")
    slowest = order[0]
    fastest = order[0]
    for index in order[1:]:
        if delays[index] > delays[slowest]:
            slowest = index
        if delays[index] < delays[fastest]:
            fastest = index
    return slowest, fastest


def compare(ranked, delays):
    """Problems where the confirmed pick of an edge is not the sweep's extreme. An equal delay
    (a tie in ngspice) is the same extreme."""
    problems = []
    slowest, fastest = extremes(delays)
    for word, picked, truth in (("slowest", ranked.slowest, slowest), ("fastest", ranked.fastest, fastest)):
        if picked not in delays:
            problems.append(f"{ranked.edge} {word}: vector {picked} is not in the sweep")
        elif delays[picked] != delays[truth]:
            problems.append(f"{ranked.edge} {word}: rank confirmed vector {picked} "
                            f"({delays[picked] * 1e12:.2f} ps), the exhaustive sweep has vector {truth} "
                            f"({delays[truth] * 1e12:.2f} ps)")
    return problems


def discordant(ranked, delays):
    """Vector pairs that the Elmore estimate orders against ngspice, and pairs it cannot tell apart."""
    against, level = [], []
    estimates = {entry.index: entry.elmore for entry in ranked.entries}
    for first, second in itertools.combinations(sorted(delays), 2):
        by_elmore = estimates[first] - estimates[second]
        by_spice = delays[first] - delays[second]
        if by_spice == 0:
            continue
        if by_elmore == 0:
            level.append((first, second))
        elif (by_elmore > 0) != (by_spice > 0):
            against.append((first, second))
    return against, level


def spread(delays):
    """Slowest less fastest, with the vectors that make it."""
    slowest, fastest = extremes(delays)
    return delays[slowest] - delays[fastest], slowest, fastest
