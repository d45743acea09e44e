import os
from pathlib import Path

from .. import kit
from ..spice import cache as store, pool


def pdk_root():
    return os.environ.get("PDK_ROOT") or str(kit.kit_root().parent)


def open_pool(jobs, cache, run_dir, progress=None):
    """A worker pool on the kit. cache is the cache folder, or None to neither read nor write one."""
    root = pdk_root()
    results = None if cache is None else store.Cache(Path(cache), kit.spiceinit(), root, kit.KIT,
                                                     store.batch_version())
    return pool.Pool(jobs, Path(run_dir), results, root, kit.KIT, progress=progress)


def replay_cached(cache, key, run_dir):
    """The lines of a cached deck rerun in batch ngspice, in run_dir/replay."""
    return store.replay(Path(cache) / f"{key}.sp", Path(run_dir) / "replay", pdk_root(), kit.KIT)
