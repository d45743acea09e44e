import re
from dataclasses import dataclass

from . import reader
from .reader import Group, LibertyError

TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# Timing types of the groups with delay tables: the three-state ones time both edges, and an edge,
# clear or preset group may time one, since each of its states gives one
THREE_STATE_TYPES = ("three_state_enable", "three_state_disable")
SEQUENTIAL_TYPES = ("rising_edge", "falling_edge", "clear", "preset")
# The storage groups, each with its clock and data attributes
STORAGE_KEYS = {"ff": ("clocked_on", "next_state"), "latch": ("enable", "data_in")}
SLEW_VARIABLE = "input_net_transition"
CONSTRAINED_VARIABLE = "constrained_pin_transition"
RELATED_VARIABLE = "related_pin_transition"
# Constraint groups, written on the constrained input pin
CONSTRAINT_TYPES = tuple(f"{kind}_{edge}" for kind in ("setup", "hold", "recovery", "removal")
                         for edge in ("rising", "falling")) + ("min_pulse_width",)
LOAD_VARIABLE = "total_output_net_capacitance"


# UNITS

_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit_value(text: str, base: str) -> float:
    match = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([a-zA-Z]*)\s*", text)
    if match is None or not match.group(2).lower().endswith(base.lower()):
        raise LibertyError(f"unit {text!r} is not a multiple of {base}")
    prefix = match.group(2)[: len(match.group(2)) - len(base)]
    if prefix not in _PREFIXES:
        raise LibertyError(f"unit {text!r} has an unknown prefix {prefix!r}")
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


def read_header(library: Group) -> Header:
    attributes = _library_attributes(library)

    def required(key: str) -> str:
        if key not in attributes:
            raise LibertyError(f"{library.where()}: library header has no {key}")
        return attributes[key]

    def percent(key: str) -> float:
        value = reader.number(required(key), library, key)
        if not 0.0 <= value <= 100.0:
            raise LibertyError(f"{library.where()}: {key} is {value}, not a percentage")
        return value

    derate = reader.number(required("slew_derate_from_library"), library, "slew_derate_from_library")
    if not 0.0 < derate <= 1.0:
        raise LibertyError(f"{library.where()}: slew_derate_from_library is {derate}, outside (0, 1]")

    conditions = library.children("operating_conditions")
    default_name = attributes.get("default_operating_conditions")
    if default_name is not None:
        conditions = [group for group in conditions if group.name == default_name]
    if not conditions:
        raise LibertyError(f"{library.where()}: no operating_conditions "
                       f"{default_name or ''}".rstrip())

    try:
        units = dict(
            time_unit=unit_value(required("time_unit"), "s"),
            capacitance_unit=unit_value(required("capacitive_load_unit").replace(",", ""), "f"),
            voltage_unit=unit_value(required("voltage_unit"), "V"),
        )
    except LibertyError as error:
        raise LibertyError(f"{library.where()}: {error}") from None

    header = Header(
        library=library.name,
        attributes=attributes,
        operating_conditions=(conditions[0].name, dict(conditions[0].attributes)),
        slew_derate=derate,
        **units,
        **{name: percent(key) for name, key in _PERCENT_FIELDS.items()},
    )
    if header.slew_lower_rise >= header.slew_upper_rise or header.slew_lower_fall >= header.slew_upper_fall:
        raise LibertyError(f"{library.where()}: slew thresholds are not ordered")
    return header
