import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..liberty import reader
from .design import PathError

JOB_NAME = "job.tcl"
NANOSECOND = 1e-9
PICOFARAD = 1e-12
EDGES = {"^": "rise", "v": "fall"}

# OPENSTA BANNER
# Printed on every start, -no_init or not. Only the version, build and year of the first line vary.
BANNER_FIRST = re.compile(r"OpenSTA \S+ \S+ Copyright \(c\) \d{4}, Parallax Software, Inc\.")
BANNER_REST = (
    "License GPLv3: GNU GPL version 3 <http://gnu.org/licenses/gpl.html>",
    "",
    "This is free software, and you are free to change and redistribute it",
    "under certain conditions; type `show_copying' for details. ",
    "This program comes with ABSOLUTELY NO WARRANTY; for details type `show_warranty'.",
)
PROBLEM = re.compile(r"\b(Warning|Error)\b")

# REPORT LINES
MARKER = re.compile(r"utsens (?:(units)|(path|default) (\S+) (\S+))")
UNIT = re.compile(r"\s*(\w+) (\S+)")
HEAD = (
    ("Startpoint", re.compile(r"Startpoint: (\S+) \(.+\)")),
    ("Endpoint", re.compile(r"Endpoint: (\S+) \(.+\)")),
    ("Path Group", re.compile(r"Path Group: \S+")),
    ("Path Type", None),            # Path Type: max, or min when the reports are of a min analysis
    ("blank line", re.compile(r"")),
    ("column header", re.compile(r"\s+Cap\s+Slew\s+Delay\s+Time\s+Description")),
    ("rule", re.compile(r"-+")),
)
TAIL = (("rule", re.compile(r"-+")), ("unconstrained note", re.compile(r"\(Path is unconstrained\)")))
NUMBER = re.compile(r"-?\d+\.(\d+)")
PIN = re.compile(r"(\S+) \((\S+)\)")

# SDC
SDC_NUMBER = r"((?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
SDC_LINES = {
    "set_input_transition": re.compile(rf"set_input_transition\s+{SDC_NUMBER}\s+\[all_inputs\]"),
    "set_load": re.compile(rf"set_load\s+{SDC_NUMBER}\s+\[all_outputs\]"),
}

# SDF
COND = re.compile(r"\(COND\s+(.*?)\s*\(IOPATH\b", re.S)
COND_START = re.compile(r"\(COND\s")
CONDITIONAL_IOPATH = re.compile(r"\(COND [^\n]*\n\s*\(IOPATH (\S+) (\S+) ")
PLAIN_IOPATH = re.compile(r"(\s*)(\(IOPATH (\S+) (\S+) .*\))")


@dataclass(frozen=True)
class Stage:
    pin: str                # port, or instance/pin
    cell: str               # library cell, or in/out for a port
    edge: str               # rise or fall
    delay: float            # s
    slew: float             # s
    cap: float | None       # F, printed on driving pins only


@dataclass(frozen=True)
class TimedPath:
    startpoint: str
    endpoint: str
    arrival: float          # s
    stages: tuple


# SDC VALUES

def sdc_values(path) -> tuple[float, float]:
    """Input transition (s) and output load (F) of the SDC, read in the library's ns and pF."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PathError(f"{path}: cannot read the SDC ({error})") from None

    values = {}
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip():
            continue
        for command, pattern in SDC_LINES.items():
            match = pattern.fullmatch(line.strip())
            if match:
                break
        else:
            raise PathError(f"{path}:{number}: only set_input_transition and set_load are read: {line!r}")
        if command in values:
            raise PathError(f"{path}:{number}: second {command}")
        values[command] = float(match[1])

    missing = [command for command in SDC_LINES if command not in values]
    if missing:
        raise PathError(f"{path}: no {' or '.join(missing)}")
    return values["set_input_transition"] * NANOSECOND, values["set_load"] * PICOFARAD


# JOB FILE

def tcl_word(text: str) -> str:
    if re.fullmatch(r"[\w./:+-]+", text):
        return text
    if not text or re.search(r"[{}\\\n]", text):
        raise PathError(f"cannot quote {text!r} as one Tcl word")
    return "{" + text + "}"


def _port(text: str) -> str:
    # The marker lines split on blanks, so a port name must have none
    if not isinstance(text, str) or re.search(r"\s", text):
        raise PathError(f"not a port name: {text!r}")
    return tcl_word(text)


def _vector(vector) -> str:
    identifier, toggled, edge, sides, outputs, values, held = vector
    if not re.fullmatch(r"[\w.:+-]+", str(identifier)):
        raise PathError(f"vector {identifier!r} is not one word")
    if edge not in ("rise", "fall"):
        raise PathError(f"vector {identifier}: edge {edge!r} is neither rise nor fall")
    if toggled in sides:
        raise PathError(f"vector {identifier}: the toggling input {toggled} is also held")
    if any(value not in (0, 1) or isinstance(value, float) for value in sides.values()):
        raise PathError(f"vector {identifier}: side values must be 0 or 1: {sides}")
    if any(value not in (0, 1) or isinstance(value, float) for value in values.values()):
        raise PathError(f"vector {identifier}: pin values must be 0 or 1")
    if not outputs:
        raise PathError(f"vector {identifier}: no outputs")
    for output, output_edge in outputs:
        if output_edge not in ("rise", "fall"):
            raise PathError(f"vector {identifier}: output {output} edge {output_edge!r} is neither rise nor fall")
    held_pins = [pin for pin in held if pin not in values]
    if held_pins:
        raise PathError(f"vector {identifier}: held pin {held_pins[0]} has no value")
    sided = " ".join(f"{_port(port)} {int(value)}" for port, value in sides.items())
    ends = " ".join(f"{{{_port(output)} {output_edge}}}" for output, output_edge in outputs)
    pins = " ".join(f"{_port(pin)} {int(value)}" for pin, value in values.items())
    constant = " ".join(_port(pin) for pin in held)
    return f"{identifier} {_port(toggled)} {edge} {{{sided}}} {{{ends}}} {{{pins}}} {{{constant}}}"


def job(liberty, verilog, top: str, sdc, vectors, *, driver, spef=None, sdf=None, write_sdf_to=None,
        vector_arcs=False, path_delay="max") -> str:
    """The job that paths.tcl runs: its variables, then source of the driver. Each vector is
    (id, input, edge, {side port: 0 or 1}, [(output, its edge)], {instance pin: value after the
    edge}, [instance pins that the vector holds constant]), as vectors.sta_vector gives it. With
    vector_arcs the driver disables, for each vector, the arcs that it does not time; path_delay
    is max or min, the analysis that reports each vector's path."""
    files = {"liberty": liberty, "verilog": verilog, "sdc": sdc, "spef": spef, "sdf": sdf,
             "write_sdf_to": write_sdf_to}
    lines = [f"set {name} {tcl_word(str(Path(path).resolve()))}" for name, path in files.items()
             if path is not None]
    lines.append(f"set top {_port(top)}")
    lines.append(f"set vector_arcs {int(bool(vector_arcs))}")
    if path_delay not in ("max", "min"):
        raise PathError(f"path delay {path_delay!r} is neither max nor min")
    lines.append(f"set path_delay {path_delay}")
    lines.append("set vectors {")
    lines += [f"  {{{_vector(vector)}}}" for vector in vectors]
    lines.append("}")
    lines.append(f"source {tcl_word(str(Path(driver).resolve()))}")
    return "\n".join(lines) + "\n"


# RUN

def output_lines(text: str) -> list[str]:
    """The output after the banner. Any Warning or Error line fails the run."""
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    banner = len(BANNER_REST) + 1
    if not lines or not BANNER_FIRST.fullmatch(lines[0]) or tuple(lines[1:banner]) != BANNER_REST:
        raise PathError(f"sta output does not start with the OpenSTA banner: {lines[:1]}")
    for number, line in enumerate(lines[banner:], banner + 1):
        if PROBLEM.search(line):
            raise PathError(f"sta output line {number}: {line.strip()}")
    return lines[banner:]


def run_sta(job_text: str, folder, timeout: float) -> list[str]:
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / JOB_NAME
    path.write_text(job_text)

    binary = shutil.which("sta")
    if binary is None:
        raise PathError("sta is not on PATH")
    try:
        result = subprocess.run([binary, "-no_init", "-exit", str(path)], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise PathError(f"sta ran over {timeout} s on {path}") from None
    except OSError as error:
        raise PathError(f"sta did not start: {error}") from None

    if result.returncode != 0:
        problems = [line.strip() for line in result.stdout.split("\n") if PROBLEM.search(line)]
        last = problems[-1] if problems else result.stdout.strip().split("\n")[-1]
        raise PathError(f"sta exited with {result.returncode} on {path}: {last}")
    return output_lines(result.stdout)


# REPORTS

def _error(number: int, message: str, line: str) -> PathError:
    return PathError(f"report line {number}: {message}: {line!r}")


def _sections(lines: list[str]) -> list[tuple]:
    sections = []
    for number, raw in enumerate(lines, 1):
        line = raw.rstrip()
        if line.startswith("utsens "):
            match = MARKER.fullmatch(line)
            if not match:
                raise _error(number, "garbled marker", raw)
            kind = "units" if match[1] else match[2]
            sections.append((number, line, (kind, match[3], match[4]), []))
        elif sections:
            sections[-1][3].append((number, line))
        elif line:
            message = "report without a marker" if line.startswith("Startpoint:") else "line before any marker"
            raise _error(number, message, raw)

    for section in sections:
        body = section[3]
        while body and not body[0][1]:
            body.pop(0)
        while body and not body[-1][1]:
            body.pop()
    return sections


def _units(number: int, marker: str, body: list) -> None:
    units = {}
    for line_number, line in body:
        match = UNIT.fullmatch(line)
        if not match:
            raise _error(line_number, "not a unit line", line)
        units[match[1]] = (line_number, match[2])
    for quantity, expected in (("time", "1ns"), ("capacitance", "1pF")):
        if quantity not in units:
            raise _error(number, f"the units report gives no {quantity}", marker)
        line_number, unit = units[quantity]
        if unit != expected:
            raise _error(line_number, f"{quantity} unit is {unit}, the parser reads {expected} only",
                         f"{quantity} {unit}")


def _number(text: str, number: int, line: str) -> tuple[float, float]:
    match = NUMBER.fullmatch(text)
    if not match:
        raise _error(number, "not a number in the report", line)
    return float(text), 10.0 ** -len(match[1])


def _row(number: int, line: str, columns: dict, text_start: int) -> tuple[dict, str | None, str]:
    """The numbers of a report row by column, its edge and its description."""
    time_end = columns["Time"]
    if len(line) <= text_start or line[time_end] != " " or line[time_end + 2] != " ":
        raise _error(number, "stage line cut short or out of its columns", line)
    fields = {}
    for match in re.finditer(r"\S+", line[:time_end]):
        column = [name for name, end in columns.items() if end == match.end()]
        if not column:
            raise _error(number, "number out of its column", line)
        fields[column[0]] = _number(match[0], number, line)
    mark = line[time_end + 1]
    if mark != " " and mark not in EDGES:
        raise _error(number, f"unknown edge {mark!r}", line)
    return fields, EDGES.get(mark), line[text_start:]


def _path(body: list, path_delay: str = "max") -> tuple[TimedPath, list]:
    """The report at the head of body, and the lines after it."""
    position = 0

    def take(what: str, pattern: re.Pattern) -> re.Match:
        nonlocal position
        if position >= len(body):
            raise _error(body[-1][0], f"report ends before its {what}", body[-1][1])
        number, line = body[position]
        match = pattern.fullmatch(line)
        if not match:
            raise _error(number, f"expected the {what}", line)
        position += 1
        return match

    head = [take(what, pattern or re.compile(f"Path Type: {path_delay}")) for what, pattern in HEAD]
    startpoint, endpoint = head[0][1], head[1][1]
    header = body[position - 2][1]
    columns = {match[0]: match.end() for match in re.finditer(r"\S+", header) if match[0] != "Description"}
    text_start = header.index("Description")

    # Each time is the one above plus the row's delay, within the rounding of the three
    stages = []
    time = 0.0
    total = 0.0
    total_unit = 0.0
    arrival = None
    while arrival is None:
        if position >= len(body):
            raise _error(body[-1][0], "report ends before the data arrival time", body[-1][1])
        number, line = body[position]
        position += 1
        fields, edge, text = _row(number, line, columns, text_start)
        names = set(fields)

        if text == "data arrival time":
            if names != {"Time"} or edge is not None:
                raise _error(number, "arrival line does not parse", line)
            value, unit = fields["Time"]
            if abs(value - time) > unit / 2 + 1e-12 or abs(value - total) > (total_unit + unit) / 2 + 1e-12:
                raise _error(number, f"stage times add up to {total:.6f}, not to the arrival", line)
            arrival = value
            continue

        pin = PIN.fullmatch(text)
        if text == "input external delay":
            wanted, allowed = {"Delay", "Time"}, {"Delay", "Time"}
        elif pin:
            wanted, allowed = {"Slew", "Delay", "Time"}, {"Cap", "Slew", "Delay", "Time"}
        else:
            raise _error(number, "unknown stage line", line)
        if not wanted <= names <= allowed or edge is None:
            raise _error(number, "stage line does not parse", line)
        if (text == "input external delay") != (position == len(HEAD) + 1):
            raise _error(number, "input external delay out of place", line)

        delay, delay_unit = fields["Delay"]
        value, unit = fields["Time"]
        if abs(value - (time + delay)) > 1.5 * max(unit, delay_unit) + 1e-12:
            raise _error(number, f"time {value} is not {time} plus the delay {delay}", line)
        time = value
        total += delay
        total_unit += delay_unit
        if pin:
            cap = fields["Cap"][0] * PICOFARAD if "Cap" in fields else None
            stages.append(Stage(pin[1], pin[2], edge, delay * NANOSECOND, fields["Slew"][0] * NANOSECOND, cap))

    for what, pattern in TAIL:
        take(what, pattern)
    if not stages or stages[0].pin != startpoint or stages[-1].pin != endpoint:
        raise _error(body[0][0], "stages do not run from the startpoint to the endpoint", body[0][1])
    return TimedPath(startpoint, endpoint, arrival * NANOSECOND, tuple(stages)), body[position:]


def parse_reports(lines: list[str], path_delay: str = "max") -> dict:
    """Each report of the driver's output by ("path", id, output) or ("default", input, output).
    A marker whose report says No paths found. gives None."""
    reports = {}
    units = False
    for number, marker, key, body in _sections(lines):
        if key[0] == "units":
            if units:
                raise _error(number, "second units report", marker)
            _units(number, marker, body)
            units = True
            continue
        if not units:
            raise _error(number, "path report before the units report", marker)
        if key in reports:
            raise _error(number, "marker repeats", marker)
        if not body:
            raise _error(number, "marker without a report", marker)

        if body[0][1] == "No paths found.":
            reports[key] = None
            rest = body[1:]
        else:
            reports[key], rest = _path(body, path_delay)
        for line_number, line in rest:
            if line.startswith("Startpoint:"):
                raise _error(line_number, "report without a marker", line)
            if line:
                raise _error(line_number, "line after the report", line)

    if not units:
        raise PathError("sta output has no units report (utsens units)")
    return reports


# SDF CONDITIONS
# OpenSTA writes each sdf_cond as the library has it and, reading an SDF, matches a COND to
# sdf_cond with every blank ignored. Both sides are compared the same way here.

def _normal(condition: str) -> str:
    return "".join(condition.split())


def sdf_conditions(sdf_text: str) -> set[str]:
    found = COND.findall(sdf_text)
    if len(found) != len(COND_START.findall(sdf_text)):
        raise PathError("an SDF COND is not followed by an IOPATH")
    return set(found)


def library_conditions(liberty_text: str) -> set[str]:
    try:
        library = reader.parse(liberty_text)
    except reader.LibertyError as error:
        raise PathError(f"Liberty does not parse: {error}") from None
    found = set()
    groups = [library]
    while groups:
        group = groups.pop()
        groups += group.groups
        if "sdf_cond" in group.attributes:
            found.add(group.attributes["sdf_cond"])
    return found


def check_sdf_conditions(sdf_text: str, liberty_text: str) -> list[str]:
    """The SDF's COND expressions that match no sdf_cond of the library."""
    known = {_normal(condition) for condition in library_conditions(liberty_text)}
    return sorted(condition for condition in sdf_conditions(sdf_text) if _normal(condition) not in known)


def condelse_defaults(sdf_text: str) -> str:
    """The SDF with each unconditional IOPATH that has COND twins in its cell made a CONDELSE.
    OpenSTA writes the default arc as a plain IOPATH after its COND twins, and on reading it
    annotates a plain IOPATH onto every arc of the pin pair, when arcs too. Read back as written,
    every when arc would carry the default arc's delay."""
    cells = re.split(r"(?m)^(?= \(CELL$)", sdf_text)
    for index, cell in enumerate(cells):
        twins = set(CONDITIONAL_IOPATH.findall(cell))
        lines = cell.split("\n")
        for number, line in enumerate(lines):
            match = PLAIN_IOPATH.fullmatch(line)
            if match and (match[3], match[4]) in twins and not lines[number - 1].lstrip().startswith("(COND"):
                lines[number] = f"{match[1]}(CONDELSE {match[2]})"
        cells[index] = "\n".join(lines)
    return "".join(cells)
