import os
import queue
import resource
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from importlib import resources
from pathlib import Path
from string import Template

import numpy as np

from ..spice.ngspice import kit_spiceinit
from .design import PathError

RAMP_START = 10e-12       # s; every input holds its value until here
WINDOW = 1.0e-9           # s after the input's ramp; doubled on each retry
STEPS = 500               # the maximum step is the stop time over this; on CI's list of 44 runs the
                          # path delays at 500 steps lie within 0.064 ps of those at 2,000 (doc/method.md)
RETRIES = 2               # reruns with a doubled window before an output that never settles fails
SETTLE_SHARE = 0.1        # a toggled output ends within this share of the supply from its new rail
RUN_TIMEOUT = 600         # s for one batch ngspice run
RAW_NAME = "path.raw"
DECK_NAME = "path.sp"


@dataclass(frozen=True)
class Stimulus:
    """One vector of the design in one wiring: the input that switches, its edge, the value of
    every other input, and each output that toggles with its edge."""
    id: str
    input: str
    edge: str
    side: tuple             # (input, 0 or 1)
    outputs: tuple          # (output, rise or fall)


@dataclass
class Waves:
    """The saved node voltages of one run. late lists the toggled outputs that had not
    settled at their new rail when the last try stopped."""
    times: np.ndarray
    volts: dict             # SPICE node -> np.ndarray
    stop: float
    deck: str
    late: tuple = ()


# DECK

def ramp_time(slew, edge, header):
    """The full ramp whose share between the slew thresholds, over the derate, is slew."""
    if edge == "rise":
        span = (header.slew_upper_rise - header.slew_lower_rise) / 100
    else:
        span = (header.slew_upper_fall - header.slew_lower_fall) / 100
    return slew * header.slew_derate / span


def deck_text(flat, stimulus, corner, header, slew, load, window, design_name) -> str:
    vdd = corner.vdd
    node = flat.node
    ramp = ramp_time(slew, stimulus.edge, header)
    stop = RAMP_START + ramp + window
    step = stop / STEPS
    side = dict(stimulus.side)
    sources = []
    for port in [stimulus.input, *side]:
        if port not in node:
            raise PathError(f"vector {stimulus.id}: {port} is no input of the flattened {design_name}")
        spice = node[port]
        if port == stimulus.input:
            start, end = (0.0, vdd) if stimulus.edge == "rise" else (vdd, 0.0)
            sources.append(f"v_{spice} {spice} 0 pwl(0 {start:g} {RAMP_START:.6g} {start:g} "
                           f"{RAMP_START + ramp:.6g} {end:g})")
        else:
            sources.append(f"v_{spice} {spice} 0 {vdd * side[port]:g}")
    outputs = flat.outputs
    loads = [f"c_load_{node[port]} {node[port]} 0 {load:.6g}" for port in outputs]
    saved = sorted(set(node.values()))
    saves = [".save " + " ".join(f"v({name})" for name in saved[start:start + 8]) for start in range(0, len(saved), 8)]
    template = Template(resources.files("utsens.decks").joinpath("path.sp").read_text())
    return template.substitute(design=design_name, vector=stimulus.id, wiring=flat.wiring, corner=corner.name,
                               section=corner.models_section, temp=f"{corner.temp:g}", netlist=flat.path.resolve(),
                               vdd=f"{vdd:g}", sources="\n".join(sources), loads="\n".join(loads),
                               saves="\n".join(saves), step=f"{step:.6g}", stop=f"{stop:.6g}", raw=RAW_NAME)


# RAW FILE

def read_raw(path) -> tuple[list, np.ndarray]:
    """The variable names and the data (points by variables) of a real binary ngspice raw file."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise PathError(f"{path}: no raw file ({error.strerror or error})") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise PathError(f"{path}: no Binary: section")
    head = data[:marker].decode(errors="replace").split("\n")
    fields = {}
    names = []
    in_variables = False
    for line in head:
        if in_variables:
            parts = line.split()
            if not parts:
                continue
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise PathError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise PathError(f"{path}: flags {fields.get('Flags')!r}, only real data is read")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise PathError(f"{path}: no variable or point count") from None
    if count != len(names) or not names or names[0] != "time":
        raise PathError(f"{path}: {len(names)} variables listed, {count} counted, first {names[:1]}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise PathError(f"{path}: {len(body)} bytes of data, not {count} by {points} doubles")
    return names, np.frombuffer(body, dtype="<f8").reshape(points, count)


def waves_of(path, deck, stop) -> Waves:
    names, data = read_raw(path)
    volts = {}
    for index, name in enumerate(names[1:], 1):
        if not (name.startswith("v(") and name.endswith(")")):
            raise PathError(f"{path}: saved vector {name} is not a node voltage")
        volts[name[2:-1]] = data[:, index]
    times = data[:, 0]
    if len(times) < 2 or np.any(np.diff(times) <= 0) or abs(times[-1] - stop) > 1e-5 * stop:
        raise PathError(f"{path}: time does not rise to the stop time {stop:g} s")
    return Waves(times, volts, stop, deck)


# CROSSINGS

def crossings(times, volts, level):
    """Each time the wave passes level, by linear interpolation, as (time, rise or fall)."""
    above = volts >= level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        v0, v1 = volts[index], volts[index + 1]
        t = times[index] + (level - v0) / (v1 - v0) * (times[index + 1] - times[index])
        found.append((float(t), "rise" if v1 > v0 else "fall"))
    return found


def last_crossing(times, volts, level, edge):
    """The time of the last crossing of level with the edge, or None."""
    found = [t for t, direction in crossings(times, volts, level) if direction == edge]
    return found[-1] if found else None


def settled(waves, node, edge, vdd) -> bool:
    rail = vdd if edge == "rise" else 0.0
    return abs(waves.volts[node][-1] - rail) <= SETTLE_SHARE * vdd


# RUNS

def _batch():
    binary = shutil.which("ngspice")
    if binary is None:
        raise PathError("ngspice is not on PATH")
    return binary


def run_deck(deck, folder, pdk_root, pdk, stop) -> Waves:
    """One batch ngspice run of deck in folder, which holds the kit's .spiceinit."""
    folder = Path(folder)
    (folder / DECK_NAME).write_text(deck)
    raw = folder / RAW_NAME
    raw.unlink(missing_ok=True)
    environment = dict(os.environ, PDK=pdk, PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([_batch(), "-b", DECK_NAME], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise PathError(f"batch ngspice ran over {RUN_TIMEOUT} s on {folder / DECK_NAME}") from None
    if result.returncode != 0:
        tail = " ".join((result.stdout + result.stderr).split("\n")[-6:]).strip()
        raise PathError(f"batch ngspice exited with {result.returncode} on {folder / DECK_NAME}: {tail}")
    problems = [line for line in (result.stdout + result.stderr).split("\n")
                if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if problems:
        raise PathError(f"batch ngspice on {folder / DECK_NAME}: {problems[0].strip()}")
    return waves_of(raw, deck, stop)


@dataclass
class RunCost:
    runs: int = 0
    cpu: float = 0.0        # s of the ngspice processes
    wall: float = 0.0


def simulate(flats, stimuli, corner, header, slew, load, folder, jobs, pdk_root, pdk="ihp-sg13g2",
             design_name="design"):
    """Every stimulus in every flattened netlist, one batch ngspice run a stimulus, in one run
    folder a worker. A run whose toggled outputs have not settled reruns with a doubled window,
    RETRIES times at most, and is returned with those outputs in late. Returns {(wiring, id): Waves} and the cost."""
    if jobs < 1:
        raise PathError("jobs must be at least 1")
    folder = Path(folder)
    spiceinit = kit_spiceinit(pdk_root, pdk)
    if not spiceinit.is_file():
        raise PathError(f"no .spiceinit at {spiceinit}")
    folders = queue.Queue()
    for index in range(jobs):
        worker = folder / f"w{index}"
        worker.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(spiceinit, worker / ".spiceinit")
        folders.put(worker)
    cost = RunCost()
    lock = threading.Lock()

    def one(flat, stimulus):
        worker = folders.get()
        try:
            for attempt in range(RETRIES + 1):
                window = WINDOW * 2 ** attempt
                deck = deck_text(flat, stimulus, corner, header, slew, load, window, design_name)
                stop = RAMP_START + ramp_time(slew, stimulus.edge, header) + window
                waves = run_deck(deck, worker, pdk_root, pdk, stop)
                with lock:
                    cost.runs += 1
                late = [output for output, edge in stimulus.outputs
                        if not settled(waves, flat.node[output], edge, corner.vdd)]
                if not late:
                    return waves
            waves.late = tuple(late)
            return waves
        finally:
            folders.put(worker)

    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    tasks = [(flat, stimulus) for flat in flats for stimulus in stimuli]
    with ThreadPoolExecutor(max_workers=jobs) as executor:
        futures = [executor.submit(one, flat, stimulus) for flat, stimulus in tasks]
        results = {(flat.wiring, stimulus.id): future.result() for (flat, stimulus), future in zip(tasks, futures)}
    end_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cost.cpu = (end_cpu.ru_utime - start_cpu.ru_utime) + (end_cpu.ru_stime - start_cpu.ru_stime)
    cost.wall = time.monotonic() - start
    return results, cost
