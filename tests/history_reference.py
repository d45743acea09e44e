"""Constraint values of sequential cells from direct runs: a walk of input vectors brings the cell into
each case's state through its inputs, with no node set at the DC point. A second simulation for the
tests, not product code."""
import functools
import re
import string
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from batch_ngspice import SimulationError, corner_fields, pdk_root, read_measures, run
from liberty_tables import interpolate
from utsens.liberty import reader

DECK = Path(__file__).parent / "cases" / "sequential" / "walk.sp"
KIT = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
KIT_LIBRARIES = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib",
                 "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
POINT_KEYS = {"name", "cell", "corner", "timing_type", "pin", "related", "edge", "constrained_ps", "related_ps",
              "walk", "events", "output", "before", "after", "follows", "why"}

# EVENTS
FAST = 10e-12         # ramp of every walk edge
HOLD = 0.5e-9         # each walk vector holds this long before the next
LEAD = 10e-12         # from the end of the walk to the first trial ramp
WINDOW = 1e-9         # after the related pin's ramp
LONG = 1e-9           # reference: the second ramp starts this long after the first ends
STEP = 2e-12          # the transient's maximum step
LOAD = 1e-15          # on every output

# VERDICT
RAIL_LIMIT = 0.1      # of the supply
PUSHOUT = 0.1         # of the reference delay
BOUND = (0.05, 2e-12)   # the specification's worst error: this share of the value, or this many seconds
RESOLUTION = 0.1e-12
SNAP = 0.1e-12        # a named slew this near an index's end lies on it
RUN_LIMIT = 14
WORKERS = 2           # batch runs at once, as many as CI has cores


@dataclass(frozen=True)
class Point:
    name: str
    cell: str
    corner: str
    timing_type: str
    pin: str
    related: str
    edge: str
    constrained: float                      # seconds, the pin's slew
    related_slew: float
    walk: tuple[tuple[tuple[str, int], ...], ...]   # input vectors, the first from the DC point
    events: tuple[tuple[str, int], ...]     # (pin, level), the second's crossing offset after the first's
    output: str
    before: int                             # the output's level before the events
    after: int                              # and at the window's end
    timed: int | None                       # the event whose edge the output follows, None when it holds
    why: str

    def slew_of(self, pin):
        return self.constrained if pin == self.pin else self.related_slew


@dataclass(frozen=True)
class Trial:
    works: bool
    stored: float
    delay: float | None


# POINTS FILE
def _vector(text, where):
    vector = {}
    for word in text.split():
        match = re.fullmatch(r"(\w+)=([01])", word)
        if not match or match.group(1) in vector:
            raise ValueError(f"{where}: {text!r} is not a list of PIN=0 or PIN=1")
        vector[match.group(1)] = int(match.group(2))
    return vector


def read_points(path):
    entries = tomllib.loads(Path(path).read_text()).get("point")
    if not entries:
        raise ValueError(f"{path}: no [[point]] entries")
    points = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: point {number}"
        if set(entry) != POINT_KEYS:
            raise ValueError(f"{where}: keys {sorted(set(entry) ^ POINT_KEYS)} missing or unknown")
        if entry["corner"] not in KIT_LIBRARIES or entry["edge"] not in ("rise", "fall") \
                or entry["before"] not in (0, 1) or entry["after"] not in (0, 1):
            raise ValueError(f"{where}: corner, edge, before or after is not one the bench knows")
        walk = [_vector(text, where) for text in entry["walk"]]
        if not walk or any(set(vector) != set(walk[0]) for vector in walk):
            raise ValueError(f"{where}: every walk vector must give every input")
        changes = [_vector(text, where) for text in entry["events"]]
        if len(changes) != 2 or any(len(change) != 1 for change in changes):
            raise ValueError(f"{where}: events must be two single-pin changes")
        events = tuple(next(iter(change.items())) for change in changes)
        if {pin for pin, _ in events} != {entry["pin"], entry["related"]} or entry["pin"] == entry["related"]:
            raise ValueError(f"{where}: the events must move {entry['pin']} and {entry['related']}")
        last = dict(walk[-1])
        for pin, level in events:
            if pin not in last or last[pin] == level:
                raise ValueError(f"{where}: event {pin}={level} does not change the last walk vector")
            last[pin] = level
        follows = [k for k, (pin, _) in enumerate(events) if pin == entry["follows"]]
        if (entry["before"] == entry["after"]) != (entry["follows"] == "") or (entry["follows"] and not follows):
            raise ValueError(f"{where}: follows must name an event's pin exactly when the output changes")
        points.append(Point(entry["name"], entry["cell"], entry["corner"], entry["timing_type"], entry["pin"],
                            entry["related"], entry["edge"], entry["constrained_ps"] * 1e-12,
                            entry["related_ps"] * 1e-12, tuple(tuple(vector.items()) for vector in walk), events,
                            entry["output"], entry["before"], entry["after"], follows[0] if follows else None,
                            entry["why"]))
    return points


# KIT
@functools.lru_cache(maxsize=None)
def thresholds(corner):
    attributes = reader.read(pdk_root() / KIT / "lib" / KIT_LIBRARIES[corner]).attributes
    names = [f"{kind}_threshold_pct_{edge}" for kind in ("input", "output", "slew_lower", "slew_upper")
             for edge in ("rise", "fall")] + ["slew_derate_from_library"]
    missing = [name for name in names if name not in attributes]
    if missing:
        raise LookupError(f"{KIT_LIBRARIES[corner]} lacks {', '.join(missing)}")
    return {name: float(attributes[name]) for name in names}


@functools.lru_cache(maxsize=None)
def ports(cell):
    text = (pdk_root() / KIT / "spice" / "sg13g2_stdcell.spice").read_text()
    found = re.findall(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if len(found) != 1:
        raise LookupError(f"{len(found)} subcircuits named {cell} in the kit netlist")
    return found[0].split()


def ramp_of(corner, slew, edge):
    header = thresholds(corner)
    span = header[f"slew_upper_threshold_pct_{edge}"] - header[f"slew_lower_threshold_pct_{edge}"]
    return slew * header["slew_derate_from_library"] * 100 / span


def edge_of(level):
    return "rise" if level == 1 else "fall"


# DECK
def trial_deck(point, offset, step=STEP):
    fields = corner_fields(point.corner)
    vdd = fields["vdd"]
    header = thresholds(point.corner)
    inputs = [name for name, _ in point.walk[0]]

    # every walk vector holds HOLD, each change a FAST ramp at its start
    waves = {pin: [(0.0, level)] for pin, level in point.walk[0]}
    for k in range(1, len(point.walk)):
        before, after = dict(point.walk[k - 1]), dict(point.walk[k])
        for pin in inputs:
            if after[pin] != before[pin]:
                waves[pin] += [(k * HOLD, before[pin]), (k * HOLD + FAST, after[pin])]

    # the trial's two ramps, placed by their threshold crossings
    ramps = [ramp_of(point.corner, point.slew_of(pin), edge_of(level)) for pin, level in point.events]
    leads = [header[f"input_threshold_pct_{edge_of(level)}"] / 100 * ramp
             for (_, level), ramp in zip(point.events, ramps)]
    crossings = [0.0, offset]
    starts = [crossing - lead for crossing, lead in zip(crossings, leads)]
    trial_start = len(point.walk) * HOLD
    shift = trial_start + LEAD - min(starts)
    starts = [start + shift for start in starts]
    last = dict(point.walk[-1])
    for (pin, level), start, ramp in zip(point.events, starts, ramps):
        waves[pin] += [(start, last[pin]), (start + ramp, level)]
        last[pin] = level
    related = next(k for k, (pin, _) in enumerate(point.events) if pin == point.related)
    window_end = starts[related] + ramps[related] + WINDOW

    sources = []
    for pin in inputs:
        points = sorted(waves[pin])
        if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
            raise ValueError(f"{point.name}: the ramps of {pin} overlap at an offset of {offset * 1e12:.4g} ps")
        text = " ".join(f"{time:.6e} {vdd * level:g}" for time, level in points)
        sources.append(f"v_{pin.lower()} {pin} 0 pwl({text})")
    loads = [f"c_{name.lower()} {name} 0 {LOAD:g}" for name in ports(point.cell)
             if name not in inputs and name not in ("VDD", "VSS")]

    delay = ""
    if point.timed is not None:
        pin, level = point.events[point.timed]
        pin_level = header[f"input_threshold_pct_{edge_of(level)}"] / 100 * vdd
        out_level = header[f"output_threshold_pct_{edge_of(point.after)}"] / 100 * vdd
        delay = (f"meas tran delay trig v({pin.lower()}) val={pin_level:.6g} td={trial_start:.6e} "
                 f"{edge_of(level)}=1 targ v({point.output.lower()}) val={out_level:.6g} td={trial_start:.6e} "
                 f"{edge_of(point.after)}=LAST")

    template = string.Template(DECK.read_text())
    return template.substitute(
        cell=point.cell, timing_type=point.timing_type, offset=f"{offset:.6e}", pdk_root=pdk_root(),
        sources="\n".join(sources), ports=" ".join(ports(point.cell)), loads="\n".join(loads),
        step=f"{step:.6e}", stop=f"{window_end + 4 * step:.6e}", output=point.output.lower(),
        trial_start=f"{trial_start:.6e}", window_end=f"{window_end:.6e}", delay=delay,
        corner=fields["corner"], vdd=vdd, temperature=fields["temperature"])


def long_offset(point):
    """Crossings far enough apart that the second ramp starts LONG after the first has ended."""
    ramps = [ramp_of(point.corner, point.slew_of(pin), edge_of(level)) for pin, level in point.events]
    header = thresholds(point.corner)
    first_tail = (1 - header[f"input_threshold_pct_{edge_of(point.events[0][1])}"] / 100) * ramps[0]
    second_lead = header[f"input_threshold_pct_{edge_of(point.events[1][1])}"] / 100 * ramps[1]
    return first_tail + LONG + second_lead


# RUNS
def trial_of(point, deck, reference=None):
    output = run(deck)
    vdd = corner_fields(point.corner)["vdd"]
    near = RAIL_LIMIT * vdd
    levels = read_measures(output, ["held", "stored", "low", "high"])

    # the walk's state first, because a wrong start fails every later check
    if abs(levels["held"] - vdd * point.before) > near:
        raise SimulationError(f"{point.name}: {point.output} is {levels['held']:.3f} V after the walk, "
                              f"not near {vdd * point.before:g} V")
    stored = levels["stored"]
    if abs(stored - vdd * point.after) > near:
        return Trial(False, stored, None)
    if point.timed is None:
        works = max(abs(levels["low"] - vdd * point.after), abs(levels["high"] - vdd * point.after)) <= near
        return Trial(works, stored, None)
    delay = read_measures(output, ["delay"])["delay"]
    return Trial(reference is None or delay <= (1 + PUSHOUT) * reference, stored, delay)


@functools.lru_cache(maxsize=None)
def reference_delay(point):
    trial = trial_of(point, trial_deck(point, long_offset(point)))
    if not trial.works or (point.timed is not None and trial.delay is None):
        raise SimulationError(f"{point.name}: a long offset does not store ({point.output} at {trial.stored:.3f} V)")
    return trial.delay


def works_at(point, offset):
    return trial_of(point, trial_deck(point, offset), reference_delay(point)).works


def bound_of(value):
    share, floor = BOUND
    return max(share * abs(value), floor)


def search(point, centre):
    """The least offset at which the cell works, to RESOLUTION, from a bracket of three bounds either
    side of centre that doubles away from the end that answered the same."""
    half = 3 * bound_of(centre)
    low, high = centre - half, centre + half
    low_works, high_works = works_at(point, low), works_at(point, high)
    runs = 2
    while low_works == high_works:
        if runs >= RUN_LIMIT:
            raise SimulationError(f"{point.name}: no bracket in {runs} runs round {centre * 1e12:.4g} ps")
        width = 2 * (high - low)
        if low_works:
            high, low = low, low - width
            low_works = works_at(point, low)
        else:
            low, high = high, high + width
            high_works = works_at(point, high)
        runs += 1
    if low_works:
        raise SimulationError(f"{point.name}: works at {low * 1e12:.4g} ps and fails at {high * 1e12:.4g} ps")
    while high - low > RESOLUTION:
        if runs >= RUN_LIMIT + 12:
            raise SimulationError(f"{point.name}: {runs} runs leave {low * 1e12:.4g} to {high * 1e12:.4g} ps")
        middle = (low + high) / 2
        if works_at(point, middle):
            high = middle
        else:
            low = middle
        runs += 1
    return high


def searches(requests):
    """search for each (point, centre), references first so that no two threads run the same one."""
    with ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(reference_delay, [point for point, _ in requests if point.timed is not None]))
        return list(pool.map(lambda request: search(*request), requests))


# WRITTEN TABLES
def written_at(path, point):
    """The point's table read at its slews as a timing tool reads it, in seconds."""
    library = reader.read(path)
    unit = TIME_UNITS.get(library.attributes.get("time_unit", ""))
    if unit is None:
        raise LookupError(f"{path}: time_unit is none of {', '.join(TIME_UNITS)}")
    cells = [cell for cell in library.children("cell") if cell.name == point.cell]
    if len(cells) != 1:
        raise LookupError(f"{path}: {len(cells)} cells named {point.cell}")
    groups = [timing for pin in cells[0].children("pin") if pin.name == point.pin
              for timing in pin.children("timing") if timing.attributes.get("timing_type") == point.timing_type
              and timing.attributes.get("related_pin") == point.related]
    if len(groups) != 1:
        raise LookupError(f"{path}: {len(groups)} {point.timing_type} groups of {point.pin} on {point.related}")
    tables = groups[0].children(f"{point.edge}_constraint")
    if len(tables) != 1:
        raise LookupError(f"{path}: {len(tables)} {point.edge}_constraint tables in that group")
    constrained, related = reader.table_indices(tables[0], reader.templates_of(library))
    values = reader.table_values(tables[0])
    if constrained is None or related is None or len(values) != len(constrained) \
            or any(len(row) != len(related) for row in values):
        raise LookupError(f"{path}: the {point.edge}_constraint table does not fill its indices")
    for axis, slew in ((constrained, point.constrained), (related, point.related_slew)):
        if not axis[0] * unit - SNAP <= slew <= axis[-1] * unit + SNAP:
            raise LookupError(f"{path}: {slew * 1e12:.4g} ps lies outside the index of {point.name}")
    return unit * interpolate(library, tables[0], point.constrained / unit, point.related_slew / unit)
