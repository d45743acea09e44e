from dataclasses import dataclass, field

MAX_AXIS_POINTS = 16


@dataclass(frozen=True)
class Bound:
    percent: float
    seconds: float

    def allows(self, error: float, reference: float) -> bool:
        return abs(error) <= max(self.percent / 100 * abs(reference), self.seconds)

    def half(self) -> "Bound":
        return Bound(self.percent / 2, self.seconds / 2)


ARC_BOUND = Bound(5.0, 2e-12)   # the specification's bound for unseen points: 5% or 2 ps


def excess(error, reference, bound):
    return abs(error) / max(bound.percent / 100 * abs(reference), bound.seconds)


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


def midpoint(low, high):
    # Linear on both axes, where a table is read between points. The probe and the
    # point that splits its interval are then the same run.
    return (low + high) / 2


def lines(axis):
    """The two table edges and the middle line, fixed from the first index."""
    return tuple(sorted({axis[0], axis[len(axis) // 2], axis[-1]}))


@dataclass(frozen=True)
class Probe:
    """The middle of one interval of one axis, on one grid line of the other."""
    axis: str             # "slew" or "load", the axis of the interval
    low: float
    high: float
    slew: float
    load: float


def probes_of(slew_lines, load_lines, slew_intervals, load_intervals):
    probes = []
    for slew in slew_lines:
        for low, high in load_intervals:
            probes.append(Probe("load", low, high, slew, midpoint(low, high)))
    for load in load_lines:
        for low, high in slew_intervals:
            probes.append(Probe("slew", low, high, midpoint(low, high), load))
    return probes


def intervals(axis):
    return [(axis[i], axis[i + 1]) for i in range(len(axis) - 1)]


# REFINEMENT

def split(axis, chosen):
    """The axis with each chosen interval split at its middle, and the halves."""
    middles = [midpoint(low, high) for low, high in chosen]
    halves = [half for (low, high), middle in zip(chosen, middles) for half in ((low, middle), (middle, high))]
    return sorted(axis + middles), halves


@dataclass
class Refinement:
    slews: tuple
    loads: tuple
    probe_error: dict = field(default_factory=dict)   # key -> worst (error, reference, slew, load)
    rounds: int = 0
    probes: int = 0


def refine(measure, slews, loads, keys, bound):
    """Settles the index of one arc. measure(points, role) returns, for each
    (slew, load), a value for each key, and role is "grid" or "probe"."""
    steps = refine_steps(slews, loads, keys, bound)
    request = next(steps)
    while True:
        try:
            request = steps.send(measure(*request))
        except StopIteration as finished:
            return finished.value


def refine_steps(slews, loads, keys, bound):
    """refine as a generator: it yields (points, role) and takes back what measure would
    return. The first round probes the middle of every interval along the table edges and
    middle lines, and later rounds probe only the halves of the intervals just split. A
    probe further than half the bound from bilinear interpolation splits its interval at
    the probe, until an axis holds 16 points, those that miss by the most first."""
    slews, loads = list(slews), list(loads)
    slew_lines, load_lines = lines(slews), lines(loads)
    result = Refinement(tuple(slews), tuple(loads))
    current = {}                                   # Probe -> {key: (error, reference)}
    new_slew, new_load = intervals(slews), intervals(loads)
    while True:
        result.rounds += 1

        # grid first, so that each probe has measured neighbours to size its window
        grid = yield [(s, l) for s in slews for l in loads], "grid"
        probes = probes_of(slew_lines, load_lines, new_slew, new_load)
        measured = yield [(p.slew, p.load) for p in probes], "probe"
        result.probes += len(probes)
        tables = {key: [[grid[(s, l)][key] for l in loads] for s in slews] for key in keys}
        for probe in probes:
            errors = {}
            for key in keys:
                simulated = measured[(probe.slew, probe.load)][key]
                interpolated = bilinear(slews, loads, tables[key], probe.slew, probe.load)
                errors[key] = (interpolated - simulated, simulated)
            current[probe] = errors

        # split where a probe misses half the bound
        missing = [p for p, errors in current.items()
                   if not all(bound.half().allows(*errors[key]) for key in keys)]
        split_slew = worst_first(missing, current, "slew", MAX_AXIS_POINTS - len(slews), keys, bound)
        split_load = worst_first(missing, current, "load", MAX_AXIS_POINTS - len(loads), keys, bound)
        if not split_slew and not split_load:
            break
        slews, new_slew = split(slews, split_slew)
        loads, new_load = split(loads, split_load)
        current = {p: errors for p, errors in current.items()
                   if (p.low, p.high) not in (split_slew if p.axis == "slew" else split_load)}

    result.slews, result.loads = tuple(slews), tuple(loads)
    for probe, errors in current.items():
        for key, (error, simulated) in errors.items():
            worst = result.probe_error.get(key)
            if worst is None or excess(error, simulated, bound) > excess(*worst[:2], bound):
                result.probe_error[key] = (error, simulated, probe.slew, probe.load)
    return result


def worst_first(missing, current, axis, room, keys, bound):
    """The intervals of the axis to split, in axis order: every one whose probe missed, or where
    the axis has room for fewer, those that missed by the most."""
    worst = {}
    for probe in missing:
        if probe.axis == axis:
            found = max(excess(*current[probe][key], bound) for key in keys)
            worst[(probe.low, probe.high)] = max(found, worst.get((probe.low, probe.high), found))
    chosen = sorted(worst, key=lambda interval: (-worst[interval], interval))[:max(0, room)]
    return sorted(chosen)


def out_of_bound(result, bound):
    """The keys whose worst remaining probe lies outside the full bound."""
    return [(key, worst) for key, worst in result.probe_error.items() if not bound.allows(*worst[:2])]
