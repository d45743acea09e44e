import functools
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import UsageError, UtsensError
from .liberty import reader
from .liberty.header import (CONSTRAINED_VARIABLE, CONSTRAINT_TYPES, LOAD_VARIABLE, RELATED_VARIABLE,
                             SEQUENTIAL_TYPES, SLEW_VARIABLE, STORAGE_KEYS, TABLE_NAMES, THREE_STATE_TYPES, Header,
                             read_header)
from .liberty.reader import Group, LibertyError

KIT = "ihp-sg13g2"


class KitError(UtsensError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    models_section: str
    vdd: float
    temp: float
    liberty_stem: str


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.2, 25.0, "sg13g2_stdcell_typ_1p20V_25C"),
    "ff": Corner("ff", "mos_ff", 1.32, -40.0, "sg13g2_stdcell_fast_1p32V_m40C"),
    "ss": Corner("ss", "mos_ss", 1.08, 125.0, "sg13g2_stdcell_slow_1p08V_125C"),
}


def corner_list(text):
    """The corners of a --corners option, each from the corner table and named once."""
    names = [name.strip() for name in text.split(",")]
    unknown = [name for name in names if name not in CORNERS]
    if unknown:
        raise UsageError(f"--corners: {', '.join(map(repr, unknown))} not in the corner table "
                         f"({', '.join(CORNERS)})")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise UsageError(f"--corners names {', '.join(repeated)} more than once")
    return names


# KIT FILES

def kit_root() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError(f"PDK_ROOT is not set, so the {KIT} kit cannot be found")
    root = Path(pdk_root) / KIT
    if not root.is_dir():
        raise KitError(f"kit folder {root} does not exist (PDK_ROOT={pdk_root})")
    return root


def _existing(path: Path) -> Path:
    if not path.exists():
        raise KitError(f"kit file {path} does not exist")
    return path


def _stdcell() -> Path:
    return kit_root() / "libs.ref" / "sg13g2_stdcell"


def spice_netlist() -> Path:
    return _existing(_stdcell() / "spice" / "sg13g2_stdcell.spice")


def cdl_netlist() -> Path:
    return _existing(_stdcell() / "cdl" / "sg13g2_stdcell.cdl")


def spiceinit() -> Path:
    return _existing(kit_root() / "libs.tech" / "ngspice" / ".spiceinit")


def models_dir() -> Path:
    return _existing(kit_root() / "libs.tech" / "ngspice" / "models")


def liberty_path(corner: Corner) -> Path:
    return _existing(_stdcell() / "lib" / f"{corner.liberty_stem}.lib")


def lef_path() -> Path:
    return _existing(_stdcell() / "lef" / "sg13g2_stdcell.lef")


# LEF AREA

_MACRO = re.compile(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", re.MULTILINE | re.DOTALL)
_SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


@functools.lru_cache(maxsize=4)
def _lef_sizes(path: Path) -> dict[str, tuple[float, float] | str]:
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot read LEF ({error})") from error

    sizes: dict[str, tuple[float, float] | str] = {}
    for macro in _MACRO.finditer(text):
        found = _SIZE.findall(macro.group(2))
        if len(found) != 1:
            sizes[macro.group(1)] = f"has {len(found)} SIZE statements"
            continue
        try:
            width, height = float(found[0][0]), float(found[0][1])
        except ValueError:
            sizes[macro.group(1)] = f"has a SIZE that is not numeric ({' BY '.join(found[0])})"
            continue
        sizes[macro.group(1)] = (width, height)
    return sizes


def lef_area(cell: str, path: Path | None = None) -> float:
    path = lef_path() if path is None else Path(path)
    size = _lef_sizes(path).get(cell)
    if size is None:
        raise KitError(f"{path}: no MACRO {cell}")
    if isinstance(size, str):
        raise KitError(f"{path}: MACRO {cell} {size}")
    width, height = size
    if not (width > 0 and height > 0 and math.isfinite(width * height)):
        raise KitError(f"{path}: MACRO {cell} has size {width} BY {height}")
    return width * height


# CELLS

EDGE_TABLES = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}
STATE_TYPES = THREE_STATE_TYPES
CONSTRAINT_TABLES = {"rise_constraint": "rise", "fall_constraint": "fall"}


@dataclass(frozen=True)
class KitArc:
    related_pin: str
    output: str
    sense: str
    when: str | None
    grids: dict[str, tuple[tuple[float, ...], tuple[float, ...]]]   # edge -> (slews, loads)
    tables: dict[str, tuple[tuple[float, ...], ...]]
    timing_type: str = "combinational"


@dataclass(frozen=True)
class KitConstraint:
    """A constraint group: each edge of the constrained pin that it times, with its index of the
    constrained pin's slews and of the related pin's (empty for a pulse width), and its values
    in seconds, values[constrained][related]."""
    pin: str
    related_pin: str
    timing_type: str
    grids: dict[str, tuple[tuple[float, ...], tuple[float, ...]]]
    tables: dict[str, tuple[tuple[float, ...], ...]]


@dataclass(frozen=True)
class KitCell:
    name: str
    area: float
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict[str, str]
    arcs: tuple[KitArc, ...]
    three_state: dict[str, str] = field(default_factory=dict)   # output -> the condition that floats it
    storage: dict[str, str] = field(default_factory=dict)       # kind, its names and attributes, as written
    clocks: tuple[str, ...] = ()                                  # inputs with clock : true
    constraints: frozenset = frozenset()                          # (pin, related_pin, timing_type)
    constraint_tables: tuple[KitConstraint, ...] = ()

    def constraint(self, pin: str, related_pin: str, timing_type: str) -> KitConstraint:
        found = [group for group in self.constraint_tables
                 if (group.pin, group.related_pin, group.timing_type) == (pin, related_pin, timing_type)]
        if len(found) != 1:
            raise KitError(f"{self.name}: {len(found)} {timing_type} groups of {pin} on {related_pin}, not one")
        return found[0]

    def default_arcs(self) -> set[tuple[str, str, str]]:
        return {(arc.related_pin, arc.output, arc.sense) for arc in self.arcs
                if arc.when is None and arc.timing_type == "combinational"}

    def state_arcs(self) -> set[tuple[str, str, str, str]]:
        """(pin, output, timing_type, sense) of each three-state enable and disable group."""
        return {(arc.related_pin, arc.output, arc.timing_type, arc.sense) for arc in self.arcs
                if arc.timing_type in STATE_TYPES}

    def sequential_arcs(self) -> set[tuple[str, str, str, str]]:
        """(pin, output, timing_type, sense) of each default edge, clear and preset group."""
        return {(arc.related_pin, arc.output, arc.timing_type, arc.sense) for arc in self.arcs
                if arc.timing_type in SEQUENTIAL_TYPES and arc.when is None}

    def whens(self) -> dict[tuple[str, str], list[str]]:
        found: dict[tuple[str, str], list[str]] = {}
        for arc in self.arcs:
            if arc.when is not None and arc.timing_type == "combinational":
                found.setdefault((arc.related_pin, arc.output), []).append(arc.when)
        return found

    def indices(self, output: str, edge: str | None = None) -> tuple[tuple[float, ...], tuple[float, ...]]:
        """The slews and loads of every table on the output, or of its tables of one edge.
        The three-state cells index rise and fall on different loads, so they need the edge."""
        edges = EDGES if edge is None else (edge,)
        if edge is not None and edge not in EDGES:
            raise KitError(f"{self.name}: edge {edge!r} is not one of {', '.join(EDGES)}")
        grids = {arc.grids[name] for arc in self.arcs if arc.output == output for name in edges
                 if name in arc.grids}
        if not grids:
            raise KitError(f"{self.name}: no {edge + ' ' if edge else ''}timing tables on output {output}")
        if len(grids) > 1:
            raise KitError(f"{self.name}: {edge + ' ' if edge else ''}tables on output {output} use "
                           f"{len(grids)} different grids")
        return grids.pop()


EDGES = ("rise", "fall")


def state_type(timing_type: str) -> str:
    """Liberty's three_state_enable_rise and the like name one edge of the arc, whose tables say
    which; the arc is the same. sg13g2_einvn_2 gives only those."""
    for base in STATE_TYPES:
        if timing_type in (f"{base}_rise", f"{base}_fall"):
            return base
    return timing_type


def template_variables(table: Group, templates: dict[str, Group], cell: str) -> tuple[str | None, str | None]:
    template = templates.get(table.name)
    if template is None:
        raise KitError(f"{table.where()}: {cell} {table.kind} uses unknown template {table.name!r}")
    return template.attributes.get("variable_1"), template.attributes.get("variable_2")


def _arc(timing: Group, output: str, cell: str, templates: dict[str, Group], header: Header) -> KitArc:
    where = f"{timing.where()}: {cell} pin {output}"
    related = timing.attributes.get("related_pin")
    timing_type = state_type(timing.attributes.get("timing_type", "combinational"))
    sense = timing.attributes.get("timing_sense")
    if related is None or sense is None:
        raise KitError(f"{where}: {timing_type} timing without related_pin or timing_sense")

    tables: dict[str, tuple[tuple[float, ...], ...]] = {}
    grids: dict[str, tuple[tuple[float, ...], tuple[float, ...]]] = {}
    first: dict[str, str] = {}
    for table in timing.groups:
        if table.kind not in TABLE_NAMES:
            continue
        variables = template_variables(table, templates, cell)
        if variables != (SLEW_VARIABLE, LOAD_VARIABLE):
            raise KitError(f"{table.where()}: template {table.name} has variables {variables}, "
                           f"expected {SLEW_VARIABLE} and {LOAD_VARIABLE}")
        slews, loads = reader.table_indices(table, templates)
        if slews is None or loads is None:
            raise KitError(f"{table.where()}: {cell} {table.kind} has no index_1 or index_2")
        values = reader.table_values(table)
        if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
            raise KitError(f"{table.where()}: {cell} {table.kind} values do not fill "
                           f"{len(slews)}x{len(loads)}")

        # Each edge has one grid; the three-state cells give rise and fall different loads
        edge = EDGE_TABLES[table.kind]
        grid = (tuple(value * header.time_unit for value in slews),
                tuple(value * header.capacitance_unit for value in loads))
        if edge not in grids:
            grids[edge] = grid
            first[edge] = table.kind
        elif grids[edge] != grid:
            raise KitError(f"{table.where()}: {cell} {table.kind} from {related} has other indices "
                           f"than {first[edge]} of the same timing group")
        tables[table.kind] = tuple(tuple(value * header.time_unit for value in row) for row in values)
    if not grids:
        raise KitError(f"{where}: timing from {related} has no delay tables")

    return KitArc(
        related_pin=related,
        output=output,
        sense=sense,
        when=timing.attributes.get("when"),
        grids=grids,
        tables=tables,
        timing_type=timing_type,
    )


def _constraint(timing: Group, pin: str, cell: str, templates: dict[str, Group], header: Header) -> KitConstraint:
    where = f"{timing.where()}: {cell} pin {pin}"
    related = timing.attributes.get("related_pin")
    timing_type = timing.attributes["timing_type"]
    if related is None:
        raise KitError(f"{where}: {timing_type} timing without related_pin")
    grids: dict[str, tuple[tuple[float, ...], tuple[float, ...]]] = {}
    tables: dict[str, tuple[tuple[float, ...], ...]] = {}
    for table in timing.groups:
        if table.kind not in CONSTRAINT_TABLES:
            continue
        variables = template_variables(table, templates, cell)
        expected = (CONSTRAINED_VARIABLE, None if timing_type == "min_pulse_width" else RELATED_VARIABLE)
        if variables != expected:
            raise KitError(f"{table.where()}: template {table.name} of a {timing_type} table has variables "
                           f"{variables}, expected {expected}")
        constrained, related_slews = reader.table_indices(table, templates)
        if constrained is None or (related_slews is None) != (expected[1] is None):
            raise KitError(f"{table.where()}: {cell} {table.kind} lacks an index of its template's variables")
        values = reader.table_values(table)
        if expected[1] is None:
            # A pulse width is one row over the pin's own slews
            related_slews = ()
            if len(values) != 1 or len(values[0]) != len(constrained):
                raise KitError(f"{table.where()}: {cell} {table.kind} values do not fill 1x{len(constrained)}")
            values = tuple((value,) for value in values[0])
        elif len(values) != len(constrained) or any(len(row) != len(related_slews) for row in values):
            raise KitError(f"{table.where()}: {cell} {table.kind} values do not fill "
                           f"{len(constrained)}x{len(related_slews)}")
        edge = CONSTRAINT_TABLES[table.kind]
        grids[edge] = (tuple(value * header.time_unit for value in constrained),
                       tuple(value * header.time_unit for value in related_slews))
        tables[edge] = tuple(tuple(value * header.time_unit for value in row) for row in values)
    if not grids:
        raise KitError(f"{where}: {timing_type} timing from {related} has no rise_constraint or fall_constraint")
    return KitConstraint(pin, related, timing_type, grids, tables)


def _cell(group: Group, templates: dict[str, Group], header: Header) -> KitCell:
    if "area" not in group.attributes:
        raise KitError(f"{group.where()}: cell {group.name} has no area")
    area = reader.number(group.attributes["area"], group, "area")

    inputs: list[str] = []
    outputs: list[str] = []
    functions: dict[str, str] = {}
    arcs: list[KitArc] = []
    three_state: dict[str, str] = {}
    clocks: list[str] = []
    constraints: set[tuple[str, str, str]] = set()
    constraint_tables: list[KitConstraint] = []
    for pin in group.children("pin"):
        direction = pin.attributes.get("direction")
        if direction == "input":
            inputs.append(pin.name)
        elif direction == "output":
            outputs.append(pin.name)
            if "function" in pin.attributes:
                functions[pin.name] = pin.attributes["function"]
            if "three_state" in pin.attributes:
                three_state[pin.name] = pin.attributes["three_state"]
        else:
            continue

        if pin.attributes.get("clock") == "true":
            clocks.append(pin.name)
        # Delay arcs with their tables; constraints by their pins and type only
        for timing in pin.children("timing"):
            timing_type = state_type(timing.attributes.get("timing_type", "combinational"))
            if timing_type in CONSTRAINT_TYPES:
                constraints.add((pin.name, timing.attributes.get("related_pin"), timing_type))
                constraint_tables.append(_constraint(timing, pin.name, group.name, templates, header))
                continue
            if timing_type != "combinational" and timing_type not in STATE_TYPES + SEQUENTIAL_TYPES:
                raise KitError(f"{timing.where()}: {group.name} pin {pin.name} has timing type {timing_type!r}")
            if direction != "output":
                raise KitError(f"{timing.where()}: {timing_type} timing on input pin {pin.name}")
            arcs.append(_arc(timing, pin.name, group.name, templates, header))

    storage: dict[str, str] = {}
    for kind, (clock_key, data_key) in STORAGE_KEYS.items():
        for found in group.children(kind):
            if storage:
                raise KitError(f"{found.where()}: cell {group.name} has a second storage group")
            storage = {"kind": kind, "names": ",".join(found.args),
                       **{key: value for key, value in found.attributes.items()}}
            for key in (clock_key, data_key):
                if key not in storage:
                    raise KitError(f"{found.where()}: {kind} group of {group.name} has no {key}")

    return KitCell(
        name=group.name,
        area=area,
        inputs=tuple(inputs),
        outputs=tuple(outputs),
        functions=functions,
        arcs=tuple(arcs),
        three_state=three_state,
        storage=storage,
        clocks=tuple(clocks),
        constraints=frozenset(constraints),
        constraint_tables=tuple(constraint_tables),
    )


class KitLibrary:
    def __init__(self, path: Path, library: Group, header: Header):
        self.path = path
        self.header = header
        self._library = library
        self._templates = reader.templates_of(library)
        self._cell_groups = {group.name: group for group in library.children("cell")}
        self._cells: dict[str, KitCell] = {}

    @classmethod
    def read(cls, path: Path) -> "KitLibrary":
        path = Path(path)
        try:
            library = reader.read(path)
            header = read_header(library)
        except LibertyError as error:
            raise KitError(str(error)) from error
        return cls(path, library, header)

    @property
    def revision(self) -> str:
        # "$Revision: 0.1.4 $" and "$Date: ... $", as the kit's version control wrote them
        found = []
        for key in ("revision", "date"):
            text = self._library.attributes.get(key)
            if text is None:
                raise KitError(f"{self.path}: the library has no {key} attribute")
            found.append(text.strip('"').strip("$").split(":", 1)[-1].strip())
        return f"revision {found[0]} of {found[1]}"

    @property
    def cell_names(self) -> tuple[str, ...]:
        return tuple(self._cell_groups)

    def cell(self, name: str) -> KitCell:
        if name not in self._cells:
            group = self._cell_groups.get(name)
            if group is None:
                raise KitError(f"{self.path}: no cell {name}")
            try:
                self._cells[name] = _cell(group, self._templates, self.header)
            except LibertyError as error:
                raise KitError(str(error)) from error
        return self._cells[name]
