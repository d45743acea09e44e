import os
from pathlib import Path

import pytest

from utsens.discovery.extracted import TITLE, ExtractError, canonical, extract
from utsens.discovery.netlist import NetlistError, value

CASES = Path(__file__).parent / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = ["sg13g2_inv_1", "sg13g2_nand4_1", "sg13g2_o21ai_1"]

NAND2 = f"""{TITLE}
.subckt nand2 VDD Y B VSS A
X0 Y B VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u
X1 VDD A Y VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u
X2 a_146_122# B VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u
X3 Y A a_146_122# VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
C0 A B 0.15921f
C1 A VSS 0.12094f
C2 A Y 0.19155f
C3 B VDD 0.06422f
C4 B VSS 0.09113f
C5 VDD Y 0.65519f
C6 VDD a_146_122# 0
C7 VSS Y 0.11884f
C8 VSS a_146_122# 1.185e-17
C9 Y a_146_122# 0
.ends
"""


@pytest.fixture(scope="module")
def nand2():
    return (CASES / "extracted_nand2.spice").read_text()


def shuffled(text):
    """The netlist with its capacitors in reverse order, their nodes swapped and their names changed."""
    lines = text.splitlines()
    capacitors = [line for line in lines if line.startswith("C")]
    start = lines.index(capacitors[0])
    changed = []
    for number, line in enumerate(reversed(capacitors)):
        _, first, second, amount = line.split()
        changed.append(f"C{40 + number} {second} {first} {amount}")
    return "\n".join(lines[:start] + changed + lines[start + len(capacitors):]) + "\n"


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def capacitors(text):
    return [line.split() for line in text.splitlines() if line.startswith("C")]


# CANONICAL FORM

def test_canonical_form(nand2):
    assert canonical(nand2, "nand2.spice") == NAND2


def test_shuffled_capacitors_give_the_same_text(nand2):
    other = shuffled(nand2)
    assert other != nand2
    assert capacitors(other)[-1][1:] == ["VDD", "B", "0.06422f"]
    assert canonical(other, "other.spice").encode() == canonical(nand2, "nand2.spice").encode()


def test_zero_values_and_numbering(nand2):
    result = capacitors(canonical(nand2, "nand2.spice"))
    assert [fields[0] for fields in result] == [f"C{number}" for number in range(10)]
    assert [fields[1:] for fields in result if fields[3] == "0"] == [["VDD", "a_146_122#", "0"],
                                                                      ["Y", "a_146_122#", "0"]]
    assert all(fields[1] <= fields[2] for fields in result)


def test_devices_keep_their_written_order(nand2):
    lines = nand2.splitlines()
    first, third = lines.index(devices(nand2)[0]), lines.index(devices(nand2)[2])
    lines[first], lines[third] = lines[third], lines[first]
    swapped = "\n".join(lines) + "\n"
    assert devices(canonical(swapped, "swapped.spice")) == devices(swapped)
    assert [line.split()[0] for line in devices(swapped)] == ["X2", "X1", "X0", "X3"]


def test_same_nodes_sort_by_value_text():
    text = ".subckt pair A B\nC0 B A 2f\nC1 A B 10f\nC2 A B 0\n.ends\n"
    assert capacitors(canonical(text, "pair.spice")) == [["C0", "A", "B", "0"], ["C1", "A", "B", "10f"],
                                                         ["C2", "A", "B", "2f"]]


def test_floating_note_is_dropped():
    text = ".subckt fill VDD VSS\nC0 a_32_246# VSS 0.11886f $ **FLOATING\nC1 VDD VSS 0.0572f\n.ends\n"
    assert capacitors(canonical(text, "fill.spice")) == [["C0", "VDD", "VSS", "0.0572f"],
                                                         ["C1", "VSS", "a_32_246#", "0.11886f"]]


# GARBLED NETLISTS

@pytest.mark.parametrize("name, expected", [
    ("extracted_no_subckt.spice", "2: X0 comes before any .subckt"),
    ("extracted_one_node.spice", "6: capacitor C1 has 1 node, a capacitor needs two"),
    ("extracted_three_nodes.spice", "5: capacitor C0 has 3 nodes, a capacitor needs two"),
    ("extracted_bad_value.spice", "6: bad number '0.11O28f'"),
    ("extracted_unknown_line.spice", "5: R0 is neither a device, a capacitor, .subckt nor .ends"),
    ("extracted_no_ends.spice", "2: inv has no .ends"),
    ("extracted_two_subckts.spice", "6: second subckt in the netlist (the first is inv)"),
    ("extracted_short_device.spice", "3: device X0 has fewer than two nodes and a model"),
])
def test_garbled_netlist(name, expected):
    path = CASES / name
    with pytest.raises(NetlistError) as caught:
        canonical(path.read_text(), path)
    assert str(caught.value) == f"{path}:{expected}"


def test_comments_alone():
    with pytest.raises(NetlistError, match=r"^empty\.spice:0: no \.subckt$"):
        canonical("* nothing here\n\n", "empty.spice")


# MAGIC RUNS

@pytest.fixture(scope="module")
def two_runs(tmp_path_factory):
    folders = [tmp_path_factory.mktemp(f"extracted_{run}") for run in ("first", "second")]
    return [extract(CELLS, folder, PDK_ROOT) for folder in folders]


def test_runs_give_the_same_bytes(two_runs):
    first, second = two_runs
    assert [path.name for path in first] == [f"{cell}.spice" for cell in CELLS]
    for ours, theirs in zip(first, second):
        assert ours.read_bytes() == theirs.read_bytes()


def test_nand4_counts(two_runs):
    path = two_runs[0][CELLS.index("sg13g2_nand4_1")]
    text = path.read_text()
    assert text.splitlines()[1].split()[:2] == [".subckt", "sg13g2_nand4_1"]
    assert len(devices(text)) == 8
    found = capacitors(text)
    assert len(found) == 35
    assert sum(value(fields[3], path, 0) == 0 for fields in found) == 4


def test_unknown_cell(tmp_path):
    with pytest.raises(ExtractError, match=r"cells\.tcl: sg13g2_nokit_1 is not in .*sg13g2_stdcell\.gds"):
        extract(["sg13g2_inv_1", "sg13g2_nokit_1"], tmp_path, PDK_ROOT)
    assert not (tmp_path / "sg13g2_inv_1.spice").exists()


def test_missing_magic(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ExtractError, match="^magic is not on PATH$"):
        extract(["sg13g2_inv_1"], tmp_path, PDK_ROOT)


def test_script_that_writes_nothing(tmp_path):
    script = tmp_path / "quiet.tcl"
    script.write_text("quit -noprompt\n")
    with pytest.raises(ExtractError, match=r"^magic wrote no netlist for sg13g2_inv_1 \(no .*sg13g2_inv_1\.spice"):
        extract(["sg13g2_inv_1"], tmp_path / "out", PDK_ROOT, script=script)
