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
PACKAGES = ("characterize", "discovery", "liberty", "rank", "reports", "spice")
TOP_MODULES = ("__main__", "cli", "kit")


# IMPORT SCANS

def foreign_imports(package_dir: Path, package: str, allowed: str) -> list[str]:
    """Every import in the modules under package_dir, inside functions too, that names a module
    of the same top package outside allowed."""
    top = package.split(".")[0]
    paths = sorted(Path(package_dir).rglob("*.py"))
    if not paths:
        raise FileNotFoundError(f"{package_dir}: no Python modules")

    found = []
    for path in paths:
        # a relative import counts from the module's own package, which __init__ stands for
        parts = package.split(".") + list(path.relative_to(package_dir).with_suffix("").parts)
        tree = ast.parse(path.read_text(), str(path))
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
            for target in targets:
                inside = target == allowed or target.startswith(allowed + ".")
                if target.split(".")[0] == top and not inside and target != top:
                    found.append(f"{path.relative_to(package_dir)}:{node.lineno}: {target}")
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
