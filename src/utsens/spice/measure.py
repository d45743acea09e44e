import math
import re

from ..errors import UtsensError


class RunError(UtsensError):
    def __init__(self, message: str, deck_hash: str | None = None):
        self.message = message
        self.deck_hash = deck_hash
        super().__init__(message if deck_hash is None else f"{message} [deck {deck_hash}]")

    def __reduce__(self):
        return type(self), (self.message, self.deck_hash)

    def line(self):
        return f"run failed{f' (deck {self.deck_hash})' if self.deck_hash else ''}: {self}"


class MeasureError(RunError):
    """A run whose measures did not all cross; found holds those that did."""

    def __init__(self, message: str, deck_hash: str | None = None, found: dict[str, float] | None = None):
        super().__init__(message, deck_hash)
        self.found = dict(found or {})

    def __reduce__(self):
        return type(self), (self.message, self.deck_hash, self.found)


# BENIGN NGSPICE OUTPUT
# Lines printed around tran, meas, alter, reset and destroy, by libngspice and by batch ngspice.
BENIGN = [re.compile(pattern) for pattern in (
    r"",
    r"Doing analysis at TEMP = \S+ and TNOM = \S+",
    r"Using \w+ [\d.]+ as Direct Linear Solver",
    r"Initial Transient Solution",
    r"-+",
    r"(Reference value\s*:\s*\S+\s*)+",
    r"No\. of Data Rows\s*:\s*\d+",
    r"Note: No compatibility mode selected!",
    r"Circuit: .*",
    r"Reset re-loads circuit .*",
    r"Note: Simulation executed from \.control section",
    # convergence aids of the operating point; a failure of theirs prints an error line instead
    r"Note: Starting dynamic gmin stepping",
    r"Note: Starting true gmin stepping",
    r"Trying gmin = \s*\S+\s*",
    r"Note: One successful gmin step",
    r"Note: Dynamic gmin stepping completed",
    r"Note: Starting source stepping",
    r"Supplies reduced to\s+\S+%\s*",
    r"Note: Source stepping completed",
)]
TABLE_HEADER = re.compile(r"Node\s+Voltage|-+\s+-+")
TABLE_ROW = re.compile(r"\S+\s+[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

# MEASURE LINES
RESULT = re.compile(r"(\w+)\s*=\s*(\S+)((?:\s+\w+=\s*\S+)*)")
FIELD = re.compile(r"(\w+)=\s*(\S+)")
FAILED = re.compile(r"meas\s+\w+\s+(\S+)\s.*\bfailed!")
# libngspice drops the "Error: measure NAME ..." head of this message and keeps the tail only
NO_CROSSING = re.compile(r"(Error: measure\s+(\S+)\s+\w+\(\w+\)\s*:\s*)?out of interval")
ERROR = re.compile(r"(?i).*\b(error|warning|fatal|aborted)\b")


def _number(text: str, line: str, deck_hash: str | None) -> float:
    try:
        return float(text)
    except ValueError:
        raise RunError(f"garbled number in ngspice line: {line!r}", deck_hash) from None


def parse_measures(lines: list[str], names: list[str], deck_hash: str | None = None) -> dict[str, float]:
    wanted = {name.lower(): name for name in names}
    if len(wanted) != len(names):
        raise RunError(f"measure names repeat: {names}", deck_hash)

    values: dict[str, float] = {}
    failed: list[str] = []
    crossings: list[str | None] = []
    in_table = False

    for raw in lines:
        line = raw.replace("\r", " ").strip()

        # initial solution table
        if TABLE_HEADER.fullmatch(line):
            in_table = True
            continue
        if in_table and TABLE_ROW.fullmatch(line):
            continue
        in_table = False

        if any(pattern.fullmatch(line) for pattern in BENIGN):
            continue

        # failed measures
        match = FAILED.fullmatch(line)
        if match:
            failed.append(match.group(1).lower())
            continue
        match = NO_CROSSING.fullmatch(line)
        if match:
            crossings.append(match.group(2).lower() if match.group(2) else None)
            continue

        if ERROR.match(line):
            raise RunError(f"ngspice error: {line!r}", deck_hash)

        # measure results
        match = RESULT.fullmatch(line)
        if not match:
            raise RunError(f"unexpected ngspice line: {line!r}", deck_hash)
        name = match.group(1).lower()
        if name not in wanted:
            raise RunError(f"measure {name} was not asked for: {line!r}", deck_hash)
        if name in values:
            raise RunError(f"measure {name} printed twice", deck_hash)
        value = _number(match.group(2), line, deck_hash)
        for _, field in FIELD.findall(match.group(3)):
            _number(field, line, deck_hash)
        if not math.isfinite(value):
            raise RunError(f"measure {name} is not finite: {line!r}", deck_hash)
        values[name] = value

    # classify failures
    if failed or crossings:
        unknown = [name for name in failed if name not in wanted]
        if unknown:
            raise RunError(f"measure {unknown[0]} failed and was not asked for", deck_hash)
        named = [name for name in crossings if name is not None]
        if len(crossings) != len(failed) or any(name not in failed for name in named):
            raise RunError(f"measure failures without a matching cause: {failed}", deck_hash)
        if len(set(failed)) != len(failed) or any(name in values for name in failed):
            raise RunError(f"measure failure repeats a name: {failed}", deck_hash)
        raise MeasureError(f"no crossing for {', '.join(wanted[name] for name in failed)}", deck_hash,
                           {wanted[name]: value for name, value in values.items()})

    missing = [wanted[name] for name in wanted if name not in values]
    if missing:
        raise RunError(f"measures missing from ngspice output: {', '.join(missing)}", deck_hash)
    return {name: values[name.lower()] for name in names}
