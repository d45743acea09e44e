import re
from pathlib import Path

from ..errors import UtsensError

# signoff's accuracy checks for kind models, our own exhaustive rank sweep, the held-out fanouts
# of the effort fit and the timed paths. A missed delay, slew, median, pick, fanout or path never
# waits here. The one exception is an arcs row whose reason begins with exactly "tool:". Such a
# row says signoff itself is wrong about the arc or cannot serve it, and our own smallest check
# stands in. A "tool:" row on any other accuracy check still fails.
ACCURACY_CHECKS = ("arcs", "reference", "rank_exhaustive", "effort_heldout", "paths")
TOOL_CHECK = "arcs"
TOOL_REASON = "tool:"
ROW = re.compile(r"^(?P<key>\S+)\s+(?P<reason>\S.*)$")


class PendingError(UtsensError):
    pass


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no pending list")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line)
        if not match:
            raise PendingError(f"{path}:{number}: a row is a key and its reason, not {line!r}")
        key = match["key"]
        if key.count(":") < 1 or any(not part for part in key.split(":")[:2]):
            raise PendingError(f"{path}:{number}: {key!r} is no NAME:CHECK key")
        rows.append((number, key, match["reason"]))
    return rows


def accuracy_rows(path):
    found = []
    for number, key, reason in read_rows(path):
        check = key.split(":")[1]
        if check == TOOL_CHECK and reason.startswith(TOOL_REASON):
            continue
        if check in ACCURACY_CHECKS:
            found.append(f"{Path(path)}:{number}: {key} is an accuracy check and may not be pending")
    return found
