import math
from dataclasses import dataclass, replace
from importlib import resources
from string import Template

from ..discovery import netlist
from ..errors import UtsensError
from ..liberty.header import SEQUENTIAL_TYPES
from ..spice.measure import RunError
from ..spice.pool import Job

EDGES = ("rise", "fall")
TABLES = ("delay", "transition")
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"
DISABLE_SHARE = 0.1       # a disable ends when the held output's current falls to this share
DRIVEN_CURRENT = 1e-6     # amperes; less from the hold source before a disable is no driven output
SEQUENTIAL = SEQUENTIAL_TYPES
START_SHARE = 0.1         # a stored output starts within this share of the supply from its rail
RETRIES = 3
RAMP_START = 10e-12       # the DC state holds until here
STEPS = 1000              # maximum step is the fallback stop time over this
WINDOW_RESISTANCE = 10e3  # ohms, a generous output resistance for the fallback window
WINDOW_MARGIN = 1.3       # on the finish predicted from a neighbouring point


class CharacterizationError(UtsensError):
    pass


# DECKS

def _template(name):
    return Template(resources.files("utsens.decks").joinpath(name).read_text())


def render_circuit(cell, subckt, corner):
    inputs = list(subckt.inputs)
    sources = "\n".join(f"v_{pin.lower()} {pin} 0 pwl(0 0 1 0)" for pin in inputs)
    loads = "\n".join(f"c_{pin.lower()} {pin} 0 1f" for pin in subckt.outputs)
    return _template("arc.sp").substitute(
        cell=cell, corner=corner.name, section=corner.models_section,
        temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", subckt=netlist.subckt_text(subckt),
        sources=sources, ports=" ".join(subckt.ports), loads=loads)


@dataclass(frozen=True)
class Stimulus:
    """One edge of one input with the side inputs held, into one load. The side
    inputs named in together switch at the same time, each away from its side value.
    mode is "" for a combinational arc, or the arc's timing type: an enable starts the
    output at the other rail, a disable holds it at half the supply, where output_edge
    names Liberty's table (rise is 0 to Z), and an edge, clear or preset run starts from
    state, the levels of the loop nodes, which the deck sets at its DC point."""
    pin: str
    input_edge: str
    side: tuple[tuple[str, int], ...]
    output: str
    output_edge: str
    slew: float
    load: float
    together: tuple[str, ...] = ()
    mode: str = ""
    state: tuple[tuple[str, int], ...] = ()   # a sequential cell's loop nodes at the DC point

    @property
    def family(self):
        return replace(self, slew=0.0, load=0.0)


def reference_point(slews, loads):
    return slews[len(slews) // 2], loads[len(loads) // 2]


def input_edge(vector, output_edge):
    if vector.pin_edge is not None:
        # A three-state or sequential state's input edge is fixed, whichever table it fills
        return vector.pin_edge
    if vector.sense == "positive_unate":
        return output_edge
    return "fall" if output_edge == "rise" else "rise"


def arc_stimulus(arc, vector, edge, slew, load, together=()):
    """The arc's input edge that gives the output edge under the vector."""
    if vector.edge not in (None, edge):
        raise CharacterizationError(f"{arc.input}->{arc.output} {arc.timing_type} state {vector.when} times "
                                    f"the {vector.edge} table, not the {edge} one")
    mode = "" if arc.timing_type == "combinational" else arc.timing_type
    return Stimulus(arc.input, input_edge(vector, edge), vector.side, arc.output, edge, slew, load,
                    tuple(together), mode, tuple(vector.state))


def with_lines(circuit, lines):
    """The circuit with lines added before its .end."""
    body, end = circuit.rstrip().rsplit("\n", 1)
    if end.strip().lower() != ".end":
        raise CharacterizationError("circuit text does not end with .end")
    return "\n".join([body, *lines, end]) + "\n"


def hold_source(output):
    return f"v_hold_{output.lower()}"


# WINDOWS

@dataclass(frozen=True)
class Hint:
    """What a measured point tells its neighbours: where its output finished,
    as a share of its own fallback span."""
    slew: float
    load: float
    share: float


def nearest_hint(hints, slew, load):
    # Ties go to the hint recorded first, so the window never depends on hashing
    best, best_distance = None, math.inf
    for hint in hints:
        distance = math.log(hint.slew / slew) ** 2 + math.log(hint.load / load) ** 2
        if distance < best_distance:
            best, best_distance = hint, distance
    return best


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
        self.hints = {}          # stimulus family -> [Hint]
        self.keys = {}           # (stimulus, charge) -> deck hash of the run that measured it
        self.runs = 0
        self.phases = {}
        self.steps = STEPS
        # (output, edge) -> farads: a three-state output's own written capacitance, which a timing
        # tool adds to the net it drives, so that the load index counts it (see external_load)
        self.own = {}
        self.subckt = subckt
        self.starts = {}         # (constraint case, load) -> every node's voltage at the end of its history

    @property
    def nodes(self):
        """Every node of the cell but its inputs and supplies, the ports first, which a constraint
        run sets at its DC point."""
        ports = set(self.subckt.ports)
        return tuple(sorted(set(netlist.nets(self.subckt)) - set(self.subckt.inputs) - {*netlist.SUPPLIES, "0"},
                            key=lambda node: (node not in ports, node)))

    def node_name(self, node):
        """ngspice's name of a node of the cell: a port is the deck's net of the same name."""
        return node.lower() if node in self.subckt.ports else f"xdut.{node}"

    def circuit_of(self, stimulus):
        """The cell's circuit, with an enabled output's start at the other rail set at the DC
        point, or a disabled output held at half the supply by an ideal source."""
        out = stimulus.output.lower()
        if stimulus.mode == "":
            return self.circuit
        if stimulus.mode == ENABLE:
            start = 0.0 if stimulus.output_edge == "rise" else self.corner.vdd
            return with_lines(self.circuit, [f".ic v({out})={start:g}"])
        if stimulus.mode == DISABLE:
            return with_lines(self.circuit, [f"{hold_source(out)} {out} 0 {self.corner.vdd / 2:g}"])
        if stimulus.mode in SEQUENTIAL:
            if not stimulus.state:
                raise CharacterizationError(f"{self.cell}: a {stimulus.mode} run needs the loop nodes' levels")
            levels = " ".join(f"v(xdut.{node})={self.corner.vdd * level:g}" for node, level in stimulus.state)
            return with_lines(self.circuit, [f".ic {levels}"])
        raise CharacterizationError(f"{self.cell}: no measure for timing type {stimulus.mode!r}")

    def ramp(self, slew, edge):
        h = self.header
        if edge == "rise":
            span = (h.slew_upper_rise - h.slew_lower_rise) / 100
        else:
            span = (h.slew_upper_fall - h.slew_lower_fall) / 100
        return slew * h.slew_derate / span

    def window(self, stimulus):
        ramp = self.ramp(stimulus.slew, stimulus.input_edge)
        # A held output's current does not wait on its load, and a window sized by the load
        # would coarsen the step that times its fall
        load = 0.0 if stimulus.mode == DISABLE else stimulus.load
        return 0.5 * ramp + 3 * WINDOW_RESISTANCE * (load + 5e-15) + 50e-12

    def fallback_span(self, stimulus):
        return self.ramp(stimulus.slew, stimulus.input_edge) + self.window(stimulus)

    def predicted_span(self, stimulus):
        """Run time after the ramp starts, from the nearest measured point of the
        same family, or None when there is none."""
        hint = nearest_hint(self.hints.get(stimulus.family, ()), stimulus.slew, stimulus.load)
        if hint is None:
            return None
        ramp = self.ramp(stimulus.slew, stimulus.input_edge)
        return max(ramp, WINDOW_MARGIN * hint.share * self.fallback_span(stimulus))

    def record(self, stimulus, finish):
        share = (finish - RAMP_START) / self.fallback_span(stimulus)
        if not 0 < share < math.inf:
            raise RunError(f"output finish {finish:g} s is not a time after the ramp of {stimulus} started")
        self.hints.setdefault(stimulus.family, []).append(Hint(stimulus.slew, stimulus.load, share))

    def spans(self, stimulus, charge=False):
        """The tries of one point, each a run time after the ramp starts and the span
        that sets its maximum step. A point with a measured neighbour first tries the
        predicted span at the step of the fallback. Then come the fallback window and
        its doublings, less any that would stop no later than the predicted try. The
        charge integral runs to the stop time, so it always takes the fallback."""
        ramp = self.ramp(stimulus.slew, stimulus.input_edge)
        ladder = [ramp + self.window(stimulus) * 2 ** attempt for attempt in range(RETRIES + 1)]
        predicted = None if charge else self.predicted_span(stimulus)
        if predicted is None:
            return [(span, span) for span in ladder]
        return [(predicted, ladder[0])] + [(span, span) for span in ladder if span > predicted]

    def _sources(self, stimulus, ramp):
        vdd = self.corner.vdd
        side = dict(stimulus.side)
        for pin in stimulus.together:
            if pin not in side:
                raise CharacterizationError(f"input {pin} switches together but has no side value in {stimulus}")
        lines = []
        for pin in self.inputs:
            span = ramp
            if pin == stimulus.pin:
                start, end = (0.0, vdd) if stimulus.input_edge == "rise" else (vdd, 0.0)
            elif pin in stimulus.together:
                start, end = vdd * side[pin], vdd * (1 - side[pin])
                span = self.ramp(stimulus.slew, "rise" if side[pin] == 0 else "fall")
            elif pin in side:
                start = end = vdd * side[pin]
            else:
                raise CharacterizationError(f"input {pin} has no value in {stimulus}")
            lines.append(f"alter @v_{pin.lower()}[pwl] = [ 0 {start:g} {RAMP_START:.6g} {start:g} "
                         f"{RAMP_START + span:.6g} {end:g} ]")
        return lines

    def external_load(self, stimulus):
        """The capacitor on the output of a run. A load index value is the output's whole net
        capacitance, and a timing tool adds the capacitance written on a three-state output to the
        net it drives, as the kit's index does, so a driven run of such an output takes the index
        value less that capacitance of its edge, and none where the value is below it. A disable
        holds its output with a source, so its load is the index value."""
        if stimulus.mode not in ("", ENABLE):
            return stimulus.load
        return max(stimulus.load - self.own.get((stimulus.output, stimulus.output_edge), 0.0), 0.0)

    def job(self, stimulus, span, step_span, charge=False):
        """One run that stops span after the ramp starts. Its maximum step is
        step_span over the step count, so a shorter span keeps the step."""
        h = self.header
        vdd = self.corner.vdd
        ramp = self.ramp(stimulus.slew, stimulus.input_edge)
        stop = RAMP_START + span
        step = (RAMP_START + step_span) / self.steps
        commands = [f"alter c_{output.lower()} = {self.external_load(stimulus):.6g}" for output in self.outputs
                    if output == stimulus.output]
        commands += [f"alter c_{output.lower()} = 1e-15" for output in self.outputs
                     if output != stimulus.output]
        commands += self._sources(stimulus, ramp)
        commands.append(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}")

        # threshold crossings
        pin, out = stimulus.pin.lower(), stimulus.output.lower()
        in_dir = "rise" if stimulus.input_edge == "rise" else "fall"
        out_dir = "rise" if stimulus.output_edge == "rise" else "fall"
        in_pct = h.input_threshold_rise if in_dir == "rise" else h.input_threshold_fall
        trigger = f"trig v({pin}) val={vdd * in_pct / 100:.6g} {in_dir}=1"
        if stimulus.mode == DISABLE:
            # From the input's threshold to the last time the hold source's current passes
            # DISABLE_SHARE of its value before the edge; the output has no transition
            source = hold_source(out)
            commands.append(f"meas tran before find i({source}) at={RAMP_START:.6g}")
            commands.append(f"let utsens_share = {DISABLE_SHARE:g} * before")
            commands.append(f"meas tran delay {trigger} targ i({source}) val=$&utsens_share cross=LAST")
            commands.append(f"meas tran finish when i({source})=$&utsens_share cross=LAST")
            measures = ["before", "delay", "finish"]
        else:
            out_pct = h.output_threshold_rise if out_dir == "rise" else h.output_threshold_fall
            if out_dir == "rise":
                first, second = h.slew_lower_rise, h.slew_upper_rise
            else:
                first, second = h.slew_upper_fall, h.slew_lower_fall
            commands.append(f"meas tran delay {trigger} "
                            f"targ v({out}) val={vdd * out_pct / 100:.6g} {out_dir}=LAST")
            commands.append(f"meas tran transition trig v({out}) val={vdd * first / 100:.6g} {out_dir}=LAST "
                            f"targ v({out}) val={vdd * second / 100:.6g} {out_dir}=LAST")
            commands.append(f"meas tran finish when v({out})={vdd * second / 100:.6g} {out_dir}=LAST")
            measures = ["delay", "transition", "finish"]
            if stimulus.mode in SEQUENTIAL:
                # the stored value before the edge, which the run must start from
                commands.append(f"meas tran start find v({out}) at={RAMP_START:.6g}")
                measures.append("start")
        if charge:
            # to the end of the run, and until the pin crosses its delay threshold, the ramp's
            # in_pct share along it, for the two definitions of its capacitance
            commands.append(f"meas tran charge integ i(v_{pin}) from={RAMP_START:.6g} to={stop:.6g}")
            commands.append(f"meas tran charge_threshold integ i(v_{pin}) from={RAMP_START:.6g} "
                            f"to={RAMP_START + ramp * in_pct / 100:.6g}")
            measures += ["charge", "charge_threshold"]
        return Job(self.circuit_of(stimulus), tuple(commands), tuple(measures))


def check_start(measurer, stimulus, start, key):
    """A sequential run's output before the edge lies within START_SHARE of the supply from the
    rail its edge leaves, or the deck did not set the stored state."""
    rail = 0.0 if stimulus.output_edge == "rise" else measurer.corner.vdd
    if not abs(start - rail) <= START_SHARE * measurer.corner.vdd:
        raise RunError(f"{measurer.cell} {stimulus}: {stimulus.output} starts at {start:.3g} V before the edge, "
                       f"not at {rail:g} V, so the stored state was not set", key)


def run_stimuli(pool, measurer, stimuli, charge=False, phase="other"):
    """Runs every stimulus down its tries until its output crosses. A run that
    fails for any other reason stops the command."""
    results = {s: measurer.memo[(s, charge)] for s in stimuli if (s, charge) in measurer.memo}
    pending = [s for s in dict.fromkeys(stimuli) if s not in results]
    tries = {s: measurer.spans(s, charge) for s in pending}
    attempt = dict.fromkeys(pending, 0)
    while pending:
        jobs = [measurer.job(s, *tries[s][attempt[s]], charge=charge) for s in pending]
        outcomes = pool.run(jobs)
        failed = []
        for stimulus, outcome in zip(pending, outcomes):
            if outcome.values is None:
                # A stored output that starts on the wrong rail never crosses; say so, with no retry
                if stimulus.mode in SEQUENTIAL and "start" in (outcome.found or {}):
                    check_start(measurer, stimulus, outcome.found["start"], outcome.key)
                failed.append((stimulus, outcome))
                continue
            values = dict(outcome.values)
            if stimulus.mode == DISABLE:
                if not abs(values["before"]) >= DRIVEN_CURRENT:
                    raise RunError(f"{measurer.cell} {stimulus}: the hold source carried {values['before']:.3g} A "
                                   f"before the edge, less than the {DRIVEN_CURRENT:g} A of a driven output",
                                   outcome.key)
                if not values["delay"] > 0:
                    raise RunError(f"{measurer.cell} {stimulus}: the hold source's current fell to "
                                   f"{DISABLE_SHARE:g} of its value {-values['delay']:.3g} s before the input's "
                                   "threshold", outcome.key)
            else:
                values["transition"] /= measurer.header.slew_derate
            if stimulus.mode in SEQUENTIAL:
                check_start(measurer, stimulus, values["start"], outcome.key)
            if not charge:
                measurer.record(stimulus, values["finish"])
            results[stimulus] = values
            measurer.memo[(stimulus, charge)] = values
            measurer.keys[(stimulus, charge)] = outcome.key
        measurer.runs += len(pending)
        measurer.phases[phase] = measurer.phases.get(phase, 0) + len(pending)

        # retries
        for stimulus, _ in failed:
            attempt[stimulus] += 1
        exhausted = [(s, outcome) for s, outcome in failed if attempt[s] == len(tries[s])]
        if exhausted:
            stimulus, outcome = exhausted[0]
            longest = tries[stimulus][-1][0]
            raise RunError(f"{len(exhausted)} runs never crossed their thresholds, first {stimulus} after "
                           f"{len(tries[stimulus])} tries up to {longest * 1e9:.4g} ns: {outcome.error}",
                           outcome.key)
        pending = [stimulus for stimulus, _ in failed]
    return results
