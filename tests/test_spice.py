import os
import re
import signal
import string
import subprocess
import sys
import time
from pathlib import Path

import pytest

from utsens.spice.cache import Cache, batch_version, replay
from utsens.spice.measure import RunError, parse_measures
from utsens.spice.pool import Job, Pool

CASES = Path(__file__).parent / "cases"
PDK_ROOT = Path(os.environ["PDK_ROOT"])
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
RSS_GROWTH_MB = 4.0  # bound from point 20 to point 200


def circuit(name: str) -> str:
    return string.Template((CASES / name).read_text()).substitute(pdk_root=PDK_ROOT)


def inverter_job(load_ff: float = 39, threshold: float = 0.6, name: str = "spice_inv.sp") -> Job:
    commands = (f"alter c1 = {load_ff}f", "tran 0.6p 600p 0 0.6p",
                f"meas tran tpd trig v(A) val=0.6 rise=1 targ v(Y) val={threshold} fall=1",
                "meas tran tf trig v(Y) val=1.08 fall=1 targ v(Y) val=0.12 fall=1")
    return Job(circuit(name), commands, ("tpd", "tf"))


def new_cache(tmp_path: Path) -> Cache:
    return Cache(tmp_path / "cache", SPICEINIT, PDK_ROOT, "ihp-sg13g2", batch_version())


# FAILED RUNS
@pytest.mark.spice
def test_output_above_supply_gives_failed_measure(tmp_path):
    cache = new_cache(tmp_path)
    with Pool(1, tmp_path / "run", cache, PDK_ROOT) as pool:
        good, bad = pool.run([inverter_job(), inverter_job(threshold=1.3)])
    assert good.error is None and good.values["tpd"] < good.values["tf"] * 2
    assert bad.values is None
    assert "tpd" in bad.error and bad.key in bad.error
    assert sorted(path.suffix for path in cache.root.iterdir()) == [".out", ".out", ".sp", ".sp"]


@pytest.mark.spice
def test_unknown_cell_fails_and_caches_nothing(tmp_path):
    cache = new_cache(tmp_path)
    jobs = [inverter_job(), inverter_job(name="spice_unknown_cell.sp")]
    title = jobs[1].circuit.split("\n")[0].strip()
    with Pool(1, tmp_path / "run", cache, PDK_ROOT) as pool:
        with pytest.raises(RunError, match=re.escape(f"circuit {title!r} failed to load")) as caught:
            pool.run(jobs[1:])
        assert caught.value.deck_hash == cache.key(jobs[1].circuit, list(jobs[1].commands))
        assert list(cache.root.iterdir()) == []

        # the worker recovers with the next good circuit
        [outcome] = pool.run(jobs[:1])
    assert outcome.error is None


@pytest.mark.spice
def test_wrong_kit_worker_fails(tmp_path):
    with Pool(1, tmp_path / "run", None, PDK_ROOT, pdk="nokit") as pool:
        with pytest.raises(RunError, match="w0 failed to start") as caught:
            pool.run([inverter_job()])
    assert caught.value.deck_hash is not None


BIND = """
import sys
from pathlib import Path
from utsens.spice.measure import RunError
from utsens.spice.ngspice import Ngspice
try:
    Ngspice(Path(sys.argv[1]), sys.argv[2], sys.argv[3], Path(sys.argv[4]))
except RunError as error:
    print(error)
    sys.exit(3)
"""


@pytest.mark.spice
@pytest.mark.parametrize("pdk, spiceinit", [("nokit", SPICEINIT), ("ihp-sg13g2", Path("/nonexistent/.spiceinit"))])
def test_wrong_kit_library_fails(tmp_path, pdk, spiceinit):
    # each binding runs in its own interpreter because libngspice cannot be bound twice
    result = subprocess.run([sys.executable, "-c", BIND, str(tmp_path / "w0"), str(PDK_ROOT), pdk, str(spiceinit)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 3, result.stdout + result.stderr


@pytest.mark.spice
def test_dead_worker_fails(tmp_path):
    with Pool(1, tmp_path / "run", None, PDK_ROOT) as pool:
        os.kill(pool.probe()["pid"], signal.SIGKILL)
        time.sleep(0.5)
        with pytest.raises(RunError, match="worker died") as caught:
            pool.run([inverter_job()])
    assert caught.value.deck_hash is not None


# WORKER HEALTH
@pytest.mark.spice
def test_worker_holds_one_thread(tmp_path):
    with Pool(1, tmp_path / "run", None, PDK_ROOT) as pool:
        pool.run([inverter_job()])
        state = pool.probe()
    assert state["worker"] == "w0" and state["version"] == batch_version()
    assert (tmp_path / "run" / "w0" / ".spiceinit").read_text() == SPICEINIT.read_text()
    assert state["threads"] == 1


@pytest.mark.spice
def test_worker_memory_stays_flat(tmp_path):
    jobs = [inverter_job(1 + 0.2 * index) for index in range(200)]
    with Pool(1, tmp_path / "run", None, PDK_ROOT) as pool:
        pool.run(jobs[:20])
        before = pool.probe()["rss_kb"]
        start = time.perf_counter()
        outcomes = pool.run(jobs[20:])
        seconds = (time.perf_counter() - start) / 180
        after = pool.probe()["rss_kb"]
    growth = (after - before) / 1024
    print(f"\nVmRSS {before} kB at point 20, {after} kB at point 200, growth {growth:.2f} MB, {seconds * 1e3:.0f} ms a point")
    assert all(outcome.error is None for outcome in outcomes)
    assert growth < RSS_GROWTH_MB


# ORDER AND REPEATABILITY
@pytest.mark.spice
def test_results_follow_job_order(tmp_path):
    loads = [39, 1, 20, 5, 39, 10]
    jobs = [inverter_job(load) for load in loads]
    with Pool(2, tmp_path / "run", None, PDK_ROOT) as pool:
        outcomes = pool.run(jobs)
        alone = pool.run(jobs[:1])
    delays = [outcome.values["tpd"] for outcome in outcomes]
    assert delays[1] < delays[3] < delays[5] < delays[2] < delays[0]
    assert delays[0] == delays[4] == alone[0].values["tpd"]


# SECOND SIMULATION
@pytest.mark.spice
def test_replay_agrees_with_pool(tmp_path):
    cache = new_cache(tmp_path)
    job = inverter_job(12)
    with Pool(1, tmp_path / "run", cache, PDK_ROOT) as pool:
        [outcome] = pool.run([job])
    lines = replay(cache.root / f"{outcome.key}.sp", tmp_path / "replay", PDK_ROOT)
    batch = parse_measures(lines, list(job.measures), outcome.key)
    for name in job.measures:
        assert batch[name] == pytest.approx(outcome.values[name], rel=0.01)


def test_a_chunk_goes_to_the_worker_that_has_its_circuit(tmp_path):
    pool = Pool(2, tmp_path, None, PDK_ROOT)
    # two circuits alternate; each stays on the worker that loaded it first, this batch and the next
    assert pool._assign([("X", [1, 2]), ("Y", [3, 4]), ("X", [5]), ("Y", [6])]) == [0, 1, 0, 1]
    assert pool._assign([("Y", [1]), ("X", [2])]) == [1, 0]


def test_one_circuit_is_shared_once_a_worker_is_busier_by_more_than_a_load(tmp_path):
    pool = Pool(2, tmp_path, None, PDK_ROOT)
    found = pool._assign([("X", [1, 2])] * 4)
    # the second worker loads X as soon as the first has more than LOAD_COST points queued
    assert found == [0, 1, 0, 1]
    assert pool._assign([("Z", [1])]) == [0]


def output_lines(lines):
    # ngspice's progress lines tell the wall clock, not the run
    return [line for line in lines if line.strip() and "Reference value" not in line]


@pytest.mark.spice
def test_a_point_gives_its_stand_alone_output_whatever_the_worker_ran_before(tmp_path):
    # three loads and a threshold on one circuit, run by one worker in two orders with no reset between
    jobs = [inverter_job(load, threshold) for load, threshold in ((39, 0.6), (1, 0.5), (20, 0.7))]
    found = {}
    for order, step in (("forward", 1), ("backward", -1)):
        cache = new_cache(tmp_path / order)
        with Pool(1, tmp_path / order / "run", cache, PDK_ROOT) as pool:
            outcomes = pool.run(jobs[::step])[::step]
        found[order] = [output_lines((cache.root / f"{outcome.key}.out").read_text().split("\n"))
                        for outcome in outcomes]
        for outcome in outcomes:
            # the measure lines of batch ngspice on the stand-alone deck, digit for digit
            alone = replay(cache.root / f"{outcome.key}.sp", tmp_path / order / "replay", PDK_ROOT)
            measured = [line for line in output_lines(alone) if line.split()[0] in ("tpd", "tf")]
            assert measured == [line for line in found[order][outcomes.index(outcome)]
                                if line.split()[0] in ("tpd", "tf")]
            assert len(measured) == 2
    assert found["forward"] == found["backward"]
