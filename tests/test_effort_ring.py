import math
import os
from pathlib import Path

import pytest

from utsens.spice.cache import replay
from utsens.spice.measure import parse_measures

CASES = Path(__file__).parent / "cases"
PDK_ROOT = Path(os.environ["PDK_ROOT"])
RING = CASES / "ring_inv_1.sp"
STAGES = 11
PERIODS = ("period_first", "period_second")
STEADY = 0.01  # relative spread allowed between the two periods


# RING OSCILLATOR
def ring_stage_delay(run_dir) -> float:
    periods = parse_measures(replay(RING, run_dir, PDK_ROOT), list(PERIODS))

    first, second = (periods[name] for name in PERIODS)
    if abs(second - first) > STEADY * first:
        raise AssertionError(f"ring period not steady: {first:.6e} s then {second:.6e} s")
    return (first + second) / 2 / (2 * STAGES)


@pytest.mark.spice
def test_ring_period_is_steady(tmp_path):
    delay = ring_stage_delay(tmp_path / "ring")
    assert math.isfinite(delay)
    assert 2e-12 < delay < 100e-12
    print(f"ring stage delay {delay * 1e12:.2f} ps")
