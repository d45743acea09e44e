import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .header import (CONSTRAINED_VARIABLE, CONSTRAINT_TYPES, LOAD_VARIABLE, RELATED_VARIABLE, SEQUENTIAL_TYPES,
                     SLEW_VARIABLE, STORAGE_KEYS, TABLE_NAMES, THREE_STATE_TYPES,
                     Header, unit_value)
from .reader import LibertyError

SENSES = ("positive_unate", "negative_unate", "non_unate")
TIMING_TYPES = ("combinational", *THREE_STATE_TYPES, *SEQUENTIAL_TYPES)

_COPIED_KEYS = (
    "time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
    "capacitive_load_unit",
    "input_threshold_pct_fall", "input_threshold_pct_rise",
    "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "slew_derate_from_library",
    "nom_process", "nom_temperature", "nom_voltage",
)
_OPTIONAL_KEYS = {"current_unit", "leakage_power_unit", "pulling_resistance_unit"}

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")


class LibertyWriteError(ValueError):
    pass


# MODEL

@dataclass
class Table:
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    values: list[list[float]]  # values[slew][load]


@dataclass
class TimingGroup:
    related_pin: str
    sense: str
    when: str | None
    sdf_cond: str | None
    cell_rise: Table | None          # a sequential group may time one edge only
    rise_transition: Table | None
    cell_fall: Table | None
    fall_transition: Table | None
    timing_type: str = "combinational"


@dataclass
class ConstraintTable:
    constrained: tuple[float, ...]     # the constrained pin's slews
    related: tuple[float, ...]         # the related pin's, empty for a pulse width
    values: list[list[float]]          # values[constrained][related], one column for a pulse width


@dataclass
class ConstraintGroup:
    related_pin: str
    timing_type: str
    rise_constraint: ConstraintTable | None
    fall_constraint: ConstraintTable | None


@dataclass
class InputPin:
    name: str
    rise_capacitance: float
    fall_capacitance: float
    logical_effort: float | None = None     # g, from the fit of the pin's chain
    parasitic_delay: float | None = None    # p, in units of the library's tau
    clock: bool = False
    constraints: list[ConstraintGroup] = field(default_factory=list)


@dataclass
class OutputPin:
    name: str
    function: str
    max_capacitance: float
    timings: list[TimingGroup]
    three_state: str | None = None          # the condition that floats the output
    rise_capacitance: float | None = None   # a three-state output's, with the driver off
    fall_capacitance: float | None = None


@dataclass
class Storage:
    kind: str                 # ff or latch
    clock: str                # clocked_on or enable
    data: str                 # next_state or data_in
    clear: str | None = None
    preset: str | None = None
    clear_preset_var1: str | None = None
    clear_preset_var2: str | None = None


@dataclass
class CellModel:
    name: str
    area: float
    inputs: list[InputPin]
    outputs: list[OutputPin]
    storage: Storage | None = None


# FORMATTING

def _figure(value: float, scale: float, what: str) -> str:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyWriteError(f"{what}: {value!r} is not a finite number")
    scaled = value / scale
    if not math.isfinite(scaled):
        raise LibertyWriteError(f"{what}: {value!r} overflows in units of {scale}")
    text = f"{scaled:.6g}"
    return "0" if text == "-0" else text


def _index(values: tuple[float, ...], scale: float, what: str) -> str:
    if not values:
        raise LibertyWriteError(f"{what}: empty index")
    texts = [_figure(value, scale, what) for value in values]

    # Close points can merge once rounded, and a reader refuses an index that does not rise
    rounded = [float(text) for text in texts]
    if any(later <= earlier for earlier, later in zip(rounded, rounded[1:])):
        raise LibertyWriteError(f"{what}: index {', '.join(texts)} does not rise strictly")
    return ", ".join(texts)


def _quoted(text: str, what: str) -> str:
    if '"' in text or "\\" in text or "\n" in text:
        raise LibertyWriteError(f"{what}: {text!r} cannot be written as a Liberty string")
    return f'"{text}"'


def plain_name(text: str) -> bool:
    return bool(_NAME.fullmatch(text))


def _name(text: str, what: str) -> str:
    if not plain_name(text):
        raise LibertyWriteError(f"{what}: {text!r} is not a plain name")
    return text


def _attribute_text(value: str) -> str:
    if _NUMBER.fullmatch(value) or _NAME.fullmatch(value):
        return value
    return _quoted(value, "header attribute")


# HEADER
LOGICAL_EFFORT = "utsens_logical_effort"
PARASITIC_DELAY = "utsens_parasitic_delay"
TAU_PS = "utsens_tau_ps"
EFFORT_DEFINES = ((LOGICAL_EFFORT, "pin"), (PARASITIC_DELAY, "pin"), (TAU_PS, "library"))


def _header_lines(header: Header) -> list[str]:
    attributes = header.attributes
    missing = [key for key in _COPIED_KEYS if key not in attributes and key not in _OPTIONAL_KEYS]
    if missing:
        raise LibertyWriteError(f"header of {header.library} lacks {', '.join(missing)}")

    # Figures are scaled by the parsed units, so the copied text must say the same
    try:
        stated = (unit_value(attributes["time_unit"], "s"),
                  unit_value(attributes["capacitive_load_unit"].replace(",", ""), "f"))
    except LibertyError as error:
        raise LibertyWriteError(str(error)) from None
    if not (math.isclose(stated[0], header.time_unit, rel_tol=1e-9)
            and math.isclose(stated[1], header.capacitance_unit, rel_tol=1e-9)):
        raise LibertyWriteError(f"header units {attributes['time_unit']} and "
                                f"{attributes['capacitive_load_unit']} disagree with "
                                f"{header.time_unit} s and {header.capacitance_unit} F")

    lines = ["  delay_model : table_lookup;"]
    for key, value in attributes.items():
        if key not in _COPIED_KEYS:
            continue
        if key == "capacitive_load_unit":
            lines.append(f"  capacitive_load_unit ({value});")
        else:
            lines.append(f"  {key} : {_attribute_text(value)};")

    condition_name, condition_attributes = header.operating_conditions
    lines.append(f"  operating_conditions ({_name(condition_name, 'operating conditions')}) {{")
    for key, value in condition_attributes.items():
        lines.append(f"    {key} : {_attribute_text(value)};")
    lines.append("  }")
    lines.append(f"  default_operating_conditions : {condition_name};")
    return lines


# TABLES

def _template_name(table: Table) -> str:
    return f"delay_template_{len(table.slews)}x{len(table.loads)}"


def _all_tables(cells: list[CellModel]) -> list[tuple[str, Table]]:
    found = []
    for cell in cells:
        for pin in cell.outputs:
            for timing in pin.timings:
                what = f"{cell.name} {pin.name} from {timing.related_pin}"
                for kind in written_tables(timing, what):
                    found.append((f"{what} {kind}", getattr(timing, kind)))
    return found


def written_tables(timing: TimingGroup, what: str) -> list[str]:
    """The tables of the group: a delay and a transition for each edge it times. A
    combinational or three-state group times both edges; an edge, clear or preset group may
    time one, since each of its states gives one."""
    present = [kind for kind in TABLE_NAMES if getattr(timing, kind) is not None]
    pairs = [("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")]
    whole = [pair for pair in pairs if all(kind in present for kind in pair)]
    if not whole or sum(len(pair) for pair in whole) != len(present):
        raise LibertyWriteError(f"{what}: a {timing.timing_type} group with {', '.join(present) or 'no tables'}, "
                                "not a delay and a transition for each edge it times")
    if len(whole) < 2 and timing.timing_type not in SEQUENTIAL_TYPES:
        raise LibertyWriteError(f"{what}: a {timing.timing_type} group that times one edge only")
    return present


def _constraint_template_name(table: ConstraintTable) -> str:
    if not table.related:
        return f"width_template_{len(table.constrained)}"
    return f"constraint_template_{len(table.constrained)}x{len(table.related)}"


def _all_constraint_tables(cells: list[CellModel]) -> list[tuple[str, ConstraintTable]]:
    found = []
    for cell in cells:
        for pin in cell.inputs:
            for group in pin.constraints:
                for kind in ("rise_constraint", "fall_constraint"):
                    table = getattr(group, kind)
                    if table is not None:
                        found.append((f"{cell.name} {pin.name} {group.timing_type} {kind}", table))
    return found


def _template_lines(cells: list[CellModel], header: Header) -> list[str]:
    lines = []
    seen: set[str] = set()
    for what, table in _all_constraint_tables(cells):
        name = _constraint_template_name(table)
        if name in seen:
            continue
        seen.add(name)
        lines += [f"  lu_table_template ({name}) {{", f"    variable_1 : {CONSTRAINED_VARIABLE};"]
        if table.related:
            lines.append(f"    variable_2 : {RELATED_VARIABLE};")
        lines.append(f'    index_1 ("{_index(table.constrained, header.time_unit, what)}");')
        if table.related:
            lines.append(f'    index_2 ("{_index(table.related, header.time_unit, what)}");')
        lines.append("  }")
    for what, table in _all_tables(cells):
        name = _template_name(table)
        if name in seen:
            continue
        seen.add(name)

        # Every table repeats its own indices, so the template takes those of its first user
        lines += [
            f"  lu_table_template ({name}) {{",
            f"    variable_1 : {SLEW_VARIABLE};",
            f"    variable_2 : {LOAD_VARIABLE};",
            f'    index_1 ("{_index(table.slews, header.time_unit, what)}");',
            f'    index_2 ("{_index(table.loads, header.capacitance_unit, what)}");',
            "  }",
        ]
    return lines


def _table_lines(kind: str, table: Table, header: Header, what: str) -> list[str]:
    if len(table.values) != len(table.slews) or any(len(row) != len(table.loads) for row in table.values):
        raise LibertyWriteError(f"{what}: values do not fill {len(table.slews)}x{len(table.loads)}")
    rows = [", ".join(_figure(value, header.time_unit, what) for value in row) for row in table.values]
    indent = " " * 10
    lines = [
        f"        {kind} ({_template_name(table)}) {{",
        f'          index_1 ("{_index(table.slews, header.time_unit, what)}");',
        f'          index_2 ("{_index(table.loads, header.capacitance_unit, what)}");',
        "          values ( \\",
    ]
    lines += [f'{indent}  "{row}", \\' for row in rows[:-1]]
    lines.append(f'{indent}  "{rows[-1]}" \\')
    lines += [f"{indent});", "        }"]
    return lines


def _constraint_lines(kind: str, table: ConstraintTable, header: Header, what: str) -> list[str]:
    columns = max(1, len(table.related))
    if len(table.values) != len(table.constrained) or any(len(row) != columns for row in table.values):
        raise LibertyWriteError(f"{what}: values do not fill {len(table.constrained)}x{columns}")
    indent = " " * 10
    lines = [f"        {kind} ({_constraint_template_name(table)}) {{",
             f'          index_1 ("{_index(table.constrained, header.time_unit, what)}");']
    if table.related:
        lines.append(f'          index_2 ("{_index(table.related, header.time_unit, what)}");')
        rows = [", ".join(_figure(value, header.time_unit, what) for value in row) for row in table.values]
    else:
        # A pulse width is one row over the pin's own slews
        rows = [", ".join(_figure(row[0], header.time_unit, what) for row in table.values)]
    lines.append("          values ( \\")
    lines += [f'{indent}  "{row}", \\' for row in rows[:-1]]
    lines.append(f'{indent}  "{rows[-1]}" \\')
    lines += [f"{indent});", "        }"]
    return lines


def _constraint_group_lines(group: ConstraintGroup, cell: str, pin: str, inputs: set[str],
                            header: Header) -> list[str]:
    what = f"{cell} {pin} {group.timing_type} on {group.related_pin}"
    if group.related_pin not in inputs:
        raise LibertyWriteError(f"{what}: related pin is not an input of the cell")
    if group.timing_type not in CONSTRAINT_TYPES:
        raise LibertyWriteError(f"{what}: timing type {group.timing_type!r} is no constraint")
    if (group.timing_type == "min_pulse_width") != (group.related_pin == pin):
        raise LibertyWriteError(f"{what}: a pulse width, and only a pulse width, is related to its own pin")
    tables = [(kind, getattr(group, kind)) for kind in ("rise_constraint", "fall_constraint")
              if getattr(group, kind) is not None]
    if not tables:
        raise LibertyWriteError(f"{what}: no rise_constraint or fall_constraint")
    lines = ["      timing () {",
             f"        related_pin : {_quoted(group.related_pin, what)};",
             f"        timing_type : {group.timing_type};"]
    for kind, table in tables:
        if bool(table.related) == (group.timing_type == "min_pulse_width"):
            raise LibertyWriteError(f"{what} {kind}: a pulse width has one index, every other constraint two")
        lines += _constraint_lines(kind, table, header, f"{what} {kind}")
    lines.append("      }")
    return lines


# CELLS

def _timing_lines(timing: TimingGroup, cell: str, pin: str, inputs: set[str], header: Header,
                  three_state: bool = False) -> list[str]:
    what = f"{cell} {pin} from {timing.related_pin}"
    if timing.related_pin not in inputs:
        raise LibertyWriteError(f"{what}: related pin is not an input of the cell")
    if timing.sense not in SENSES:
        raise LibertyWriteError(f"{what}: timing sense {timing.sense!r}")
    if (timing.when is None) != (timing.sdf_cond is None):
        raise LibertyWriteError(f"{what}: when and sdf_cond must be given together")
    if timing.timing_type not in TIMING_TYPES:
        raise LibertyWriteError(f"{what}: timing type {timing.timing_type!r}")
    if timing.timing_type in THREE_STATE_TYPES and not three_state:
        raise LibertyWriteError(f"{what}: a {timing.timing_type} group on an output with no three_state")

    lines = [
        "      timing () {",
        f"        related_pin : {_quoted(timing.related_pin, what)};",
        f"        timing_sense : {timing.sense};",
        f"        timing_type : {timing.timing_type};",
    ]
    if timing.when is not None:
        lines.append(f"        when : {_quoted(timing.when, what)};")
        lines.append(f"        sdf_cond : {_quoted(timing.sdf_cond, what)};")
    for kind in written_tables(timing, what):
        lines += _table_lines(kind, getattr(timing, kind), header, f"{what} {kind}")
    lines.append("      }")
    return lines


def _cell_lines(cell: CellModel, header: Header, has_tau: bool) -> list[str]:
    name = _name(cell.name, "cell")
    lines = [f"  cell ({name}) {{", f"    area : {_figure(cell.area, 1.0, f'{name} area')};"]

    pin_names = [pin.name for pin in cell.inputs] + [pin.name for pin in cell.outputs]
    if len(set(pin_names)) != len(pin_names):
        raise LibertyWriteError(f"{name}: pin names repeat ({', '.join(pin_names)})")

    for pin in sorted(cell.inputs, key=lambda pin: pin.name):
        what = f"{name} pin {pin.name}"
        rise = _figure(pin.rise_capacitance, header.capacitance_unit, what)
        fall = _figure(pin.fall_capacitance, header.capacitance_unit, what)
        mean = _figure((pin.rise_capacitance + pin.fall_capacitance) / 2, header.capacitance_unit, what)
        lines.append(f"    pin ({_name(pin.name, what)}) {{")
        if pin.clock:
            lines.append("      clock : true;")
        lines += [
            "      direction : input;",
            f"      capacitance : {mean};",
            f"      rise_capacitance : {rise};",
            f"      fall_capacitance : {fall};",
        ]
        if (pin.logical_effort is None) != (pin.parasitic_delay is None):
            raise LibertyWriteError(f"{what}: logical effort and parasitic delay must be given together")
        if pin.logical_effort is not None:
            if not has_tau:
                raise LibertyWriteError(f"{what}: effort attributes need the library's tau")
            lines += [f"      {LOGICAL_EFFORT} : {_figure(pin.logical_effort, 1.0, what)};",
                      f"      {PARASITIC_DELAY} : {_figure(pin.parasitic_delay, 1.0, what)};"]
        for group in pin.constraints:
            lines += _constraint_group_lines(group, name, pin.name, {other.name for other in cell.inputs}, header)
        lines.append("    }")

    inputs = {pin.name for pin in cell.inputs}
    lines += _storage_lines(cell, name)
    for pin in sorted(cell.outputs, key=lambda pin: pin.name):
        what = f"{name} pin {pin.name}"
        lines += [
            f"    pin ({_name(pin.name, what)}) {{",
            "      direction : output;",
            f"      function : {_quoted(pin.function, what)};",
        ]
        off = (pin.rise_capacitance, pin.fall_capacitance)
        if pin.three_state is None:
            if off != (None, None):
                raise LibertyWriteError(f"{what}: an output capacitance belongs to a three-state output only")
        else:
            # The capacitance with the driver off, as for an input: rise, fall and their mean
            if None in off:
                raise LibertyWriteError(f"{what}: a three-state output needs its rise and fall capacitance")
            lines += [
                f"      three_state : {_quoted(pin.three_state, what)};",
                f"      capacitance : {_figure(sum(off) / 2, header.capacitance_unit, what)};",
                f"      rise_capacitance : {_figure(off[0], header.capacitance_unit, what)};",
                f"      fall_capacitance : {_figure(off[1], header.capacitance_unit, what)};",
            ]
        lines.append(f"      max_capacitance : {_figure(pin.max_capacitance, header.capacitance_unit, what)};")
        for timing in pin.timings:
            lines += _timing_lines(timing, name, pin.name, inputs, header, pin.three_state is not None)
        lines.append("    }")

    lines.append("  }")
    return lines


def _storage_lines(cell: CellModel, name: str) -> list[str]:
    storage = cell.storage
    if storage is None:
        return []
    if storage.kind not in STORAGE_KEYS:
        raise LibertyWriteError(f"{name}: storage kind {storage.kind!r} is neither ff nor latch")
    clock_key, data_key = STORAGE_KEYS[storage.kind]
    if (storage.clear_preset_var1 is None) != (storage.clear_preset_var2 is None) or \
            (storage.clear_preset_var1 is not None and not (storage.clear and storage.preset)):
        raise LibertyWriteError(f"{name}: clear_preset_var1 and var2 go together, and only with clear and preset")
    what = f"{name} {storage.kind}"
    lines = [f"    {storage.kind} (IQ, IQN) {{",
             f"      {clock_key} : {_quoted(storage.clock, what)};",
             f"      {data_key} : {_quoted(storage.data, what)};"]
    for key in ("clear", "preset", "clear_preset_var1", "clear_preset_var2"):
        value = getattr(storage, key)
        if value is not None:
            lines.append(f"      {key} : {_quoted(value, what)};")
    lines.append("    }")
    return lines


def write_library(path: Path, name: str, header: Header, cells: list[CellModel], generator: str,
                  tau: float | None = None) -> None:
    """tau in seconds, written with each input pin's g and p; without it no pin may carry them."""
    if "*/" in generator or "\n" in generator:
        raise LibertyWriteError(f"generator {generator!r} cannot stand in a comment")
    cell_names = [cell.name for cell in cells]
    if len(set(cell_names)) != len(cell_names):
        raise LibertyWriteError(f"cell names repeat ({', '.join(cell_names)})")

    # Build the whole text first so that an error leaves no partial file behind
    lines = [
        f"/* Do not edit, rerun the command that wrote this file: {generator} */",
        f"library ({_name(name, 'library')}) {{",
    ]
    if tau is not None:
        lines += [f"  define ({attribute}, {group}, float);" for attribute, group in EFFORT_DEFINES]
    lines += _header_lines(header)
    if tau is not None:
        if not tau > 0:
            raise LibertyWriteError(f"tau {tau!r} is not a positive time")
        lines.append(f"  {TAU_PS} : {_figure(tau, 1e-12, 'tau')};")
    lines += _template_lines(cells, header)
    for cell in sorted(cells, key=lambda cell: cell.name):
        lines += _cell_lines(cell, header, tau is not None)
    lines.append("}")

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
