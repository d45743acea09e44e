import math
import os
from pathlib import Path

import pytest

from utsens import kit
from utsens.characterize import effort
from utsens.characterize.timing import Measurer, render_circuit
from utsens.discovery import logic, netlist
from utsens.kit import CORNERS, KitLibrary
from utsens.spice.cache import replay
from utsens.spice.measure import RunError, parse_measures
from utsens.spice.pool import Pool

CASES = Path(__file__).parent / "cases"
PDK_ROOT = Path(os.environ["PDK_ROOT"])
RING = CASES / "ring_inv_1.sp"
STAGES = 11
PERIODS = ("period_first", "period_second")
STEADY = 0.01      # relative spread allowed between the two periods
RING_BOUND = 0.15  # stage delay against (p_inv + 1)*tau
HAND_BOUND = 0.01  # fitted tau and p against the two-point figures
INVERTER = "sg13g2_inv_1"


# RING OSCILLATOR
def ring_stage_delay(run_dir) -> float:
    periods = parse_measures(replay(RING, run_dir, PDK_ROOT), list(PERIODS))
    first, second = (periods[name] for name in PERIODS)
    if abs(second - first) > STEADY * first:
        raise AssertionError(f"ring period not steady: {first:.6e} s then {second:.6e} s")
    return (first + second) / 2 / (2 * STAGES)


@pytest.fixture(scope="module")
def ring(tmp_path_factory):
    return ring_stage_delay(tmp_path_factory.mktemp("ring"))


@pytest.fixture(scope="module")
def kit_parts():
    library = KitLibrary.read(kit.liberty_path(CORNERS["tt"]))
    subckt = netlist.parse(kit.spice_netlist())[INVERTER]
    return library, subckt, logic.analyse(subckt)


@pytest.fixture(scope="module")
def inverter(tmp_path_factory, kit_parts):
    library, subckt, derived = kit_parts
    with Pool(2, tmp_path_factory.mktemp("effort") / "run", None, PDK_ROOT) as pool:
        fitted = effort.cell_effort(pool, INVERTER, subckt, derived, library.cell(INVERTER), library.header,
                                    CORNERS["tt"])
    (pin,) = fitted.pins.values()
    return pin


@pytest.mark.spice
def test_ring_period_is_steady(ring):
    assert math.isfinite(ring)
    assert 2e-12 < ring < 100e-12


@pytest.mark.spice
def test_ring_stage_delay_lies_near_the_fitted_inverter(ring, inverter):
    tau = inverter.line.slope
    predicted = (inverter.p(tau) + 1) * tau
    print(f"ring stage delay {ring * 1e12:.2f} ps, (p_inv + 1)*tau {predicted * 1e12:.2f} ps "
          f"(p_inv {inverter.p(tau):.3f}, tau {tau * 1e12:.3f} ps), {100 * (ring - predicted) / predicted:+.1f}%")
    assert abs(ring - predicted) <= RING_BOUND * predicted


# HAND CALCULATION
@pytest.mark.spice
def test_inverter_tau_and_p_from_two_chain_delays(inverter):
    # Two points of the same chain: tau is the rise per unit of fanout, p the delay at
    # fanout 1 less one tau, over tau
    first, last = inverter.runs[1].delay, inverter.runs[8].delay
    tau = (last - first) / (8 - 1)
    p = first / tau - 1
    fitted_tau = inverter.line.slope
    assert inverter.g(fitted_tau) == 1.0
    assert fitted_tau == pytest.approx(tau, rel=HAND_BOUND)
    assert inverter.p(fitted_tau) == pytest.approx(p, rel=HAND_BOUND)
    assert 0.5 < p < 2 and 5e-12 < tau < 30e-12


# FAILED CHAINS
@pytest.mark.spice
def test_a_chain_that_never_settles_fails(tmp_path, kit_parts, monkeypatch):
    library, subckt, derived = kit_parts
    # longer than the input ramp, far shorter than the delay at fanout 4
    monkeypatch.setattr(effort, "HALF_PERIOD", 40e-12)
    monkeypatch.setattr(effort, "RETRIES", 1)
    measurer = Measurer(INVERTER, library.header, CORNERS["tt"], render_circuit(INVERTER, subckt, CORNERS["tt"]),
                        subckt)
    chain = effort.Chain("A", "Y", (), "negative_unate", 4)
    with Pool(1, tmp_path / "run", None, PDK_ROOT) as pool:
        with pytest.raises(RunError, match="never settled"):
            effort.run_chains(pool, subckt, library.header, CORNERS["tt"], [chain],
                              measurer.ramp(library.cell(INVERTER).indices("Y")[0][0], "rise"))
