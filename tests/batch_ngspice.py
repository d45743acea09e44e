"""Batch ngspice for the second simulations of the tests (three_state_reference and
sequential_reference): a deck run in a folder of its own with the kit's start-up file, and
its measure lines read strictly. Not product code."""
import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

PDK = "ihp-sg13g2"
CORNERS = {"tt": (1.2, 25), "ff": (1.32, -40), "ss": (1.08, 125)}  # supply V, temperature C
TIMEOUT = 300  # s a run


class SimulationError(RuntimeError):
    pass


# DECKS AND RUNS
def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def corner_fields(corner: str) -> dict:
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    vdd, temperature = CORNERS[corner]
    return {"corner": corner, "vdd": vdd, "temperature": temperature}


def run(deck: str) -> str:
    binary = shutil.which("ngspice")
    if binary is None:
        raise SimulationError("ngspice is not on PATH")
    spiceinit = pdk_root() / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    environment = dict(os.environ, PDK_ROOT=str(pdk_root()), PDK=PDK)

    with tempfile.TemporaryDirectory(prefix="reference_") as folder:
        shutil.copyfile(spiceinit, Path(folder) / ".spiceinit")
        (Path(folder) / "deck.sp").write_text(deck)
        result = subprocess.run([binary, "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT)

    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}: {output[-800:]}")
    return output


def read_measures(output: str, names: list[str]) -> dict[str, float]:
    values = {}
    for name in names:
        head = re.compile(rf"\s*{re.escape(name)}\s*=")
        lines = [line for line in output.splitlines() if head.match(line)]
        if len(lines) != 1:
            problems = [line.strip() for line in output.splitlines() if re.search(r"(?i)error|failed", line)]
            raise SimulationError(f"{len(lines)} lines for measure {name!r}, ngspice said {problems}")

        match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\S+)(\s+\w+=\s*\S+)*\s*", lines[0])
        try:
            value = float(match.group(1)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SimulationError(f"garbled measure line {lines[0]!r}")
        values[name] = value
    return values
