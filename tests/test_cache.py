import os
import re
import shutil
import string
from pathlib import Path

import pytest

from utsens.characterize.timing import RAMP_START, Measurer, arc_stimulus, render_circuit, run_stimuli
from utsens.discovery import logic, netlist
from utsens.kit import CORNERS, KitLibrary, liberty_path, spice_netlist
from utsens.spice.cache import Cache, batch_version, model_files, osdi_files, source_dirs, standalone_deck
from utsens.spice.measure import MeasureError, RunError
from utsens.spice.pool import Job, Pool

CASES = Path(__file__).parent / "cases"
PDK_ROOT = Path(os.environ["PDK_ROOT"])
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
CHAIN = ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib")
COMMANDS = ["alter c1 = 39f", "tran 0.6p 600p 0 0.6p",
            "meas tran tpd trig v(A) val=0.6 rise=1 targ v(Y) val=0.6 fall=1"]


def inverter(pdk_root=PDK_ROOT) -> str:
    return string.Template((CASES / "spice_inv.sp").read_text()).substitute(pdk_root=pdk_root)


@pytest.fixture
def kit(tmp_path) -> Path:
    root = tmp_path / "pdk"
    ngspice = root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (ngspice / "models").mkdir(parents=True)
    shutil.copy(KIT / ".spiceinit", ngspice / ".spiceinit")
    for name in CHAIN:
        shutil.copy(KIT / "models" / name, ngspice / "models" / name)
    shutil.copytree(KIT / "osdi", ngspice / "osdi")
    return root


def cache_for(root: Path, tmp_path: Path, version="ngspice-45") -> Cache:
    spiceinit = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    return Cache(tmp_path / "cache", spiceinit, root, "ihp-sg13g2", version)


# STAND-ALONE DECK
def test_standalone_deck_wraps_commands():
    deck = standalone_deck(inverter(), COMMANDS)
    lines = deck.split("\n")
    assert lines[0] == "* sg13g2_inv_1 falling output"
    assert lines[-8:] == [".control", "set num_threads=1", *COMMANDS, ".endc", ".end", ""]
    assert deck.lower().count(".end\n") == 1


def test_standalone_deck_needs_end():
    with pytest.raises(RunError):
        standalone_deck(inverter().replace(".end", ""), COMMANDS)


# START-UP FILE AND MODEL CHAIN
def test_spiceinit_paths_expand(kit):
    spiceinit = kit / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    osdi = osdi_files(spiceinit, kit, "ihp-sg13g2")
    assert [path.name for path in osdi] == ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    assert all(path.is_file() for path in osdi)
    assert source_dirs(spiceinit, kit, "ihp-sg13g2")[0] == kit / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def test_model_chain_follows_nested_includes(kit):
    models = kit / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    files = model_files(inverter(), [models])
    names = [path.name for path in files]
    assert names == ["cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib", "sg13g2_stdcell.spice"]


def test_model_chain_missing_file_fails(kit):
    # the mismatch section includes files that the copy does not hold
    models = kit / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    with pytest.raises(RunError, match="sg13g2_moslv_mismatch.lib"):
        model_files(inverter().replace("mos_tt", "mos_tt_mismatch"), [models])


def test_model_chain_missing_section_fails(kit):
    models = kit / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    with pytest.raises(RunError, match="mos_xx"):
        model_files(inverter().replace("mos_tt", "mos_xx"), [models])


def test_missing_osdi_fails(kit, tmp_path):
    (kit / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / "r3_cmc.osdi").unlink()
    with pytest.raises(RunError, match="r3_cmc.osdi"):
        cache_for(kit, tmp_path).key(inverter(), COMMANDS)


def test_missing_spiceinit_fails(tmp_path):
    with pytest.raises(RunError):
        Cache(tmp_path / "cache", tmp_path / "none" / ".spiceinit", PDK_ROOT, "nokit", "ngspice-45")


# KEY
def test_key_is_stable(kit, tmp_path):
    cache = cache_for(kit, tmp_path)
    assert cache.key(inverter(), COMMANDS) == cache.key(inverter(), list(COMMANDS))


def test_key_follows_deck_text(kit, tmp_path):
    cache = cache_for(kit, tmp_path)
    other = [COMMANDS[0].replace("39f", "40f"), *COMMANDS[1:]]
    assert cache.key(inverter(), COMMANDS) != cache.key(inverter(), other)


def test_key_follows_corner(kit, tmp_path):
    cache = cache_for(kit, tmp_path)
    assert cache.key(inverter(), COMMANDS) != cache.key(inverter().replace("mos_tt", "mos_ss"), COMMANDS)


def test_key_follows_ngspice_version(kit, tmp_path):
    first = cache_for(kit, tmp_path).key(inverter(), COMMANDS)
    assert first != cache_for(kit, tmp_path, "ngspice-44").key(inverter(), COMMANDS)


def test_key_follows_nested_include(kit, tmp_path):
    cache = cache_for(kit, tmp_path)
    before = cache.key(inverter(), COMMANDS)
    inner = kit / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib"
    text = inner.read_text()
    assert "sg13g2_moslv_parm.lib" in (inner.parent / "sg13g2_moslv_mod.lib").read_text()
    inner.write_text(text.replace("0", "1", 1))
    assert cache.key(inverter(), COMMANDS) != before


def test_key_follows_osdi_binary(kit, tmp_path):
    cache = cache_for(kit, tmp_path)
    before = cache.key(inverter(), COMMANDS)
    binary = kit / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"
    data = bytearray(binary.read_bytes())
    data[len(data) // 2] ^= 0x01
    binary.write_bytes(bytes(data))
    assert cache.key(inverter(), COMMANDS) != before


def test_key_follows_spiceinit(kit, tmp_path):
    cache = cache_for(kit, tmp_path)
    before = cache.key(inverter(), COMMANDS)
    with cache.spiceinit.open("a") as spiceinit:
        spiceinit.write("option klu\n")
    assert cache.key(inverter(), COMMANDS) != before


# STORE
def test_put_then_get(kit, tmp_path):
    cache = cache_for(kit, tmp_path)
    key = cache.key(inverter(), COMMANDS)
    assert cache.get(key) is None
    lines = ["tpd = 1.7e-10 targ= 3.2e-10 trig= 1.5e-10", "", " Reference value :  0.00000e+00"]
    cache.put(key, standalone_deck(inverter(), COMMANDS), lines)
    assert cache.get(key) == lines
    assert (cache.root / f"{key}.sp").read_text() == standalone_deck(inverter(), COMMANDS)


def test_garbled_key_is_refused(kit, tmp_path):
    with pytest.raises(RunError):
        cache_for(kit, tmp_path).get("../outside")


# THROUGH THE POOL
def inverter_job(threshold: float) -> Job:
    commands = (*COMMANDS[:2], f"meas tran tpd trig v(A) val=0.6 rise=1 targ v(Y) val={threshold} fall=1")
    return Job(inverter(), commands, ("tpd",))


@pytest.mark.spice
def test_success_is_cached_and_reused(tmp_path):
    cache = Cache(tmp_path / "cache", KIT / ".spiceinit", PDK_ROOT, "ihp-sg13g2", batch_version())
    job = inverter_job(0.6)
    with Pool(1, tmp_path / "run", cache, PDK_ROOT) as pool:
        [first] = pool.run([job])
        assert first.error is None and 1e-10 < first.values["tpd"] < 3e-10
        assert cache.get(first.key) is not None

        # a changed store entry shows that the second run is served from the cache
        (cache.root / f"{first.key}.out").write_text("tpd = 1.5e-10\n")
        [second] = pool.run([job])
    assert second.key == first.key
    assert second.values == {"tpd": 1.5e-10}


def kit_cache(tmp_path: Path) -> Cache:
    return Cache(tmp_path / "cache", KIT / ".spiceinit", PDK_ROOT, "ihp-sg13g2", batch_version())


@pytest.mark.spice
def test_no_crossing_is_cached_as_its_outcome(tmp_path):
    job = inverter_job(1.5)
    with Pool(1, tmp_path / "run", kit_cache(tmp_path), PDK_ROOT) as pool:
        [first] = pool.run([job])
    assert first.values is None and "tpd" in first.error
    assert (tmp_path / "cache" / f"{first.key}.out").is_file()

    with Pool(1, tmp_path / "run", kit_cache(tmp_path), PDK_ROOT) as pool:
        [second] = pool.run([job])
        assert (pool.simulated, pool.cached) == (0, 1)
    assert second == first


@pytest.mark.spice
@pytest.mark.parametrize("thresholds", [(0.6, 1.5), (1.5, 0.6)], ids=["crossing first", "no crossing first"])
def test_crossing_and_no_crossing_in_one_run_keep_their_own_outcomes(tmp_path, thresholds):
    jobs = [inverter_job(threshold) for threshold in thresholds]
    with Pool(1, tmp_path / "run", kit_cache(tmp_path), PDK_ROOT) as pool:
        first = pool.run(jobs)
    assert [outcome.values is None for outcome in first] == [threshold > 1.2 for threshold in thresholds]
    assert all((tmp_path / "cache" / f"{outcome.key}.out").is_file() for outcome in first)

    with Pool(1, tmp_path / "run", kit_cache(tmp_path), PDK_ROOT) as pool:
        second = pool.run(jobs)
        assert (pool.simulated, pool.cached) == (0, 2)
    assert second == first


@pytest.mark.spice
@pytest.mark.parametrize("commands, message", [
    (("alter c1 = 39f", "tran 0.6p 600p 0 0.6p",
      "meas tran tpd trig v(A) val=0.6 rise=1 targ v(nowhere) val=0.6 fall=1"), None),
    (("alter c_none = 39f", "tran 0.6p 600p 0 0.6p", COMMANDS[2]), "ngspice error"),
], ids=["missing node", "error line"])
def test_other_failed_run_is_not_cached(tmp_path, commands, message):
    cache = kit_cache(tmp_path)
    job = Job(inverter(), commands, ("tpd",))
    key = cache.key(job.circuit, list(job.commands))
    with Pool(1, tmp_path / "run", cache, PDK_ROOT) as pool:
        with pytest.raises(RunError, match=message) as caught:
            pool.run([job])
    assert caught.value.deck_hash == key
    assert not isinstance(caught.value, MeasureError)
    assert not (cache.root / f"{key}.out").exists()


@pytest.mark.spice
@pytest.mark.parametrize("lines", [
    ["tpd = 1.7e-10", "an unexpected line"],
    ["meas tran tpd trig v(A) val=0.6 rise=1 targ v(Y) val=1.5 fall=1 failed!"],
    ["out of interval"],
    ["out of interval", "meas tran tpd trig v(A) val=0.6 rise=1 targ v(Y) val=1.5 fall=1 failed!",
     "Error: no such device or model name c_none"],
    ["out of interval", "meas tran tf trig v(Y) val=1.08 fall=1 targ v(Y) val=0.12 fall=1 failed!"],
], ids=["stray line", "failure without cause", "cause without failure", "error line", "unknown measure"])
def test_garbled_cached_output_fails_on_read(tmp_path, lines):
    cache = kit_cache(tmp_path)
    job = inverter_job(1.5)
    key = cache.key(job.circuit, list(job.commands))
    cache.put(key, standalone_deck(job.circuit, list(job.commands)), lines)
    with Pool(1, tmp_path / "run", cache, PDK_ROOT) as pool:
        with pytest.raises(RunError) as caught:
            pool.run([job])
        assert pool.simulated == 0
    assert caught.value.deck_hash == key


# WARM REBUILD
class Recorder:
    """A pool that keeps every outcome it hands back."""

    def __init__(self, pool):
        self.pool = pool
        self.outcomes = []

    def run(self, jobs):
        outcomes = self.pool.run(jobs)
        self.outcomes += outcomes
        return outcomes


def short_window_pass(tmp_path, library):
    """One point of sg13g2_inv_1 at its largest load, after a neighbour whose finish
    predicts a window that ends with the input ramp, so the first try cannot cross."""
    corner = CORNERS["tt"]
    subckt = netlist.read_cell(spice_netlist(), "sg13g2_inv_1")
    arc = logic.analyse(subckt).arcs[0]
    measurer = Measurer("sg13g2_inv_1", library.header, corner, render_circuit("sg13g2_inv_1", subckt, corner),
                        subckt)
    slews, loads = library.cell("sg13g2_inv_1").indices(arc.output)
    neighbour = arc_stimulus(arc, arc.vectors[0], "rise", slews[0], loads[-2])
    measurer.record(neighbour, RAMP_START + 1e-15)
    stimulus = arc_stimulus(arc, arc.vectors[0], "rise", slews[0], loads[-1])

    with Pool(1, tmp_path / "run", kit_cache(tmp_path), PDK_ROOT) as pool:
        recorder = Recorder(pool)
        values = run_stimuli(recorder, measurer, [stimulus])[stimulus]
        counts = (pool.simulated, pool.cached)
    return values, measurer.runs, recorder.outcomes, counts


@pytest.mark.spice
def test_warm_cache_grows_the_window_as_the_cold_run_did(tmp_path):
    library = KitLibrary.read(liberty_path(CORNERS["tt"]))
    cold = short_window_pass(tmp_path, library)
    warm = short_window_pass(tmp_path, library)

    values, tries, outcomes, counts = cold
    assert tries > 1 and outcomes[0].values is None and "no crossing" in outcomes[0].error
    assert counts == (tries, 0)

    warm_values, warm_tries, warm_outcomes, warm_counts = warm
    assert warm_counts == (0, tries)
    assert warm_tries == tries
    assert warm_values == values
    assert [outcome.key for outcome in warm_outcomes] == [outcome.key for outcome in outcomes]
    assert warm_outcomes == outcomes


@pytest.mark.spice
def test_version_mismatch_fails(tmp_path):
    cache = Cache(tmp_path / "cache", KIT / ".spiceinit", PDK_ROOT, "ihp-sg13g2", "ngspice-44")
    with Pool(1, tmp_path / "run", cache, PDK_ROOT) as pool:
        message = re.escape(f"libngspice is {batch_version()} but the cache is keyed for {cache.ngspice_version}")
        with pytest.raises(RunError, match=message):
            pool.run([inverter_job(0.6)])
    assert list(cache.root.iterdir()) == []
