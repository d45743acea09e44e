import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from utsens import kit
from utsens.discovery import netlist
from utsens.paths.design import Design, Instance, PathError
from utsens.paths.wires import WIRE_FARADS, WIRE_OHMS, Wire, pin_directions, spef_name, wires, write_spef

SAMPLE_LIBRARY = Path(__file__).parents[1] / "liberty" / "utsens_sample_tt.lib"
FEMTOFARAD = 1e-15
PICOFARAD = 1e-12       # capacitance unit of the sample library
STA_SECONDS = 60

# n1 fans out to three inverters, y[0] is assigned from n5
VERILOG = """module fanout(a, b, y);
  input [1:0] a;
  input b;
  output [1:0] y;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  wire n5;
  sg13g2_nand2_1 _1_ (.A(a[0]), .B(a[1]), .Y(n1));
  sg13g2_inv_1 _2_ (.A(n1), .Y(n2));
  sg13g2_inv_1 _3_ (.A(n1), .Y(n3));
  sg13g2_inv_1 _4_ (.A(n1), .Y(n4));
  sg13g2_xnor2_1 _5_ (.A(n2), .B(n3), .Y(y[1]));
  sg13g2_nand2_1 _6_ (.A(n4), .B(b), .Y(n5));
  assign y[0] = n5;
endmodule
"""


@pytest.fixture(scope="module")
def directions():
    return pin_directions(netlist.parse(kit.spice_netlist()))


def fanout_design():
    return Design("fanout", ["a[0]", "a[1]", "b"], ["y[0]", "y[1]"], [
        Instance("_1_", "sg13g2_nand2_1", (("A", "a[0]"), ("B", "a[1]"), ("Y", "n1"))),
        Instance("_2_", "sg13g2_inv_1", (("A", "n1"), ("Y", "n2"))),
        Instance("_3_", "sg13g2_inv_1", (("A", "n1"), ("Y", "n3"))),
        Instance("_4_", "sg13g2_inv_1", (("A", "n1"), ("Y", "n4"))),
        Instance("_5_", "sg13g2_xnor2_1", (("A", "n2"), ("B", "n3"), ("Y", "y[1]"))),
        Instance("_6_", "sg13g2_nand2_1", (("A", "n4"), ("B", "b"), ("Y", "n5"))),
    ], {"y[0]": "n5"})


def net_block(text, net):
    """The lines of one *D_NET block, header included."""
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.split()[:2] == ["*D_NET", net]))
    return lines[start:lines.index("*END", start)]


def section(block, keyword):
    start = block.index(keyword) + 1
    rows = []
    for line in block[start:]:
        if line in ("*CONN", "*CAP", "*RES"):
            break
        rows.append(line.split())
    return rows


# WIRE MODEL

def test_wires_in_net_order(directions):
    found = wires(fanout_design(), directions)

    assert [wire.net for wire in found] == ["a[0]", "a[1]", "b", "n1", "n2", "n3", "n4", "y[1]", "n5"]
    assert found[3] == Wire("n1", "_1_/Y", ("_2_/A", "_3_/A", "_4_/A"), WIRE_OHMS, WIRE_FARADS)
    assert found[0] == Wire("a[0]", "a[0]", ("_1_/A",), WIRE_OHMS, WIRE_FARADS)
    assert found[-1] == Wire("n5", "_6_/Y", ("y[0]",), WIRE_OHMS, WIRE_FARADS)


def test_alias_chain_to_input_port(directions):
    design = Design("feed", ["a"], ["y", "z"], [Instance("_1_", "sg13g2_inv_1", (("A", "t"), ("Y", "z")))],
                    {"y": "t", "t": "a"})

    assert wires(design, directions) == [
        Wire("a", "a", ("_1_/A", "y"), WIRE_OHMS, WIRE_FARADS),
        Wire("z", "_1_/Y", ("z",), WIRE_OHMS, WIRE_FARADS),
    ]


def test_wire_values_passed_through(directions):
    found = wires(fanout_design(), directions, ohms=50.0, farads=2.5e-15)

    assert {(wire.ohms, wire.farads) for wire in found} == {(50.0, 2.5e-15)}


# SPEF

def test_spef_net_worked_by_hand(tmp_path, directions):
    design = fanout_design()
    path = write_spef(tmp_path / "fanout.spef", design, wires(design, directions))
    text = path.read_text()
    block = net_block(text, "n1")

    # three loads on n1, each with its own resistor and capacitor
    femtofarads = WIRE_FARADS / FEMTOFARAD
    assert float(block[0].split()[2]) == 3 * femtofarads
    assert section(block, "*CONN") == [["*I", "_1_:Y", "O"], ["*I", "_2_:A", "I"], ["*I", "_3_:A", "I"],
                                       ["*I", "_4_:A", "I"]]
    caps = section(block, "*CAP")
    assert [row[1] for row in caps] == ["_2_:A", "_3_:A", "_4_:A"]
    assert [float(row[2]) for row in caps] == [femtofarads] * 3
    resistors = section(block, "*RES")
    assert [row[1:3] for row in resistors] == [["_1_:Y", "_2_:A"], ["_1_:Y", "_3_:A"], ["_1_:Y", "_4_:A"]]
    assert [float(row[3]) for row in resistors] == [WIRE_OHMS] * 3

    port = net_block(text, "n5")
    assert section(port, "*CONN") == [["*I", "_6_:Y", "O"], ["*P", "y[0]", "O"]]
    assert section(port, "*RES") == [["1", "_6_:Y", "y[0]", format(WIRE_OHMS, "g")]]


def test_spef_numbers_read_back(tmp_path, directions):
    design = fanout_design()
    ohms = 123.456789012345
    farads = 1.23456789012345e-15
    text = write_spef(tmp_path / "odd.spef", design, wires(design, directions, ohms, farads)).read_text()
    block = net_block(text, "n1")

    assert float(section(block, "*RES")[0][3]) == ohms
    assert float(section(block, "*CAP")[0][2]) * FEMTOFARAD == pytest.approx(farads, rel=1e-14)


def test_spef_header_and_ports(tmp_path, directions):
    design = fanout_design()
    first = write_spef(tmp_path / "first.spef", design, wires(design, directions)).read_bytes()
    second = write_spef(tmp_path / "second.spef", design, wires(design, directions)).read_bytes()
    lines = first.decode().splitlines()

    assert first == second
    assert lines[0] == '*SPEF "IEEE 1481-1998"'
    assert '*DESIGN "fanout"' in lines
    for unit in ("*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "*BUS_DELIMITER [ ]"):
        assert unit in lines
    ports = lines.index("*PORTS")
    assert lines[ports + 1:ports + 6] == ["a[0] I", "a[1] I", "b I", "y[0] O", "y[1] O"]


@pytest.mark.parametrize("name, escaped", [
    ("a[0]", "a[0]"),
    ("_27_", "_27_"),
    ("g$1", r"g\$1"),
    ("u1/x", r"u1\/x"),
    ("n:2", r"n\:2"),
    ("g.2", r"g\.2"),
])
def test_spef_name(name, escaped):
    assert spef_name(name) == escaped


def test_opensta_reads_spef(tmp_path, directions):
    assert shutil.which("sta"), "sta is not on PATH"
    design = fanout_design()
    write_spef(tmp_path / "fanout.spef", design, wires(design, directions))
    (tmp_path / "fanout.v").write_text(VERILOG)
    (tmp_path / "read.tcl").write_text(f"""read_liberty {SAMPLE_LIBRARY}
read_verilog fanout.v
link_design fanout
read_spef fanout.spef
report_parasitic_annotation
report_net -digits 6 n1
sta::find_delays
puts "pi n1 [sta::find_pi_elmore [get_pins _1_/Y] rise max]"
puts "pi n5 [sta::find_pi_elmore [get_pins _6_/Y] rise max]"
""")

    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=STA_SECONDS)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output
    assert "Found 0 unannotated drivers." in output

    # wire capacitance in the library unit (pF)
    capacitance = re.search(r"Wire capacitance: (\S+)", output)
    assert capacitance, output
    for value in capacitance.group(1).split("-"):
        assert float(value) == pytest.approx(3 * WIRE_FARADS / PICOFARAD, rel=1e-6)

    # pi model as (near C, R, far C) in farads and ohms, made by the delay calculation
    pi = {net: [float(value) for value in values.split()]
          for net, values in re.findall(r"^pi (\w+) (.+)$", output, re.MULTILINE)}
    # three equal branches reduce to a third of the resistance whatever the pin capacitance
    assert pi["n1"][1] == pytest.approx(WIRE_OHMS / 3, rel=1e-6)
    # an output port adds no pin capacitance, so the pi model is the wire itself
    assert pi["n5"][0] == pytest.approx(0, abs=1e-20)
    assert pi["n5"][1] == pytest.approx(WIRE_OHMS, rel=1e-6)
    assert pi["n5"][2] == pytest.approx(WIRE_FARADS, rel=1e-6)


# REFUSALS

def test_net_without_driver(directions):
    design = fanout_design()
    design.instances[0] = Instance("_1_", "sg13g2_nand2_1", (("A", "a[0]"), ("B", "a[1]"), ("Y", "open")))

    with pytest.raises(PathError, match=r"net n1 has no driver \(loads _2_/A, _3_/A, _4_/A\)"):
        wires(design, directions)


def test_net_with_two_drivers(directions):
    design = fanout_design()
    design.instances.append(Instance("_7_", "sg13g2_inv_1", (("A", "b"), ("Y", "n1"))))

    with pytest.raises(PathError, match=r"net n1 has 2 drivers: _1_/Y, _7_/Y"):
        wires(design, directions)


def test_alias_onto_driven_net(directions):
    design = fanout_design()
    design.aliases["n4"] = "b"

    with pytest.raises(PathError, match=r"net b has 2 drivers: b, _4_/Y"):
        wires(design, directions)


def test_net_without_load(directions):
    design = fanout_design()
    design.outputs.remove("y[1]")

    with pytest.raises(PathError, match=r"net y\[1\] has no load \(driver _5_/Y\)"):
        wires(design, directions)


@pytest.mark.parametrize("values", [
    {"ohms": 0.0},
    {"ohms": -WIRE_OHMS},
    {"ohms": math.nan},
    {"farads": 0.0},
    {"farads": -WIRE_FARADS},
    {"farads": math.inf},
])
def test_wire_values_refused(directions, values):
    with pytest.raises(PathError, match="must be a positive number"):
        wires(fanout_design(), directions, **values)


def test_unknown_cell_and_pin(directions):
    design = Design("odd", ["a"], ["y"], [Instance("_1_", "nokit_inv", (("A", "a"), ("Y", "y")))])
    with pytest.raises(PathError, match="cell nokit_inv is not in the kit"):
        wires(design, directions)

    design = Design("odd", ["a"], ["y"], [Instance("_1_", "sg13g2_inv_1", (("D", "a"), ("Y", "y")))])
    with pytest.raises(PathError, match="sg13g2_inv_1 has no pin D"):
        wires(design, directions)


def test_alias_loop(directions):
    design = fanout_design()
    design.aliases.update({"n2": "m", "m": "n2"})

    with pytest.raises(PathError, match="aliases loop"):
        wires(design, directions)


def test_unwritable_spef(tmp_path, directions):
    design = fanout_design()
    found = wires(design, directions)
    (tmp_path / "plain").write_text("")

    with pytest.raises(PathError, match="is a folder"):
        write_spef(tmp_path, design, found)
    with pytest.raises(PathError, match="is not a folder"):
        write_spef(tmp_path / "plain" / "fanout.spef", design, found)
