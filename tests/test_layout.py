import ast
import importlib
import os
import pkgutil
import subprocess
import sys
from pathlib import Path

import pytest

import utsens

SOURCE = Path(utsens.__file__).parent
PACKAGES = ("characterize", "discovery", "liberty", "paths", "rank", "reports", "spice")
TOP_MODULES = ("__main__", "cli", "errors", "files", "kit")
POOL_NAMES = ("Pool", "open_pool", "ProcessPoolExecutor", "multiprocessing", "concurrent")


# IMPORT SCANS

def import_targets(path: Path, module: str) -> list[tuple[int, str]]:
    """(line, module named) of every import in the file, inside functions too. A relative import
    counts from the module's own package, which __init__ stands for."""
    parts = module.split(".")
    top = parts[0]
    tree = ast.parse(Path(path).read_text(), str(path))
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            source = ".".join(parts[:-node.level] + ([node.module] if node.module else [])) if node.level \
                else node.module
            if node.module and source != top:
                targets = [source]
            else:
                targets = [f"{source}.{alias.name}" for alias in node.names]
        else:
            continue
        found += [(node.lineno, target) for target in targets]
    return found


def foreign_imports(package_dir: Path, package: str, allowed: str) -> list[str]:
    """Every import in the modules under package_dir, inside functions too, that names a module
    of the same top package outside allowed."""
    top = package.split(".")[0]
    paths = sorted(Path(package_dir).rglob("*.py"))
    if not paths:
        raise FileNotFoundError(f"{package_dir}: no Python modules")

    found = []
    for path in paths:
        module = ".".join(package.split(".") + list(path.relative_to(package_dir).with_suffix("").parts))
        for line, target in import_targets(path, module):
            inside = target == allowed or target.startswith(allowed + ".")
            if target.split(".")[0] == top and not inside and target != top:
                found.append(f"{path.relative_to(package_dir)}:{line}: {target}")
    return found


def spice_imports(path: Path, module: str) -> list[str]:
    """The imports of the file that name the spice package or a module of it."""
    spice = module.split(".")[0] + ".spice"
    return [f"{line}: {target}" for line, target in import_targets(path, module)
            if target == spice or target.startswith(spice + ".")]


def pool_names(path: Path) -> list[str]:
    """Each use of a name that starts a worker pool, or of the modules that make one, with its line."""
    tree = ast.parse(Path(path).read_text(), str(path))
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Name):
            names = [node.id]
        elif isinstance(node, ast.Attribute):
            names = [node.attr]
        elif isinstance(node, (ast.Import, ast.ImportFrom)):
            names = [part for alias in node.names for part in alias.name.split(".")]
            names += (node.module or "").split(".") if isinstance(node, ast.ImportFrom) else []
        else:
            continue
        found += [f"{node.lineno}: {name}" for name in names if name in POOL_NAMES]
    return found


def loaded_outside(modules: list[str], allowed: str, path: Path) -> list[str]:
    """The modules of the same top package, outside allowed, that a fresh interpreter holds after
    importing modules."""
    code = ("import importlib, sys\n"
            "for name in sys.argv[1:]:\n"
            "    importlib.import_module(name)\n"
            "print('\\n'.join(sorted(sys.modules)))\n")
    environment = dict(os.environ, PYTHONPATH=str(path))
    result = subprocess.run([sys.executable, "-c", code, *modules], capture_output=True, text=True,
                            timeout=120, env=environment)
    if result.returncode != 0:
        raise ImportError(result.stderr.strip() or f"the interpreter exited with {result.returncode}")
    top = allowed.split(".")[0]
    return [name for name in result.stdout.split()
            if name.split(".")[0] == top and name != top
            and name != allowed and not name.startswith(allowed + ".")]


# THE PACKAGE

def test_every_module_of_every_package_imports():
    names = [info.name for info in pkgutil.walk_packages([str(SOURCE)], "utsens.")]
    for name in names:
        importlib.import_module(name)
    assert {name.split(".")[1] for name in names if name.count(".") >= 2} == set(PACKAGES)
    tops = {name.split(".")[1] for name in names if name.count(".") == 1}
    assert tops == set(PACKAGES) | set(TOP_MODULES)


def test_liberty_names_nothing_outside_itself():
    assert foreign_imports(SOURCE / "liberty", "utsens.liberty", "utsens.liberty") == []


def test_liberty_loads_nothing_outside_itself():
    modules = [info.name for info in pkgutil.walk_packages([str(SOURCE / "liberty")], "utsens.liberty.")]
    assert {"utsens.liberty.header", "utsens.liberty.reader", "utsens.liberty.writer", "utsens.liberty.check"} \
        <= set(modules)
    assert loaded_outside(modules, "utsens.liberty", SOURCE.parent) == []


def test_the_command_line_starts_no_pool_and_names_no_spice_module():
    assert spice_imports(SOURCE / "cli.py", "utsens.cli") == []
    assert pool_names(SOURCE / "cli.py") == []
    assert [name for name in loaded_outside(["utsens.cli"], "utsens.cli", SOURCE.parent)
            if name.startswith("utsens.spice")] == []


# THE SCANS ON PLANTED PACKAGES

def planted(tmp_path: Path, writer: str) -> Path:
    root = tmp_path / "planted"
    (root / "liberty").mkdir(parents=True)
    (root / "__init__.py").write_text("")
    (root / "kit.py").write_text("CORNERS = {}\n")
    (root / "liberty" / "__init__.py").write_text("")
    (root / "liberty" / "reader.py").write_text("import re\n\n\ndef read():\n    return re\n")
    (root / "liberty" / "writer.py").write_text(writer)
    return root


def test_a_clean_planted_package_passes(tmp_path):
    root = planted(tmp_path, "from . import reader\nfrom .reader import read\nfrom planted.liberty import reader\n")
    assert foreign_imports(root / "liberty", "planted.liberty", "planted.liberty") == []
    assert loaded_outside(["planted.liberty.writer"], "planted.liberty", tmp_path) == []


@pytest.mark.parametrize("line", ["from ..kit import CORNERS", "from .. import kit", "import planted.kit",
                                  "from planted.kit import CORNERS", "from planted import kit"])
def test_a_stray_import_is_found_by_both_scans(tmp_path, line):
    root = planted(tmp_path, f"from . import reader\n{line}\n")
    found = foreign_imports(root / "liberty", "planted.liberty", "planted.liberty")
    assert found == ["writer.py:2: planted.kit"]
    assert loaded_outside(["planted.liberty.writer"], "planted.liberty", tmp_path) == ["planted.kit"]


def test_an_import_inside_a_function_is_found_by_the_source_scan(tmp_path):
    root = planted(tmp_path, "def corners():\n    from ..kit import CORNERS\n    return CORNERS\n")
    assert foreign_imports(root / "liberty", "planted.liberty", "planted.liberty") == ["writer.py:2: planted.kit"]
    assert loaded_outside(["planted.liberty.writer"], "planted.liberty", tmp_path) == []


def test_a_garbled_module_fails(tmp_path):
    root = planted(tmp_path, "from . import (reader\n")
    with pytest.raises(SyntaxError):
        foreign_imports(root / "liberty", "planted.liberty", "planted.liberty")
    with pytest.raises(ImportError):
        loaded_outside(["planted.liberty.writer"], "planted.liberty", tmp_path)


def test_a_missing_package_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        foreign_imports(tmp_path / "absent", "planted.liberty", "planted.liberty")
    with pytest.raises(ImportError):
        loaded_outside(["planted.liberty.absent"], "planted.liberty", tmp_path)


# THE COMMAND LINE RULE ON PLANTED FILES

CLEAN_CLI = """from .characterize.library import build_library


def liberty(args):
    return build_library(args.cells)
"""


def test_a_clean_planted_command_line_passes(tmp_path):
    path = tmp_path / "cli.py"
    path.write_text(CLEAN_CLI)
    assert spice_imports(path, "planted.cli") == []
    assert pool_names(path) == []


@pytest.mark.parametrize("line, found", [
    ("from .spice.pool import Job", "1: planted.spice.pool"),
    ("from . import spice", "1: planted.spice"),
    ("import planted.spice.cache", "1: planted.spice.cache"),
    ("from .spice import runs", "1: planted.spice"),
])
def test_a_spice_import_in_the_command_line_is_found(tmp_path, line, found):
    path = tmp_path / "cli.py"
    path.write_text(f"{line}\n{CLEAN_CLI}")
    assert spice_imports(path, "planted.cli") == [found]


@pytest.mark.parametrize("text, found", [
    ("from .characterize.runs import open_pool\n", ["1: open_pool"]),
    ("def start(jobs):\n    with Pool(jobs) as pool:\n        return pool\n", ["2: Pool"]),
    ("import multiprocessing\n", ["1: multiprocessing"]),
    ("from concurrent.futures import ProcessPoolExecutor\n", ["1: ProcessPoolExecutor", "1: concurrent"]),
    ("def start(runs):\n    return runs.open_pool(2)\n", ["2: open_pool"]),
])
def test_a_pool_started_by_the_command_line_is_found(tmp_path, text, found):
    path = tmp_path / "cli.py"
    path.write_text(CLEAN_CLI + text)
    lines = len(CLEAN_CLI.splitlines())
    assert pool_names(path) == [f"{int(item.split(':')[0]) + lines}:{item.split(':', 1)[1]}" for item in found]


def test_a_garbled_command_line_fails(tmp_path):
    path = tmp_path / "cli.py"
    path.write_text("from . import (spice\n")
    with pytest.raises(SyntaxError):
        spice_imports(path, "planted.cli")
    with pytest.raises(SyntaxError):
        pool_names(path)
    with pytest.raises(FileNotFoundError):
        pool_names(tmp_path / "absent.py")
