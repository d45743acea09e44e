import os
from pathlib import Path

import pytest

from utsens.discovery.netlist import NetlistError, parse, read_cell, value

CASES = Path(__file__).parent / "cases"
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_CDL = STDCELL / "cdl" / "sg13g2_stdcell.cdl"
KIT_SPICE = STDCELL / "spice" / "sg13g2_stdcell.spice"

NINE = ["sg13g2_inv_1", "sg13g2_buf_8", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_nand4_1",
        "sg13g2_o21ai_1", "sg13g2_a221oi_1", "sg13g2_mux2_1", "sg13g2_xnor2_1"]


@pytest.fixture(scope="module")
def kit_cdl():
    assert KIT_CDL.is_file(), f"kit CDL missing at {KIT_CDL}"
    return parse(KIT_CDL)


@pytest.fixture(scope="module")
def kit_spice():
    assert KIT_SPICE.is_file(), f"kit SPICE netlist missing at {KIT_SPICE}"
    return parse(KIT_SPICE)


def failure(name):
    with pytest.raises(NetlistError) as caught:
        parse(CASES / name)
    return str(caught.value)


# KIT NETLISTS

@pytest.mark.parametrize("cell", NINE)
def test_cdl_directions_follow_pininfo(kit_cdl, cell):
    subckt = kit_cdl[cell]
    assert subckt.pininfo is not None
    assert subckt.inputs == [port for port in subckt.ports if subckt.pininfo[port] == "I"]
    assert subckt.outputs == [port for port in subckt.ports if subckt.pininfo[port] == "O"]
    assert subckt.inputs and subckt.outputs


@pytest.mark.parametrize("cell", NINE)
def test_spice_matches_cdl(kit_cdl, kit_spice, cell):
    ours = kit_spice[cell]
    theirs = kit_cdl[cell]
    assert ours.ports == theirs.ports
    assert ours.inputs == theirs.inputs and ours.outputs == theirs.outputs

    def shape(subckt):
        return sorted((device.polarity, device.drain, device.gate, device.source, device.bulk,
                       round(device.w * 1e9), round(device.l * 1e9), device.ng, device.m)
                      for device in subckt.devices)

    assert shape(ours) == shape(theirs)
    assert all(device.ad is not None and device.ps is not None for device in ours.devices)
    assert all(device.ad is None and device.as_ is None for device in theirs.devices)


def test_kit_device_values(kit_cdl, kit_spice):
    first = kit_cdl["sg13g2_mux2_1"].devices[0]
    assert (first.name, first.polarity, first.drain, first.gate, first.source, first.bulk) == \
        ("MP1", "pmos", "net4", "S", "VDD", "VDD")
    assert first.w == pytest.approx(1.0e-6) and first.l == pytest.approx(130e-9)
    assert first.ng == 1 and first.m == 1

    fingered = next(device for device in kit_spice["sg13g2_buf_8"].devices if device.ng > 1)
    assert fingered.ad > 0 and fingered.pd > 0

    subckt = kit_spice["sg13g2_inv_1"]
    assert subckt.text.lower().startswith(".subckt sg13g2_inv_1")
    assert subckt.text.rstrip().lower().endswith(".ends")
    assert subckt.devices[0].line == subckt.line + 1


def test_whole_kit_parses(kit_cdl, kit_spice):
    assert set(kit_cdl) == set(kit_spice)
    assert kit_cdl["sg13g2_antennanp"].inputs == ["A"]
    assert len(kit_cdl["sg13g2_antennanp"].diodes) == 2
    assert kit_cdl["sg13g2_fill_1"].devices == []


def test_read_cell(kit_cdl):
    assert read_cell(KIT_CDL, "sg13g2_nor2_1").inputs == kit_cdl["sg13g2_nor2_1"].inputs
    with pytest.raises(NetlistError, match=r"sg13g2_stdcell\.cdl:0: no subckt named sg13g2_nokit_1"):
        read_cell(KIT_CDL, "sg13g2_nokit_1")


# SYNTAX

def test_continuation_and_suffixes():
    subckt = read_cell(CASES / "continued.sp", "continued")
    assert subckt.ports == ["Y", "A", "VDD", "VSS"]
    assert subckt.inputs == ["A"] and subckt.outputs == ["Y"]

    pull_up, pull_down = subckt.devices
    assert (pull_up.polarity, pull_up.model, pull_up.line) == ("pmos", "sg13_hv_pmos", 6)
    assert pull_up.w == pytest.approx(1.5e-6) and pull_up.l == pytest.approx(4.5e-7)
    assert (pull_up.ng, pull_up.m) == (2, 2.0)
    assert pull_up.ad == pytest.approx(2.55e-13) and pull_up.ps == pytest.approx(3.7e-6)
    assert pull_down.polarity == "nmos" and pull_down.w == pytest.approx(0.74e-6)
    assert pull_down.l == pytest.approx(450e-9) and pull_down.ad is None


@pytest.mark.parametrize("text, expected", [
    ("640.00n", 640e-9), ("1.000u", 1e-6), ("2.176e-13", 2.176e-13), ("3f", 3e-15), ("4p", 4e-12),
    ("2m", 2e-3), ("2MEG", 2e6), ("1.5k", 1.5e3), ("7", 7.0), (".5u", 0.5e-6), ("1E3", 1e3),
])
def test_values(text, expected):
    assert value(text, "here", 1) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["7#0n", "1uu", "n", "1.2.3", "", "1e", "130nm"])
def test_garbled_values(text):
    with pytest.raises(NetlistError, match="here:4: bad number"):
        value(text, "here", 4)


# ERRORS

def test_garbled_line():
    assert "garbled.cdl:4: bad number '7#0.00n'" in failure("garbled.cdl")


def test_device_with_three_terminals():
    assert "short_device.cdl:4: MN0 has 3 terminals" in failure("short_device.cdl")


def test_unknown_model():
    assert "unknown_model.cdl:4: MN0 uses unknown model nokit_nmos" in failure("unknown_model.cdl")


def test_missing_width():
    assert "missing_width.cdl:4: MN0 has no w" in failure("missing_width.cdl")


def test_unknown_parameter_of_a_mos_device():
    assert "unknown_mos_parameter.cdl:5: MN0 has unknown parameter nf" in failure("unknown_mos_parameter.cdl")


def test_unknown_parameter_of_a_diode():
    assert "unknown_diode_parameter.cdl:4: DD1 has unknown parameter nf" in failure("unknown_diode_parameter.cdl")


def test_missing_file():
    message = failure("no_such_cell.cdl")
    assert "no_such_cell.cdl:0: cannot read netlist" in message


def test_missing_ends():
    assert "no_ends.sp:1: no_ends has no .ends" in failure("no_ends.sp")


def test_port_reaching_nothing():
    assert "dangling_port.cdl:1: port B reaches no gate" in failure("dangling_port.cdl")


def test_pininfo_input_declared_output():
    assert "pininfo_input.cdl:1: port A is O in PININFO but the devices make it I" in failure("pininfo_input.cdl")


def test_pininfo_output_declared_input():
    assert "pininfo_output.cdl:1: port Y is I in PININFO but the devices make it O" in failure("pininfo_output.cdl")


# EXTRACTED NETLISTS

def test_capacitors_are_read_with_their_value_as_written_and_zero_kept():
    subckt = read_cell(CASES / "elmore_nand2_extracted.sp", "elmore_nand2_extracted")
    assert [(c.name, c.first, c.second, c.written) for c in subckt.capacitors] == [
        ("C0", "VSS", "Y", "3f"), ("C1", "A", "x1", "2f"), ("C2", "B", "Y", "0")]
    assert [c.farads for c in subckt.capacitors] == [pytest.approx(3e-15), pytest.approx(2e-15), 0.0]
    # the ports come in Magic's order, and the inputs follow them until the kit's order is applied
    assert subckt.inputs == ["B", "A"] and subckt.outputs == ["Y"]


@pytest.mark.parametrize("name, says", [("netlist_capacitor_one_node.sp", ":5: capacitor C0 needs two nodes"),
                                        ("netlist_unknown_model.sp", ":3: XN0 uses unknown model nokit_nmos")])
def test_a_capacitor_with_one_node_or_an_unknown_model_fails_with_its_line(name, says):
    assert says in failure(name)


def test_the_deck_text_is_the_graph_with_each_value_as_written(kit_spice):
    from utsens.discovery.netlist import subckt_text
    subckt = kit_spice["sg13g2_nand2_1"]
    text = subckt_text(subckt)
    kept = [line for line in subckt.text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    assert text.splitlines()[:-1] == kept[:-1]
    assert text.splitlines()[-1] == ".ends sg13g2_nand2_1"


def test_the_deck_text_holds_every_capacitor_of_the_graph():
    from utsens.discovery.netlist import subckt_text
    text = subckt_text(read_cell(CASES / "elmore_nand2_extracted.sp", "elmore_nand2_extracted"))
    assert text.splitlines()[-4:-1] == ["C0 VSS Y 3f", "C1 A x1 2f", "C2 B Y 0"]


def test_pins_take_the_kit_order_and_other_pins_fail():
    from utsens.discovery.netlist import in_pin_order
    subckt = read_cell(CASES / "elmore_nand2_extracted.sp", "elmore_nand2_extracted")
    assert in_pin_order(subckt, ("A", "B"), ("Y",)).inputs == ["A", "B"]
    with pytest.raises(NetlistError, match="the kit Liberty A, C and Y"):
        in_pin_order(subckt, ("A", "C"), ("Y",))
