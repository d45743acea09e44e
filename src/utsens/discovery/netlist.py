import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..errors import UtsensError

SUPPLIES = ("VDD", "VSS")

MOS_MODELS = {
    "sg13_lv_nmos": "nmos",
    "sg13_hv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "sg13_hv_pmos": "pmos",
}

# The antenna cell holds only these junction diodes. They carry no channel, so
# they take no part in the logic, but they still load the port they sit on.
DIODE_MODELS = ("dantenna", "dpantenna")

MOS_PARAMETERS = ("w", "l", "ng", "m", "ad", "as", "pd", "ps")
DIODE_PARAMETERS = ("w", "l", "m", "a", "p", "area", "perim")

SCALE = {
    "t": 1e12,
    "g": 1e9,
    "meg": 1e6,
    "k": 1e3,
    "m": 1e-3,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
    "a": 1e-18,
}

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
NAME = re.compile(r"[^\s=]+")
PININFO = re.compile(r"\*\.PININFO\b(.*)", re.IGNORECASE)
PINFIELD = re.compile(r"([^\s:]+):([IOB])", re.IGNORECASE)


class NetlistError(UtsensError):
    def __init__(self, path, line, what):
        self.path = str(path)
        self.line = line
        self.what = what
        super().__init__(f"{self.path}:{line}: {what}")


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str  # nmos or pmos
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float  # metres, total over fingers
    l: float
    ng: int
    m: float
    ad: float | None
    as_: float | None
    pd: float | None
    ps: float | None
    path: str
    line: int
    parameters: tuple = ()   # (key, value as written), in the order written, for the deck's line


@dataclass(frozen=True)
class Diode:
    name: str
    anode: str
    cathode: str
    model: str
    path: str
    line: int
    parameters: tuple = ()


@dataclass(frozen=True)
class Capacitor:
    """A capacitor between two nets, as Magic writes them into an extracted netlist. A value
    of 0 is kept, as written."""
    name: str
    first: str
    second: str
    farads: float
    written: str            # the value as written
    path: str
    line: int


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device]
    pininfo: dict[str, str] | None
    text: str
    path: str
    line: int
    inputs: list[str]
    outputs: list[str]
    diodes: list[Diode] = field(default_factory=list)
    capacitors: list[Capacitor] = field(default_factory=list)


def value(token, path, line):
    match = NUMBER.fullmatch(token)
    if not match:
        raise NetlistError(path, line, f"bad number {token!r}")
    number = float(match.group(1))
    suffix = match.group(2)
    if suffix:
        number *= SCALE[suffix.lower()]
    return number


# LOGICAL LINES

def logical_lines(path, text):
    """Yield (first physical line number, text, physical lines) with continuations joined."""
    current = None
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if current is None:
                raise NetlistError(path, number, "continuation line with nothing to continue")
            current[1] += " " + stripped[1:].strip()
            current[2].append(raw)
            continue
        if current is not None:
            yield current
            current = None
        if not stripped:
            yield [number, "", [raw]]
        elif stripped.startswith("*") and not PININFO.match(stripped):
            yield [number, "*", [raw]]
        else:
            current = [number, stripped, [raw]]
    if current is not None:
        yield current


# DEVICE LINES

def split_fields(path, line, tokens, written=None):
    """The nodes and the parameters of a device line; written, when given, takes each parameter's
    text as written, in order."""
    nodes = []
    parameters = {}
    for token in tokens:
        if "=" in token:
            key, _, text = token.partition("=")
            key = key.lower()
            if not key or not text:
                raise NetlistError(path, line, f"malformed parameter {token!r}")
            if key in parameters:
                raise NetlistError(path, line, f"parameter {key} given twice")
            parameters[key] = value(text, path, line)
            if written is not None:
                written.append((key, text))
        elif parameters:
            raise NetlistError(path, line, f"node or model {token!r} after the parameters")
        else:
            if not NAME.fullmatch(token):
                raise NetlistError(path, line, f"malformed name {token!r}")
            nodes.append(token)
    return nodes, parameters


def known_parameters(path, line, name, parameters, allowed):
    for key in parameters:
        if key not in allowed:
            raise NetlistError(path, line, f"{name} has unknown parameter {key}")


def mos(path, line, name, nodes, parameters, written=()):
    model = nodes[-1]
    terminals = nodes[:-1]
    if len(terminals) != 4:
        raise NetlistError(path, line, f"{name} has {len(terminals)} terminals, a MOS device needs d g s b")

    known_parameters(path, line, name, parameters, MOS_PARAMETERS)
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(path, line, f"{name} has no {key}")
        if parameters[key] <= 0:
            raise NetlistError(path, line, f"{name} has {key} <= 0")

    fingers = parameters.get("ng", 1.0)
    if fingers != int(fingers) or fingers < 1:
        raise NetlistError(path, line, f"{name} has a finger count ng={fingers:g} that is not a whole number")
    multiplier = parameters.get("m", 1.0)
    if multiplier <= 0:
        raise NetlistError(path, line, f"{name} has m <= 0")

    drain, gate, source, bulk = terminals
    return Device(
        name=name,
        polarity=MOS_MODELS[model.lower()],
        drain=drain,
        gate=gate,
        source=source,
        bulk=bulk,
        model=model,
        w=parameters["w"],
        l=parameters["l"],
        ng=int(fingers),
        m=multiplier,
        ad=parameters.get("ad"),
        as_=parameters.get("as"),
        pd=parameters.get("pd"),
        ps=parameters.get("ps"),
        path=str(path),
        line=line,
        parameters=tuple(written),
    )


def diode(path, line, name, nodes, parameters, written=()):
    model = nodes[-1]
    terminals = nodes[:-1]
    if len(terminals) != 2:
        raise NetlistError(path, line, f"{name} has {len(terminals)} terminals, a diode needs two")
    known_parameters(path, line, name, parameters, DIODE_PARAMETERS)
    return Diode(name=name, anode=terminals[0], cathode=terminals[1], model=model, path=str(path), line=line,
                 parameters=tuple(written))


def capacitor(path, line, name, fields):
    """A capacitor line: its name, two nodes and a value, nothing else."""
    if len(fields) != 3 or any("=" in field_ for field_ in fields):
        raise NetlistError(path, line, f"capacitor {name} needs two nodes and a value, not {' '.join(fields)!r}")
    first, second, written = fields
    for node in (first, second):
        if not NAME.fullmatch(node):
            raise NetlistError(path, line, f"malformed name {node!r}")
    if first == second:
        raise NetlistError(path, line, f"capacitor {name} has both ends on {first}")
    farads = value(written, path, line)
    if farads < 0:
        raise NetlistError(path, line, f"capacitor {name} has a negative value {written}")
    return Capacitor(name, first, second, farads, written, str(path), line)


def element(path, line, text):
    tokens = text.split()
    name = tokens[0]
    kind = name[0].upper()
    if kind not in "MXDC":
        raise NetlistError(path, line, f"unsupported element {name}")
    if kind == "C":
        return capacitor(path, line, name, tokens[1:])

    written = []
    nodes, parameters = split_fields(path, line, tokens[1:], written)
    if len(nodes) < 2:
        raise NetlistError(path, line, f"{name} is missing its nodes or model")

    model = nodes[-1].lower()
    if kind in "MX" and model in MOS_MODELS:
        return mos(path, line, name, nodes, parameters, written)
    if kind in "DX" and model in DIODE_MODELS:
        return diode(path, line, name, nodes, parameters, written)
    raise NetlistError(path, line, f"{name} uses unknown model {nodes[-1]}")


# PORT DIRECTIONS

def directions(path, line, ports, devices, diodes):
    channel = set()
    gates = set()
    for device in devices:
        channel.update((device.drain, device.source))
        gates.add(device.gate)
    loaded = set()
    for item in diodes:
        loaded.update((item.anode, item.cathode))

    inputs = []
    outputs = []
    for port in ports:
        if port in SUPPLIES:
            continue
        if port in channel:
            outputs.append(port)
        elif port in gates or port in loaded:
            inputs.append(port)
        else:
            raise NetlistError(path, line, f"port {port} reaches no gate, channel or diode")
    return inputs, outputs


def check_pininfo(path, line, ports, pininfo, inputs, outputs):
    for pin in pininfo:
        if pin not in ports:
            raise NetlistError(path, line, f"PININFO names {pin}, which is not a port")
    for port in ports:
        if port not in pininfo:
            raise NetlistError(path, line, f"PININFO does not give port {port}")

        # A bidirectional pin must be able to drive, so it needs a channel terminal.
        declared = pininfo[port]
        if port in SUPPLIES:
            found = "B"
            agrees = declared == "B"
        elif port in outputs:
            found = "O"
            agrees = declared in ("O", "B")
        else:
            found = "I"
            agrees = declared == "I"
        if not agrees:
            raise NetlistError(path, line, f"port {port} is {declared} in PININFO but the devices make it {found}")


# SUBCKT BLOCKS

def parse(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise NetlistError(path, 0, f"cannot read netlist: {reason}") from None

    cells = {}
    block = None
    for line, statement, physical in logical_lines(path, text):
        if block is not None:
            block["text"].extend(physical)
        if statement in ("", "*"):
            continue

        head = statement.split()[0].lower()
        if head == ".subckt":
            if block is not None:
                raise NetlistError(path, line, f".subckt inside {block['name']}")
            fields = statement.split()
            if len(fields) < 2:
                raise NetlistError(path, line, ".subckt without a name")
            name = fields[1]
            ports = fields[2:]
            for port in ports:
                if "=" in port or not NAME.fullmatch(port):
                    raise NetlistError(path, line, f"malformed port {port!r} on {name}")
            if len(set(ports)) != len(ports):
                raise NetlistError(path, line, f"{name} lists a port twice")
            if name in cells:
                raise NetlistError(path, line, f"{name} is defined twice (first at line {cells[name].line})")
            block = {"name": name, "ports": ports, "line": line, "devices": [], "diodes": [], "capacitors": [],
                     "pininfo": None, "text": list(physical), "names": set()}

        elif head == ".ends":
            if block is None:
                raise NetlistError(path, line, ".ends outside a subckt")
            fields = statement.split()
            if len(fields) > 2 or (len(fields) == 2 and fields[1] != block["name"]):
                raise NetlistError(path, line, f".ends does not close {block['name']}")
            cells[block["name"]] = finish(path, block)
            block = None

        elif PININFO.match(statement):
            if block is None:
                raise NetlistError(path, line, "PININFO outside a subckt")
            if block["pininfo"] is not None:
                raise NetlistError(path, line, f"second PININFO in {block['name']}")
            block["pininfo"] = pininfo_fields(path, line, PININFO.match(statement).group(1))

        elif head == ".end" and block is None:
            break

        elif block is None:
            raise NetlistError(path, line, f"unexpected statement outside a subckt: {statement.split()[0]}")

        elif head.startswith("."):
            raise NetlistError(path, line, f"unsupported statement {statement.split()[0]} in {block['name']}")

        else:
            item = element(path, line, statement)
            if item.name in block["names"]:
                raise NetlistError(path, line, f"{item.name} appears twice in {block['name']}")
            block["names"].add(item.name)
            if isinstance(item, Device):
                block["devices"].append(item)
            elif isinstance(item, Capacitor):
                block["capacitors"].append(item)
            else:
                block["diodes"].append(item)

    if block is not None:
        raise NetlistError(path, block["line"], f"{block['name']} has no .ends")
    return cells


def pininfo_fields(path, line, text):
    pins = {}
    for token in text.split():
        match = PINFIELD.fullmatch(token)
        if not match:
            raise NetlistError(path, line, f"malformed PININFO field {token!r}")
        pin, direction = match.group(1), match.group(2).upper()
        if pin in pins:
            raise NetlistError(path, line, f"PININFO gives {pin} twice")
        pins[pin] = direction
    return pins


def finish(path, block):
    line = block["line"]
    inputs, outputs = directions(path, line, block["ports"], block["devices"], block["diodes"])
    if block["pininfo"] is not None:
        check_pininfo(path, line, block["ports"], block["pininfo"], inputs, outputs)
    return Subckt(
        name=block["name"],
        ports=block["ports"],
        devices=block["devices"],
        pininfo=block["pininfo"],
        text="\n".join(block["text"]) + "\n",
        path=str(path),
        line=line,
        inputs=inputs,
        outputs=outputs,
        diodes=block["diodes"],
        capacitors=block["capacitors"],
    )


# DECK TEXT

def nets(subckt) -> list[str]:
    """Every net that a device, diode or capacitor of the subcircuit touches, in the order first met."""
    found = [node for device in subckt.devices for node in (device.drain, device.gate, device.source, device.bulk)]
    found += [node for item in subckt.diodes for node in (item.anode, item.cathode)]
    found += [node for item in subckt.capacitors for node in (item.first, item.second)]
    return list(dict.fromkeys(found))


def subckt_text(subckt) -> str:
    """The subcircuit as the graph holds it, devices, diodes and capacitors, for a deck. Each
    parameter keeps its text as written, so ngspice reads the value the netlist gives."""
    lines = [f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    for device in subckt.devices:
        parameters = " ".join(f"{key}={text}" for key, text in device.parameters)
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
                     f"{parameters}".rstrip())
    for item in subckt.diodes:
        parameters = " ".join(f"{key}={text}" for key, text in item.parameters)
        lines.append(f"{item.name} {item.anode} {item.cathode} {item.model} {parameters}".rstrip())
    for item in subckt.capacitors:
        lines.append(f"{item.name} {item.first} {item.second} {item.written}")
    lines.append(f".ends {subckt.name}")
    return "\n".join(lines)


def in_pin_order(subckt, inputs, outputs):
    """The subcircuit with its inputs and outputs in the given order, the kit Liberty's, which
    must hold the same pins as the netlist derives."""
    if sorted(inputs) != sorted(subckt.inputs) or sorted(outputs) != sorted(subckt.outputs):
        raise NetlistError(subckt.path, subckt.line, f"{subckt.name} has inputs {', '.join(subckt.inputs)} and "
                                                     f"outputs {', '.join(subckt.outputs)}, the kit Liberty "
                                                     f"{', '.join(inputs)} and {', '.join(outputs)}")
    return replace(subckt, inputs=list(inputs), outputs=list(outputs))


def read_cell(path, cell):
    cells = parse(path)
    if cell not in cells:
        raise NetlistError(path, 0, f"no subckt named {cell}")
    return cells[cell]
