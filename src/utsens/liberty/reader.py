import bisect
import math
import re
from pathlib import Path


class LibertyError(ValueError):
    pass


# TOKENS

_TOKEN = re.compile(
    r"""
    (\s+|\\[ \t]*\r?\n)                     # blank or line continuation
    |(/\*.*?\*/)                            # block comment
    |(//[^\n]*)                             # line comment
    |"((?:[^"\\]|\\.)*)"                    # quoted string
    |([{}();:,])                            # punctuation
    |((?:[^\s{}();:,"/\\]|/(?![*/]))+)      # bare word or number
    """,
    re.VERBOSE | re.DOTALL,
)
_CONTINUATION = re.compile(r"\\[ \t]*\r?\n")

_STRING = 4
_PUNCTUATION = 5
_WORD = 6


class _Source:
    __slots__ = ("path", "newlines")

    def __init__(self, path: str, text: str):
        self.path = path
        self.newlines = [match.start() for match in re.finditer("\n", text)]

    def where(self, position: int) -> str:
        return f"{self.path}:{bisect.bisect_right(self.newlines, position - 1) + 1}"


class Group:
    __slots__ = ("kind", "args", "attributes", "attribute_positions", "complex", "groups",
                 "position", "source")

    def __init__(self, kind: str, args: tuple[str, ...], position: int, source: _Source):
        self.kind = kind
        self.args = args
        self.attributes: dict[str, str] = {}
        self.attribute_positions: dict[str, int] = {}
        self.complex: list[tuple[str, tuple[str, ...], int]] = []
        self.groups: list[Group] = []
        self.position = position
        self.source = source

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def where(self, position: int | None = None) -> str:
        return self.source.where(self.position if position is None else position)

    def label(self) -> str:
        return f"{self.kind} ({', '.join(self.args)})"

    def children(self, kind: str) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind]

    def first_complex(self, name: str) -> tuple[tuple[str, ...], int] | None:
        for key, args, position in self.complex:
            if key == name:
                return args, position
        return None

    def error(self, message: str, position: int | None = None) -> LibertyError:
        return LibertyError(f"{self.where(position)}: {message}")


def _tokenize(text: str, source: _Source) -> tuple[list[int], list[str], list[int]]:
    kinds: list[int] = []
    texts: list[str] = []
    positions: list[int] = []
    position = 0
    end = len(text)
    match_at = _TOKEN.match
    while position < end:
        match = match_at(text, position)
        if match is None:
            if text[position] == '"':
                raise LibertyError(f"{source.where(position)}: string is never closed")
            if text.startswith("/*", position):
                raise LibertyError(f"{source.where(position)}: comment is never closed")
            raise LibertyError(f"{source.where(position)}: unexpected character {text[position]!r}")
        kind = match.lastindex
        if kind >= _STRING:
            value = match.group(kind)
            if kind == _STRING and "\\" in value:
                value = _CONTINUATION.sub("", value)
            kinds.append(kind)
            texts.append(value)
            positions.append(position)
        position = match.end()
    return kinds, texts, positions


# PARSER

class _Parser:
    def __init__(self, text: str, path: str):
        self.source = _Source(path, text)
        self.kinds, self.texts, self.positions = _tokenize(text, self.source)
        self.index = 0
        self.count = len(self.kinds)

    def fail(self, message: str, index: int | None = None) -> LibertyError:
        index = self.index if index is None else index
        if index >= self.count:
            return LibertyError(f"{self.source.path}: {message} (end of file)")
        return LibertyError(f"{self.source.where(self.positions[index])}: {message}")

    def at(self, char: str) -> bool:
        return (self.index < self.count and self.kinds[self.index] == _PUNCTUATION
                and self.texts[self.index] == char)

    def expect(self, char: str, context: str) -> None:
        if not self.at(char):
            found = repr(self.texts[self.index]) if self.index < self.count else "nothing"
            raise self.fail(f"expected '{char}' {context}, found {found}")
        self.index += 1

    def value(self, context: str) -> str:
        if self.index >= self.count or self.kinds[self.index] == _PUNCTUATION:
            raise self.fail(f"missing value {context}")
        self.index += 1
        return self.texts[self.index - 1]

    def statement(self, parent: Group) -> None:
        start = self.index
        if self.kinds[start] != _WORD:
            raise self.fail(f"expected an attribute or group name, found {self.texts[start]!r}")
        name = self.texts[start]
        self.index += 1

        # simple attribute
        if self.at(":"):
            self.index += 1
            value = self.value(f"for '{name}'")
            self.expect(";", f"after '{name} : {value}'")
            if name in parent.attributes:
                raise self.fail(f"'{name}' given twice in {parent.label()}", start)
            parent.attributes[name] = value
            parent.attribute_positions[name] = self.positions[start]
            return

        if not self.at("("):
            raise self.fail(f"'{name}' is neither an attribute nor a group", start)
        self.index += 1
        args: list[str] = []
        if not self.at(")"):
            while True:
                args.append(self.value(f"in '{name} (...)'"))
                if self.at(","):
                    self.index += 1
                    continue
                break
        self.expect(")", f"to close '{name} ('")

        # complex attribute
        if self.at(";"):
            self.index += 1
            parent.complex.append((name, tuple(args), self.positions[start]))
            return

        # group
        self.expect("{", f"or ';' after '{name} (...)'")
        group = Group(name, tuple(args), self.positions[start], self.source)
        while not self.at("}"):
            if self.index >= self.count:
                raise LibertyError(f"{self.source.where(group.position)}: unbalanced brace, "
                                   f"{group.label()} is never closed")
            self.statement(group)
        self.index += 1
        parent.groups.append(group)

    def document(self) -> Group:
        top = Group("", (), 0, self.source)
        while self.index < self.count:
            if self.at("}"):
                raise self.fail("unbalanced brace, '}' closes no group")
            self.statement(top)
        if len(top.groups) != 1 or top.attributes or top.complex or top.groups[0].kind != "library":
            raise LibertyError(f"{self.source.path}: expected exactly one library group at top level")
        return top.groups[0]


def parse(text: str, path: str = "<text>") -> Group:
    return _Parser(text, path).document()


def read(path: Path) -> Group:
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise LibertyError(f"{path}: cannot read Liberty file ({error.strerror or error})") from error
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: not a text file ({error.reason})") from error
    return parse(text, str(path))


# NUMBERS

def numbers(text: str, group: Group, position: int | None = None) -> tuple[float, ...]:
    try:
        found = tuple(float(item) for item in text.split(","))
    except ValueError:
        found = ()
    if not found or not all(math.isfinite(value) for value in found):
        raise group.error(f"not a list of numbers: {text!r}", position)
    return found


def number(text: str, group: Group, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise group.error(f"'{what}' is not a number: {text!r}")
    return value


def table_indices(table: Group, templates: dict[str, Group]) -> tuple[tuple[float, ...] | None, tuple[float, ...] | None]:
    # Table overrides win over the template, axis by axis
    template = templates.get(table.name)
    found: list[tuple[float, ...] | None] = []
    for axis in ("index_1", "index_2"):
        entry = table.first_complex(axis)
        owner = table
        if entry is None and template is not None:
            entry = template.first_complex(axis)
            owner = template
        if entry is None:
            found.append(None)
            continue
        args, position = entry
        if len(args) != 1:
            raise owner.error(f"{axis} takes one quoted list", position)
        found.append(numbers(args[0], owner, position))
    return found[0], found[1]


def table_values(table: Group) -> tuple[tuple[float, ...], ...]:
    entry = table.first_complex("values")
    if entry is None:
        raise table.error(f"{table.label()} has no values")
    args, position = entry
    return tuple(numbers(row, table, position) for row in args)


def templates_of(library: Group) -> dict[str, Group]:
    return {group.name: group for group in library.groups if group.kind == "lu_table_template"}
