import re
from dataclasses import dataclass
from pathlib import Path

from ..discovery import netlist
from ..files import unwritable
from .design import SUPPLY_PINS, PathError
from .wires import resolve

NODE_CHARACTERS = re.compile(r"[^a-z0-9_]")
SPEF_NUMBER = re.compile(r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SPEF_UNITS = {"*C_UNIT": ("1", "FF"), "*R_UNIT": ("1", "OHM")}
# the header lines that utsens writes before the nets, each read as a keyword and its value
SPEF_HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
               "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*L_UNIT")
FEMTOFARAD = 1e-15


@dataclass(frozen=True)
class Parasitic:
    """One resistor between two SPEF nodes, or one capacitor from a SPEF node to ground.
    A node is a port (a[0]) or an instance pin (_27_:A)."""
    kind: str               # R or C
    net: str
    nodes: tuple
    value: float            # ohms or farads


@dataclass(frozen=True)
class Flat:
    """A mapped design as one SPICE netlist of kit subcircuits. node maps each net of the design
    (after aliases) and, with wires, each instance pin (_27_/A) to its SPICE node."""
    path: Path
    text: str
    node: dict
    wiring: str             # "no wires" or "wires"
    outputs: tuple          # primary outputs, each a key of node


# NODE NAMES
# ngspice lowercases node names and reads brackets as vector indices, so every name is
# lowercased and every other character than a letter, a digit or _ becomes _, with a prefix
# that keeps a net apart from a pin.

def node_name(kind: str, name: str) -> str:
    return f"{kind}_{NODE_CHARACTERS.sub('_', name.lower())}"


def _unique(node: dict) -> dict:
    owners = {}
    for name, spice in node.items():
        owners.setdefault(spice, []).append(name)
    clashes = [names for names in owners.values() if len(names) > 1]
    if clashes:
        raise PathError(f"names share a SPICE node: {', '.join(' and '.join(names) for names in clashes)}")
    return node


# SPEF

def read_spef(path) -> list:
    """The R and C of a SPEF that utsens wrote: one *D_NET a net, *CAP lines to ground and
    *RES lines, in femtofarads and ohms. Anything else fails with its line."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise PathError(f"{path}: cannot read the SPEF ({error})") from None

    def fail(number, what):
        raise PathError(f"{path}:{number}: {what}: {lines[number - 1]!r}")

    units = {}
    parasitics = []
    net = None
    section = None
    nets = 0
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        fields = line.split()
        if not line:
            continue
        if net is None:
            if fields[0] in SPEF_UNITS:
                if tuple(fields[1:]) != SPEF_UNITS[fields[0]]:
                    fail(number, f"{fields[0]} other than {' '.join(SPEF_UNITS[fields[0]])}")
                units[fields[0]] = True
            elif fields[0] == "*D_NET":
                if len(fields) != 3 or not SPEF_NUMBER.fullmatch(fields[2]):
                    fail(number, "*D_NET without a net and its total capacitance")
                if len(units) < len(SPEF_UNITS):
                    fail(number, "*D_NET before *C_UNIT and *R_UNIT")
                net, section, nets = fields[1], None, nets + 1
            elif fields[0] == "*PORTS":
                if len(fields) != 1:
                    fail(number, "*PORTS with more than its name")
                section = "*PORTS"
            elif fields[0] in SPEF_HEADER and len(fields) >= 2 and section is None:
                pass
            elif section == "*PORTS" and len(fields) == 2 and fields[1] in ("I", "O", "B"):
                pass
            else:
                fail(number, "not a header line, a port or a *D_NET")
            continue
        if fields[0] in ("*CONN", "*CAP", "*RES"):
            if len(fields) != 1:
                fail(number, "section line with more than its name")
            section = fields[0]
        elif fields[0] == "*END":
            if len(fields) != 1:
                fail(number, "*END with more than its name")
            net = None
        elif section == "*CONN":
            if fields[0] not in ("*P", "*I") or len(fields) != 3:
                fail(number, "not a *P or *I connection")
        elif section in ("*CAP", "*RES"):
            if section == "*CAP" and len(fields) == 3 and SPEF_NUMBER.fullmatch(fields[2]):
                parasitics.append(Parasitic("C", net, (fields[1],), float(fields[2]) * FEMTOFARAD))
            elif section == "*RES" and len(fields) == 4 and SPEF_NUMBER.fullmatch(fields[3]):
                parasitics.append(Parasitic("R", net, (fields[1], fields[2]), float(fields[3])))
            else:
                fail(number, f"not a {section} line of index, node{'s' if section == '*RES' else ''} and value")
            if not fields[0].isdigit():
                fail(number, "index is not a number")
        else:
            fail(number, "line outside *CONN, *CAP and *RES")
    if net is not None:
        raise PathError(f"{path}: *D_NET {net} has no *END")
    if not nets:
        raise PathError(f"{path}: no *D_NET")
    for parasitic in parasitics:
        if not parasitic.value > 0:
            raise PathError(f"{path}: {parasitic.kind} of net {parasitic.net} is {parasitic.value:g}, not positive")
    return parasitics


def spef_pin(node: str) -> str:
    """A SPEF node as OpenSTA names the pin: _27_:A is _27_/A, a port stays."""
    name = node.replace("\\", "")
    if ":" in name:
        instance, pin = name.rsplit(":", 1)
        return f"{instance}/{pin}"
    return name


# NETLIST

def flatten(design, subckts, path, spef=None) -> Flat:
    """Write the design as instances of the kit's subcircuits, each subcircuit's text once, with
    the SPEF's resistors and capacitors when a SPEF is given. Without one every pin of a net is
    its net's node. With one, a pin that the SPEF names is its own node and a port is its net's."""
    path = Path(path)
    place = unwritable(path)
    if place:
        raise PathError(place)

    cells = sorted({instance.cell for instance in design.instances})
    absent = [cell for cell in cells if cell not in subckts]
    if absent:
        raise PathError(f"{design.name}: {', '.join(absent)} not in the kit SPICE netlist")

    nets = {resolve(net, design.aliases) for net in design.inputs + design.outputs}
    nets |= {resolve(net, design.aliases) for instance in design.instances for pin, net in instance.pins
             if pin not in SUPPLY_PINS}
    node = {net: node_name("n", net) for net in sorted(nets)}
    # a port is also named by its own name when an assign renames it
    for port in design.inputs + design.outputs:
        node.setdefault(port, node[resolve(port, design.aliases)])

    parasitics = read_spef(spef) if spef is not None else []
    pins = {}
    for parasitic in parasitics:
        for spef_node in parasitic.nodes:
            pin = spef_pin(spef_node)
            if "/" in pin:
                pins[pin] = node_name("p", pin)
            elif pin not in node:
                raise PathError(f"{spef}: {spef_node} of net {parasitic.net} is no port of {design.name}")
    _unique({**{name: spice for name, spice in node.items() if name == resolve(name, design.aliases)}, **pins})

    def spice_node(name):
        return pins.get(name) or node[spef_pin(name)]

    lines = [f"* utsens flattened netlist of {design.name}, "
             f"{'wires from ' + str(spef) if spef is not None else 'no wires'}",
             "* written by utsens check-paths; nets are n_NAME and pins of a wire p_INSTANCE_PIN, lowercased"]
    for cell in cells:
        lines += ["", netlist.subckt_text(subckts[cell])]
    lines.append("")
    for instance in design.instances:
        connected = dict(instance.pins)
        ports = []
        for port in subckts[instance.cell].ports:
            if port in SUPPLY_PINS:
                ports.append(port)
            elif port in connected:
                pin = f"{instance.name}/{port}"
                ports.append(pins.get(pin) or node[resolve(connected[port], design.aliases)])
            else:
                raise PathError(f"instance {instance.name}: port {port} of {instance.cell} is not connected")
        lines.append(f"x{node_name('i', instance.name)} {' '.join(ports)} {instance.cell}")

    # A SPEF node that is an instance pin stands for that pin; its net's node is the driver's
    wires = {"R": 0, "C": 0}
    for parasitic in parasitics:
        wires[parasitic.kind] += 1
        ends = []
        for spef_node in parasitic.nodes:
            pin = spef_pin(spef_node)
            ends.append(spice_node(pin))
        if parasitic.kind == "R":
            lines.append(f"r{wires['R']} {ends[0]} {ends[1]} {parasitic.value:.15g}")
        else:
            lines.append(f"c{wires['C']} {ends[0]} 0 {parasitic.value:.15g}")
    text = "\n".join(lines) + "\n"
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text, encoding="utf-8")
    except OSError as error:
        raise PathError(f"{path} cannot be written ({error.strerror or error})") from None
    return Flat(path, text, {**node, **pins}, "no wires" if spef is None else "wires", tuple(design.outputs))
