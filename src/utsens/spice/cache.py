import hashlib
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .measure import RunError
from .ngspice import kit_spiceinit

REPLAY_TIMEOUT = 600  # seconds for one batch run
SETTLE_NS = 2_000_000_000  # files younger than this are hashed afresh
KEY = re.compile(r"[0-9a-f]{64}")
VERSION = re.compile(r"\*\*\s+(ngspice-\S+)")


# DECK TEXT
def standalone_deck(circuit: str, commands: list[str]) -> str:
    lines = circuit.rstrip().split("\n")
    if lines[-1].strip().lower() != ".end":
        raise RunError("circuit text does not end with .end")
    body = [line.rstrip("\r") for line in lines[:-1]]
    return "\n".join(body + [".control", "set num_threads=1", *commands, ".endc", ".end"]) + "\n"


def deck_hash(deck: str) -> str:
    return hashlib.sha256(deck.encode()).hexdigest()


# KIT START-UP FILE
def _expand(text: str, pdk_root, pdk: str) -> str:
    text = re.sub(r"\$\{?PDK_ROOT\}?", lambda _: str(pdk_root), text)
    return re.sub(r"\$\{?PDK\b\}?", lambda _: pdk, text)


def _statements(spiceinit: Path) -> list[str]:
    try:
        text = Path(spiceinit).read_text()
    except OSError as error:
        raise RunError(f"cannot read .spiceinit: {error}") from None
    return [line.strip() for line in text.split("\n") if line.strip() and not line.lstrip().startswith("*")]


def source_dirs(spiceinit: Path, pdk_root, pdk: str) -> list[Path]:
    dirs: list[Path] = []
    for line in _statements(spiceinit):
        match = re.fullmatch(r"setc?s?\s+sourcepath\s*=\s*\((.*)\)", line, re.IGNORECASE)
        if not match:
            continue
        for word in match.group(1).split():
            if word.lower() == "$sourcepath":
                continue
            path = Path(_expand(word, pdk_root, pdk))
            if "$" in str(path):
                raise RunError(f"unknown variable in sourcepath of {spiceinit}: {word}")
            if path not in dirs:
                dirs.append(path)
    return dirs


def osdi_files(spiceinit: Path, pdk_root, pdk) -> list[Path]:
    files = []
    for line in _statements(spiceinit):
        match = re.fullmatch(r"osdi\s+(.+)", line, re.IGNORECASE)
        if not match:
            continue
        name = _expand(match.group(1).strip().strip("'\""), pdk_root, pdk)
        if "$" in name:
            raise RunError(f"unknown variable in osdi line of {spiceinit}: {line}")
        files.append(Path(name))
    return files


# MODEL FILE CHAIN
@dataclass
class _Structure:
    top: list[tuple[str, str | None]] = field(default_factory=list)
    sections: dict[str, list[tuple[str, str | None]]] = field(default_factory=dict)


_structures: dict[tuple, _Structure] = {}
_digests: dict[tuple, str] = {}


def _stamp(path: Path) -> tuple | None:
    try:
        status = path.stat()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from None

    # A rewrite of equal size inside one timestamp tick keeps the old stamp, so a
    # file changed in the last moments is never served from the memo.
    if time.time_ns() - status.st_mtime_ns < SETTLE_NS:
        return None
    return (str(path), status.st_ino, status.st_size, status.st_mtime_ns)


def _parse(text: str) -> _Structure:
    structure = _Structure()
    section = None
    for line in text.split("\n"):
        words = line.split()
        if not words or not words[0].startswith("."):
            continue
        keyword = words[0].lower()
        names = [word.strip("'\"") for word in words[1:]]
        if keyword == ".endl":
            section = None
        elif keyword == ".lib" and len(names) == 1:
            section = names[0].lower()
            structure.sections.setdefault(section, [])
        elif keyword == ".lib" and len(names) >= 2:
            target = structure.sections[section] if section else structure.top
            target.append((names[0], names[1]))
        elif keyword in (".include", ".inc") and names:
            target = structure.sections[section] if section else structure.top
            target.append((names[0], None))
    return structure


def _structure(path: Path) -> _Structure:
    stamp = _stamp(path)
    if stamp is None:
        return _parse(path.read_text(errors="replace"))
    if stamp not in _structures:
        _structures[stamp] = _parse(path.read_text(errors="replace"))
    return _structures[stamp]


def _resolve(name: str, base: Path | None, search_dirs: list[Path]) -> Path:
    path = Path(os.path.expanduser(name))
    candidates = [path] if path.is_absolute() else ([base / path] if base else []) + [d / path for d in search_dirs]
    for candidate in candidates:
        if candidate.is_file():
            return candidate.resolve()
    raise RunError(f"model file {name} not found (searched {', '.join(str(c) for c in candidates)})")


def model_files(deck: str, search_dirs: list[Path]) -> list[Path]:
    found: list[Path] = []
    visited: set[tuple[Path, str | None]] = set()

    def follow(references, base):
        for name, section in references:
            path = _resolve(name, base, search_dirs)
            if path not in found:
                found.append(path)
            if (path, section) in visited:
                continue
            visited.add((path, section))
            structure = _structure(path)
            if section is None:
                follow(structure.top, path.parent)
            elif section.lower() in structure.sections:
                follow(structure.sections[section.lower()], path.parent)
            else:
                raise RunError(f"section {section} missing from {path}")

    follow(_parse(deck).top, None)
    return found


def file_digest(path: Path) -> str:
    stamp = _stamp(Path(path))
    if stamp is None:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    if stamp not in _digests:
        _digests[stamp] = hashlib.sha256(Path(path).read_bytes()).hexdigest()
    return _digests[stamp]


# RESULT STORE
class Cache:
    def __init__(self, root: Path, spiceinit: Path, pdk_root, pdk: str, ngspice_version: str):
        self.root = Path(root)
        self.spiceinit = Path(spiceinit)
        self.pdk_root = pdk_root
        self.pdk = pdk
        self.ngspice_version = ngspice_version
        if not self.spiceinit.is_file():
            raise RunError(f"no .spiceinit at {self.spiceinit}")
        if not ngspice_version:
            raise RunError("the cache needs the ngspice version")
        self.root.mkdir(parents=True, exist_ok=True)

    def key(self, circuit: str, commands: list[str]) -> str:
        deck = standalone_deck(circuit, commands)
        search_dirs = source_dirs(self.spiceinit, self.pdk_root, self.pdk)
        parts = [f"deck {deck_hash(deck)}", f"version {self.ngspice_version}",
                 f"spiceinit {file_digest(self.spiceinit)}"]
        parts += [f"model {path} {file_digest(path)}" for path in model_files(deck, search_dirs)]
        parts += [f"osdi {path} {file_digest(path)}" for path in osdi_files(self.spiceinit, self.pdk_root, self.pdk)]
        return hashlib.sha256("\n".join(parts).encode()).hexdigest()

    def _path(self, key: str, suffix: str) -> Path:
        if not KEY.fullmatch(key):
            raise RunError(f"not a deck hash: {key!r}")
        return self.root / f"{key}{suffix}"

    def get(self, key: str) -> list[str] | None:
        path = self._path(key, ".out")
        if not path.is_file():
            return None
        return path.read_text().split("\n")[:-1]

    def put(self, key: str, deck: str, lines: list[str]) -> None:
        # the .out file is written last, so its presence marks a whole entry
        for suffix, text in ((".sp", deck), (".out", "".join(line + "\n" for line in lines))):
            path = self._path(key, suffix)
            partial = path.with_suffix(suffix + f".{os.getpid()}.tmp")
            partial.write_text(text)
            os.replace(partial, path)


# BATCH NGSPICE
def _batch() -> str:
    binary = shutil.which("ngspice")
    if binary is None:
        raise RunError("ngspice is not on PATH")
    return binary


def batch_version() -> str:
    result = subprocess.run([_batch(), "-v"], capture_output=True, text=True, timeout=60)
    match = VERSION.search(result.stdout)
    if result.returncode != 0 or not match:
        raise RunError(f"ngspice -v gave no version: {result.stdout[:200]!r} {result.stderr[:200]!r}")
    return match.group(1)


def replay(deck_path: Path, run_dir: Path, pdk_root, pdk="ihp-sg13g2") -> list[str]:
    deck_path = Path(deck_path).resolve()
    name = deck_path.stem
    if not deck_path.is_file():
        raise RunError(f"no deck at {deck_path}", name)
    source = kit_spiceinit(pdk_root, pdk)
    if not source.is_file():
        raise RunError(f"no .spiceinit at {source}", name)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source, run_dir / ".spiceinit")

    environment = dict(os.environ, PDK=pdk, PDK_ROOT=str(pdk_root))
    try:
        result = subprocess.run([_batch(), "-b", str(deck_path)], cwd=run_dir, env=environment,
                                capture_output=True, text=True, timeout=REPLAY_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RunError(f"batch ngspice ran over {REPLAY_TIMEOUT} s", name) from None
    if result.returncode != 0:
        tail = " ".join(result.stderr.split("\n")[-6:]).strip()
        raise RunError(f"batch ngspice exited with {result.returncode}: {tail}", name)
    return [line.rstrip() for line in (result.stdout + result.stderr).replace("\r", " ").split("\n")]
