import re
from pathlib import Path
from typing import NamedTuple

from .design import Design, Instance, PathError

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
    |(?P<comment>//[^\n]*|/\*.*?\*/)
    |(?P<constant>\d+'[bBdDhHoO][0-9a-fA-FxXzZ_]+)
    |(?P<number>\d+)
    |(?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    |(?P<escaped>\\\S+)
    |(?P<mark>[()\[\]:;,.=#{}@*])
    """,
    re.VERBOSE | re.DOTALL,
)
CONSTANT = re.compile(r"1'[bBdDhH]([01])")

# Words that start a statement, so meeting one mid-statement means a missing ';'
STATEMENTS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "always", "initial"}


class Token(NamedTuple):
    kind: str
    text: str
    line: int


def tokens(path, text):
    found = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            if text.startswith("/*", position):
                raise PathError(f"{path}:{line}: comment opened with /* is never closed")
            raise PathError(f"{path}:{line}: unexpected character {text[position]!r}")
        kind = match.lastgroup
        if kind not in ("space", "comment"):
            value = match.group()
            found.append(Token(kind, value[1:] if kind == "escaped" else value, line))
        line += match.group().count("\n")
        position = match.end()
    return found


def read_mapped(path) -> Design:
    """Read one flat module as Yosys write_verilog -noattr writes it. Port bits run in
    header order, each bus from the left index of its range to the right."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise PathError(f"{path}:0: cannot read mapped netlist: {reason}") from None
    return Reader(path, tokens(path, text)).module()


class Reader:
    def __init__(self, path, tokens):
        self.path = path
        self.tokens = tokens
        self.position = 0
        self.statement = ("module", 1)
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.instances = []
        self.aliases = {}

    def fail(self, line, what):
        raise PathError(f"{self.path}:{line}: {what}")

    # TOKEN ACCESS

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            what, line = self.statement
            self.fail(line, f"file ends inside the {what} begun here")
        self.position += 1
        return token

    def expect(self, text, where):
        token = self.take()
        if token.text != text or token.kind != "mark":
            self.fail(token.line, f"expected {text!r} {where}, found {token.text!r}")
        return token

    def name(self, where):
        token = self.take()
        if token.kind == "name" and token.text in STATEMENTS:
            self.unterminated(token)
        if token.kind not in ("name", "escaped"):
            self.fail(token.line, f"expected {where}, found {token.text!r}")
        return token

    def unterminated(self, token):
        what, line = self.statement
        self.fail(line, f"{what} is not closed by ';' (found {token.text!r} on line {token.line})")

    def close(self):
        token = self.peek()
        if token is None:
            what, line = self.statement
            self.fail(line, f"{what} is not closed by ';' before the end of the file")
        if (token.kind, token.text) != ("mark", ";"):
            self.unterminated(token)
        self.position += 1

    def at(self, text):
        token = self.peek()
        return token is not None and token.text == text and token.kind in ("mark", "name")

    # MODULE

    def module(self):
        first = self.peek()
        if first is None:
            self.fail(1, "no module in the file")
        if not self.at("module"):
            self.fail(first.line, f"expected module, found {first.text!r}")
        self.take()
        name = self.name("a module name").text
        self.statement = (f"module {name} header", first.line)
        self.header()

        while True:
            token = self.peek()
            if token is None:
                self.fail(first.line, f"module {name} has no endmodule")
            if token.kind == "name" and token.text == "endmodule":
                self.position += 1
                break
            if token.kind == "name" and token.text == "module":
                self.fail(token.line, f"module {name} has no endmodule before the next module")
            if token.kind == "name" and token.text in ("input", "output", "wire"):
                self.declaration()
            elif token.kind == "name" and token.text == "assign":
                self.assign()
            elif token.kind in ("name", "escaped") and token.text not in STATEMENTS:
                self.instance()
            else:
                self.fail(token.line, f"unsupported statement {token.text!r}")

        extra = self.peek()
        if extra is not None:
            if extra.kind == "name" and extra.text == "module":
                self.fail(extra.line, f"second module after {name}; only one flat module is read")
            self.fail(extra.line, f"text after endmodule: {extra.text!r}")
        for port in self.ports:
            if port not in self.directions:
                self.fail(first.line, f"port {port} has no input or output declaration")

        inputs = [bit for port in self.ports if self.directions[port] == "input" for bit in self.bits(port)]
        outputs = [bit for port in self.ports if self.directions[port] == "output" for bit in self.bits(port)]
        return Design(name, inputs, outputs, self.instances, self.aliases)

    def header(self):
        if self.at("("):
            self.take()
            if self.at(")"):
                self.take()
            else:
                while True:
                    port = self.name("a port name")
                    if port.text in self.ports:
                        self.fail(port.line, f"port {port.text} is listed twice")
                    self.ports.append(port.text)
                    token = self.take()
                    if token.text == ")":
                        break
                    if token.text != ",":
                        self.fail(token.line, f"expected ',' or ')' in the port list, found {token.text!r}")
        self.close()

    # DECLARATIONS

    def declaration(self):
        keyword = self.take()
        self.statement = (f"{keyword.text} declaration", keyword.line)
        bounds = self.range() if self.at("[") else None
        while True:
            token = self.name("a net name")
            self.declare(keyword, token, bounds)
            if not self.at(","):
                break
            self.take()
        self.close()

    def range(self):
        self.take()
        left = self.number()
        self.expect(":", "in a range")
        right = self.number()
        self.expect("]", "after a range")
        return left, right

    def number(self):
        token = self.take()
        if token.kind != "number":
            self.fail(token.line, f"expected a bit index, found {token.text!r}")
        return int(token.text)

    def declare(self, keyword, token, bounds):
        name = token.text
        if keyword.text in ("input", "output"):
            if name not in self.ports:
                self.fail(token.line, f"{keyword.text} {name} is not in the port list")
            if name in self.directions:
                self.fail(token.line, f"port {name} is declared {self.directions[name]} and again {keyword.text}")
            self.directions[name] = keyword.text
        if name in self.ranges and self.ranges[name] != bounds:
            self.fail(token.line, f"{name} is declared as {shape(self.ranges[name])} and again as {shape(bounds)}")
        self.ranges[name] = bounds

    def bits(self, name):
        bounds = self.ranges[name]
        if bounds is None:
            return [name]
        left, right = bounds
        step = -1 if left >= right else 1
        return [f"{name}[{index}]" for index in range(left, right + step, step)]

    # NET REFERENCES

    def net(self):
        token = self.take()
        if token.kind == "mark" and token.text == "{":
            self.fail(token.line, "concatenation is not supported")
        if token.kind not in ("name", "escaped") or (token.kind == "name" and token.text in STATEMENTS):
            self.fail(token.line, f"expected a net, found {token.text!r}")
        name = token.text
        if name not in self.ranges:
            self.fail(token.line, f"net {name} is not declared")
        if not self.at("["):
            return self.bits(name)

        self.take()
        index = self.number()
        if self.at(":"):
            self.fail(token.line, f"part select of {name} is not supported")
        self.expect("]", "after a bit index")
        bounds = self.ranges[name]
        if bounds is None:
            self.fail(token.line, f"net {name} is not a bus, so {name}[{index}] does not exist")
        if not min(bounds) <= index <= max(bounds):
            self.fail(token.line, f"bit {name}[{index}] is outside {shape(bounds)}")
        return [f"{name}[{index}]"]

    def value(self):
        token = self.peek()
        if token is None or token.kind != "constant":
            return self.net()
        self.take()
        match = CONSTANT.fullmatch(token.text)
        if match is None:
            self.fail(token.line, f"constant {token.text} is not a single bit 0 or 1")
        return [match.group(1)]

    # STATEMENTS

    def instance(self):
        cell = self.take()
        self.statement = (f"instance of {cell.text}", cell.line)
        if self.at("#"):
            self.fail(cell.line, f"parameters on an instance of {cell.text} are not supported")
        name = self.name("an instance name").text
        self.statement = (f"instance {name}", cell.line)
        if any(instance.name == name for instance in self.instances):
            self.fail(cell.line, f"instance {name} appears twice")
        self.expect("(", f"after instance {name}")

        pins = []
        if self.at(")"):
            self.take()
        else:
            while True:
                token = self.take()
                if token.text != ".":
                    self.fail(token.line, f"instance {name} connects by position, not by name (.A(net))")
                pin = self.name("a pin name")
                if any(pin.text == known for known, _ in pins):
                    self.fail(pin.line, f"instance {name} connects pin {pin.text} twice")
                self.expect("(", f"after pin {pin.text}")
                if not self.at(")"):
                    bits = self.net()
                    if len(bits) != 1:
                        self.fail(pin.line, f"pin {pin.text} of {name} takes one bit, not {len(bits)}")
                    pins.append((pin.text, bits[0]))
                self.expect(")", f"after the net on pin {pin.text}")
                token = self.take()
                if token.text == ")":
                    break
                if token.text != ",":
                    self.fail(token.line, f"expected ',' or ')' in the pins of {name}, found {token.text!r}")
        self.close()
        self.instances.append(Instance(name, cell.text, tuple(pins)))

    def assign(self):
        keyword = self.take()
        self.statement = ("assign", keyword.line)
        target = self.net()
        self.expect("=", "in an assign")
        source = self.value()
        self.close()

        if len(target) != len(source):
            self.fail(keyword.line, f"assign drives {len(target)} bits from {len(source)}")
        for net, driver in zip(target, source):
            if net in self.aliases:
                self.fail(keyword.line, f"{net} is assigned twice")
            self.aliases[net] = driver


def shape(bounds):
    return "a single bit" if bounds is None else f"[{bounds[0]}:{bounds[1]}]"
