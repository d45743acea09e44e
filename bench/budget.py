import argparse
import os
import re
import resource
import shlex
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from utsens import kit  # noqa: E402
from utsens.discovery import logic, netlist  # noqa: E402
from utsens.spice.cache import batch_version, replay, standalone_deck  # noqa: E402
from utsens.spice.measure import MeasureError, RunError, parse_measures  # noqa: E402
from utsens.spice.pool import Job, Pool  # noqa: E402

OLD_COMMIT = "a502f42"
CELLS = ("sg13g2_inv_1", "sg13g2_nand4_1", "sg13g2_a221oi_1")
FLOWS = ("old", "new")
MOVE_LIMIT = 0.2e-12          # seconds, a larger move of delay or slew is listed
POOL_CELL = "sg13g2_a221oi_1"
POOL_DECKS = 40
AGREEMENT = (0.01e-12, 1e-4)  # pool against batch delay, absolute seconds or relative
CHILD_TIMEOUT = 4 * 3600      # seconds for one liberty command
STDERR_TAIL = 15              # lines shown from a failed command


class BenchError(RuntimeError):
    pass


# RUN REPORT
REPORT_POINTS = re.compile(r"points: (\d+), of which (\d+) simulated in ngspice and (\d+) taken from the cache")


@dataclass(frozen=True)
class Run:
    points: int
    simulated: int
    cached: int
    cpu: float
    wall: float


def parse_report(text, where="report"):
    lines = [line for line in text.splitlines() if line.startswith("points:")]
    if len(lines) != 1:
        raise BenchError(f"{where}: expected one points line, found {len(lines)}")
    match = REPORT_POINTS.fullmatch(lines[0].rstrip())
    if not match:
        raise BenchError(f"{where}: unparsed points line {lines[0]!r}")
    return tuple(int(group) for group in match.groups())


# DECK KEYS
TITLE = re.compile(r"\* utsens arc deck (\S+) (\S+)")
LOAD = re.compile(r"alter c_(\w+) = (\S+)")
SOURCE = re.compile(r"alter @v_(\w+)\[pwl\] = \[ 0 (\S+) (\S+) (\S+) (\S+) (\S+) \]")
TRAN = re.compile(r"tran \S+ \S+ 0 \S+")
DELAY = re.compile(r"meas tran delay trig v\((\w+)\) val=\S+ (rise|fall)=1 "
                   r"targ v\((\w+)\) val=\S+ (rise|fall)=LAST")
MEASURE = re.compile(r"meas tran (\w+) .*")


@dataclass(frozen=True)
class Point:
    cell: str
    corner: str
    loads: tuple      # (pin, value) in deck order
    pin: str
    ramp: tuple       # start level, ramp start, ramp end, end level
    side: tuple       # (pin, level) of the held inputs
    output: str
    edge: str

    def label(self):
        side = " ".join(f"{pin}={level}" for pin, level in self.side)
        loads = " ".join(f"c_{pin}={value}" for pin, value in self.loads)
        held = f" with {side}" if side else ""
        return (f"{self.cell} {self.pin} {self.ramp[0]}->{self.ramp[3]} ramp end {self.ramp[2]}{held}, "
                f"{self.output} {self.edge}, {loads}")


@dataclass(frozen=True)
class Deck:
    point: Point
    charge: bool               # pin-capacitance run
    measures: tuple[str, ...]
    circuit: str
    commands: tuple[str, ...]


def parse_deck(text, where="deck"):
    lines = text.split("\n")
    title = TITLE.fullmatch(lines[0].rstrip())
    if not title:
        raise BenchError(f"{where}: first line is not an utsens arc deck title: {lines[0]!r}")

    # control section
    if lines.count(".control") != 1:
        raise BenchError(f"{where}: expected one .control line")
    start = lines.index(".control")
    if lines[start + 1:start + 2] != ["set num_threads=1"]:
        raise BenchError(f"{where}: .control is not followed by set num_threads=1")
    if ".endc" not in lines[start:]:
        raise BenchError(f"{where}: no .endc")
    end = lines.index(".endc", start)
    if lines[end + 1:] != [".end", ""]:
        raise BenchError(f"{where}: .endc is not followed by .end at the end of the file")
    circuit = "\n".join(lines[:start] + [".end"])
    commands = tuple(lines[start + 2:end])
    if standalone_deck(circuit, list(commands)) != text:
        raise BenchError(f"{where}: circuit and commands do not rebuild the deck")

    # commands
    loads, sources, measures, delays, trans = [], [], [], [], 0
    for command in commands:
        if match := LOAD.fullmatch(command):
            loads.append(match.groups())
        elif match := SOURCE.fullmatch(command):
            sources.append(match.groups())
        elif TRAN.fullmatch(command):
            trans += 1
        elif match := MEASURE.fullmatch(command):
            measures.append(match.group(1))
            if match.group(1) == "delay":
                delay = DELAY.fullmatch(command)
                if not delay:
                    raise BenchError(f"{where}: unparsed delay measure {command!r}")
                delays.append(delay.groups())
        else:
            raise BenchError(f"{where}: unparsed line {command!r}")
    if trans != 1 or len(delays) != 1 or "transition" not in measures or len(set(measures)) != len(measures):
        raise BenchError(f"{where}: expected one tran, one delay and one transition measure, "
                         f"found {trans} tran and measures {measures}")

    # switching input and side vector
    switching, side = [], []
    for pin, low, ramp_start, held, ramp_end, high in sources:
        if held != low:
            raise BenchError(f"{where}: v_{pin} leaves {low} before its ramp")
        if low == high:
            side.append((pin, low))
        else:
            switching.append((pin, (low, ramp_start, ramp_end, high)))
    if len(switching) != 1:
        raise BenchError(f"{where}: expected one switching input, found {len(switching)}")
    pin, ramp = switching[0]
    trigger, trigger_edge, output, edge = delays[0]
    if trigger != pin:
        raise BenchError(f"{where}: delay triggers on v({trigger}) but v_{pin} switches")
    if trigger_edge != ("rise" if float(ramp[0]) < float(ramp[3]) else "fall"):
        raise BenchError(f"{where}: delay triggers on a {trigger_edge} of v({pin}), which ramps the other way")
    if output not in (load_pin for load_pin, _ in loads):
        raise BenchError(f"{where}: output {output} has no load")

    point = Point(title.group(1), title.group(2), tuple(loads), pin, ramp, tuple(side), output, edge)
    return Deck(point, "charge" in measures, tuple(measures), circuit, commands)


def read_deck(path):
    return parse_deck(Path(path).read_text(), str(path))


# CACHED RESULTS

@dataclass(frozen=True)
class Measured:
    delay: float
    slew: float
    key: str


@dataclass
class Scan:
    decks: int
    charge: int
    repeated: int               # points with more than one deck
    points: dict                # Point -> Measured
    uncrossed: int = 0          # window tries that ended before the output crossed


def scan_cache(folder, derate):
    decks = sorted(Path(folder).glob("*.sp"))
    if not decks:
        raise BenchError(f"{folder}: no decks")
    charge = uncrossed = 0
    found = {}
    for path in decks:
        deck = read_deck(path)
        if deck.charge:
            charge += 1
            continue
        values = cached_values(path, deck)
        if values is None:
            uncrossed += 1
            continue
        delay, transition = values["delay"], values["transition"]
        stamp = (path.stat().st_mtime_ns, path.name)
        found.setdefault(deck.point, []).append((stamp, Measured(delay, transition / derate, path.stem)))

    # last written wins
    points = {point: max(entries, key=lambda entry: entry[0])[1] for point, entries in found.items()}
    repeated = sum(1 for entries in found.values() if len(entries) > 1)
    return Scan(len(decks), charge, repeated, points, uncrossed)


def cached_values(path, deck):
    """The measures of a cached deck, or None for a window try that ended before its output
    crossed, whose point has a longer try in the same cache."""
    output = path.with_suffix(".out")
    if not output.is_file():
        raise BenchError(f"{path}: no ngspice output beside it")

    # the same strict parse that the flow applies to a cached run
    try:
        return parse_measures(output.read_text().split("\n")[:-1], list(deck.measures), path.stem)
    except MeasureError:
        return None


# POINTS THAT MOVED

@dataclass
class Moves:
    matched: int
    only_old: int
    only_new: int
    delay: float | None         # largest move, new minus old
    slew: float | None
    moved: list                 # (Point, old Measured, new Measured)


def _largest(changes):
    return max(changes, key=abs) if changes else None


def find_moves(old, new, limit=MOVE_LIMIT):
    common = [point for point in old if point in new]
    delays = [new[point].delay - old[point].delay for point in common]
    slews = [new[point].slew - old[point].slew for point in common]
    moved = [(point, old[point], new[point]) for point, delay, slew in zip(common, delays, slews)
             if abs(delay) > limit or abs(slew) > limit]
    return Moves(len(common), len(old) - len(common), len(new) - len(common),
                 _largest(delays), _largest(slews), moved)


# TABLES

def _ratio(new, old):
    if old <= 0:
        raise BenchError(f"no ratio against an old figure of {old}")
    return f"{new / old:.2f}"


def budget_table(rows):
    """Rows are (cell, arc-vector edges, old run, new run), and a total row follows."""
    lines = ["| cell | arc-vector edges | old runs | old CPU s | old CPU s per edge | new runs | new CPU s "
             "| new CPU s per edge | runs new/old | CPU new/old |",
             "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    total = ["total", 0, 0, 0.0, 0, 0.0]
    for cell, edges, old, new in rows:
        lines.append(_budget_row(cell, edges, old.simulated, old.cpu, new.simulated, new.cpu))
        for index, value in enumerate((edges, old.simulated, old.cpu, new.simulated, new.cpu), 1):
            total[index] += value
    lines.append(_budget_row(*total))
    return lines


def _budget_row(cell, edges, old_runs, old_cpu, new_runs, new_cpu):
    if edges <= 0:
        raise BenchError(f"{cell}: no arc-vector edges")
    return (f"| {cell} | {edges} | {old_runs} | {old_cpu:.1f} | {old_cpu / edges:.2f} | {new_runs} | "
            f"{new_cpu:.1f} | {new_cpu / edges:.2f} | {_ratio(new_runs, old_runs)} | {_ratio(new_cpu, old_cpu)} |")


def runs_table(runs):
    lines = ["| flow | cell | points | simulated | from cache | CPU s | wall s |",
             "|---|---|---:|---:|---:|---:|---:|"]
    for (flow, cell), run in runs.items():
        lines.append(f"| {flow} | {cell} | {run.points} | {run.simulated} | {run.cached} | {run.cpu:.1f} "
                     f"| {run.wall:.1f} |")
    return lines


def _ps(value):
    return f"{value * 1e12:+.3f}"


def moves_section(scans, moves):
    lines = ["| cell | old decks | new decks | pin-capacitance decks old/new | points in both | only old "
             "| only new | largest delay move ps | largest slew move ps | moved over 0.2 ps |",
             "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for cell, found in moves.items():
        old, new = scans[("old", cell)], scans[("new", cell)]
        lines.append(f"| {cell} | {old.decks} | {new.decks} | {old.charge}/{new.charge} | {found.matched} "
                     f"| {found.only_old} | {found.only_new} | {_ps(found.delay)} | {_ps(found.slew)} "
                     f"| {len(found.moved)} |")
    repeated = ", ".join(f"{flow} {cell} {scan.repeated}" for (flow, cell), scan in scans.items())
    lines += ["", f"Points with several decks in one cache, where the last written was used: {repeated}."]

    listed = [entry for found in moves.values() for entry in found.moved]
    if listed:
        lines += ["", "Points whose delay or slew moved by more than 0.2 ps:", ""]
    for point, old, new in listed:
        lines.append(f"- {point.label()}: delay {_ps(new.delay - old.delay)} ps, "
                     f"slew {_ps(new.slew - old.slew)} ps, old deck {old.key}, new deck {new.key}")
    return lines


# CHILD PROCESSES

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def git(*arguments, cwd=ROOT):
    result = subprocess.run(["git", *map(str, arguments)], cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"git {' '.join(map(str, arguments))} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def old_tree(out):
    tree = (out / "worktree_old").resolve()
    commit = git("rev-parse", "--verify", f"{OLD_COMMIT}^{{commit}}")
    if not tree.exists():
        git("worktree", "add", "--detach", tree, commit)

    # reuse only a clean work tree at the old commit
    try:
        top = Path(git("rev-parse", "--show-toplevel", cwd=tree)).resolve()
    except BenchError:
        top = None
    if top != tree:
        raise BenchError(f"{tree} exists but is not a git work tree of its own")
    head = git("rev-parse", "HEAD", cwd=tree)
    if head != commit:
        raise BenchError(f"{tree} is at {head}, not at {OLD_COMMIT} ({commit})")
    if git("status", "--porcelain", cwd=tree):
        raise BenchError(f"{tree} has local changes")
    return tree


def flow_environment(source, pdk_root):
    return dict(os.environ, PYTHONPATH=str(source), PDK_ROOT=str(pdk_root))


def check_source(flow, source, pdk_root, cwd):
    # The editable install also offers utsens, so each flow is checked to import its own source.
    result = subprocess.run([sys.executable, "-c", "import utsens.cli; print(utsens.cli.__file__)"],
                            cwd=cwd, env=flow_environment(source, pdk_root), capture_output=True, text=True)
    found = result.stdout.strip()
    if result.returncode != 0 or Path(found).resolve() != (source / "utsens" / "cli.py").resolve():
        raise BenchError(f"the {flow} flow imports utsens from {found or result.stderr.strip()!r}, "
                         f"not from {source}")


def run_flow(flow, source, cell, out, jobs, pdk_root):
    folder = out / flow / cell
    if folder.exists():
        shutil.rmtree(folder)
    cache = folder / "cache"
    cache.mkdir(parents=True)
    cells = folder / "cells.txt"
    cells.write_text(cell + "\n")
    command = [sys.executable, "-m", "utsens.cli", "liberty", "--cells", cells,
               "-o", folder / "utsens_bench.lib", "-j", jobs, "--cache", cache, "--run-dir", folder / "run",
               "--report", folder / "report.txt"]

    # timed run
    with open(folder / "stdout.txt", "w") as stdout, open(folder / "stderr.txt", "w") as stderr:
        before = children_cpu()
        started = time.monotonic()
        process = subprocess.Popen([str(word) for word in command], cwd=folder,
                                   env=flow_environment(source, pdk_root), stdout=stdout, stderr=stderr,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=CHILD_TIMEOUT)
        except BaseException as error:
            # the pool workers share the child's session, so the whole group goes
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            if isinstance(error, subprocess.TimeoutExpired):
                raise BenchError(f"{flow} flow on {cell} ran over {CHILD_TIMEOUT} s") from None
            raise
        wall = time.monotonic() - started
        cpu = children_cpu() - before

    if status != 0:
        tail = (folder / "stderr.txt").read_text().splitlines()[-STDERR_TAIL:]
        raise BenchError(f"{flow} flow on {cell} exited with {status}:\n  " + "\n  ".join(tail))
    report = folder / "report.txt"
    if not report.is_file():
        raise BenchError(f"{flow} flow on {cell} wrote no report {report}")
    points, simulated, cached = parse_report(report.read_text(), str(report))
    if simulated == 0:
        raise BenchError(f"{flow} flow on {cell} simulated nothing with an empty cache")
    return Run(points, simulated, cached, cpu, wall)


def arc_vector_edges(cell):
    derived = logic.analyse(netlist.read_cell(kit.spice_netlist(), cell))
    return 2 * sum(len(arc.vectors) for arc in derived.arcs)


# POOL AGAINST BATCH

def pool_decks(cache):
    chosen = []
    for path in sorted(Path(cache).glob("*.sp")):
        deck = read_deck(path)
        if not deck.charge and cached_values(path, deck) is not None:
            chosen.append((path, deck))
        if len(chosen) == POOL_DECKS:
            return chosen
    raise BenchError(f"{cache}: only {len(chosen)} crossing decks without a charge integral, {POOL_DECKS} needed")


def agrees(first, second):
    absolute, relative = AGREEMENT
    return abs(first - second) <= absolute or abs(first - second) <= relative * abs(second)


def pool_against_batch(cache, out, pdk_root):
    chosen = pool_decks(cache)
    for folder in (out / "pool_run", out / "batch_run"):
        if folder.exists():
            shutil.rmtree(folder)

    # one worker, one model load
    jobs = [Job(deck.circuit, deck.commands, deck.measures) for _, deck in chosen]
    before = children_cpu()
    with Pool(1, out / "pool_run", None, pdk_root) as pool:
        outcomes = pool.run(jobs)
    pool_cpu = children_cpu() - before
    failed = [(path, outcome) for (path, _), outcome in zip(chosen, outcomes) if outcome.values is None]
    if failed:
        path, outcome = failed[0]
        raise BenchError(f"{len(failed)} decks gave no values in the pool, first {path.name}: {outcome.error}")

    # batch ngspice, a model load each
    batch = []
    before = children_cpu()
    for path, deck in chosen:
        lines = replay(path, out / "batch_run", pdk_root)
        batch.append(parse_measures(lines, list(deck.measures), path.stem))
    batch_cpu = children_cpu() - before

    mismatches = [(path.stem, outcome.values["delay"], values["delay"])
                  for (path, _), outcome, values in zip(chosen, outcomes, batch)
                  if not agrees(outcome.values["delay"], values["delay"])]
    if mismatches:
        listed = "\n  ".join(f"{key}: pool {pooled * 1e12:.4f} ps, batch {alone * 1e12:.4f} ps"
                              for key, pooled, alone in mismatches)
        raise BenchError(f"{len(mismatches)} of {len(chosen)} decks differ in delay between pool and batch:\n  "
                         + listed)
    return pool_cpu, batch_cpu


def pool_section(count, pool_cpu, batch_cpu):
    return ["| run | CPU s | CPU s per deck |", "|---|---:|---:|",
            f"| pool, one worker | {pool_cpu:.2f} | {pool_cpu / count:.3f} |",
            f"| batch ngspice | {batch_cpu:.2f} | {batch_cpu / count:.3f} |",
            "", f"Batch over pool: {_ratio(batch_cpu, pool_cpu)}. Every delay agreed within 0.01 ps or 1e-4 relative."]


# MAIN

def bench(args):
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    os.environ["PDK_ROOT"] = pdk_root
    command = shlex.join([sys.executable, *sys.argv])
    commit = git("rev-parse", "HEAD")
    changes = git("status", "--porcelain")
    version = batch_version()
    derate = kit.KitLibrary.read(kit.liberty_path(kit.CORNERS["tt"])).header.slew_derate
    edges = {cell: arc_vector_edges(cell) for cell in CELLS}

    # both flows
    sources = {"old": old_tree(out) / "src", "new": ROOT / "src"}
    for flow, source in sources.items():
        check_source(flow, source, pdk_root, out)
    runs = {}
    for cell in CELLS:
        for flow in FLOWS:
            run = runs[(flow, cell)] = run_flow(flow, sources[flow], cell, out, args.jobs, pdk_root)
            print(f"{flow} {cell}: {run.points} points, {run.simulated} simulated, {run.cached} from the cache, "
                  f"CPU {run.cpu:.1f} s, wall {run.wall:.1f} s", flush=True)

    # moved points
    scans = {(flow, cell): scan_cache(out / flow / cell / "cache", derate) for cell in CELLS for flow in FLOWS}
    moves = {cell: find_moves(scans[("old", cell)].points, scans[("new", cell)].points) for cell in CELLS}
    empty = [cell for cell, found in moves.items() if found.matched == 0]
    if empty:
        raise BenchError(f"no point ran in both flows for {', '.join(empty)}")

    # pool and batch
    pool_cpu, batch_cpu = pool_against_batch(out / "new" / POOL_CELL / "cache", out, pdk_root)

    # report
    state = f"{commit}, with uncommitted changes" if changes else f"{commit}, clean"
    rows = [(cell, edges[cell], runs[("old", cell)], runs[("new", cell)]) for cell in CELLS]
    lines = ["# Characterisation budget, old flow against new", "",
             f"- command: `{command}`",
             f"- work tree: {state}",
             f"- old flow: {OLD_COMMIT}, from {sources['old']}",
             f"- jobs: -j {args.jobs}",
             f"- ngspice: {version}",
             f"- PDK_ROOT: {pdk_root}",
             f"- each run: `PYTHONPATH=<flow source> python -m utsens.cli liberty --cells <cell list> "
             f"-o {out}/<flow>/<cell>/utsens_bench.lib -j {args.jobs} --cache {out}/<flow>/<cell>/cache "
             f"--run-dir {out}/<flow>/<cell>/run --report {out}/<flow>/<cell>/report.txt`, "
             "with the cache folder emptied first",
             "", "## Runs", "", *runs_table(runs),
             "", "## Budget", "",
             "Runs are the points simulated in ngspice. CPU is user and system time of the liberty command "
             "and its pool workers.", "", *budget_table(rows),
             "", "## Points that moved", "",
             f"Slew is the transition over slew_derate_from_library ({derate:g}). Pin-capacitance decks are "
             "counted but not compared.", "", *moves_section(scans, moves),
             "", "## Pool against batch", "",
             f"The first {POOL_DECKS} decks by name of the new flow's {POOL_CELL} cache, without pin-capacitance "
             "decks.", "", *pool_section(POOL_DECKS, pool_cpu, batch_cpu)]
    text = "\n".join(lines) + "\n"
    (out / "budget.md").write_text(text)
    print()
    print(text, end="")
    print(f"written: {out / 'budget.md'}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench/budget.py")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default="build/bench")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j needs at least one worker")
    try:
        return bench(args)
    except (BenchError, RunError, kit.KitError, logic.LogicError, netlist.NetlistError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
