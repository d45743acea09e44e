from dataclasses import dataclass, field

from ..discovery.storage import through_histories
from ..spice.measure import RunError
from ..spice.pool import Job
from .refinement import ARC_BOUND, MAX_AXIS_POINTS, Bound, bilinear, excess, midpoint, refine_steps
from .timing import RAMP_START, CharacterizationError, with_lines

PUSHOUT = 0.1             # a stored edge may come this share later than at a long offset
RAIL_SHARE = 0.1          # of the supply, how near its rail a held or stored output must stay
RUN_LIMIT = 16            # runs a point, bracket and halving together
RESOLUTION = 0.01         # of the value's magnitude
RESOLUTION_FLOOR = 0.1e-12
HALF_NEAR = 5e-12         # half bracket round a value extrapolated from neighbours
HALF_WIDE = 30e-12        # round one neighbour's value, or round zero with none
HALF_FLOOR = 1e-12        # least half bracket round an interpolated value
SETTLE = 1e-9             # window after the related edge's ramp
SHORT = 0.3               # the offset short of the value where the cell must be disturbed, as a share of it
MAX_STEP = 4e-12          # seconds, the transient's maximum step
HISTORY_HOLD = 0.5e-9     # each vector of a case's history holds this long
HISTORY_RAMP = 10e-12     # every edge of a history


class SearchError(CharacterizationError):
    pass


# BISECTION

def resolution(value):
    return max(RESOLUTION * abs(value), RESOLUTION_FLOOR)


def interpolated_half(value):
    """Half bracket round a value read between searched points, which lies within half the
    bound of the search wherever the table holds: two resolutions, and no less than HALF_FLOOR."""
    return max(2 * resolution(value), HALF_FLOOR)


def bisect(center, half, limit=RUN_LIMIT, inside=False):
    """The least offset at which the cell works, to the resolution, as a generator: it yields
    the offsets to run next and takes back whether the cell worked at each. Both ends run
    first, and the bracket doubles away from the end that answered the same until the two
    ends differ. Returns the working end and the runs taken. With inside, a value that lies
    inside the first bracket returns None after its two runs, since the caller only asks
    whether it lies there."""
    if not half > 0:
        raise SearchError(f"a bracket needs a positive half width, not {half!r}")
    low, high = center - half, center + half
    low_works, high_works = yield (low, high)
    runs = 2
    if inside and high_works and not low_works:
        return None, runs
    width = high - low
    while low_works == high_works:
        if runs >= limit:
            state = "works" if low_works else "fails"
            raise SearchError(f"no bracket in {runs} runs: the cell {state} from {low * 1e12:.4g} ps "
                              f"to {high * 1e12:.4g} ps")
        width *= 2
        if low_works:
            high, high_works = low, True
            low = high - width
            (low_works,) = yield (low,)
        else:
            low, low_works = high, False
            high = low + width
            (high_works,) = yield (high,)
        runs += 1
    if low_works:
        raise SearchError(f"the cell works at {low * 1e12:.4g} ps and fails at {high * 1e12:.4g} ps, "
                          "so it does not work from some offset on")

    while high - low > resolution(high):
        if runs >= limit:
            raise SearchError(f"{runs} runs leave {low * 1e12:.4g} to {high * 1e12:.4g} ps, wider than "
                              f"{resolution(high) * 1e12:.3g} ps")
        middle = (low + high) / 2
        (works,) = yield (middle,)
        runs += 1
        if works:
            high = middle
        else:
            low = middle
    return high, runs


class PointSearch:
    """One point's bisection, driven from outside so that many points share each batch."""

    def __init__(self, center, half, inside=False):
        self.center, self.half = center, half
        self._steps = bisect(center, half, inside=inside)
        self.asked = next(self._steps)
        self.value = None
        self.runs = 0
        self.error = None
        self.tried = {}

    @property
    def done(self):
        return self.asked is None

    def answer(self, works):
        self.tried.update(zip(self.asked, works))
        try:
            self.asked = self._steps.send(tuple(works))
        except StopIteration as finished:
            self.value, self.runs = finished.value
            self.asked = None
        except SearchError as error:
            self.error, self.runs = str(error), len(self.tried)
            self.asked = None


def start_of(values, i, j, neighbours=True):
    """Centre and half width of point (i, j): from the points before it along the constrained
    slews (i) and the related slews (j), each extrapolated one index step, or round zero."""
    if not neighbours:
        return 0.0, HALF_WIDE
    known = values.get
    if i >= 1 and j >= 1 and None not in (known((i - 1, j)), known((i, j - 1)), known((i - 1, j - 1))):
        return known((i - 1, j)) + known((i, j - 1)) - known((i - 1, j - 1)), HALF_NEAR
    for first, second in (((i - 1, j), (i - 2, j)), ((i, j - 1), (i, j - 2))):
        if known(first) is not None and known(second) is not None:
            return 2 * known(first) - known(second), HALF_NEAR
    for first in ((i - 1, j), (i, j - 1)):
        if known(first) is not None:
            return known(first), HALF_WIDE
    return 0.0, HALF_WIDE


def needs(i, j, neighbours=True):
    """The points whose values start_of takes for (i, j)."""
    if not neighbours:
        return ()
    if i >= 1 and j >= 1:
        return (i - 1, j), (i, j - 1), (i - 1, j - 1)
    if i >= 1:
        return tuple((k, j) for k in (i - 1, i - 2) if k >= 0)
    return tuple((i, k) for k in (j - 1, j - 2) if k >= 0)


# DECKS

def event_edge(level):
    return "rise" if level == 1 else "fall"


@dataclass(frozen=True)
class Timeline:
    starts: tuple[float, ...]      # each event's ramp start
    ramps: tuple[float, ...]
    crossings: tuple[float, ...]   # each event's threshold crossing
    end: float                     # the window's end, where the output is read


def related_event(case):
    """The related pin's event: the storing edge, or a pulse's second edge."""
    if case.pin == case.related:
        return 1
    return next(k for k, (pin, _) in enumerate(case.events) if pin == case.related)


def timeline(measurer, case, slews, offset):
    """slews is (constrained, related); a pulse's two edges both take the constrained slew."""
    header = measurer.header
    ramps, starts, crossings = [], [], []
    for k, (pin, level) in enumerate(case.events):
        slew = slews[0] if pin == case.pin else slews[1]
        ramp = measurer.ramp(slew, event_edge(level))
        share = (header.input_threshold_rise if level == 1 else header.input_threshold_fall) / 100
        crossing = offset if k == 1 else 0.0
        ramps.append(ramp)
        crossings.append(crossing)
        starts.append(crossing - share * ramp)
    shift = RAMP_START - min(starts)
    related = related_event(case)
    end = crossings[related] + ramps[related] + SETTLE + shift
    return Timeline(tuple(start + shift for start in starts), tuple(ramps),
                    tuple(crossing + shift for crossing in crossings), end)


def long_offset(measurer, case, slews):
    """An offset at which the two events cannot meet: the second starts after the first has
    finished and the window after it has passed."""
    line = timeline(measurer, case, slews, 0.0)
    return sum(line.ramps) + SETTLE + max(line.ramps)


def waveform(level, ramps, vdd):
    """PWL points of one input: its level before, then each (start, length, new level) ramp,
    added together, so a pulse shorter than its ramps never reaches the other rail."""
    times = sorted({0.0, *(t for start, length, _ in ramps for t in (start, start + length))})
    points = []
    for time in times:
        value = level
        before = level
        for start, length, new in ramps:
            share = min(max((time - start) / length, 0.0), 1.0)
            value += (new - before) * share
            before = new
        points.append(f"{time:.6g} {vdd * round(value, 9):.6g}")
    return " ".join(points)


def output_loads(measurer, case, load):
    return [f"alter c_{output.lower()} = {load if output == case.output else 1e-15:.6g}"
            for output in measurer.outputs]


def history_job(measurer, case, load):
    """The case's history from the DC point of its first vector, with no node set: each vector
    holds HISTORY_HOLD, and every node of the cell is read one hold after the last change."""
    if not case.history or case.history[-1] != case.inputs:
        raise CharacterizationError(f"{measurer.cell}: the {case.timing_type} case of {case.pin} has no history "
                                    "that ends on its inputs")
    vdd = measurer.corner.vdd
    commands = output_loads(measurer, case, load)
    for pin in measurer.inputs:
        levels = [dict(vector)[pin] for vector in case.history]
        ramps = [(k * HISTORY_HOLD, HISTORY_RAMP, levels[k]) for k in range(1, len(levels))
                 if levels[k] != levels[k - 1]]
        commands.append(f"alter @v_{pin.lower()}[pwl] = [ {waveform(levels[0], ramps, vdd)} ]")
    end = len(case.history) * HISTORY_HOLD
    commands.append(f"tran {MAX_STEP:.6g} {end + 2 * MAX_STEP:.6g} 0 {MAX_STEP:.6g}")
    measures = []
    for k, node in enumerate(measurer.nodes):
        commands.append(f"meas tran node_{k} find v({measurer.node_name(node)}) at={end:.6g}")
        measures.append(f"node_{k}")
    return Job(measurer.circuit, tuple(commands), tuple(measures))


def history_start(measurer, case, outcome):
    """Every node's voltage at the end of the case's history, which each run of the case sets at
    its DC point, once every output lies within RAIL_SHARE of the supply from its level in the
    state. A loop node is not held to the walk's level, since a node between two off devices keeps
    whatever charge it had, which the switch level cannot know."""
    if outcome.values is None:
        raise RunError(f"{measurer.cell} {case.timing_type} of {case.pin}: the history run failed: {outcome.error}",
                       outcome.key)
    vdd = measurer.corner.vdd
    names = [f"node_{k}" for k in range(len(measurer.nodes))]
    if set(outcome.values) != set(names):
        raise RunError(f"{measurer.cell} {case.timing_type} of {case.pin}: the history run gave "
                       f"{len(outcome.values)} node voltages for {len(names)} nodes", outcome.key)
    volts = {node: outcome.values[name] for node, name in zip(measurer.nodes, names)}
    if not case.outputs:
        raise CharacterizationError(f"{measurer.cell}: the {case.timing_type} case of {case.pin} gives no output levels")
    for output, level in case.outputs:
        if output not in volts or abs(volts[output] - vdd * level) > RAIL_SHARE * vdd:
            found = "not read" if output not in volts else f"{volts[output]:.3g} V"
            raise RunError(f"{measurer.cell} {case.timing_type} of {case.pin}: after its history {output} is {found}, "
                           f"not within {RAIL_SHARE:.0%} of the supply from {vdd * level:g} V", outcome.key)
    return tuple(volts.items())


def constraint_job(measurer, case, slews, offset, load):
    """One run of the case's events at offset, from the node voltages at the end of its history
    (measurer.starts, which drive fills), so that the cell starts as it stands in use."""
    start = measurer.starts.get((case, load))
    if start is None:
        raise CharacterizationError(f"{measurer.cell}: the {case.timing_type} case of {case.pin} has not run its "
                                    "history")
    vdd = measurer.corner.vdd
    line = timeline(measurer, case, slews, offset)
    ramps = {}
    for k, (pin, level) in enumerate(case.events):
        ramps.setdefault(pin, []).append((line.starts[k], line.ramps[k], level))
    levels = dict(case.inputs)
    commands = output_loads(measurer, case, load)
    for pin in measurer.inputs:
        if pin not in levels:
            raise CharacterizationError(f"{measurer.cell}: input {pin} has no level in the {case.timing_type} case")
        commands.append(f"alter @v_{pin.lower()}[pwl] = [ {waveform(levels[pin], ramps.get(pin, []), vdd)} ]")
    # ngspice finds no value at the stop time itself, so the run goes two steps past the window
    step = MAX_STEP
    commands.append(f"tran {step:.6g} {line.end + 2 * step:.6g} 0 {step:.6g}")

    out = case.output.lower()
    commands.append(f"meas tran final find v({out}) at={line.end:.6g}")
    measures = ["final"]
    if case.timed is None:
        commands.append(f"meas tran low min v({out}) from={RAMP_START:.6g} to={line.end:.6g}")
        commands.append(f"meas tran high max v({out}) from={RAMP_START:.6g} to={line.end:.6g}")
        measures += ["low", "high"]
    else:
        header = measurer.header
        pin, level = case.events[case.timed]
        threshold = header.input_threshold_rise if level == 1 else header.input_threshold_fall
        out_edge = event_edge(case.level)
        out_threshold = header.output_threshold_rise if case.level == 1 else header.output_threshold_fall
        crossing = f"{vdd * threshold / 100:.6g} {event_edge(level)}=1"
        commands.append(f"meas tran edge when v({pin.lower()})={crossing}")
        commands.append(f"meas tran delay trig v({pin.lower()}) val={crossing} "
                        f"targ v({out}) val={vdd * out_threshold / 100:.6g} {out_edge}=LAST")
        measures += ["edge", "delay"]
    nodes = " ".join(f"v({measurer.node_name(node)})={volts:.6g}" for node, volts in start)
    return Job(with_lines(measurer.circuit, [f".ic {nodes}"]), tuple(commands), tuple(measures))


# JUDGEMENT

@dataclass(frozen=True)
class Step:
    works: bool
    delay: float | None     # the output's delay where it stored an edge
    final: float            # the output at the end of the window


def judge(measurer, case, outcome, reference=None):
    """Whether the cell did what the case asks. An output that never crossed is a step that did
    not store; a run without the output's level at the window's end, or a timed input other
    than a pulse that never crossed its threshold, failed."""
    found = outcome.values if outcome.values is not None else (outcome.found or {})
    if "final" not in found:
        raise RunError(f"{measurer.cell} {case.timing_type} of {case.pin}: no output level at the window's end: "
                       f"{outcome.error}", outcome.key)
    vdd = measurer.corner.vdd
    rail = vdd * case.level
    near = RAIL_SHARE * vdd
    final = found["final"]
    if case.timed is None:
        if outcome.values is None:
            raise RunError(f"{measurer.cell} {case.timing_type} of {case.pin}: {outcome.error}", outcome.key)
        works = max(abs(found["low"] - rail), abs(found["high"] - rail)) <= near
        return Step(works, None, final)
    if not abs(final - rail) <= near:
        return Step(False, None, final)
    if "edge" not in found:
        # A pulse too short to reach the threshold is no pulse by Liberty's measure, whatever it did
        if case.timing_type == "min_pulse_width":
            return Step(False, None, final)
        raise RunError(f"{measurer.cell} {case.timing_type} of {case.pin}: the output ends at {final:.3g} V "
                       f"but the timed input never crossed its threshold: {outcome.error}", outcome.key)
    if outcome.values is None:
        raise RunError(f"{measurer.cell} {case.timing_type} of {case.pin}: the output ends at {final:.3g} V "
                       f"but its edge was not timed: {outcome.error}", outcome.key)
    delay = found["delay"]
    works = reference is None or delay <= (1 + PUSHOUT) * reference
    return Step(works, delay, final)


# TABLES

@dataclass
class ConstraintResult:
    case: object                                  # the first state, whose events name the table
    constrained: tuple[float, ...]
    related: tuple[float, ...]                    # empty for a pulse width
    cases: tuple = ()                             # every state the table protects, the case alone by default
    values: dict = field(default_factory=dict)    # (constrained, related) slews of a grid point -> seconds
    runs: dict = field(default_factory=dict)      # slews -> runs of its searches
    errors: dict = field(default_factory=dict)    # slews -> why a search failed
    references: dict = field(default_factory=dict)   # (state, slews) -> delay at a long offset
    short: dict = field(default_factory=dict)     # slews -> (offset, Step) at signoff's short offset
    searched: dict = field(default_factory=dict)  # (state, slews) -> seconds, at grid points and probes
    widest: dict = field(default_factory=dict)    # slews -> the state whose value is written there
    probe_error: dict = field(default_factory=dict)   # worst probe's slews -> (interpolated less searched, searched)
    inside: set = field(default_factory=set)      # (state, slews) of probes found within half the bound
    rounds: int = 0
    probes: int = 0
    bound: Bound = ARC_BOUND
    lead: int | None = None                       # the history searched alone, or None over every one
    checked: dict = field(default_factory=dict)   # other history -> points where it worked past the written value
    check_points: int = 0                         # points each other history ran at

    def __post_init__(self):
        if not self.cases:
            self.cases = (self.case,)

    @property
    def histories(self):
        """Whether the cases are one state reached through several histories, where a pulse
        width's are several states."""
        return through_histories(self.cases)

    @property
    def first(self):
        return self.slews(0, 0)

    @property
    def miss(self):
        name = (f"{self.case.timing_type} {self.case.edge}_constraint of {self.case.pin} on {self.case.related}")
        if self.errors:
            slews, error = sorted(self.errors.items())[0]
            return (f"{name} at {slews[0] * 1e9:.4g} ns and {slews[1] * 1e9:.4g} ns: {error} "
                    f"(first of {len(self.errors)} points)")
        outside = [(slews, found) for slews, found in self.probe_error.items() if not self.bound.allows(*found)]
        if not outside:
            return None
        slews, (error, searched) = max(outside, key=lambda item: excess(*item[1], self.bound))
        return (f"{name}: interpolation misses the search by {error * 1e12:+.2f} ps "
                f"({100 * error / searched:+.1f}% of {searched * 1e12:.4g} ps, "
                f"{excess(error, searched, self.bound):.2f} of the bound) at {slews[0] * 1e9:.4g} ns"
                + ("" if not self.related else f" and {slews[1] * 1e9:.4g} ns")
                + f" after {self.rounds} rounds (grid {self.grid_text()}), worst of {len(outside)} probes")

    def grid_text(self):
        return f"{len(self.constrained)}" + (f"x{len(self.related)}" if self.related else "")

    def points(self):
        return [self.slews(i, j) for i in range(len(self.constrained)) for j in range(max(1, len(self.related)))]

    def slews(self, i, j):
        """(constrained, related) slews of a point; a pulse's related slew is its own."""
        return self.constrained[i], self.related[j] if self.related else self.constrained[i]

    def calm(self):
        """The points not disturbed at the short offset."""
        return [point for point, (_, step) in sorted(self.short.items()) if step.works]

    def late(self):
        """The points whose short offset still stores the value, only with the edge more than
        PUSHOUT late: disturbed by our criterion, but not by one that asks for the value alone."""
        return [point for point, (_, step) in sorted(self.short.items())
                if not step.works and step.delay is not None]

    def table_of(self, state):
        """The state's searched values on the grid, as table gives the written ones."""
        return [[self.searched[(state, self.slews(i, j))] for j in range(max(1, len(self.related)))]
                for i in range(len(self.constrained))]

    def table(self):
        """values[constrained][related], one column for a pulse width."""
        return [[self.values[self.slews(i, j)] for j in range(max(1, len(self.related)))]
                for i in range(len(self.constrained))]

    def interpolate(self, state, slews, constrained=None, related=None):
        """The state's searched values read between the grid points of the given axes (the
        table's own by default), bilinear, or linear along a pulse width's one index."""
        constrained = self.constrained if constrained is None else constrained
        related = self.related if related is None else related
        return read_table(constrained, related,
                          [[self.searched[(state, (c, r if related else c))] for r in related or (None,)]
                           for c in constrained], *slews)


def read_table(constrained, related, values, constrained_slew, related_slew):
    """A written constraint table read at a point: bilinear on two indices, linear on one."""
    if related:
        return bilinear(constrained, related, values, constrained_slew, related_slew)
    return bilinear(constrained, (0.0, 1.0), [[row[0], row[0]] for row in values], constrained_slew, 0.0)


def short_offset(value):
    return value - SHORT * abs(value)


def reference_slews(case, slews, first):
    """The slews of the long-offset run that a point is held to: the timed event's own slew at
    the point, the other at its index's first (first), since a long offset keeps it out of the way."""
    constrained, related = slews
    if case.pin == case.related:
        return constrained, constrained
    timed_pin = case.events[case.timed][0]
    if timed_pin == case.pin:
        return constrained, first[1]
    return first[0], related


def reference_steps(measurer, cases, points, references, first):
    """The output's delay at a long offset for each (state, slews) of points whose state is timed,
    at its reference slews, as a generator of one batch; references (keyed (state, slews)) keeps
    them, and a key it holds already does not run again."""
    wanted = []
    for state, slews in points:
        case = cases[state]
        if case.timed is not None:
            key = (state, reference_slews(case, slews, first))
            if key not in references and key not in wanted:
                wanted.append(key)
    if not wanted:
        return
    runs = [(cases[state], slews, long_offset(measurer, cases[state], slews)) for state, slews in wanted]
    outcomes = yield runs
    for (state, slews), (case, _, offset), outcome in zip(wanted, runs, outcomes):
        step = judge(measurer, case, outcome)
        if not step.works or step.delay is None:
            raise RunError(f"{measurer.cell} {case.timing_type} {case.edge}_constraint of {case.pin}: the "
                           f"output ends at {step.final:.3g} V after an offset of {offset * 1e12:.4g} ps, "
                           "so even a long offset does not store", outcome.key)
        references[(state, slews)] = step.delay


def judged_steps(measurer, cases, runs, references, first):
    """One run of each (state, slews, offset) of runs as a generator of batches, its reference
    first where the state is timed; returns whether the cell did what the state asks at each."""
    yield from reference_steps(measurer, cases, [(state, slews) for state, slews, _ in runs], references, first)
    if not runs:
        return []
    outcomes = yield [(cases[state], slews, offset) for state, slews, offset in runs]
    works = []
    for (state, slews, _), outcome in zip(runs, outcomes):
        case = cases[state]
        reference = None if case.timed is None else references[(state, reference_slews(case, slews, first))]
        works.append(judge(measurer, case, outcome, reference).works)
    return works


def search_steps(measurer, cases, asks, references, first):
    """Bisections side by side as a generator: each ask is (state, slews, centre, half) or
    (state, slews, centre, half, inside), where state indexes cases (see bisect for inside).
    It yields the (case, slews, offset) runs it needs next and takes back
    their outcomes, and returns each ask's finished PointSearch by (state, slews). The output's
    delay at a long offset, which a stored edge may exceed by PUSHOUT, runs first for every
    state and reference slews that references (keyed (state, slews)) does not hold yet."""
    yield from reference_steps(measurer, cases, [(state, slews) for state, slews, *_ in asks], references, first)
    searches = {(state, slews): PointSearch(*bracket) for state, slews, *bracket in asks}
    while True:
        active = [(key, search) for key, search in searches.items() if not search.done]
        if not active:
            return searches
        outcomes = iter((yield [(cases[state], slews, offset)
                                for (state, slews), search in active for offset in search.asked]))
        for (state, slews), search in active:
            case = cases[state]
            reference = (None if case.timed is None
                         else references[(state, reference_slews(case, slews, first))])
            search.answer([judge(measurer, case, next(outcomes), reference).works for _ in search.asked])


def run_histories(pool, measurer, cases, load):
    """The history of each case that measurer.starts does not hold yet, in one pool batch."""
    missing = [case for case in dict.fromkeys(cases) if (case, load) not in measurer.starts]
    if not missing:
        return
    outcomes = pool.run([history_job(measurer, case, load) for case in missing])
    measurer.runs += len(missing)
    measurer.phases["histories"] = measurer.phases.get("histories", 0) + len(missing)
    for case, outcome in zip(missing, outcomes):
        measurer.starts[(case, load)] = history_start(measurer, case, outcome)


def drive(pool, measurer, generators, load, phase):
    """Runs generators of (case, slews, offset) batches side by side, one pool batch a step,
    and returns what each returned."""
    returned = [None] * len(generators)
    active = []
    for k, steps in enumerate(generators):
        try:
            active.append([k, steps, next(steps)])
        except StopIteration as finished:
            returned[k] = finished.value
    while active:
        wanted = [run for entry in active for run in entry[2]]
        run_histories(pool, measurer, [case for case, _, _ in wanted], load)
        outcomes = iter(pool.run([constraint_job(measurer, case, slews, offset, load)
                                  for case, slews, offset in wanted]))
        measurer.runs += len(wanted)
        measurer.phases[phase] = measurer.phases.get(phase, 0) + len(wanted)
        for entry in list(active):
            answers = [next(outcomes) for _ in entry[2]]
            try:
                entry[2] = entry[1].send(answers)
            except StopIteration as finished:
                returned[entry[0]] = finished.value
                active.remove(entry)
    return returned


def characterize_constraints(pool, measurer, cases, kit_cell, load, neighbours=True, phase="constraints",
                             protected=None, bound=ARC_BOUND):
    """Every table of every case, each searched over every state that protected(case) gives
    (the case alone by default) and refined where interpolation misses. As many tables run side
    by side as the pool has workers, so that each worker mostly keeps one case's circuit loaded,
    and within a table every point whose neighbours are known shares the batch."""
    results = []
    for case in cases:
        grids = kit_cell.constraint(*case.key).grids
        if case.edge not in grids:
            raise CharacterizationError(f"{measurer.cell}: the kit has no {case.edge}_constraint table of "
                                        f"{case.timing_type} of {case.pin} on {case.related}")
        states = (case,) if protected is None else tuple(protected(case))
        results.append(ConstraintResult(case, *grids[case.edge], cases=states, bound=bound))

    waiting = list(results)
    while waiting:
        batch, waiting = waiting[:pool.workers], waiting[pool.workers:]
        drive(pool, measurer, [table_steps(measurer, result, neighbours) for result in batch], load, phase)
    return results


def table_steps(measurer, result, neighbours=True):
    """One table's runs as a generator: it yields the (case, slews, offset) runs it needs next
    and takes back their outcomes, filling result as it goes."""
    if result.histories:
        yield from _history_steps(measurer, result, neighbours)
    else:
        yield from _state_steps(measurer, result, neighbours)

    # one cached run a point at signoff's short offset, where the cell must be disturbed
    points = [slews for slews in result.points() if slews in result.values]
    if points:
        wanted = [(result.cases[result.widest[slews]], slews, short_offset(result.values[slews])) for slews in points]
        outcomes = yield wanted
        for slews, (case, _, offset), outcome in zip(points, wanted, outcomes):
            state = result.widest[slews]
            reference = None if case.timed is None else result.references[
                (state, reference_slews(case, slews, result.first))]
            result.short[slews] = (offset, judge(measurer, case, outcome, reference))


def _history_steps(measurer, result, neighbours):
    """A table of one state reached through several histories. Every history is searched at the
    first grid point and the latest leads: the table is searched and refined on it alone, and
    each other history then runs once at every grid point, one resolution past the written value.
    Where one does not work there, the table is searched again over every history, as a pulse
    width is over its states. Between the grid points utsens check-constraints holds the table
    to the widest history."""
    histories = range(len(result.cases))
    first = result.first
    failed = {}
    asks = [(state, first, *start_of({}, 0, 0, neighbours=neighbours)) for state in histories]
    searches = yield from search_steps(measurer, result.cases, asks, result.references, first)
    _take(result, searches, failed)
    if failed:
        result.errors[first] = next(iter(failed.values()))
        return
    lead = max(histories, key=lambda state: (result.searched[(state, first)], -state))
    result.lead = lead

    alone = ConstraintResult(result.cases[lead], result.constrained, result.related, bound=result.bound)
    alone.searched[(0, first)] = result.searched[(lead, first)]
    alone.references = {(0, slews): delay for (state, slews), delay in result.references.items() if state == lead}
    yield from _state_steps(measurer, alone, neighbours)

    # each other history one resolution past the written value
    held = True
    if not alone.errors:
        points = alone.points()
        runs = [(state, slews, alone.values[slews] + resolution(alone.values[slews]))
                for state in histories if state != lead for slews in points]
        works = yield from judged_steps(measurer, result.cases, runs, result.references, first)
        for (state, slews, _), ok in zip(runs, works):
            alone.runs[slews] = alone.runs.get(slews, 0) + 1
            result.checked[state] = result.checked.get(state, 0) + ok
        result.check_points = len(points)
        held = all(works)

    for (_, slews), value in alone.searched.items():
        result.searched[(lead, slews)] = value
    for slews, runs in alone.runs.items():
        result.runs[slews] = result.runs.get(slews, 0) + runs
    result.references.update({(lead, slews): delay for (_, slews), delay in alone.references.items()})
    if held:
        for name in ("constrained", "related", "values", "errors", "probe_error", "rounds", "probes"):
            setattr(result, name, getattr(alone, name))
        result.widest = {slews: lead for slews in alone.widest}
        result.inside = {(lead, slews) for _, slews in alone.inside}
        return

    # another history later somewhere: every history at every point
    result.lead = None
    yield from _state_steps(measurer, result, neighbours)


def _state_steps(measurer, result, neighbours):
    """The grid and its refinement of a table searched over every state at every point."""
    states = range(len(result.cases))
    grid = {result.slews(i, j): (i, j) for i in range(len(result.constrained))
            for j in range(max(1, len(result.related)))}

    # the kit's grid, each point bracketed from the points before it
    failed = {}
    while True:
        asks = []
        for state in states:
            known = {grid[slews]: value for (k, slews), value in result.searched.items()
                     if k == state and slews in grid}
            for slews, point in grid.items():
                if (state, slews) in result.searched or (state, slews) in failed:
                    continue
                before = needs(*point, neighbours)
                if not all(other in known or (state, result.slews(*other)) in failed for other in before):
                    continue
                if any((state, result.slews(*other)) in failed for other in before):
                    failed[(state, slews)] = "a point it starts from failed"
                    continue
                asks.append((state, slews, *start_of(known, *point, neighbours=neighbours)))
        if not asks:
            break
        searches = yield from search_steps(measurer, result.cases, asks, result.references, result.first)
        _take(result, searches, failed)
    _settle(result, failed)

    # probes between the grid points, split where interpolation misses half the bound
    if not result.errors:
        yield from _refine(measurer, result, failed)


def _take(result, searches, failed):
    for (state, slews), search in searches.items():
        result.runs[slews] = result.runs.get(slews, 0) + search.runs
        if search.error is not None:
            failed[(state, slews)] = search.error
        elif search.value is None:
            result.inside.add((state, slews))
        else:
            result.searched[(state, slews)] = search.value


def _settle(result, failed):
    """Each grid point's value, the widest over its states, or the first state's failure."""
    for slews in result.points():
        errors = [failed[(state, slews)] for state in range(len(result.cases)) if (state, slews) in failed]
        if errors:
            result.errors[slews] = errors[0]
            continue
        found = [(result.searched[(state, slews)], state) for state in range(len(result.cases))]
        value, state = max(found, key=lambda item: (item[0], -item[1]))
        result.values[slews], result.widest[slews] = value, state


PULSE_AXIS = (0.0, 1.0)     # a pulse width's second index for refine_steps, on which it is flat


def _refine(measurer, result, failed):
    """The grid refined as the delay tables are (refinement.refine_steps), on the widest value
    over the states at each point: probes along the table edges and middle lines split their
    interval where bilinear interpolation misses half the bound, until an axis holds
    MAX_AXIS_POINTS. A pulse width is refined along its one index.

    A probe of a table with one state first runs the two ends of half the bound round the
    interpolated value, and is searched on only when the value lies outside, where its interval
    is split and the probe becomes a grid point. A new grid point is bracketed round the old
    grid's interpolation, corrected by the nearest point searched on its new line."""
    pulse = not result.related
    states = range(len(result.cases))
    half = result.bound.half()
    steps = refine_steps(result.constrained, PULSE_AXIS if pulse else result.related, ("value",), result.bound)
    request = next(steps)
    while True:
        points, role = request
        wanted = {point: (point[0], point[0]) if pulse else point for point in points}
        asks = []
        for slews in dict.fromkeys(wanted.values()):
            for state in states:
                if (state, slews) in result.searched or (state, slews) in failed:
                    continue
                centre = result.interpolate(state, slews)
                if role == "grid":
                    centre += _correction(result, state, slews)
                    asks.append((state, slews, centre, interpolated_half(centre)))
                elif len(result.cases) == 1:
                    width = max(half.percent / 100 * abs(centre) / (1 + half.percent / 100), half.seconds)
                    asks.append((state, slews, centre, width, True))
                else:
                    asks.append((state, slews, centre, interpolated_half(centre)))
        if role == "grid":
            result.constrained = tuple(sorted({point[0] for point in points}))
            result.related = () if pulse else tuple(sorted({point[1] for point in points}))
        searches = yield from search_steps(measurer, result.cases, asks, result.references, result.first)
        _take(result, searches, failed)
        measured = {}
        for point, slews in wanted.items():
            errors = [failed[(state, slews)] for state in states if (state, slews) in failed]
            if errors:
                where = "a grid point" if role == "grid" else "a probe between grid points"
                result.errors[slews] = f"{where}: {errors[0]}"
                return
            if (0, slews) in result.inside:
                # within half the bound: read as no error, so that it splits nothing
                value = read_table(result.constrained, result.related, result.table_of(0), *slews)
            else:
                value = max(result.searched[(state, slews)] for state in states)
            measured[point] = {"value": value}
        try:
            request = steps.send(measured)
        except StopIteration as finished:
            refined = finished.value
            break

    result.rounds, result.probes = refined.rounds, refined.probes
    error, searched, constrained, related = refined.probe_error["value"]
    slews = (constrained, constrained if pulse else related)
    result.probe_error = {} if (0, slews) in result.inside else {slews: (error, searched)}
    result.values.clear()
    result.widest.clear()
    _settle(result, failed)
    if not pulse:
        yield from _centres(measurer, result, failed)


def _cells(result):
    """The grid's cells, each as its constrained and related intervals."""
    return [((result.constrained[i], result.constrained[i + 1]), (result.related[j], result.related[j + 1]))
            for i in range(len(result.constrained) - 1) for j in range(len(result.related) - 1)]


def _centres(measurer, result, failed):
    """The middle of every grid cell, where reading between points is furthest from the lines
    that the probes lie on and where the errors along both axes add up. A middle further than
    half the bound from bilinear interpolation splits both its intervals there, until an axis
    holds MAX_AXIS_POINTS, and the new cells are checked in turn. A middle that still misses the
    full bound leaves the table out."""
    half = result.bound.half()
    states = range(len(result.cases))
    held = set()
    while True:
        result.rounds += 1
        cells = [cell for cell in _cells(result) if cell not in held]
        result.probes += len(cells)
        asks = []
        for cell in cells:
            slews = (midpoint(*cell[0]), midpoint(*cell[1]))
            for state in states:
                if (state, slews) in result.searched or (state, slews) in failed:
                    continue
                centre = result.interpolate(state, slews)
                if len(result.cases) == 1:
                    width = max(half.percent / 100 * abs(centre) / (1 + half.percent / 100), half.seconds)
                    asks.append((state, slews, centre, width, True))
                else:
                    asks.append((state, slews, centre, interpolated_half(centre)))
        searches = yield from search_steps(measurer, result.cases, asks, result.references, result.first)
        _take(result, searches, failed)

        missing = []
        for cell in cells:
            slews = (midpoint(*cell[0]), midpoint(*cell[1]))
            errors = [failed[(state, slews)] for state in states if (state, slews) in failed]
            if errors:
                result.errors[slews] = f"the middle of a grid cell: {errors[0]}"
                return
            if (0, slews) in result.inside:
                held.add(cell)
                continue
            searched = max(result.searched[(state, slews)] for state in states)
            error = read_table(result.constrained, result.related, result.table(), *slews) - searched
            if half.allows(error, searched):
                held.add(cell)
            else:
                missing.append((cell, slews, (error, searched)))
        if not missing:
            return

        split_constrained = sorted({cell[0] for cell, _, _ in missing})
        split_related = sorted({cell[1] for cell, _, _ in missing})
        split_constrained = split_constrained[:max(0, MAX_AXIS_POINTS - len(result.constrained))]
        split_related = split_related[:max(0, MAX_AXIS_POINTS - len(result.related))]
        if not split_constrained and not split_related:
            worst = max(missing, key=lambda item: excess(*item[2], result.bound))
            if not result.probe_error or excess(*worst[2], result.bound) > excess(
                    *next(iter(result.probe_error.values())), result.bound):
                result.probe_error = {worst[1]: worst[2]}
            return

        # the new grid points, bracketed round the old grid's interpolation
        constrained = sorted({*result.constrained, *(midpoint(*interval) for interval in split_constrained)})
        related = sorted({*result.related, *(midpoint(*interval) for interval in split_related)})
        points = [(c, r) for c in constrained for r in related]
        asks = []
        for slews in points:
            for state in states:
                if (state, slews) in result.searched or (state, slews) in failed:
                    continue
                centre = result.interpolate(state, slews) + _correction(result, state, slews)
                asks.append((state, slews, centre, interpolated_half(centre)))
        result.constrained, result.related = tuple(constrained), tuple(related)
        searches = yield from search_steps(measurer, result.cases, asks, result.references, result.first)
        _take(result, searches, failed)
        result.values.clear()
        result.widest.clear()
        _settle(result, failed)
        if result.errors:
            return
        held = {cell for cell in held if cell[0] not in split_constrained and cell[1] not in split_related}


def _correction(result, state, slews):
    """How far the searches on a new grid line lie from the old grid's interpolation, at the
    searched point of that line nearest to slews, for each new coordinate of slews."""
    correction = 0.0
    for axis, grid in ((0, result.constrained), (1, result.related)):
        if not grid or slews[axis] in grid:
            continue
        line = [point for (k, point) in result.searched if k == state and point[axis] == slews[axis]
                and point != slews]
        if line:
            nearest = min(line, key=lambda point: abs(point[1 - axis] - slews[1 - axis]))
            correction += result.searched[(state, nearest)] - result.interpolate(state, nearest)
    return correction
