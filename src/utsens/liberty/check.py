from pathlib import Path

from . import reader
from .header import SEQUENTIAL_TYPES, TABLE_NAMES
from .reader import Group
from .writer import LOGICAL_EFFORT, PARASITIC_DELAY, TAU_PS

Grid = tuple[tuple[float, ...], tuple[float, ...]]
Values = tuple[tuple[float, ...], ...]


def _table(timing: Group, kind: str, templates: dict[str, Group]) -> tuple[Grid, Values] | str:
    tables = timing.children(kind)
    if len(tables) != 1:
        return f"has {len(tables)} {kind} tables"
    slews, loads = reader.table_indices(tables[0], templates)
    if slews is None or loads is None:
        return f"{kind} has no index_1 or index_2"
    values = reader.table_values(tables[0])
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        return f"{kind} values do not fill its {len(slews)}x{len(loads)} indices"
    return (slews, loads), values




def _table_problems(label: str, kind: str, default: Group, twins: list[Group],
                    templates: dict[str, Group], one_edge: bool = False) -> list[str]:
    if one_edge:
        # Each state of an edge, clear or preset arc gives one output edge, so a when group holds
        # the tables of its own edge and the default those of every edge some state gives
        twins = [twin for twin in twins if twin.children(kind)]
        if not twins and not default.children(kind):
            return []
        if not twins:
            return [f"{label}: default arc has {kind}, which no when arc gives"]
    found = _table(default, kind, templates)
    if isinstance(found, str):
        return [f"{label}: default arc {found}"]
    grid, default_values = found

    problems = []
    twin_values = []
    for twin in twins:
        twin_found = _table(twin, kind, templates)
        name = f"{label} when {twin.attributes['when']}"
        if isinstance(twin_found, str):
            problems.append(f"{name}: {twin_found}")
        elif twin_found[0] != grid:
            problems.append(f"{name}: {kind} indices differ from those of the default arc")
        else:
            twin_values.append(twin_found[1])
    if problems:
        return problems

    # Exact comparison, as both sides come from the same written text
    misses = []
    for i, row in enumerate(default_values):
        for j, value in enumerate(row):
            slowest = max(values[i][j] for values in twin_values)
            if value != slowest:
                misses.append((i, j, value, slowest))
    if not misses:
        return []
    i, j, value, slowest = misses[0]
    return [f"{label}: default {kind} differs from the slowest when arc at {len(misses)} of "
            f"{len(grid[0]) * len(grid[1])} points, first at index_1 {grid[0][i]:g}, "
            f"index_2 {grid[1][j]:g} ({value:g} against {slowest:g})"]


def default_arc_problems(path: Path) -> list[str]:
    return default_arc_report(path)[1]


def default_arc_report(path: Path) -> tuple[int, list[str]]:
    """The number of default arcs with twins that were held to the rule, and the problems."""
    library = reader.read(Path(path))
    templates = reader.templates_of(library)

    checked = 0
    problems = []
    cells = library.children("cell")
    if not cells:
        problems.append(f"{path}: the library holds no cell")
    for cell in cells:
        for pin in cell.children("pin"):
            arcs: dict[tuple[str, str], list[Group]] = {}
            for timing in pin.children("timing"):
                related = timing.attributes.get("related_pin")
                if related is None:
                    problems.append(f"{cell.name} pin {pin.name}: timing group at {timing.where()} "
                                    f"has no related_pin")
                    continue
                kind = timing.attributes.get("timing_type", "combinational")
                arcs.setdefault((related, kind), []).append(timing)

            for (related, kind), timings in arcs.items():
                twins = [timing for timing in timings if "when" in timing.attributes]
                defaults = [timing for timing in timings if "when" not in timing.attributes]
                if not twins:
                    continue
                label = f"{cell.name} {pin.name} from {related}"
                if kind != "combinational":
                    label += f" ({kind})"
                if len(defaults) != 1:
                    problems.append(f"{label}: {len(defaults)} default arcs beside "
                                    f"{len(twins)} when arcs, expected one")
                    continue
                checked += 1
                for table in TABLE_NAMES:
                    problems += _table_problems(label, table, defaults[0], twins, templates, kind in SEQUENTIAL_TYPES)
    return checked, problems


# EFFORT ATTRIBUTES

def written_effort(path: Path) -> tuple[float | None, dict[str, dict[str, tuple[float, float] | None]]]:
    """tau in seconds, or None when the library states none, and each cell's input pins with
    their (g, p), or None for a pin that carries neither. A pin with one of the two is refused."""
    library = reader.read(Path(path))
    tau = None
    if TAU_PS in library.attributes:
        tau = reader.number(library.attributes[TAU_PS], library, TAU_PS) * 1e-12
        if not tau > 0:
            raise library.error(f"{TAU_PS} is {tau * 1e12:g}, not a positive time")
    cells = {}
    for cell in library.children("cell"):
        pins = {}
        for pin in cell.children("pin"):
            if pin.attributes.get("direction") != "input":
                continue
            found = [pin.attributes.get(name) for name in (LOGICAL_EFFORT, PARASITIC_DELAY)]
            if found == [None, None]:
                pins[pin.name] = None
            elif None in found:
                raise pin.error(f"{cell.name} pin {pin.name} has only one of {LOGICAL_EFFORT} and {PARASITIC_DELAY}")
            else:
                pins[pin.name] = (reader.number(found[0], pin, LOGICAL_EFFORT),
                                  reader.number(found[1], pin, PARASITIC_DELAY))
        cells[cell.name] = pins
    if not cells:
        raise library.error(f"{path} holds no cell")
    return tau, cells
