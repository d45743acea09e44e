from dataclasses import dataclass, field

from ..spice.measure import RunError
from ..spice.pool import Job
from .timing import RAMP_START, CharacterizationError, with_lines

PUSHOUT = 0.1             # a stored edge may come this share later than at a long offset
RAIL_SHARE = 0.1          # of the supply, how near its rail a held or stored output must stay
RUN_LIMIT = 16            # runs a point, bracket and halving together
RESOLUTION = 0.01         # of the value's magnitude
RESOLUTION_FLOOR = 0.1e-12
HALF_NEAR = 5e-12         # half bracket round a value extrapolated from neighbours
HALF_WIDE = 30e-12        # round one neighbour's value, or round zero with none
SETTLE = 1e-9             # window after the related edge's ramp
SHORT = 0.3               # the offset short of the value where the cell must be disturbed, as a share of it
STEPS = 300               # maximum step is the run time over this


class SearchError(CharacterizationError):
    pass


# BISECTION

def resolution(value):
    return max(RESOLUTION * abs(value), RESOLUTION_FLOOR)


def bisect(center, half, limit=RUN_LIMIT):
    """The least offset at which the cell works, to the resolution, as a generator: it yields
    the offsets to run next and takes back whether the cell worked at each. Both ends run
    first, and the bracket doubles away from the end that answered the same until the two
    ends differ. Returns the working end and the runs taken."""
    if not half > 0:
        raise SearchError(f"a bracket needs a positive half width, not {half!r}")
    low, high = center - half, center + half
    low_works, high_works = yield (low, high)
    runs = 2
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

    def __init__(self, center, half):
        self.center, self.half = center, half
        self._steps = bisect(center, half)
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


def constraint_job(measurer, case, slews, offset, load):
    vdd = measurer.corner.vdd
    line = timeline(measurer, case, slews, offset)
    ramps = {}
    for k, (pin, level) in enumerate(case.events):
        ramps.setdefault(pin, []).append((line.starts[k], line.ramps[k], level))
    levels = dict(case.inputs)
    commands = [f"alter c_{output.lower()} = {load if output == case.output else 1e-15:.6g}"
                for output in measurer.outputs]
    for pin in measurer.inputs:
        if pin not in levels:
            raise CharacterizationError(f"{measurer.cell}: input {pin} has no level in the {case.timing_type} case")
        commands.append(f"alter @v_{pin.lower()}[pwl] = [ {waveform(levels[pin], ramps.get(pin, []), vdd)} ]")
    # ngspice finds no value at the stop time itself, so the run goes two steps past the window
    step = line.end / STEPS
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
    nodes = " ".join(f"v(xdut.{node})={vdd * level:g}" for node, level in case.state)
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
    case: object
    constrained: tuple[float, ...]
    related: tuple[float, ...]                    # empty for a pulse width
    values: dict = field(default_factory=dict)    # (i, j) -> seconds
    runs: dict = field(default_factory=dict)      # (i, j) -> runs of its search
    errors: dict = field(default_factory=dict)    # (i, j) -> why its search failed
    references: dict = field(default_factory=dict)   # slew -> delay at a long offset
    short: dict = field(default_factory=dict)     # (i, j) -> (offset, Step) at signoff's short offset

    @property
    def miss(self):
        if not self.errors:
            return None
        (i, j), error = sorted(self.errors.items())[0]
        return (f"{self.case.timing_type} {self.case.edge}_constraint of {self.case.pin} on {self.case.related} "
                f"at {self.slews(i, j)[0] * 1e9:.4g} ns and {self.slews(i, j)[1] * 1e9:.4g} ns: {error} "
                f"(first of {len(self.errors)} points)")

    def points(self):
        return [(i, j) for i in range(len(self.constrained)) for j in range(max(1, len(self.related)))]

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

    def table(self):
        """values[constrained][related], one column for a pulse width."""
        return [[self.values[(i, j)] for j in range(max(1, len(self.related)))] for i in range(len(self.constrained))]


def short_offset(value):
    return value - SHORT * abs(value)


def reference_slews(result, i, j):
    """The slews of the long-offset run that point (i, j) is held to: the timed event's own slew
    at its point, the other at its index's first, since a long offset keeps it out of the way."""
    case = result.case
    constrained, related = result.slews(i, j)
    if case.pin == case.related:
        return constrained, constrained
    timed_pin = case.events[case.timed][0]
    if timed_pin == case.pin:
        return constrained, result.slews(0, 0)[1]
    return result.slews(0, 0)[0], related


def characterize_constraints(pool, measurer, cases, kit_cell, load, neighbours=True, phase="constraints"):
    """Every table of every case. As many tables run side by side as the pool has workers, so
    that each worker mostly keeps one case's circuit loaded, and within a table every point
    whose neighbours are known shares the batch."""
    results = []
    for case in cases:
        grids = kit_cell.constraint(*case.key).grids
        if case.edge not in grids:
            raise CharacterizationError(f"{measurer.cell}: the kit has no {case.edge}_constraint table of "
                                        f"{case.timing_type} of {case.pin} on {case.related}")
        results.append(ConstraintResult(case, *grids[case.edge]))

    waiting = list(results)
    active = []     # [result, its steps, the runs it asks for]
    while waiting or active:
        while waiting and len(active) < pool.workers:
            result = waiting.pop(0)
            steps = table_steps(measurer, result, neighbours)
            active.append([result, steps, next(steps)])
        wanted = [(entry[0].case, slews, offset) for entry in active for slews, offset in entry[2]]
        outcomes = iter(pool.run([constraint_job(measurer, case, slews, offset, load)
                                  for case, slews, offset in wanted]))
        measurer.runs += len(wanted)
        measurer.phases[phase] = measurer.phases.get(phase, 0) + len(wanted)
        for entry in list(active):
            answers = [next(outcomes) for _ in entry[2]]
            try:
                entry[2] = entry[1].send(answers)
            except StopIteration:
                active.remove(entry)
    return results


def table_steps(measurer, result, neighbours=True):
    """One table's runs as a generator: it yields the (slews, offset) of the runs it needs next
    and takes back their outcomes, filling result as it goes."""
    case = result.case

    def reference(point):
        return None if case.timed is None else result.references[reference_slews(result, *point)]

    # the output's delay at a long offset, which a stored edge may exceed by PUSHOUT
    if case.timed is not None:
        wanted = list(dict.fromkeys(reference_slews(result, *point) for point in result.points()))
        offsets = [(slews, long_offset(measurer, case, slews)) for slews in wanted]
        outcomes = yield offsets
        for (slews, offset), outcome in zip(offsets, outcomes):
            step = judge(measurer, case, outcome)
            if not step.works or step.delay is None:
                raise RunError(f"{measurer.cell} {case.timing_type} {case.edge}_constraint of {case.pin}: the "
                               f"output ends at {step.final:.3g} V after an offset of {offset * 1e12:.4g} ps, "
                               "so even a long offset does not store", outcome.key)
            result.references[slews] = step.delay

    # bisection of every point once the points it starts from are known
    searches = {}
    while True:
        for point in result.points():
            if point in searches:
                continue
            before = needs(*point, neighbours)
            if not all(known in result.values or known in result.errors for known in before):
                continue
            if any(known in result.errors for known in before):
                result.errors[point] = "a point it starts from failed"
                searches[point] = None
                continue
            searches[point] = PointSearch(*start_of(result.values, *point, neighbours=neighbours))
        active = [(point, search) for point, search in searches.items() if search is not None and not search.done]
        if not active:
            break
        outcomes = iter((yield [(result.slews(*point), offset) for point, search in active for offset in search.asked]))
        for point, search in active:
            search.answer([judge(measurer, case, next(outcomes), reference(point)).works for _ in search.asked])
            if search.done:
                result.runs[point] = search.runs
                if search.error is None:
                    result.values[point] = search.value
                else:
                    result.errors[point] = search.error

    # one cached run a point at signoff's short offset, where the cell must be disturbed
    points = [point for point in result.points() if point in result.values]
    if points:
        wanted = [(result.slews(*point), short_offset(result.values[point])) for point in points]
        outcomes = yield wanted
        for point, (_, offset), outcome in zip(points, wanted, outcomes):
            result.short[point] = (offset, judge(measurer, case, outcome, reference(point)))
