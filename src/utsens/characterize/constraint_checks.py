import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..discovery import logic, netlist, storage
from ..errors import UtsensError
from ..files import unwritable
from ..liberty.header import CONSTRAINT_TYPES
from .constraints import drive, interpolated_half, judged_steps, read_table, resolution, search_steps
from .refinement import ARC_BOUND, excess, intervals, midpoint
from .runs import open_pool
from .timing import Measurer, render_circuit

SNAP = 0.1e-12          # a named slew this near an index value is that value
PHASE = "constraint checks"
PULSE = "min_pulse_width"
POINT_KEYS = {"name", "cell", "corner", "timing_type", "pin", "related", "edge", "constrained_ps", "related_ps",
              "stores", "why"}
OPTIONAL_KEYS = {"related_ps", "stores"}
HEADER_FIELDS = ("input_threshold_rise", "input_threshold_fall", "output_threshold_rise", "output_threshold_fall",
                 "slew_lower_rise", "slew_upper_rise", "slew_lower_fall", "slew_upper_fall", "slew_derate")

# ROW KINDS
BETWEEN = "between"     # the middle of a grid cell, widest over the states, both directions
STATE = "state"         # one state of a pulse width at a grid point, one-sided
NAMED = "named"         # a point of the cases file
TABLE = "table"         # a derived table that the library leaves out

PASS, MISS, NOT_RUN = "pass", "miss", "not run"


class ConstraintCheckError(UtsensError):
    pass


# WRITTEN TABLES

@dataclass
class WrittenTable:
    cell: str
    timing_type: str
    pin: str
    related: str
    edge: str
    constrained: tuple[float, ...]
    related_slews: tuple[float, ...]     # empty for a pulse width
    values: tuple                        # values[constrained][related], one column for a pulse width
    cases: tuple = ()                    # the protected states, the derived case first

    @property
    def key(self):
        return self.cell, self.timing_type, self.pin, self.related, self.edge

    @property
    def pulse(self):
        return not self.related_slews

    @property
    def histories(self):
        """Whether the cases are one state reached through several histories."""
        return not self.pulse and storage.through_histories(self.cases)

    @property
    def first(self):
        return self.slews(self.constrained[0], self.related_slews[0] if self.related_slews else None)

    def slews(self, constrained, related=None):
        return (constrained, constrained) if self.pulse else (constrained, related)

    def written(self, slews):
        return read_table(self.constrained, self.related_slews, self.values, *slews)

    def label(self):
        return f"{self.timing_type} {self.pin} on {self.related} {self.edge}_constraint"

    def grid_points(self):
        if self.pulse:
            return [self.slews(slew) for slew in self.constrained]
        return [(c, r) for c in self.constrained for r in self.related_slews]

    def cell_centres(self):
        """The middle of every grid cell, or of every interval of a pulse width."""
        if self.pulse:
            return [self.slews(midpoint(*interval)) for interval in intervals(self.constrained)]
        return [(midpoint(*low_high), midpoint(*other)) for low_high in intervals(self.constrained)
                for other in intervals(self.related_slews)]


def read_library(path, corner):
    """The written library, its cells and their constraint tables by cell, in the order written.
    A library at another supply or temperature than the corner, or with no constraint table at
    all, fails."""
    path = Path(path)
    try:
        library = kit.KitLibrary.read(path)
        cells = {name: library.cell(name) for name in library.cell_names}
    except kit.KitError as error:
        raise ConstraintCheckError(str(error)) from None
    for key, wanted in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        text = library.header.attributes.get(key)
        try:
            value = float(text)
        except (TypeError, ValueError):
            value = math.nan
        if not abs(value - wanted) <= 1e-9:
            raise ConstraintCheckError(f"{path}: {key} {text} is not the {wanted:g} of corner {corner.name}")

    tables = {}
    for name, cell in cells.items():
        for group in cell.constraint_tables:
            for edge, (constrained, related) in group.grids.items():
                table = WrittenTable(name, group.timing_type, group.pin, group.related_pin, edge, constrained,
                                     related, group.tables[edge])
                if any(other.key == table.key for other in tables.get(name, [])):
                    raise ConstraintCheckError(f"{path}: {name} writes two {table.label()} tables")
                tables.setdefault(name, []).append(table)
    if not tables:
        raise ConstraintCheckError(f"{path}: no cell has a constraint table")
    return library, cells, tables


# NAMED POINTS

@dataclass(frozen=True)
class NamedPoint:
    name: str
    cell: str
    corner: str
    timing_type: str
    pin: str
    related: str
    edge: str
    constrained: float          # s
    related_slew: float | None  # s, None for a pulse width
    stores: int | None
    why: str

    @property
    def key(self):
        return self.cell, self.timing_type, self.pin, self.related, self.edge

    def label(self):
        return f"{self.timing_type} {self.pin} on {self.related} {self.edge}_constraint"


def _slew(entry, key, where):
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ConstraintCheckError(f"{where}: {key} {value!r} is not a positive number of ps")
    return value * 1e-12


def read_points(path):
    """The [[point]] rows of a cases file, each with name, cell, corner, timing_type, pin, related,
    edge, constrained_ps, related_ps (not for a pulse width), an optional stores and why."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError) as error:
        raise ConstraintCheckError(f"{path}: cannot read the cases ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise ConstraintCheckError(f"{path}: not TOML ({error})") from None
    if set(data) != {"point"} or not isinstance(data["point"], list) or not data["point"]:
        raise ConstraintCheckError(f"{path}: holds [[point]] entries only, at least one")

    points = []
    for index, entry in enumerate(data["point"], 1):
        where = f"{path}: point {index}"
        if not isinstance(entry, dict):
            raise ConstraintCheckError(f"{where}: not a table")
        unknown = sorted(set(entry) - POINT_KEYS)
        if unknown:
            raise ConstraintCheckError(f"{where}: unknown key {', '.join(unknown)}")
        pulse = entry.get("timing_type") == PULSE
        needed = POINT_KEYS - OPTIONAL_KEYS | (set() if pulse else {"related_ps"})
        missing = sorted(needed - set(entry))
        if missing:
            raise ConstraintCheckError(f"{where}: no {', '.join(missing)}")
        if pulse and "related_ps" in entry:
            raise ConstraintCheckError(f"{where}: a pulse width has one slew, so no related_ps")
        texts = {key: entry[key] for key in ("name", "cell", "corner", "timing_type", "pin", "related", "edge", "why")}
        wrong = [key for key, value in texts.items() if not isinstance(value, str) or not value.strip()]
        if wrong:
            raise ConstraintCheckError(f"{where}: {', '.join(wrong)} must be text")
        where = f"{where} ({texts['name']})"
        if texts["name"] in {point.name for point in points}:
            raise ConstraintCheckError(f"{where}: the name repeats")
        if texts["corner"] not in kit.CORNERS:
            raise ConstraintCheckError(f"{where}: corner {texts['corner']!r} is not in the corner table "
                                       f"({', '.join(kit.CORNERS)})")
        if texts["timing_type"] not in CONSTRAINT_TYPES:
            raise ConstraintCheckError(f"{where}: timing_type {texts['timing_type']!r} is no constraint")
        if texts["edge"] not in kit.EDGES:
            raise ConstraintCheckError(f"{where}: edge {texts['edge']!r} is neither rise nor fall")
        if pulse and texts["related"] != texts["pin"]:
            raise ConstraintCheckError(f"{where}: a pulse width is related to its own pin")
        stores = entry.get("stores")
        if stores is not None and (isinstance(stores, bool) or stores not in (0, 1)):
            raise ConstraintCheckError(f"{where}: stores {stores!r} is neither 0 nor 1")
        points.append(NamedPoint(texts["name"], texts["cell"], texts["corner"], texts["timing_type"], texts["pin"],
                                 texts["related"], texts["edge"], _slew(entry, "constrained_ps", where),
                                 None if pulse else _slew(entry, "related_ps", where), stores, texts["why"]))
    return points


def snapped(value, axis):
    """The index value within SNAP of value, or value itself."""
    near = [point for point in axis if abs(point - value) <= SNAP]
    return near[0] if near else value


# ROWS

def point_text(slews, pulse=False):
    return "(" + ", ".join(f"{slew * 1e12:.4g}" for slew in slews[:1 if pulse else 2]) + " ps)"


@dataclass(frozen=True)
class Row:
    kind: str
    cell: str
    table: str                  # timing_type, pin, related pin and edge
    slews: tuple                # (constrained, related), s; a pulse's are its own slew twice
    written: float | None
    searched: float | None
    verdict: str
    share: float | None = None  # of the bound
    name: str = ""
    state: int | None = None    # for a state's own row, with the level it stores
    level: int | None = None
    note: str = ""
    pulse: bool = False

    @property
    def error(self):
        return None if self.written is None or self.searched is None else self.written - self.searched

    def point(self):
        return point_text(self.slews, self.pulse) if self.slews else ""

    def subject(self):
        parts = [self.name] if self.name else []
        if self.state is not None:
            parts.append(f"state {self.state} stores {self.level}")
        return ", ".join(parts)


def two_sided(kind, table, slews, searched, name=""):
    written = table.written(slews)
    error = written - searched
    verdict = PASS if ARC_BOUND.allows(error, searched) else MISS
    return Row(kind, table.cell, table.label(), slews, written, searched, verdict,
               excess(error, searched, ARC_BOUND), name, pulse=table.pulse)


def one_sided(kind, table, slews, searched, state, name=""):
    """A written width wider than the state's is safe; a shorter one may miss by the bound."""
    written = table.written(slews)
    short = min(written - searched, 0.0)
    verdict = PASS if ARC_BOUND.allows(short, searched) else MISS
    return Row(kind, table.cell, table.label(), slews, written, searched, verdict,
               excess(short, searched, ARC_BOUND), name, state, table.cases[state].level, pulse=table.pulse)


def not_run(kind, cell, label, slews, note, name="", pulse=False):
    return Row(kind, cell, label, slews, None, None, NOT_RUN, name=name, note=note, pulse=pulse)


# PLAN

@dataclass(frozen=True)
class Check:
    kind: str
    table: WrittenTable
    slews: tuple
    states: tuple               # indices into the table's cases
    one_sided: bool
    name: str = ""


def check_rows(check, searched):
    """The rows of a check from its states' searched values (state -> s): one for the widest of
    them, or one for each state of a one-sided check."""
    if check.one_sided:
        return [one_sided(check.kind, check.table, check.slews, value, state, check.name)
                for state, value in searched.items()]
    return [two_sided(check.kind, check.table, check.slews, max(searched.values()), check.name)]


@dataclass
class CellPlan:
    cell: str
    subckt: object
    logic: object
    load: float
    tables: list
    checks: list


def table_checks(table):
    states = tuple(range(len(table.cases)))
    checks = [Check(BETWEEN, table, slews, states, False) for slews in table.cell_centres()]
    if table.pulse:
        checks += [Check(STATE, table, slews, states, True) for slews in table.grid_points()]
    return checks


def named_check(point, table, where):
    """The named point's check on its table: its slews on the table's index where they lie within
    SNAP of an index value, and the states that store its level when it gives stores."""
    constrained = snapped(point.constrained, table.constrained)
    slews = table.slews(constrained, None if table.pulse else snapped(point.related_slew, table.related_slews))
    axes = (table.constrained, table.constrained if table.pulse else table.related_slews)
    if any(not axis[0] <= slew <= axis[-1] for slew, axis in zip(slews, axes)):
        raise ConstraintCheckError(f"{where}: ({', '.join(f'{slew * 1e12:.4g}' for slew in slews)} ps) lies outside "
                                   f"the index of the written {table.label()} table")
    if point.stores is None or table.histories:
        if point.stores not in (None, table.cases[0].level):
            raise ConstraintCheckError(f"{where}: {point.cell} {point.label()} stores {table.cases[0].level}, "
                                       f"not {point.stores}")
        return Check(NAMED, table, slews, tuple(range(len(table.cases))), False, point.name)
    states = tuple(k for k, case in enumerate(table.cases) if case.level == point.stores)
    if not states:
        raise ConstraintCheckError(f"{where}: no state that {point.cell} {point.label()} protects stores "
                                   f"{point.stores}")
    return Check(NAMED, table, slews, states, True, point.name)


def plan_checks(library_path, corner_name, points):
    """Every check of the written library at the corner, each table's cases derived from the kit
    netlist as utsens liberty derives them, before any run. Returns the cells' plans and the
    rows that will not run: the named points of another corner or cell, and the derived tables
    that the library leaves out."""
    corner = kit.CORNERS[corner_name]
    library, cells, tables = read_library(library_path, corner)
    kit_library = kit.KitLibrary.read(kit.liberty_path(corner))
    for field in HEADER_FIELDS:
        if getattr(library.header, field) != getattr(kit_library.header, field):
            raise ConstraintCheckError(f"{library_path}: {field} differs from the kit Liberty's, so the written "
                                       "tables are not on the kit's thresholds")
    subckts = netlist.parse(kit.spice_netlist())

    plans, skipped = {}, []
    for name in cells:
        if name not in tables and not cells[name].storage:
            continue
        absent = [where for where, names in (("the kit SPICE netlist", subckts), ("the kit Liberty",
                                                                                 kit_library.cell_names))
                  if name not in names]
        if absent:
            raise ConstraintCheckError(f"{library_path}: {name} is not in {' or '.join(absent)}")
        try:
            kit_cell = kit_library.cell(name)
            subckt = netlist.in_pin_order(subckts[name], kit_cell.inputs, kit_cell.outputs)
            derived = logic.analyse(subckt)
            load = kit_cell.indices(derived.outputs[0], "rise")[1][0]
        except (kit.KitError, logic.LogicError, netlist.NetlistError) as error:
            raise ConstraintCheckError(f"{name}: {error}") from None
        if derived.storage is None:
            raise ConstraintCheckError(f"{library_path}: {name} has constraint tables, but its netlist stores nothing")

        written = tables.get(name, [])
        for table in written:
            found = [case for case in derived.constraint_cases
                     if case.key == (table.pin, table.related, table.timing_type) and case.edge == table.edge]
            if not found:
                raise ConstraintCheckError(f"{library_path}: {name} writes a {table.label()} table that the "
                                           "netlist does not derive")
            table.cases = tuple(storage.protected_states(subckt, derived.storage, found[0]))
        keys = {(table.pin, table.related, table.timing_type, table.edge) for table in written}
        for case in derived.constraint_cases:
            if (*case.key, case.edge) not in keys:
                label = f"{case.timing_type} {case.pin} on {case.related} {case.edge}_constraint"
                skipped.append(not_run(TABLE, name, label, (), "the library leaves this table out"))
        plans[name] = CellPlan(name, subckt, derived, load, written,
                               [check for table in written for check in table_checks(table)])

    by_key = {table.key: table for written in tables.values() for table in written}
    for index, point in enumerate(points, 1):
        where = f"named point {index} ({point.name})"
        pulse = point.related_slew is None
        slews = (point.constrained, point.constrained if pulse else point.related_slew)
        if point.corner != corner_name:
            skipped.append(not_run(NAMED, point.cell, point.label(), slews, f"corner {point.corner}, and the "
                                   f"library is checked at {corner_name}", point.name, pulse))
            continue
        if point.cell not in cells:
            skipped.append(not_run(NAMED, point.cell, point.label(), slews, f"{point.cell} is not in {library_path}",
                                   point.name, pulse))
            continue
        if point.key not in by_key:
            raise ConstraintCheckError(f"{where}: {library_path} writes no {point.label()} table of {point.cell}")
        plans[point.cell].checks.append(named_check(point, by_key[point.key], where))
    return list(plans.values()), skipped, kit_library.header


# RUNS

def search_cell(pool, plan, header, corner):
    """Every check of one cell, the tables' searches side by side in one pool batch a step, each
    bracket centred on the written value with interpolated_half. A middle of a grid cell is
    neither a grid point nor a probe of the refinement, so those runs are the bench's own.

    A table of one state reached through several histories searches every history at its first
    check, and the latest leads: the lead is searched at every other check and each other history
    runs there once, one resolution past the lead's value. A history that does not work there is
    searched as well, and the row takes the widest of those searched.
    Returns the rows in the order of the checks and the runs taken."""
    measurer = Measurer(plan.cell, header, corner, render_circuit(plan.cell, plan.subckt, corner), plan.subckt)
    tables = range(len(plan.tables))
    wanted = [{} for _ in tables]
    for check in plan.checks:
        wanted[_index(plan.tables, check.table)].setdefault(check.slews, check.states)
    firsts = {k: next(iter(wanted[k])) for k in tables if plan.tables[k].histories and wanted[k]}
    references = {k: {} for k in tables}

    # every history at each history table's first check
    searched = _searches(pool, measurer, plan, references, {k: [(state, slews) for slews in (firsts[k],)
                                                    for state in wanted[k][slews]] for k in firsts})
    leads = {k: max(wanted[k][firsts[k]], key=lambda state: (searched[k][(state, firsts[k])], -state))
             for k in firsts}

    # the lead of each history table, every state of the others
    found = _searches(pool, measurer, plan, references, {
        k: [(state, slews) for slews, states in wanted[k].items() for state in states
            if (k not in leads or state == leads[k]) and (state, slews) not in searched[k]] for k in tables})
    for k in tables:
        found[k].update(searched[k])

    # each other history one resolution past the lead's value, searched where it does not work there
    runs = {k: [(state, slews, found[k][(leads[k], slews)] + resolution(found[k][(leads[k], slews)]))
                for slews, states in wanted[k].items() for state in states
                if state != leads[k] and (state, slews) not in found[k]] for k in leads}
    active = [k for k in leads if runs[k]]
    generators = [judged_steps(measurer, plan.tables[k].cases, runs[k], references[k], plan.tables[k].first)
                  for k in active]
    later = {k: [] for k in tables}
    for k, works in zip(active, drive(pool, measurer, generators, plan.load, PHASE)):
        later[k] = [(state, slews) for (state, slews, _), ok in zip(runs[k], works) if not ok]
    searched_later = _searches(pool, measurer, plan, references, later,
                               centre=lambda k, slews: found[k][(leads[k], slews)])
    for k, values in searched_later.items():
        found[k].update(values)

    rows = []
    for check in plan.checks:
        values = found[_index(plan.tables, check.table)]
        rows += check_rows(check, {state: values[(state, check.slews)] for state in check.states
                                   if (state, check.slews) in values})
    return rows, measurer.runs


def _searches(pool, measurer, plan, references, wanted, centre=None):
    """The searched value of each (state, slews) that wanted gives a table (by index), each bracket
    centred on the written value, or on centre(table, slews) where it is given, with
    interpolated_half. references keeps each table's long-offset delays from pass to pass.
    Returns {table: {(state, slews): seconds}}, and a failed search raises."""
    found = {k: {} for k in range(len(plan.tables))}
    asks = {}
    for k, points in wanted.items():
        table = plan.tables[k]
        for state, slews in points:
            middle = table.written(slews) if centre is None else centre(k, slews)
            asks.setdefault(k, {}).setdefault((state, slews), (state, slews, middle, interpolated_half(middle)))
    active = [k for k in asks if asks[k]]
    generators = [search_steps(measurer, plan.tables[k].cases, list(asks[k].values()), references[k],
                               plan.tables[k].first)
                  for k in active]
    for k, searches in zip(active, drive(pool, measurer, generators, plan.load, PHASE)):
        table = plan.tables[k]
        failed = [(key, search.error) for key, search in searches.items() if search.error is not None]
        if failed:
            (state, slews), error = failed[0]
            raise ConstraintCheckError(f"{table.cell} {table.label()}: the search of state {state} at "
                                       f"{point_text(slews, table.pulse)} failed: {error} (first of {len(failed)})")
        found[k] = {key: search.value for key, search in searches.items()}
    return found


def _index(tables, table):
    return next(k for k, other in enumerate(tables) if other is table)


def check_library(library_path, corner_name, cases_path, jobs, cache, run_dir, show=print):
    """The written constraint and pulse-width tables of the library against the constraint
    search run directly: the middle of every grid cell, every protected state of a pulse width
    at every grid point, and the named points of the cases file. Returns the rows, those that
    did not run included."""
    corner = kit.CORNERS[corner_name]
    points = read_points(cases_path)
    plans, skipped, header = plan_checks(library_path, corner_name, points)

    rows = []
    with open_pool(jobs, cache, run_dir, progress="ngspice runs") as pool:
        for plan in plans:
            found, runs = search_cell(pool, plan, header, corner)
            show(f"{plan.cell}: {len(plan.tables)} tables, {len(found)} rows, {runs} runs")
            rows += found
        show(f"runs: {pool.simulated} simulated in ngspice, {pool.cached} taken from the cache")

    # the named points in the order of the cases file, then the tables left out
    order = {point.name: index for index, point in enumerate(points)}
    named = sorted((row for row in rows + skipped if row.kind == NAMED), key=lambda row: order[row.name])
    return [row for row in rows if row.kind != NAMED] + named + [row for row in skipped if row.kind == TABLE]


# OUTPUT

def row_line(row):
    subject = f" [{row.subject()}]" if row.subject() else ""
    head = f"{row.verdict.upper()} {row.kind} {row.cell} {row.table}{subject}"
    if row.verdict == NOT_RUN:
        return f"{head}{' at ' + row.point() if row.slews else ''}: {row.note}"
    return (f"{head} at {row.point()}: written {row.written * 1e12:.2f} ps, searched {row.searched * 1e12:.2f} ps, "
            f"error {row.error * 1e12:+.2f} ps, {row.share:.2f} of the bound")


def worst(rows):
    checked = [row for row in rows if row.share is not None]
    return max(checked, key=lambda row: row.share) if checked else None


def summary(rows):
    counts = {verdict: sum(row.verdict == verdict for row in rows) for verdict in (PASS, MISS, NOT_RUN)}
    text = (f"{len(rows)} rows: {counts[PASS]} pass, {counts[MISS]} miss, {counts[NOT_RUN]} not run; bound "
            f"{ARC_BOUND.percent:g}% or {ARC_BOUND.seconds * 1e12:g} ps")
    top = worst(rows)
    if top is not None:
        text += f"; worst {top.share:.2f} of the bound ({top.kind} {top.cell} {top.table} at {top.point()})"
    return text


def report_text(rows, library, corner, command, commit):
    lines = ["# Constraint checks", "",
             f"Written by `{command}` at commit {commit}, on `{library}` at corner {corner}.", "",
             "Each row runs the constraint search of `utsens liberty` directly, its bracket centred on the "
             "written value with a half width of two resolutions of the search (1% of the value, at least 0.1 ps), "
             "and at least 1 ps. The error is the written value, read "
             "bilinearly between grid points, less the searched one, and the bound is 5% of the searched value "
             "or 2 ps, whichever is larger. A row between grid points takes the widest of the states that its "
             "table protects and is held to the bound in both directions. A state's own row of a pulse width "
             "fails only when the written width is short of the state's.", "",
             summary(rows), "",
             "| kind | cell | table | point | written | searched | error | share of the bound | verdict |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        table = row.table + (f" ({row.subject()})" if row.subject() else "")
        if row.verdict == NOT_RUN:
            lines.append(f"| {row.kind} | {row.cell} | {table} | {row.point()} | | | | | not run: {row.note} |")
            continue
        lines.append(f"| {row.kind} | {row.cell} | {table} | {row.point()} | {row.written * 1e12:.2f} ps "
                     f"| {row.searched * 1e12:.2f} ps | {row.error * 1e12:+.2f} ps | {row.share:.2f} | {row.verdict} |")
    return "\n".join(lines) + "\n"


def write_report(rows, path, library, corner, command, commit):
    path = Path(path)
    place = unwritable(path)
    if place:
        raise ConstraintCheckError(place)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report_text(rows, library, corner, command, commit), encoding="utf-8")
    return path
