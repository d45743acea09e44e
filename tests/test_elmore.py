import itertools
import math
import os
from pathlib import Path

import pytest

from utsens.discovery.netlist import read_cell
from utsens.discovery.switch import evaluate
from utsens.rank.calibrate import Calibration, Polarity
from utsens.rank.elmore import MODES, ElmoreError, arc_estimate, check_geometry, node_capacitances, stage_tau

CASES = Path(__file__).parent / "cases"
KIT_CDL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"

R = 1e3
C = 1e-15
RC = R * C
LN2 = math.log(2)


# A unit NMOS (1u by 1u) has R, a unit PMOS 2R, and every square micron of
# gate or of diffusion (1p) carries C.
UNITS = Calibration(
    corner="unit",
    nmos=Polarity(rsq=R, gate=C / 1e-12, junction_area=C / 1e-12, junction_perimeter=0.0),
    pmos=Polarity(rsq=2 * R, gate=C / 1e-12, junction_area=C / 1e-12, junction_perimeter=0.0),
)


def cell(name):
    return read_cell(CASES / f"{name}.sp", name)


def tau(subckt, before_inputs, after_inputs, node, mode="lecture", loads=None):
    before = evaluate(subckt, before_inputs)
    after = evaluate(subckt, after_inputs)
    return stage_tau(subckt, UNITS, before, after, node, mode, loads or {})


def transitions(subckt):
    vectors = [dict(zip(subckt.inputs, levels))
               for levels in itertools.product((0, 1), repeat=len(subckt.inputs))]
    return [(first, second) for first in vectors for second in vectors if first != second]


def worst(subckt, pairs, output, level, loads):
    found = None
    for before_inputs, after_inputs in pairs:
        before = evaluate(subckt, before_inputs)
        after = evaluate(subckt, after_inputs)
        if before[output] == 1 - level and after[output] == level:
            value = stage_tau(subckt, UNITS, before, after, output, "lecture", loads)
            found = value if found is None else max(found, value)
    return found


# NODE CAPACITANCE

def test_nand2_node_capacitances():
    subckt = cell("elmore_nand2")
    found = node_capacitances(subckt, UNITS, {"Y": 4 * C})
    expected = {
        "Y": (2 + 2 + 2 + 4) * C,  # two PMOS drains, top NMOS drain, load
        "x1": (1 + 1) * C,  # shared diffusion, half on each NMOS
        "A": (2 + 2) * C,
        "B": (2 + 2) * C,
    }
    assert found.keys() == expected.keys()
    for net, farads in expected.items():
        assert found[net] == pytest.approx(farads)


def test_load_on_unknown_net_is_refused():
    with pytest.raises(ElmoreError, match="load on Z"):
        node_capacitances(cell("elmore_nand2"), UNITS, {"Z": C})


# LECTURE EXAMPLES

@pytest.mark.parametrize("h", [1, 4])
def test_nand2_worst_rise_and_fall(h):
    subckt = cell("elmore_nand2")
    loads = {"Y": 4 * h * C}
    pairs = transitions(subckt)

    # Rise through one PMOS of R into Y (6C of diffusion plus 4hC)
    assert worst(subckt, pairs, "Y", 1, loads) == pytest.approx((6 + 4 * h) * RC)

    # Fall through two NMOS of R/2: (R/2)(2C) + R(6 + 4h)C
    assert worst(subckt, pairs, "Y", 0, loads) == pytest.approx((1 + 6 + 4 * h) * RC)


@pytest.mark.parametrize("n", [2, 3, 4, 5, 6])
def test_nand_parasitic_fall(n):
    subckt = cell(f"elmore_nand{n}")
    inputs = subckt.inputs
    bottom = inputs[-1]
    before = {name: 1 for name in inputs} | {bottom: 0}
    after = {name: 1 for name in inputs}

    # Series NMOS of R/n each. Internal node k sits k devices up and carries nC,
    # the output 2nC of PMOS drains plus nC of NMOS drain.
    internal = sum((k * R / n) * (n * C) for k in range(1, n))
    output = (n * R / n) * (3 * n * C)
    assert internal + output == pytest.approx((n * n / 2 + 5 * n / 2) * RC)
    assert tau(subckt, before, after, "Y") == pytest.approx((n * n / 2 + 5 * n / 2) * RC)


# SWITCHING MODE

@pytest.mark.parametrize("h", [0, 1, 4])
def test_nand2_rise_bottom_input_drags_internal_node(h):
    subckt = cell("elmore_nand2")
    loads = {"Y": 4 * h * C}

    # The top NMOS stays on, so x1 rises with Y behind it. Its 2C sees only the
    # PMOS resistance it shares with Y: R(6 + 4h)C + R(2C).
    found = tau(subckt, {"A": 1, "B": 1}, {"A": 1, "B": 0}, "Y", "switching", loads)
    assert found == pytest.approx((8 + 4 * h) * RC)

    # Lecture mode ignores the NMOS, leaving R(6 + 4h)C
    found = tau(subckt, {"A": 1, "B": 1}, {"A": 1, "B": 0}, "Y", "lecture", loads)
    assert found == pytest.approx((6 + 4 * h) * RC)


@pytest.mark.parametrize("h", [0, 1, 4])
def test_nand2_rise_top_input_leaves_internal_node(h):
    subckt = cell("elmore_nand2")

    # The bottom NMOS holds x1 at 0, so only Y charges: R(6 + 4h)C
    found = tau(subckt, {"A": 1, "B": 1}, {"A": 0, "B": 1}, "Y", "switching", {"Y": 4 * h * C})
    assert found == pytest.approx((6 + 4 * h) * RC)


def test_nmos_pull_up_needs_switching_mode():
    subckt = cell("elmore_nmos_pullup")

    # One unit NMOS of R from VDD into 1C + 1C of drain diffusion
    found = tau(subckt, {"A": 0, "B": 1}, {"A": 1, "B": 0}, "Y", "switching")
    assert found == pytest.approx(1 * (1 + 1) * RC)


# PARALLEL DEVICES

@pytest.mark.parametrize("h", [0, 1, 4])
def test_nand2_rise_both_inputs_fall(h):
    subckt = cell("elmore_nand2")
    loads = {"Y": 4 * h * C}

    # Two PMOS of R in parallel give R/2 into (6 + 4h)C
    expected = (R / 2) * (6 + 4 * h) * C
    assert expected == pytest.approx((3 + 2 * h) * RC)
    for mode in MODES:
        assert tau(subckt, {"A": 1, "B": 1}, {"A": 0, "B": 0}, "Y", mode, loads) == pytest.approx(expected)
    found = arc_estimate(subckt, UNITS, {"A": 1, "B": 1}, {"A": 0, "B": 0}, "Y", "lecture", loads)
    assert found == pytest.approx(LN2 * expected)


# WORST SEARCH

@pytest.mark.parametrize("h", [1, 4])
def test_worst_rise_ignores_vector_order(h):
    subckt = cell("elmore_nand2")
    loads = {"Y": 4 * h * C}
    pairs = transitions(subckt)

    # One PMOS on gives (6 + 4h)RC, both on (3 + 2h)RC
    rises = {round(tau(subckt, first, second, "Y", loads=loads) / RC, 9)
             for first, second in pairs
             if evaluate(subckt, first)["Y"] == 0 and evaluate(subckt, second)["Y"] == 1}
    assert rises == {6 + 4 * h, 3 + 2 * h}

    assert worst(subckt, pairs, "Y", 1, loads) == pytest.approx((6 + 4 * h) * RC)
    assert worst(subckt, pairs[::-1], "Y", 1, loads) == pytest.approx((6 + 4 * h) * RC)


# ARC ESTIMATE

@pytest.mark.parametrize("level", [0, 1])
def test_buffer_adds_both_stages(level):
    subckt = cell("elmore_buffer")
    loads = {"Y": 4 * C}

    # Stage one drives its own 3C of diffusion and the 3C gate of stage two.
    # Stage two drives 3C of diffusion and the 4C load. Both pull through R.
    first = R * (3 + 3) * C
    second = R * (3 + 4) * C
    found = arc_estimate(subckt, UNITS, {"A": 1 - level}, {"A": level}, "Y", "lecture", loads)
    assert found == pytest.approx(LN2 * (first + second))
    assert found == pytest.approx(LN2 * 13 * RC)


@pytest.mark.parametrize("name", ["elmore_late_top", "elmore_late_bottom"])
def test_arc_waits_for_latest_input(name):
    subckt = cell(name)

    # Buffered input: na falls through R into 3C + 3C, nb rises through R into
    # 3C + 4C, then the NAND2 falls in (R/2)(2C) + R(6C).
    buffered = (6 + 7) * RC
    nand = (1 + 6) * RC
    found = arc_estimate(subckt, UNITS, {"A": 0, "B": 0}, {"A": 1, "B": 1}, "Y", "lecture", {})
    assert found == pytest.approx(LN2 * (buffered + nand))
    assert found == pytest.approx(LN2 * 20 * RC)

    # B alone arrives at 0
    found = arc_estimate(subckt, UNITS, {"A": 1, "B": 0}, {"A": 1, "B": 1}, "Y", "lecture", {})
    assert found == pytest.approx(LN2 * 7 * RC)


# GEOMETRY

def test_kit_cdl_device_is_refused():
    assert KIT_CDL.is_file(), f"kit CDL missing at {KIT_CDL}"
    subckt = read_cell(KIT_CDL, "sg13g2_inv_1")
    device = subckt.devices[0]
    assert KIT_CDL.read_text().splitlines()[device.line - 1].startswith(device.name + " ")

    message = f"{KIT_CDL}:{device.line}: {device.name} has no ad, as, pd or ps"
    with pytest.raises(ElmoreError) as caught:
        check_geometry(subckt)
    assert str(caught.value) == message

    inputs = {"A": 0}
    with pytest.raises(ElmoreError, match="has no ad"):
        node_capacitances(subckt, UNITS, {})
    with pytest.raises(ElmoreError, match="has no ad"):
        stage_tau(subckt, UNITS, evaluate(subckt, inputs), evaluate(subckt, {"A": 1}), "Y", "lecture", {})
    with pytest.raises(ElmoreError, match="has no ad"):
        arc_estimate(subckt, UNITS, inputs, {"A": 1}, "Y", "lecture", {})


def test_own_cdl_device_without_ad_is_refused():
    path = CASES / "elmore_cdl_device.cdl"
    subckt = read_cell(path, "elmore_cdl_device")
    with pytest.raises(ElmoreError) as caught:
        check_geometry(subckt)
    assert str(caught.value) == f"{path}:4: MN0 has no ad"


# FAILURES

def test_node_that_holds_is_refused():
    subckt = cell("elmore_nand2")
    with pytest.raises(ElmoreError, match="Y stays at 1"):
        tau(subckt, {"A": 1, "B": 0}, {"A": 0, "B": 0}, "Y")
    with pytest.raises(ElmoreError, match="Y does not switch"):
        arc_estimate(subckt, UNITS, {"A": 1, "B": 0}, {"A": 0, "B": 0}, "Y", "lecture", {})


def test_unknown_mode_is_refused():
    subckt = cell("elmore_nand2")
    with pytest.raises(ElmoreError, match="unknown mode 'worst'"):
        tau(subckt, {"A": 1, "B": 1}, {"A": 0, "B": 1}, "Y", "worst")
    with pytest.raises(ElmoreError, match="unknown mode 'worst'"):
        arc_estimate(subckt, UNITS, {"A": 1, "B": 1}, {"A": 0, "B": 1}, "Y", "worst", {})


def test_node_without_path_to_root_is_refused():
    with pytest.raises(ElmoreError, match="Y has no path to VDD"):
        tau(cell("elmore_nmos_pullup"), {"A": 0, "B": 1}, {"A": 1, "B": 0}, "Y", "lecture")
    with pytest.raises(ElmoreError, match="Y has no path to VDD"):
        arc_estimate(cell("elmore_nmos_pullup"), UNITS, {"A": 0, "B": 1}, {"A": 1, "B": 0}, "Y", "lecture", {})

    # x1 rises only through the top NMOS, which lecture mode leaves out
    with pytest.raises(ElmoreError, match="x1 has no path to VDD"):
        tau(cell("elmore_nand2"), {"A": 1, "B": 1}, {"A": 1, "B": 0}, "x1", "lecture")


# KIT CELL AGAINST A HAND CALCULATION

@pytest.mark.spice
def test_inverter_estimate_against_hand_calculation(tmp_path):
    from utsens import kit
    from utsens.discovery import netlist
    from utsens.rank.calibrate import calibrate
    from utsens.spice.pool import Pool

    with Pool(2, tmp_path / "run", None, os.environ.get("PDK_ROOT", "/opt/pdk")) as pool:
        numbers = calibrate(pool, kit.CORNERS["tt"])
    inverter = netlist.read_cell(kit.spice_netlist(), "sg13g2_inv_1")
    load = 39e-15
    n, p = numbers.nmos, numbers.pmos

    # sg13g2_inv_1: XN0 w=740n l=130n ad=2.516e-13 pd=2.16u, XP0 w=1.12u l=130n ad=3.808e-13 pd=2.92u,
    # both drains on Y. A rising, Y falls through XN0 alone, and falling, Y rises through XP0 alone.
    output = (n.junction_area * 2.516e-13 + n.junction_perimeter * 2.16e-6
              + p.junction_area * 3.808e-13 + p.junction_perimeter * 2.92e-6 + load)
    fall = LN2 * n.rsq * 130e-9 / 740e-9 * output
    rise = LN2 * p.rsq * 130e-9 / 1.12e-6 * output

    for mode in MODES:
        estimate_fall = arc_estimate(inverter, numbers, {"A": 0}, {"A": 1}, "Y", mode, {"Y": load})
        estimate_rise = arc_estimate(inverter, numbers, {"A": 1}, {"A": 0}, "Y", mode, {"Y": load})
        assert estimate_fall == pytest.approx(fall, rel=0.01)
        assert estimate_rise == pytest.approx(rise, rel=0.01)
    # a swapped edge would miss by the ratio of the two resistances, far more than 1%
    assert rise / fall > 1.2


def test_each_extracted_capacitor_loads_both_of_its_nodes_whole():
    plain = node_capacitances(cell("elmore_nand2"), UNITS, {})
    subckt = read_cell(CASES / "elmore_nand2_extracted.sp", "elmore_nand2_extracted")
    found = node_capacitances(subckt, UNITS, {})
    # 3 fF to VSS on Y only, 2 fF on both A and x1, and the 0 between B and Y adds nothing
    assert found["Y"] == pytest.approx(plain["Y"] + 3 * C)
    assert found["A"] == pytest.approx(plain["A"] + 2 * C)
    assert found["x1"] == pytest.approx(plain["x1"] + 2 * C)
    assert found["B"] == pytest.approx(plain["B"])
    assert "VSS" not in found
