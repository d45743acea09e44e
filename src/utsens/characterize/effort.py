import math
from dataclasses import dataclass, field
from importlib import resources
from string import Template

from ..discovery import netlist
from ..errors import UtsensError
from ..spice.measure import RunError
from ..spice.pool import Job
from . import pick
from .refinement import excess, initial_loads
from .timing import EDGES, Measurer, arc_stimulus, reference_point, render_circuit, run_stimuli

FANOUTS = (1, 2, 4, 6, 8)
HELD_OUT = (3, 5, 7)
REFERENCE = "sg13g2_inv_1"
RAMP_START = 10e-12
HALF_PERIOD = 2e-9     # seconds from each input edge to the next, first try
RETRIES = 3            # doublings of the half period
STEPS = 1000           # maximum step is the stop time over this
SETTLED = 0.05         # share of the supply that a node may stand off its rail before an edge


class EffortError(UtsensError):
    pass


# FIT

@dataclass(frozen=True)
class Line:
    slope: float          # seconds per unit of fanout
    intercept: float      # seconds
    residual: float       # root mean square of the fitted points, seconds
    fanouts: tuple

    def at(self, fanout):
        return self.intercept + self.slope * fanout


def fit_line(points, min_slope=0.0):
    """Least squares of d = intercept + slope*h over (h, d) points. A slope at or
    below min_slope is refused, because a delay must grow with its load."""
    points = list(points)
    for fanout, delay in points:
        if isinstance(fanout, bool) or not (isinstance(fanout, (int, float)) and math.isfinite(fanout)):
            raise EffortError(f"fanout {fanout!r} is not a number")
        if fanout < 1:
            raise EffortError(f"fanout {fanout:g} is below 1")
        if isinstance(delay, bool) or not (isinstance(delay, (int, float)) and math.isfinite(delay)):
            raise EffortError(f"delay {delay!r} at fanout {fanout:g} is not a finite number")
    distinct = sorted({fanout for fanout, _ in points})
    if len(distinct) < 2:
        raise EffortError(f"a fit needs two distinct fanouts, not {', '.join(f'{f:g}' for f in distinct) or 'none'}")

    # sorted, so the sums never depend on the order the points were given in
    points.sort()
    count = len(points)
    mean_h = sum(h for h, _ in points) / count
    mean_d = sum(d for _, d in points) / count
    spread = sum((h - mean_h) ** 2 for h, _ in points)
    slope = sum((h - mean_h) * (d - mean_d) for h, d in points) / spread
    intercept = mean_d - slope * mean_h
    residual = math.sqrt(sum((d - intercept - slope * h) ** 2 for h, d in points) / count)
    if not slope > min_slope:
        raise EffortError(f"fitted slope {slope:.4g} s is not above {min_slope:.4g} s per unit of fanout")
    return Line(slope, intercept, residual, tuple(distinct))


def check_fanouts(fitted, held_out):
    """Refuse a fit with fewer than two distinct fanouts, a fanout below 1, or a fanout
    that is both fitted and held out."""
    for fanout in (*fitted, *held_out):
        if not fanout >= 1:
            raise EffortError(f"fanout {fanout:g} is below 1")
    if len(set(fitted)) < 2:
        raise EffortError(f"a fit needs two distinct fanouts, not {_fanout_text(fitted)}")
    overlap = set(fitted) & set(held_out)
    if overlap:
        raise EffortError(f"fanout {_fanout_text(sorted(overlap))} is both fitted and held out")


def _fanout_text(fanouts):
    return ",".join(f"{fanout:g}" for fanout in fanouts)


def fanout_list(text):
    """Fanouts from a comma list such as 1,2,4,6,8."""
    fanouts = []
    for word in text.split(","):
        try:
            fanout = float(word)
        except ValueError:
            raise EffortError(f"fanout {word.strip()!r} is not a number") from None
        if not math.isfinite(fanout) or fanout < 1:
            raise EffortError(f"fanout {word.strip()} is below 1 or not finite")
        fanouts.append(int(fanout) if fanout.is_integer() else fanout)
    return tuple(fanouts)


# CHAIN DECK

@dataclass(frozen=True)
class Chain:
    """The lecture's test chain for one input pin: a driver, the cell under test and its
    fanout - 1 siblings on the driver's output, each loaded by fanout copies of the pin."""
    pin: str
    output: str
    side: tuple[tuple[str, int], ...]
    sense: str
    fanout: float


def _instance(name, subckt, chain, pin_node, output_node, multiplier=None):
    side = dict(chain.side)
    nodes = []
    for port in subckt.ports:
        if port == chain.pin:
            nodes.append(pin_node)
        elif port in side:
            nodes.append("VDD" if side[port] else "VSS")
        elif port == chain.output:
            nodes.append(output_node)
        elif port in subckt.outputs:
            nodes.append(f"{name}_{port.lower()}")
        elif port in subckt.inputs:
            raise EffortError(f"input {port} of {subckt.name} has no value in the chain of {chain.pin}")
        else:
            nodes.append(port)
    line = f"{name} {' '.join(nodes)} {subckt.name}"
    return line if multiplier is None else f"{line} m={multiplier:.6g}"


STAGES = {"a": 1, "y": 2, "s": 2, "z": 3, "sibling_far": 3, "far": 4}   # cells from the input ramp


def render_chain(subckt, corner, chain):
    h = chain.fanout
    nodes = [node for node in STAGES if h > 1 or node not in ("s", "sibling_far")]
    levels = {node: 0 if chain.sense == "positive_unate" else STAGES[node] % 2 for node in nodes}
    loads = [_instance("xload", subckt, chain, "y", "z", h),
             _instance("xfar", subckt, chain, "z", "far", h * h)]
    if h > 1:
        loads += [_instance("xsibling", subckt, chain, "a", "s", h - 1),
                  _instance("xsibling_load", subckt, chain, "s", "sibling_far", h * (h - 1))]
    return Template(resources.files("utsens.decks").joinpath("effort_chain.sp").read_text()).substitute(
        cell=subckt.name, pin=chain.pin, fanout=f"{h:g}", corner=corner.name, section=corner.models_section,
        temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", subckt=netlist.subckt_text(subckt),
        driver=" ".join(_instance("xdriver", subckt, chain, "in", "a").split()[1:-1]),
        dut=" ".join(_instance("xdut", subckt, chain, "a", "y").split()[1:-1]),
        loads="\n".join(loads),
        nodeset=" ".join(f"v({node})={corner.vdd * level:g}" for node, level in levels.items()))


def chain_job(circuit, header, corner, chain, ramp, half_period):
    """Input rises, then falls half_period later. Through two stages of the same sense y
    rises first, whatever that sense. Each delay runs from the cell's input a to its
    output y, at the library's thresholds."""
    if not half_period > ramp:
        raise EffortError(f"half period {half_period:g} s is not longer than the input ramp {ramp:g} s")
    vdd = corner.vdd
    fall_start = RAMP_START + half_period
    stop = fall_start + half_period
    step = stop / STEPS
    positive = chain.sense == "positive_unate"
    first_a = "rise" if positive else "fall"
    second_a = "fall" if positive else "rise"

    def threshold(percent):
        return f"{vdd * percent / 100:.6g}"

    def input_threshold(edge):
        return threshold(header.input_threshold_rise if edge == "rise" else header.input_threshold_fall)

    commands = [
        f"alter @v_in[pwl] = [ 0 0 {RAMP_START:.6g} 0 {RAMP_START + ramp:.6g} {vdd:g} "
        f"{fall_start:.6g} {vdd:g} {fall_start + ramp:.6g} 0 ]",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        f"meas tran rise_delay trig v(a) val={input_threshold(first_a)} {first_a}=1 td={RAMP_START:.6g} "
        f"targ v(y) val={threshold(header.output_threshold_rise)} rise=1 td={RAMP_START:.6g}",
        f"meas tran fall_delay trig v(a) val={input_threshold(second_a)} {second_a}=1 td={fall_start:.6g} "
        f"targ v(y) val={threshold(header.output_threshold_fall)} fall=1 td={fall_start:.6g}",
    ]
    measures = ["rise_delay", "fall_delay"]
    for node in settled_nodes(chain):
        for when, moment in (("mid", fall_start), ("end", stop)):
            commands.append(f"meas tran {node}_{when} find v({node}) at={moment:.6g}")
            measures.append(f"{node}_{when}")
    return Job(circuit, tuple(commands), tuple(measures))


def settled_nodes(chain):
    return ("a", "y", "z", "s") if chain.fanout > 1 else ("a", "y", "z")


def unsettled(chain, values, vdd):
    """Nodes off their rail at the second input edge or at the end of the run. Each
    stage of a positive sense keeps the edge and each of a negative sense turns it."""
    positive = chain.sense == "positive_unate"
    high_at_mid = {"a": positive, "y": True, "s": True, "z": positive}
    off = []
    for node in settled_nodes(chain):
        for when, high in (("mid", high_at_mid[node]), ("end", not high_at_mid[node])):
            level = values[f"{node}_{when}"]
            target = vdd if high else 0.0
            if abs(level - target) > SETTLED * vdd:
                off.append(f"v({node}) {level:.3g} V at the {when}")
    return off


@dataclass
class ChainRun:
    rise: float
    fall: float
    key: str
    tries: int     # runs it took, the last with every node settled

    @property
    def delay(self):
        return (self.rise + self.fall) / 2


def run_chains(pool, subckt, header, corner, chains, ramp):
    """One run per chain, its half period doubled until every node settles before each
    edge and the delays cross. A chain still failing after the retries stops the command."""
    circuits = {chain: render_chain(subckt, corner, chain) for chain in chains}
    results = {}
    pending = list(dict.fromkeys(chains))
    attempt = 0
    while pending:
        half_period = HALF_PERIOD * 2 ** attempt
        jobs = [chain_job(circuits[chain], header, corner, chain, ramp, half_period) for chain in pending]
        failed = []
        for chain, outcome in zip(pending, pool.run(jobs)):
            reason = outcome.error if outcome.values is None else "; ".join(
                unsettled(chain, outcome.values, corner.vdd))
            if reason:
                failed.append((chain, reason, outcome.key))
                continue
            rise, fall = outcome.values["rise_delay"], outcome.values["fall_delay"]
            if not (rise > 0 and fall > 0):
                raise RunError(f"{subckt.name} chain of {chain.pin} at fanout {chain.fanout:g} gave delays "
                               f"{rise:.4g} s and {fall:.4g} s, not both positive", outcome.key)
            results[chain] = ChainRun(rise, fall, outcome.key, attempt + 1)
        attempt += 1
        if failed and attempt > RETRIES:
            chain, reason, key = failed[0]
            raise RunError(f"{len(failed)} chains of {subckt.name} never settled, first {chain.pin} at fanout "
                           f"{chain.fanout:g} with half periods up to {half_period * 1e9:.4g} ns: {reason}", key)
        pending = [chain for chain, _, _ in failed]
    return results


# VECTORS

def pin_vectors(pool, measurer, logic, kit_cell):
    """Each input pin's arc and the vector whose mean of rise and fall delays is the
    largest at the arc's reference point."""
    arcs = {}
    for arc in logic.arcs:
        arcs.setdefault(arc.input, []).append(arc)
    chosen = {}
    for pin in logic.inputs:
        if pin in chainless_pins(logic):
            continue
        if pin not in arcs:
            raise EffortError(f"{logic.cell} input {pin} has no arc, so it has no chain")
        if len(arcs[pin]) > 1:
            raise EffortError(f"{logic.cell} input {pin} has arcs to {len(arcs[pin])} outputs; the chain "
                              "takes one")
        arc = arcs[pin][0]
        points = {}
        for edge in EDGES:
            slews, loads = kit_cell.indices(arc.output, edge)
            points[edge] = reference_point(slews, initial_loads(loads))
        stimuli = {(k, edge): arc_stimulus(arc, vector, edge, *points[edge])
                   for k, vector in enumerate(arc.vectors) for edge in EDGES}
        measured = run_stimuli(pool, measurer, list(stimuli.values()), phase="reference")
        means = {k: sum(measured[stimuli[(k, edge)]]["delay"] for edge in EDGES) / 2
                 for k in range(len(arc.vectors))}
        chosen[pin] = (arc, arc.vectors[pick.slowest(means)])
    return chosen


def chainless_pins(logic):
    """Inputs whose only arcs are three-state enables and disables, and every input of a
    sequential cell: the lecture's chain times a gate through a combinational arc, so they have
    no chain and carry no g or p."""
    if logic.storage is not None:
        return set(logic.inputs)
    combinational = {arc.input for arc in logic.arcs}
    return {arc.input for arc in logic.state_arcs if arc.input not in combinational}


def is_inverter(logic):
    return (len(logic.inputs) == 1 and len(logic.outputs) == 1
            and logic.truth[logic.outputs[0]] == {(0,): 1, (1,): 0})


# EFFORT

@dataclass
class PinEffort:
    pin: str
    vector: object
    line: Line
    runs: dict                                   # fanout -> ChainRun
    held_out: dict = field(default_factory=dict)  # fanout -> (predicted, measured)

    def g(self, tau):
        return self.line.slope / tau

    def p(self, tau):
        return self.line.intercept / tau

    def held_out_excess(self, bound):
        return worst_excess(self.held_out, bound)


def worst_excess(predictions, bound):
    """(share of the bound, fanout, predicted, measured) of the worst of {fanout: (predicted,
    measured)}, or None when there is none. A share that is not a number counts as the worst."""
    worst = None
    for fanout, (predicted, measured) in predictions.items():
        share = excess(predicted - measured, measured, bound)
        if not math.isfinite(share):
            share = math.inf
        if worst is None or share > worst[0]:
            worst = (share, fanout, predicted, measured)
    return worst


@dataclass
class CellEffort:
    cell: str
    pins: dict       # pin -> PinEffort
    runs: int        # chain runs with their retries and reference runs not yet made, simulated or cached


def pin_chains(pool, cell, subckt, logic, kit_cell, header, corner, fanouts, measurer=None):
    """Each input pin's slowest vector and its chain run at every fanout."""
    for fanout in fanouts:
        if not fanout >= 1:
            raise EffortError(f"fanout {fanout:g} is below 1")
    if measurer is None:
        measurer = Measurer(cell, header, corner, render_circuit(cell, subckt, corner), subckt)
    vectors = pin_vectors(pool, measurer, logic, kit_cell)
    chains = {(pin, fanout): Chain(pin, arc.output, vector.side, vector.sense, fanout)
              for pin, (arc, vector) in vectors.items() for fanout in fanouts}

    # The kit's fastest slew into the driver, whose own output edge then reaches the cell
    slews, _ = kit_cell.indices(logic.outputs[0], "rise")
    ramp = measurer.ramp(slews[0], "rise")
    runs = run_chains(pool, subckt, header, corner, list(chains.values()), ramp)
    return {pin: (vector, {fanout: runs[chains[(pin, fanout)]] for fanout in fanouts})
            for pin, (_, vector) in vectors.items()}


def cell_effort(pool, cell, subckt, logic, kit_cell, header, corner, fanouts=FANOUTS, held_out=HELD_OUT,
                measurer=None):
    """The chain of each input pin at every fanout, fitted on fanouts and checked on held_out."""
    check_fanouts(fanouts, held_out)
    fitted = tuple(dict.fromkeys(fanouts))
    held_out = tuple(dict.fromkeys(held_out))
    if measurer is None:
        measurer = Measurer(cell, header, corner, render_circuit(cell, subckt, corner), subckt)
    reference_runs = measurer.runs
    chains = pin_chains(pool, cell, subckt, logic, kit_cell, header, corner, (*fitted, *held_out), measurer)
    reference_runs = measurer.runs - reference_runs

    pins = {}
    for pin, (vector, measured) in chains.items():
        line = fit_line([(fanout, measured[fanout].delay) for fanout in fitted])
        effort = PinEffort(pin, vector, line, measured)
        effort.held_out = {fanout: (line.at(fanout), measured[fanout].delay) for fanout in held_out}
        pins[pin] = effort
    chain_runs = sum(run.tries for _, runs in chains.values() for run in runs.values())
    return CellEffort(cell, pins, chain_runs + reference_runs)


def reference_tau(reference):
    """tau is the slope of the reference inverter's chain, whose g is 1."""
    if len(reference.pins) != 1:
        raise EffortError(f"the reference {reference.cell} has {len(reference.pins)} inputs, not one")
    (effort,) = reference.pins.values()
    return effort.line.slope


def held_out_misses(cell_effort_result, bound):
    """A line per pin whose fit misses a held-out fanout by more than the bound."""
    misses = {}
    for pin, effort in cell_effort_result.pins.items():
        worst = effort.held_out_excess(bound)
        if worst and worst[0] > 1:
            share, fanout, predicted, measured = worst
            misses[pin] = (f"{cell_effort_result.cell}/{pin} fanout {fanout:g}: fit predicts "
                           f"{predicted * 1e12:.2f} ps, chain gave {measured * 1e12:.2f} ps "
                           f"({100 * (predicted - measured) / measured:+.1f}%, {share:.2f} of the bound)")
    return misses


# WRITTEN LIBRARY

def left_out_items(rows):
    """CELL/PIN items of the pending rows that stand for a pin left out of the effort attributes."""
    items = {}
    for number, key, reason in rows:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "liberty_effort":
            items[parts[2]] = number
    return items


def written_problems(tau, cells, measured, left_out, bound, chainless=frozenset()):
    """Report lines and problems of the written g and p against direct chain runs.
    measured maps (cell, pin) to {fanout: delay}; left_out maps CELL/PIN to its pending line;
    chainless holds the CELL/PIN items that have no chain, which carry neither figure."""
    lines, problems = [], []
    if tau is None and any(value is not None for pins in cells.values() for value in pins.values()):
        problems.append("the library carries g and p but no utsens_tau_ps")
    for cell, pins in cells.items():
        for pin, written in pins.items():
            item = f"{cell}/{pin}"
            if item in chainless:
                if written is not None:
                    problems.append(f"{item} carries g and p, but it has no chain in the lecture's test (chainless_pins)")
                else:
                    lines.append(f"{item}: no chain in the lecture's test, so no g or p")
                continue
            if written is None:
                if item not in left_out:
                    problems.append(f"{item} carries no g and p, and no liberty_effort row in the pending "
                                    "list says why")
                else:
                    lines.append(f"{item}: left out (pending line {left_out[item]})")
                continue
            if item in left_out:
                problems.append(f"{item} carries g and p, so its pending line {left_out[item]} must go")
            runs = measured.get((cell, pin))
            if not runs:
                problems.append(f"{item}: no chain run to check g and p against")
                continue
            if tau is None:
                continue
            g, p = written
            share, fanout, predicted, delay = worst_excess(
                {fanout: (tau * (p + g * fanout), delay) for fanout, delay in runs.items()}, bound)
            text = (f"{item}: g {g:.4g}, p {p:.4g}, worst fanout {fanout:g}: {predicted * 1e12:.2f} ps "
                    f"predicted, {delay * 1e12:.2f} ps run ({100 * (predicted - delay) / delay:+.2f}%, "
                    f"{share:.2f} of the bound)")
            lines.append(text)
            if share > 1:
                problems.append(text)
    written_items = {f"{cell}/{pin}" for cell, pins in cells.items() for pin in pins}
    for item, number in left_out.items():
        if item not in written_items:
            problems.append(f"pending line {number} names {item}, which is no input pin of the library")
    return lines, problems
