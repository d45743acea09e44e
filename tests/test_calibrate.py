import math
import os

import pytest

from utsens import kit
from utsens.discovery import netlist
from utsens.rank.calibrate import DEVICES, Calibration, CalibrationError, Polarity, calibrate
from utsens.spice.cache import Cache, batch_version
from utsens.spice.pool import Job, Outcome, Pool

PDK_ROOT = os.environ["PDK_ROOT"]
CORNER = kit.CORNERS["tt"]
LOAD = 100e-15

# A factor of about two either side of the tt figures we measured (nmos, pmos):
# rsq 18.0 and 34.2 kohm/sq, gate 13.0 and 11.0 fF/um^2, junction area 0.83 and
# 0.72 fF/um^2, junction perimeter 0.022 and 0.030 fF/um.
RANGES = {
    "rsq": (8e3, 70e3),
    "gate": (5e-3, 25e-3),
    "junction_area": (0.3e-3, 2e-3),
    "junction_perimeter": (10e-12, 60e-12),
}


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    with Pool(3, tmp_path_factory.mktemp("run"), None, PDK_ROOT) as pool:
        return calibrate(pool, CORNER)


class Flat:
    """Answers every run with the same value, so both loads give one delay."""

    def __init__(self, value):
        self.value = value

    def run(self, jobs):
        return [Outcome(f"flat{index}", {job.measures[0]: self.value}, None) for index, job in enumerate(jobs)]


# DEVICES
def test_devices_have_the_sizes_of_the_kit_inverter():
    devices = {device.polarity: device for device in
               netlist.read_cell(kit.spice_netlist(), "sg13g2_inv_1").devices}
    for polarity, device in DEVICES.items():
        found = devices[polarity]
        assert found.model == device.model
        assert (found.w, found.l) == pytest.approx((device.width, device.length))
        assert (found.ad, found.as_) == pytest.approx((device.area, device.area))
        assert (found.pd, found.ps) == pytest.approx((device.perimeter, device.perimeter))


def test_an_unknown_polarity_fails():
    figures = Polarity(1.0, 1.0, 1.0, 1.0)
    with pytest.raises(ValueError, match="both"):
        Calibration("tt", figures, figures).of("both")


def test_an_unknown_corner_fails():
    with pytest.raises(CalibrationError, match="ff"):
        calibrate(Flat(1.0), "ff")


# FIGURES
@pytest.mark.spice
def test_figures_at_tt_are_plausible(figures):
    for polarity in ("nmos", "pmos"):
        for name, (low, high) in RANGES.items():
            value = getattr(figures.of(polarity), name)
            print(f"{polarity} {name} {value:.4g}")
            assert low < value < high
    assert figures.corner == "tt"
    assert figures.pmos.rsq > figures.nmos.rsq


@pytest.mark.spice
def test_a_second_run_comes_from_the_cache(tmp_path):
    cache = Cache(tmp_path / "cache", kit.spiceinit(), PDK_ROOT, kit.KIT, batch_version())
    with Pool(3, tmp_path / "run", cache, PDK_ROOT) as pool:
        first = calibrate(pool, CORNER)
        second = calibrate(pool, "tt")
    assert (pool.simulated, pool.cached) == (12, 12)
    assert first == second


# FAILURES
@pytest.mark.spice
def test_a_drain_that_never_crosses_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("utsens.rank.calibrate.SWITCH_WINDOW", 10e-12)
    with Pool(3, tmp_path / "run", None, PDK_ROOT) as pool:
        with pytest.raises(CalibrationError, match=r"nmos t50 0 run at tt failed: no crossing for t50 \[deck"):
            calibrate(pool, CORNER)


@pytest.mark.parametrize("delay, shown", [(50e-12, "0"), (math.inf, "nan")])
def test_a_figure_that_is_not_positive_fails(delay, shown):
    with pytest.raises(CalibrationError, match=rf"nmos at tt rsq is {shown} \[deck flat0, flat1\]"):
        calibrate(Flat(delay), CORNER)


# SECOND SIMULATION
def inverter_circuit():
    vdd = f"{CORNER.vdd:g}"
    return "\n".join([
        "* sg13g2_inv_1 into 100 fF",
        f".lib cornerMOSlv.lib {CORNER.models_section}",
        f".include {PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".temp {CORNER.temp:g}",
        ".options reltol=1e-3",
        f"vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        f"va A 0 pwl(0 0 10p 0 15p {vdd} 4n {vdd} 4.005n 0)",
        "x1 Y A VDD VSS sg13g2_inv_1",
        f"cl Y 0 {LOAD:g}",
        ".end",
    ]) + "\n"


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    half = f"{CORNER.vdd / 2:g}"
    commands = ("tran 1p 8n 0 1p",
                f"meas tran fall trig v(a) val={half} rise=1 targ v(y) val={half} fall=1",
                f"meas tran rise trig v(a) val={half} fall=1 targ v(y) val={half} rise=1",
                "meas tran charge integ i(va) from=0 to=4n")
    with Pool(1, tmp_path_factory.mktemp("run"), None, PDK_ROOT) as pool:
        outcome = pool.run([Job(inverter_circuit(), commands, ("fall", "rise", "charge"))])[0]
    assert outcome.values is not None, outcome.error
    return outcome.values


@pytest.mark.spice
@pytest.mark.parametrize("edge, polarity", [("fall", "nmos"), ("rise", "pmos")])
def test_inverter_delay_follows_rsq(figures, inverter, edge, polarity):
    junctions = sum(figures.of(name).junction_area * device.area
                    + figures.of(name).junction_perimeter * device.perimeter
                    for name, device in DEVICES.items())
    device = DEVICES[polarity]
    predicted = math.log(2) * figures.of(polarity).rsq * device.length / device.width * (LOAD + junctions)
    ratio = inverter[edge] / predicted
    print(f"{edge}: {inverter[edge] * 1e12:.2f} ps against {predicted * 1e12:.2f} ps, ratio {ratio:.3f}")

    # The inverter runs about 4% slow, from the input edge kicking the output
    # through the overlap and from the opposing device. Swapped polarities give 0.55 or 1.97.
    assert abs(ratio - 1) < 0.1


@pytest.mark.spice
def test_inverter_input_charge_follows_the_gate_figure(figures, inverter):
    area = sum(figures.of(name).gate * device.width * device.length for name, device in DEVICES.items())
    ratio = -inverter["charge"] / CORNER.vdd / area
    print(f"input {-inverter['charge'] / CORNER.vdd * 1e15:.3f} fF against {area * 1e15:.3f} fF, ratio {ratio:.3f}")

    # The output swings against the input, so both overlaps see twice the supply.
    # The part of the junction runs that scales with neither AD nor PD predicts 1.32.
    assert 1.2 < ratio < 1.45
