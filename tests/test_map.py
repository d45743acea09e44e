import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "synth" / "map.ys"
DESIGN = CASES / "adder_mux.v"
SAMPLE = ROOT / "liberty" / "utsens_sample_tt.lib"
NETLIST = Path("build/synth/adder_mux.v")
LIBERTY = Path("build/lib/utsens_tt.lib")
STAT = Path("build/synth/stat.txt")

# selections checked by synth/map.ys
NOR_SELECTION = "t:sg13g2_nor2_* t:sg13g2_o21ai_*"
XNOR_SELECTION = "t:sg13g2_xnor2_*"
FOREIGN_SELECTION = "t:* t:@library %d"
INSTANCE_SELECTION = "t:@library"

UNKNOWN_CELL = "sg13g2_nokit_1"
CELL_START = re.compile(r"\s*cell \((\w+)\) \{")

ADDER_PORTS = "input wire [3:0] a, b, input wire c_in, sel, output wire [4:0] y"
ADDER_BODY = """
    wire [4:0] sum = a + b + c_in;
    wire extra;
    {instance}
    assign y = sel ? sum : {{extra, a ~^ b}};
endmodule
"""


# LIBERTY TEXT

def split_library(text):
    start = re.search(r"^\s*cell \(", text, re.M).start()
    groups = {}
    position = start
    while (match := CELL_START.match(text, position)):
        depth = 0
        for index in range(match.end() - 1, len(text)):
            depth += {"{": 1, "}": -1}.get(text[index], 0)
            if depth == 0:
                break
        groups[match.group(1)] = text[match.start():index + 1]
        position = index + 1
    assert groups, "no cell group in the sample Liberty"
    return text[:start], groups, text[position:]


def renamed(group, name, function, sense=None):
    group = re.sub(r"cell \(\w+\)", f"cell ({name})", group, count=1)
    group = re.sub(r'function : "[^"]*"', f'function : "{function}"', group)
    if sense:
        group = re.sub(r"timing_sense : \w+", f"timing_sense : {sense}", group)
    return group


def library(with_nor=True, with_xnor=True):
    assert SAMPLE.is_file(), f"{SAMPLE} is not committed yet"
    head, groups, tail = split_library(SAMPLE.read_text())
    assert set(groups) == {"sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_o21ai_1", "sg13g2_xnor2_1"}, sorted(groups)

    # ABC stops on a library without a buffer, and the sample holds neither a buffer nor a NOR, so both are
    # made from sample cells of the same shape. Their borrowed tables only steer ABC's choice of cells and
    # characterise neither cell.
    cells = [groups["sg13g2_inv_1"], groups["sg13g2_nand2_1"],
             renamed(groups["sg13g2_inv_1"], "sg13g2_buf_1", "A", "positive_unate")]
    if with_nor:
        cells += [renamed(groups["sg13g2_nand2_1"], "sg13g2_nor2_1", "!(A|B)"), groups["sg13g2_o21ai_1"]]
    if with_xnor:
        cells.append(groups["sg13g2_xnor2_1"])
    return head + "\n".join(cells) + tail


# PROJECT FOLDER

def project(folder, liberty=None, design=None):
    (folder / "synth").mkdir()
    (folder / "tests" / "cases").mkdir(parents=True)
    (folder / "build" / "lib").mkdir(parents=True)
    (folder / "build" / "synth").mkdir()
    shutil.copy(SCRIPT, folder / "synth" / "map.ys")
    (folder / "tests" / "cases" / "adder_mux.v").write_text(DESIGN.read_text() if design is None else design)
    if liberty is not None:
        (folder / LIBERTY).write_text(liberty)
    return folder


def run_map(folder):
    assert shutil.which("yosys"), "yosys is not on PATH"
    done = subprocess.run(["yosys", "-q", "-l", "build/synth/map.log", "-s", "synth/map.ys"], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def adder_with(instance, prefix=""):
    return f"{prefix}module adder_mux ({ADDER_PORTS});{ADDER_BODY.format(instance=instance)}"


def assert_fails(folder, expected=None):
    status, printed = run_map(folder)
    assert status != 0, printed
    assert not (folder / NETLIST).exists()
    if expected is not None:
        assert expected in printed, printed
    return printed


# LIBRARIES

def test_full_library_maps_to_every_class(tmp_path):
    folder = project(tmp_path, library())
    status, printed = run_map(folder)
    assert status == 0, printed

    netlist = (folder / NETLIST).read_text()
    used = set(re.findall(r"^\s*(\w+) \S+ \(", netlist, re.M))
    assert used <= {"sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_o21ai_1",
                    "sg13g2_xnor2_1"}, used
    assert {"sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_xnor2_1"} <= used, used
    assert (folder / STAT).is_file()
    stat = (folder / STAT).read_text()
    assert "adder_mux" in stat, stat
    assert any(cell in stat for cell in used), stat


def test_library_without_nor_or_o21ai_fails(tmp_path):
    assert_fails(project(tmp_path, library(with_nor=False)), NOR_SELECTION)


def test_library_without_xnor_fails(tmp_path):
    assert_fails(project(tmp_path, library(with_xnor=False)), XNOR_SELECTION)


def test_missing_liberty_fails(tmp_path):
    assert_fails(project(tmp_path), str(LIBERTY))


@pytest.mark.parametrize("keep", [0.5, 0.9, -3])
def test_truncated_liberty_fails(tmp_path, keep):
    text = library()
    end = keep if isinstance(keep, int) else int(len(text) * keep)
    assert_fails(project(tmp_path, text[:end]))


# DESIGNS

def test_design_with_a_cell_outside_the_library_fails(tmp_path):
    design = adder_with("sg13g2_nokit_1 u_cell (.A(c_in), .Y(extra));")
    assert_fails(project(tmp_path, library(), design), UNKNOWN_CELL)


def test_design_with_its_own_blackbox_fails(tmp_path):
    blackbox = "(* blackbox *)\nmodule sg13g2_nokit_1 (input wire A, output wire Y);\nendmodule\n"
    design = adder_with("sg13g2_nokit_1 u_cell (.A(c_in), .Y(extra));", blackbox)
    assert_fails(project(tmp_path, library(), design), FOREIGN_SELECTION)


def test_design_with_its_own_submodule_fails(tmp_path):
    helper = "module helper (input wire a, output wire y);\n    assign y = ~a;\nendmodule\n"
    design = adder_with("helper u_helper (.a(c_in), .y(extra));", helper)
    assert_fails(project(tmp_path, library(), design), FOREIGN_SELECTION)


def test_design_that_instantiates_a_library_cell_fails(tmp_path):
    design = adder_with("sg13g2_nor2_1 u_cell (.A(c_in), .B(sel), .Y(extra));")
    printed = assert_fails(project(tmp_path, library(), design), INSTANCE_SELECTION)
    assert FOREIGN_SELECTION not in printed, printed


def test_three_state_cells_stay_out_of_the_mapping(tmp_path):
    # Copies of the buffer and the inverter under the three-state cells' names, with their tables,
    # would serve ABC as well as the originals if the script let it use them
    head, groups, tail = split_library(library())
    cells = [*groups.values(), renamed(groups["sg13g2_buf_1"], "sg13g2_ebufn_2", "A"),
             renamed(groups["sg13g2_inv_1"], "sg13g2_einvn_2", "!A")]
    folder = project(tmp_path, head + "\n".join(cells) + tail)
    status, printed = run_map(folder)
    assert status == 0, printed
    used = set(re.findall(r"^\s*(\w+) \S+ \(", (folder / NETLIST).read_text(), re.M))
    assert not used & {"sg13g2_ebufn_2", "sg13g2_einvn_2"}, used
