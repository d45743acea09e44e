import math
import multiprocessing
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass
from pathlib import Path

from tqdm import tqdm

from .cache import Cache, deck_hash, standalone_deck
from .measure import MeasureError, RunError, parse_measures
from .ngspice import Ngspice


@dataclass(frozen=True)
class Job:
    circuit: str                 # title line to .end, loaded once per worker
    commands: tuple[str, ...]    # every alter a point needs, then tran and meas
    measures: tuple[str, ...]


@dataclass
class Outcome:
    key: str
    values: dict[str, float] | None    # None only after a measure that never crossed
    error: str | None
    found: dict[str, float] | None = None   # then the measures that did


# WORKER PROCESS
class _Worker:
    name = "w?"
    ngspice: Ngspice | None = None
    failure: str | None = None
    circuit: str | None = None


def _start(index: int, run_root: str, pdk_root: str, pdk: str):
    _Worker.name = f"w{index}"
    try:
        _Worker.ngspice = Ngspice(Path(run_root) / _Worker.name, pdk_root, pdk)
    except Exception as error:
        _Worker.failure = f"worker {_Worker.name} failed to start: {error}"


def _ready(key: str | None) -> Ngspice:
    if _Worker.failure:
        raise RunError(_Worker.failure, key)
    return _Worker.ngspice


def _run_chunk(circuit: str, points: list[tuple[str, tuple[str, ...]]]):
    ngspice = _ready(points[0][0])
    if _Worker.circuit != circuit:
        _Worker.circuit = None
        try:
            ngspice.load(circuit)
        except RunError as error:
            raise RunError(f"{_Worker.name}: {error.message}", points[0][0]) from None
        _Worker.circuit = circuit

    results = []
    for key, commands in points:
        try:
            # No reset between points, which cost a quarter of a flip-flop run: every job alters
            # each source and load of its circuit, and ngspice solves each transient's operating
            # point afresh, so a result is its stand-alone deck's whatever ran before it
            # (tests/test_spice.py compares them line by line in two orders).
            results.append(ngspice.run(list(commands)))
        except RunError as error:
            _Worker.circuit = None
            raise RunError(f"{_Worker.name}: {error.message}", key) from None
    return ngspice.version, results


def _probe():
    ngspice = _ready(None)
    return {"worker": _Worker.name, "pid": os.getpid(), "version": ngspice.version,
            "threads": ngspice.threads(), "rss_kb": ngspice.rss_kb()}


# POOL
LOAD_COST = 2    # points of work that loading a circuit costs a worker, for the chunk assignment


class Pool:
    def __init__(self, workers: int, run_root: Path, cache: Cache | None, pdk_root, pdk: str = "ihp-sg13g2",
                 progress: str | None = None):
        if workers < 1:
            raise ValueError("a pool needs at least one worker")
        self.workers = workers
        self.run_root = Path(run_root).resolve()
        self.cache = cache
        self.pdk_root = str(pdk_root)
        self.pdk = pdk
        self.progress = progress
        self.simulated = 0       # points run in ngspice
        self.cached = 0          # points answered from the cache
        # one process a worker, so that a chunk can go to the worker that has its circuit loaded
        self._executors: list[ProcessPoolExecutor] | None = None
        self._loaded: list[str | None] = [None] * workers

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        if self._executors is not None:
            for executor in self._executors:
                executor.shutdown(wait=True, cancel_futures=True)
            self._executors = None

    def _start_executors(self) -> list[ProcessPoolExecutor]:
        if self._executors is None:
            # spawn, so no worker inherits threads or library state from the caller
            context = multiprocessing.get_context("spawn")
            self.run_root.mkdir(parents=True, exist_ok=True)
            self._executors = [ProcessPoolExecutor(1, mp_context=context, initializer=_start,
                                                   initargs=(index, str(self.run_root), self.pdk_root, self.pdk))
                               for index in range(self.workers)]
            self._loaded = [None] * self.workers
        return self._executors

    def _broken(self, message: str, key: str | None) -> RunError:
        if self._executors is not None:
            for executor in self._executors:
                executor.shutdown(wait=False, cancel_futures=True)
            self._executors = None
        return RunError(message, key)

    def probe(self) -> dict:
        executor = self._start_executors()[0]
        try:
            return executor.submit(_probe).result()
        except BrokenProcessPool:
            raise self._broken("a worker died", None) from None

    def _key(self, job: Job) -> str:
        if self.cache is not None:
            return self.cache.key(job.circuit, list(job.commands))
        return deck_hash(standalone_deck(job.circuit, list(job.commands)))

    def _outcome(self, job: Job, key: str, lines: list[str]) -> Outcome:
        try:
            values = parse_measures(lines, list(job.measures), key)
        except MeasureError as error:
            return Outcome(key, None, str(error), error.found)
        return Outcome(key, values, None)

    def run(self, jobs: list[Job]) -> list[Outcome]:
        keys = [self._key(job) for job in jobs]
        outcomes: list[Outcome | None] = [None] * len(jobs)

        # cache hits and repeated decks
        first: dict[str, int] = {}
        pending: list[int] = []
        for index, (job, key) in enumerate(zip(jobs, keys)):
            if key in first:
                continue
            first[key] = index
            lines = self.cache.get(key) if self.cache is not None else None
            if lines is None:
                pending.append(index)
            else:
                self.cached += 1
                outcomes[index] = self._outcome(job, key, lines)
        self.simulated += len(pending)

        # chunks of one circuit each
        groups: dict[str, list[int]] = {}
        for index in pending:
            groups.setdefault(jobs[index].circuit, []).append(index)
        chunks = []
        for circuit, members in groups.items():
            size = max(1, math.ceil(len(members) / (2 * self.workers)))
            chunks += [(circuit, members[start:start + size]) for start in range(0, len(members), size)]

        # run in submission order
        if chunks:
            self._run_chunks(jobs, keys, chunks, outcomes)

        for index, key in enumerate(keys):
            if outcomes[index] is None:
                outcomes[index] = Outcome(**vars(outcomes[first[key]]))
        return outcomes

    def _assign(self, chunks) -> list[int]:
        """The worker of each chunk: the one with the least work queued, counting a circuit it
        must load as LOAD_COST points more."""
        queued = [0] * self.workers
        found = []
        for circuit, members in chunks:
            costs = [queued[index] + (0 if self._loaded[index] == circuit else LOAD_COST)
                     for index in range(self.workers)]
            index = costs.index(min(costs))
            queued[index] = costs[index] + len(members)
            self._loaded[index] = circuit
            found.append(index)
        return found

    def _run_chunks(self, jobs, keys, chunks, outcomes):
        executors = self._start_executors()
        futures = []
        try:
            for (circuit, members), index in zip(chunks, self._assign(chunks)):
                points = [(keys[member], jobs[member].commands) for member in members]
                futures.append(executors[index].submit(_run_chunk, circuit, points))
        except BrokenProcessPool:
            raise self._broken("a worker died before its jobs were handed out", keys[chunks[0][1][0]]) from None

        bar = tqdm(total=sum(len(members) for _, members in chunks), desc=self.progress,
                   disable=self.progress is None or not sys.stderr.isatty())
        try:
            for future, (circuit, members) in zip(futures, chunks):
                try:
                    version, results = future.result()
                except BrokenProcessPool:
                    raise self._broken("a worker died while running its chunk", keys[members[0]]) from None
                if self.cache is not None and version != self.cache.ngspice_version:
                    raise RunError(f"libngspice is {version} but the cache is keyed for "
                                   f"{self.cache.ngspice_version}", keys[members[0]])
                for index, lines in zip(members, results):
                    # A run that stopped before its output crossed is stored like one with values,
                    # because a warm cache must grow the window as a cold one does. Every other
                    # failure has raised by now, so it is never stored.
                    outcomes[index] = self._outcome(jobs[index], keys[index], lines)
                    if self.cache is not None:
                        self.cache.put(keys[index], standalone_deck(circuit, list(jobs[index].commands)), lines)
                bar.update(len(members))
        except BaseException:
            for future in futures:
                future.cancel()
            raise
        finally:
            bar.close()
