import re
from importlib import resources
from pathlib import Path

from ..errors import UtsensError
from .effort import is_inverter

TABLES = ("parasitic_delay", "logical_effort")
HEADER = ["table", "gate", "inputs", "value"]
NUMBER = re.compile(r"(\d+)(?:/(\d+))?")
PACKAGED = "lecture_effort.tsv"   # written with the test fixture by tests/fixtures/lecture_tables.py


class LectureError(UtsensError):
    pass


# TABLE READING
def packaged_table():
    return resources.files("utsens.characterize").joinpath(PACKAGED)


def read_lecture(path=None) -> dict[tuple[str, str, str], str]:
    """The lecture's rows from path, or from the table that travels with the package."""
    path = packaged_table() if path is None else Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise LectureError(f"{path}: cannot read ({error})") from None

    rows = {}
    first_lines = {}
    header_seen = False
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split("\t")
        if not header_seen:
            if fields != HEADER:
                raise LectureError(f"{path}:{number}: expected the header {' '.join(HEADER)!r}, found {line!r}")
            header_seen = True
            continue
        if len(fields) != len(HEADER):
            raise LectureError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
        table, gate, inputs, text = fields
        if table not in TABLES:
            raise LectureError(f"{path}:{number}: unknown table {table!r}, expected one of {', '.join(TABLES)}")
        key = (table, gate, inputs)
        if key in rows:
            raise LectureError(f"{path}:{number}: {table} {gate!r} with {inputs} inputs repeats line {first_lines[key]}")
        rows[key] = text
        first_lines[key] = number

    if not header_seen:
        raise LectureError(f"{path}:{len(lines) + 1}: no header line")
    return rows


# LOOKUP
def lecture_values(table_rows, gate, inputs: int) -> tuple[str | None, str | None]:
    if isinstance(inputs, bool) or not isinstance(inputs, int) or not 1 <= inputs <= 4:
        raise LectureError(f"{inputs!r} inputs; the lecture lists 1 to 4")
    # An unknown row name would otherwise read as a gate the lecture leaves blank
    if not any(key[1] == gate for key in table_rows):
        raise LectureError(f"no lecture row {gate!r}")

    def given(table):
        text = table_rows.get((table, gate, str(inputs)))
        if text is None or text.strip() in ("", "?"):
            return None
        return text

    return given("logical_effort"), given("parasitic_delay")


def input_effort(text, position: int) -> str:
    if "," not in text:
        return text
    efforts = [part.strip() for part in text.split(",")]
    if not 0 <= position < len(efforts):
        raise LectureError(f"position {position} is outside the {len(efforts)} inputs of {text!r}")
    return efforts[position]


def value(text) -> float:
    match = NUMBER.fullmatch(text.strip()) if isinstance(text, str) else None
    if not match:
        raise LectureError(f"{text!r} is not a number or a fraction")
    numerator, denominator = match.groups()
    if denominator is None:
        return float(numerator)
    if int(denominator) == 0:
        raise LectureError(f"{text!r} divides by zero")
    return int(numerator) / int(denominator)


# GATE TYPE FROM THE TRUTH TABLE
def gate_type(logic):
    """The lecture's row name, its input count and the pins it tabulates, derived from the
    cell's truth table, or None for a function the lecture has no row for. A mux counts its
    data inputs, so its select has no tabulated logical effort."""
    if len(logic.outputs) != 1 or logic.storage is not None:
        return None
    table = logic.truth[logic.outputs[0]]
    inputs = list(logic.inputs)
    count = len(inputs)
    rows = list(table)
    if logic.outputs[0] in logic.three_state:
        # The lecture's one-input tristate is an inverter while enabled; a buffer has no row
        driven = [row for row in rows if table[row] != "Z"]
        for position, pin in enumerate(inputs):
            if all(table[row] == 1 - row[position] for row in driven) and \
                    any(row[position] != other[position] for row in driven for other in driven):
                return "Tristate / mux", 1, [pin]
        return None
    if is_inverter(logic):
        return "Inverter", 1, inputs
    if count >= 2 and all(table[row] == (0 if all(row) else 1) for row in rows):
        return "NAND", count, inputs
    if count >= 2 and all(table[row] == (1 if not any(row) else 0) for row in rows):
        return "NOR", count, inputs
    if count >= 2:
        parities = {table[row] ^ (sum(row) % 2) for row in rows}
        if len(parities) == 1:
            return "XOR, XNOR", count, inputs
    if count == 3:
        for select in range(3):
            low, high = [k for k in range(3) if k != select]
            for first, second in ((low, high), (high, low)):
                for inverted in (0, 1):
                    if all(table[row] == (row[second] if row[select] else row[first]) ^ inverted for row in rows):
                        return "Tristate / mux", 2, [inputs[first], inputs[second]]
    return None


def pin_values(logic, table_rows):
    """The lecture's (logical effort, parasitic delay) texts of each input pin, None where the
    lecture gives none."""
    found = gate_type(logic)
    values = {pin: (None, None) for pin in logic.inputs}
    if found is None:
        return values
    gate, count, pins = found
    if count > 4:
        return values
    effort, parasitic = lecture_values(table_rows, gate, count)
    for position, pin in enumerate(pins):
        values[pin] = (None if effort is None else input_effort(effort, position), parasitic)
    return values
