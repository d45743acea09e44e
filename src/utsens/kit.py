import functools
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from utsens.liberty import reader
from utsens.liberty.reader import Group, LibertyError

KIT = "ihp-sg13g2"

TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    models_section: str
    vdd: float
    temp: float
    liberty_stem: str


CORNERS = {"tt": Corner("tt", "mos_tt", 1.2, 25.0, "sg13g2_stdcell_typ_1p20V_25C")}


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


# UNITS

_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit_value(text: str, base: str) -> float:
    match = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([a-zA-Z]*)\s*", text)
    if match is None or not match.group(2).lower().endswith(base.lower()):
        raise KitError(f"unit {text!r} is not a multiple of {base}")
    prefix = match.group(2)[: len(match.group(2)) - len(base)]
    if prefix not in _PREFIXES:
        raise KitError(f"unit {text!r} has an unknown prefix {prefix!r}")
    return float(match.group(1)) * _PREFIXES[prefix]


# HEADER

@dataclass(frozen=True)
class Header:
    library: str
    time_unit: float
    capacitance_unit: float
    voltage_unit: float
    attributes: dict[str, str]
    operating_conditions: tuple[str, dict[str, str]]
    input_threshold_rise: float
    input_threshold_fall: float
    output_threshold_rise: float
    output_threshold_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float


_PERCENT_FIELDS = {
    "input_threshold_rise": "input_threshold_pct_rise",
    "input_threshold_fall": "input_threshold_pct_fall",
    "output_threshold_rise": "output_threshold_pct_rise",
    "output_threshold_fall": "output_threshold_pct_fall",
    "slew_lower_rise": "slew_lower_threshold_pct_rise",
    "slew_upper_rise": "slew_upper_threshold_pct_rise",
    "slew_lower_fall": "slew_lower_threshold_pct_fall",
    "slew_upper_fall": "slew_upper_threshold_pct_fall",
}


def _library_attributes(library: Group) -> dict[str, str]:
    # Complex attributes join as comma lists. A repeated one (define) has no single value and is left out
    placed = [(library.attribute_positions[key], key, value) for key, value in library.attributes.items()]
    names = [name for name, _, _ in library.complex]
    for name, args, position in library.complex:
        if names.count(name) == 1:
            placed.append((position, name, ",".join(args)))
    return {key: value for _, key, value in sorted(placed)}


def _header(library: Group) -> Header:
    attributes = _library_attributes(library)

    def required(key: str) -> str:
        if key not in attributes:
            raise KitError(f"{library.where()}: library header has no {key}")
        return attributes[key]

    def percent(key: str) -> float:
        value = reader.number(required(key), library, key)
        if not 0.0 <= value <= 100.0:
            raise KitError(f"{library.where()}: {key} is {value}, not a percentage")
        return value

    derate = reader.number(required("slew_derate_from_library"), library, "slew_derate_from_library")
    if not 0.0 < derate <= 1.0:
        raise KitError(f"{library.where()}: slew_derate_from_library is {derate}, outside (0, 1]")

    conditions = library.children("operating_conditions")
    default_name = attributes.get("default_operating_conditions")
    if default_name is not None:
        conditions = [group for group in conditions if group.name == default_name]
    if not conditions:
        raise KitError(f"{library.where()}: no operating_conditions "
                       f"{default_name or ''}".rstrip())

    try:
        units = dict(
            time_unit=unit_value(required("time_unit"), "s"),
            capacitance_unit=unit_value(required("capacitive_load_unit").replace(",", ""), "f"),
            voltage_unit=unit_value(required("voltage_unit"), "V"),
        )
    except KitError as error:
        raise KitError(f"{library.where()}: {error}") from None

    header = Header(
        library=library.name,
        attributes=attributes,
        operating_conditions=(conditions[0].name, dict(conditions[0].attributes)),
        slew_derate=derate,
        **units,
        **{name: percent(key) for name, key in _PERCENT_FIELDS.items()},
    )
    if header.slew_lower_rise >= header.slew_upper_rise or header.slew_lower_fall >= header.slew_upper_fall:
        raise KitError(f"{library.where()}: slew thresholds are not ordered")
    return header


# CELLS

@dataclass(frozen=True)
class KitArc:
    related_pin: str
    output: str
    sense: str
    when: str | None
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    tables: dict[str, tuple[tuple[float, ...], ...]]


@dataclass(frozen=True)
class KitCell:
    name: str
    area: float
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict[str, str]
    arcs: tuple[KitArc, ...]

    def default_arcs(self) -> set[tuple[str, str, str]]:
        return {(arc.related_pin, arc.output, arc.sense) for arc in self.arcs if arc.when is None}

    def whens(self) -> dict[tuple[str, str], list[str]]:
        found: dict[tuple[str, str], list[str]] = {}
        for arc in self.arcs:
            if arc.when is not None:
                found.setdefault((arc.related_pin, arc.output), []).append(arc.when)
        return found

    def indices(self, output: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
        grids = {(arc.index_1, arc.index_2) for arc in self.arcs if arc.output == output}
        if not grids:
            raise KitError(f"{self.name}: no timing tables on output {output}")
        if len(grids) > 1:
            raise KitError(f"{self.name}: tables on output {output} use {len(grids)} different grids")
        return grids.pop()


def _arc(timing: Group, output: str, cell: str, templates: dict[str, Group], header: Header) -> KitArc:
    where = f"{timing.where()}: {cell} pin {output}"
    related = timing.attributes.get("related_pin")
    sense = timing.attributes.get("timing_sense")
    if related is None or sense is None:
        raise KitError(f"{where}: combinational timing without related_pin or timing_sense")

    tables: dict[str, tuple[tuple[float, ...], ...]] = {}
    grid: tuple[tuple[float, ...], tuple[float, ...]] | None = None
    for table in timing.groups:
        if table.kind not in TABLE_NAMES:
            continue
        template = templates.get(table.name)
        if template is None:
            raise KitError(f"{table.where()}: {cell} {table.kind} uses unknown template {table.name!r}")
        variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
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
        # The tri-state cells index rise and fall on different loads, which one KitArc cannot hold
        if grid is None:
            grid = (slews, loads)
            first = table.kind
        elif grid != (slews, loads):
            raise KitError(f"{table.where()}: {cell} {table.kind} from {related} has other indices "
                           f"than {first} of the same timing group")
        tables[table.kind] = tuple(tuple(value * header.time_unit for value in row) for row in values)
    if grid is None:
        raise KitError(f"{where}: timing from {related} has no delay tables")

    return KitArc(
        related_pin=related,
        output=output,
        sense=sense,
        when=timing.attributes.get("when"),
        index_1=tuple(value * header.time_unit for value in grid[0]),
        index_2=tuple(value * header.capacitance_unit for value in grid[1]),
        tables=tables,
    )


def _cell(group: Group, templates: dict[str, Group], header: Header) -> KitCell:
    if "area" not in group.attributes:
        raise KitError(f"{group.where()}: cell {group.name} has no area")
    area = reader.number(group.attributes["area"], group, "area")

    inputs: list[str] = []
    outputs: list[str] = []
    functions: dict[str, str] = {}
    arcs: list[KitArc] = []
    for pin in group.children("pin"):
        direction = pin.attributes.get("direction")
        if direction == "input":
            inputs.append(pin.name)
        elif direction == "output":
            outputs.append(pin.name)
            if "function" in pin.attributes:
                functions[pin.name] = pin.attributes["function"]
        else:
            continue

        # Only combinational arcs; three-state and sequential timing groups are skipped
        for timing in pin.children("timing"):
            if timing.attributes.get("timing_type", "combinational") != "combinational":
                continue
            if direction != "output":
                raise KitError(f"{timing.where()}: combinational timing on input pin {pin.name}")
            arcs.append(_arc(timing, pin.name, group.name, templates, header))

    return KitCell(
        name=group.name,
        area=area,
        inputs=tuple(inputs),
        outputs=tuple(outputs),
        functions=functions,
        arcs=tuple(arcs),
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
            header = _header(library)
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
