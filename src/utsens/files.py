import os
from pathlib import Path

from .errors import UsageError


def check_input(path, what):
    """Refuse a missing, unreadable or empty input file with one line that names it."""
    path = Path(path)
    if not path.exists():
        raise UsageError(f"{path}: no such {what}")
    if not path.is_file():
        raise UsageError(f"{path}: the {what} is not a file")
    try:
        text = path.read_bytes().decode()
    except OSError as error:
        raise UsageError(f"{path}: the {what} cannot be read ({error.strerror or error})") from None
    except UnicodeDecodeError as error:
        raise UsageError(f"{path}: the {what} is not UTF-8 text (byte {error.start})") from None
    if not text.strip():
        raise UsageError(f"{path}: the {what} is empty")


def unwritable(path):
    """Why the file path cannot be written, or None: it is a folder, or its nearest existing
    folder is a file or refuses writing."""
    path = Path(path)
    if path.is_dir():
        return f"{path} is a folder, not a file to write"
    parent = path.parent
    while not parent.exists() and parent != parent.parent:
        parent = parent.parent
    if not parent.is_dir():
        return f"{path} cannot be written: {parent} is not a folder"
    if not os.access(parent, os.W_OK | os.X_OK):
        return f"{path} cannot be written: {parent} refuses writing"
    return None


def read_cells(path):
    """The cell names of a cells file, one a line, # starting a comment."""
    cells = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if len(line.split()) != 1:
            raise UsageError(f"{path}:{number}: one cell name a line, not {line!r}")
        if line in cells:
            raise UsageError(f"{path}:{number}: {line} is listed twice (first on line {cells[line]})")
        cells[line] = number
    if not cells:
        raise UsageError(f"{path}: no cells")
    return list(cells)
