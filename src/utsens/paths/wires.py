import math
import string
from dataclasses import dataclass
from pathlib import Path

from ..files import unwritable
from .design import SUPPLY_PINS, PathError

WIRE_OHMS = 200.0       # driver pin to each load pin
WIRE_FARADS = 1e-15     # grounded at each load pin

FEMTOFARAD = 1e-15
SPEF_DATE = "undated"    # fixed, so a rerun writes the same bytes
PLAIN_CHARACTERS = frozenset(string.ascii_letters + string.digits + "_[]")


@dataclass(frozen=True)
class Wire:
    """One net as a star: a resistor from the driver to each load and a grounded capacitor
    at each load. Pins are named as OpenSTA names them (_27_/A, or a[0] for a port)."""
    net: str
    driver: str
    loads: tuple
    ohms: float             # each resistor
    farads: float           # each capacitor


def pin_directions(subckts):
    """Cell name to (inputs, outputs) from parsed kit subcircuits."""
    return {name: (tuple(subckt.inputs), tuple(subckt.outputs)) for name, subckt in subckts.items()}


# NETS

def resolve(net, aliases):
    chain = [net]
    while net in aliases:
        net = aliases[net]
        if net in chain:
            raise PathError(f"aliases loop: {' -> '.join(chain + [net])}")
        chain.append(net)
    return net


def wires(design, directions, ohms=WIRE_OHMS, farads=WIRE_FARADS):
    """Every net of the design as a Wire, inputs first, then instance outputs in instance order."""
    for what, value in (("resistance", ohms), ("capacitance", farads)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise PathError(f"wire {what} must be a positive number, not {value!r}")

    drivers = {}
    loads = {}

    def add(table, net, name):
        table.setdefault(resolve(net, design.aliases), []).append(name)

    for port in design.inputs:
        add(drivers, port, port)

    for instance in design.instances:
        if instance.cell not in directions:
            raise PathError(f"instance {instance.name}: cell {instance.cell} is not in the kit")
        inputs, outputs = directions[instance.cell]
        for pin, net in instance.pins:
            name = f"{instance.name}/{pin}"
            if pin in outputs:
                add(drivers, net, name)
            elif pin in inputs:
                add(loads, net, name)
            elif pin not in SUPPLY_PINS:
                raise PathError(f"instance {instance.name}: {instance.cell} has no pin {pin}")

    for port in design.outputs:
        add(loads, port, port)

    for net, names in loads.items():
        if net not in drivers:
            raise PathError(f"net {net} has no driver (loads {', '.join(names)})")

    result = []
    for net, names in drivers.items():
        if len(names) > 1:
            raise PathError(f"net {net} has {len(names)} drivers: {', '.join(names)}")
        if net not in loads:
            raise PathError(f"net {net} has no load (driver {names[0]})")
        result.append(Wire(net, names[0], tuple(loads[net]), float(ohms), float(farads)))
    return result


# SPEF

def spef_name(name):
    r"""Escape a name for SPEF. Bus brackets stay plain because OpenSTA 3.1.0 finds a bus bit
    only as a[0], not as a\[0\]."""
    return "".join(char if char in PLAIN_CHARACTERS else "\\" + char for char in name)


def spef_number(value):
    return format(value, ".15g")


def spef_text(design, wires):
    ports = {port: "I" for port in design.inputs} | {port: "O" for port in design.outputs}

    def node(name):
        if name in ports:
            return spef_name(name)
        instance, pin = name.rsplit("/", 1)
        return f"{spef_name(instance)}:{spef_name(pin)}"

    def connection(name, direction):
        if name in ports:
            return f"*P {node(name)} {ports[name]}"
        return f"*I {node(name)} {direction}"

    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design.name}"',
        f'*DATE "{SPEF_DATE}"',
        '*VENDOR "utsens"',
        '*PROGRAM "utsens"',
        '*VERSION "1"',
        '*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        "*PORTS",
        *(f"{spef_name(port)} {direction}" for port, direction in ports.items()),
    ]

    for wire in wires:
        femtofarads = wire.farads / FEMTOFARAD
        total = spef_number(femtofarads * len(wire.loads))
        lines += ["", f"*D_NET {spef_name(wire.net)} {total}", "*CONN", connection(wire.driver, "O")]
        lines += [connection(load, "I") for load in wire.loads]
        lines.append("*CAP")
        lines += [f"{index} {node(load)} {spef_number(femtofarads)}" for index, load in enumerate(wire.loads, 1)]
        lines.append("*RES")
        lines += [f"{index} {node(wire.driver)} {node(load)} {spef_number(wire.ohms)}"
                  for index, load in enumerate(wire.loads, 1)]
        lines.append("*END")
    return "\n".join(lines) + "\n"


def write_spef(path, design, wires):
    """Write the wires of a design as SPEF with pin capacitance left out."""
    path = Path(path)
    reason = unwritable(path)
    if reason:
        raise PathError(reason)
    text = spef_text(design, wires)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text, encoding="utf-8")
    except OSError as error:
        raise PathError(f"{path} cannot be written ({error.strerror or error})") from None
    return path
