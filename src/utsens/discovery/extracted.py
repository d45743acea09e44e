import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..errors import UtsensError
from ..kit import KIT
from .netlist import NAME, NetlistError, logical_lines, split_fields, value

SCRIPT = Path(__file__).parents[3] / "extract" / "cells.tcl"
GDS = Path("libs.ref") / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"    # under the kit folder
MAGICRC = Path("libs.tech") / "magic" / "ihp-sg13g2.magicrc"
SCRATCH = "magic"
LOG_NAME = "magic.log"
MAGIC_TIMEOUT = 600     # s, one run for every cell
CELL_NAME = re.compile(r"[\w.-]+")
TITLE = "* extracted from the kit layout by Magic, capacitors in canonical order"


class ExtractError(UtsensError):
    pass


@dataclass(frozen=True)
class Capacitor:
    first: str
    second: str
    value: str              # as Magic wrote it


@dataclass(frozen=True)
class Extracted:
    name: str
    subckt: list            # physical lines of the .subckt statement
    devices: list           # physical lines of each device
    capacitors: list
    ends: list


# CANONICAL FORM

def capacitor(path, line, statement):
    # Magic ends the ground capacitor of a net that reaches no device with "$ **FLOATING". The
    # note is dropped, so the line holds exactly two nodes and a value as the netlist graph expects.
    body, _, _ = statement.partition("$")
    tokens = body.split()
    name = tokens[0]
    if len(tokens) < 2:
        raise NetlistError(path, line, f"capacitor {name} has no nodes or value")
    nodes = tokens[1:-1]
    if len(nodes) != 2:
        raise NetlistError(path, line, f"capacitor {name} has {len(nodes)} node{'s' * (len(nodes) != 1)}, "
                                       f"a capacitor needs two")
    for node in nodes:
        if not NAME.fullmatch(node):
            raise NetlistError(path, line, f"capacitor {name} has a malformed node {node!r}")
    value(tokens[-1], path, line)
    first, second = sorted(nodes)
    return Capacitor(first, second, tokens[-1])


def device(path, line, statement):
    tokens = statement.split()
    nodes, _ = split_fields(path, line, tokens[1:])
    if len(nodes) < 3:
        raise NetlistError(path, line, f"device {tokens[0]} has fewer than two nodes and a model")


def read(text, path):
    """The parts of one Magic netlist, checked line by line."""
    subckt = None
    devices = []
    names = set()
    capacitors = []
    ends = None

    for line, statement, physical in logical_lines(path, text):
        if not statement or statement.startswith("*"):
            continue
        head = statement.split()[0]
        kind = head.lower()

        if kind == ".subckt":
            if subckt is not None:
                raise NetlistError(path, line, f"second subckt in the netlist (the first is {subckt[1]})")
            if len(statement.split()) < 2:
                raise NetlistError(path, line, ".subckt without a name")
            subckt = (line, statement.split()[1], physical)
            continue
        if subckt is None:
            raise NetlistError(path, line, f"{head} comes before any .subckt")
        if ends is not None:
            raise NetlistError(path, line, f"{head} comes after .ends")

        if kind == ".ends":
            fields = statement.split()
            if len(fields) > 2 or (len(fields) == 2 and fields[1] != subckt[1]):
                raise NetlistError(path, line, f".ends does not close {subckt[1]}")
            ends = physical
        elif kind[0] in "xc":
            if head in names:
                raise NetlistError(path, line, f"{head} appears twice in {subckt[1]}")
            names.add(head)
            if kind[0] == "x":
                device(path, line, statement)
                devices.append(physical)
            else:
                capacitors.append(capacitor(path, line, statement))
        else:
            raise NetlistError(path, line, f"{head} is neither a device, a capacitor, .subckt nor .ends")

    if subckt is None:
        raise NetlistError(path, 0, "no .subckt")
    if ends is None:
        raise NetlistError(path, subckt[0], f"{subckt[1]} has no .ends")
    return Extracted(subckt[1], subckt[2], devices, capacitors, ends)


def canonical_text(extracted):
    lines = [TITLE, *extracted.subckt]
    for physical in extracted.devices:
        lines.extend(physical)
    ordered = sorted(extracted.capacitors, key=lambda item: (item.first, item.second, item.value))
    for number, item in enumerate(ordered):
        lines.append(f"C{number} {item.first} {item.second} {item.value}")
    lines.extend(extracted.ends)
    return "\n".join(lines) + "\n"


def canonical(text, path) -> str:
    """The netlist with a fixed title, its .subckt line and devices as Magic wrote them, and its
    capacitors with sorted nodes, sorted and numbered from C0, so two runs give the same bytes."""
    return canonical_text(read(text, path))


# MAGIC RUNS

def extract(cells, folder, pdk_root, script=SCRIPT) -> list[Path]:
    """Extract the cells from the kit layout in one Magic run and write folder/CELL.spice in
    canonical form for each. Magic's own files go to folder/magic."""
    cells = list(cells)
    if not cells:
        raise ExtractError("no cells to extract")
    for cell in cells:
        if not isinstance(cell, str) or not CELL_NAME.fullmatch(cell):
            raise ExtractError(f"not a cell name: {cell!r}")
        if cells.count(cell) > 1:
            raise ExtractError(f"{cell} is listed twice")

    kit = Path(pdk_root) / KIT
    gds = kit / GDS
    rcfile = kit / MAGICRC
    script = Path(script)
    for path, what in ((script, "Magic script"), (gds, "kit layout"), (rcfile, "Magic startup file of the kit")):
        if not path.is_file():
            raise ExtractError(f"{path}: no such {what}")
    binary = shutil.which("magic")
    if binary is None:
        raise ExtractError("magic is not on PATH")

    folder = Path(folder).resolve()
    scratch = folder / SCRATCH
    scratch.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (scratch / f"{cell}.spice").unlink(missing_ok=True)

    # Magic reads commands from stdin once the script is done. An empty stdin ends a script
    # that stopped on a Tcl error instead of leaving Magic waiting.
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=KIT, UTSENS_CELLS=" ".join(cells),
                       UTSENS_GDS=str(gds), UTSENS_OUT=str(scratch))
    command = [binary, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]
    try:
        result = subprocess.run(command, cwd=scratch, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=MAGIC_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"magic ran over {MAGIC_TIMEOUT} s on {len(cells)} cells in {scratch}") from None
    except OSError as error:
        raise ExtractError(f"magic did not start: {error}") from None
    log = scratch / LOG_NAME
    log.write_text(result.stdout + result.stderr)

    if result.returncode != 0:
        lines = [line.strip() for line in result.stderr.split("\n") if line.strip()]
        last = lines[-1] if lines else f"see {log}"
        raise ExtractError(f"magic exited with {result.returncode}: {last}")

    paths = []
    for cell in cells:
        raw = scratch / f"{cell}.spice"
        if not raw.is_file():
            raise ExtractError(f"magic wrote no netlist for {cell} (no {raw}, see {log})")
        extracted = read(raw.read_text(), raw)
        if extracted.name != cell:
            raise ExtractError(f"{raw}: the netlist holds {extracted.name}, not {cell}")
        path = folder / f"{cell}.spice"
        path.write_text(canonical_text(extracted))
        paths.append(path)
    return paths
