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


def _start(counter, run_root: str, pdk_root: str, pdk: str):
    with counter.get_lock():
        index = counter.value
        counter.value += 1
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
    fresh = False
    if _Worker.circuit != circuit:
        _Worker.circuit = None
        try:
            ngspice.load(circuit)
        except RunError as error:
            raise RunError(f"{_Worker.name}: {error.message}", points[0][0]) from None
        _Worker.circuit = circuit
        fresh = True

    results = []
    for key, commands in points:
        try:
            # Each point starts from the circuit as loaded, as its stand-alone deck does, so a
            # result never depends on the points this worker ran before it.
            if not fresh:
                ngspice.reset()
            fresh = False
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
        self._executor: ProcessPoolExecutor | None = None

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        if self._executor is not None:
            self._executor.shutdown(wait=True, cancel_futures=True)
            self._executor = None

    def _start_executor(self) -> ProcessPoolExecutor:
        if self._executor is None:
            # spawn, so no worker inherits threads or library state from the caller
            context = multiprocessing.get_context("spawn")
            self.run_root.mkdir(parents=True, exist_ok=True)
            self._executor = ProcessPoolExecutor(
                self.workers, mp_context=context, initializer=_start,
                initargs=(context.Value("i", 0), str(self.run_root), self.pdk_root, self.pdk))
        return self._executor

    def _broken(self, message: str, key: str | None) -> RunError:
        if self._executor is not None:
            self._executor.shutdown(wait=False, cancel_futures=True)
            self._executor = None
        return RunError(message, key)

    def probe(self) -> dict:
        executor = self._start_executor()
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

    def _run_chunks(self, jobs, keys, chunks, outcomes):
        executor = self._start_executor()
        futures = []
        try:
            for circuit, members in chunks:
                points = [(keys[index], jobs[index].commands) for index in members]
                futures.append(executor.submit(_run_chunk, circuit, points))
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
