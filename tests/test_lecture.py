import os
import subprocess
import sys
from pathlib import Path

import pytest

from utsens.characterize import lecture

FIXTURE = Path(__file__).parent / "fixtures" / "lecture_effort.tsv"
HEADER = "table\tgate\tinputs\tvalue\n"


@pytest.fixture(scope="module")
def rows():
    return lecture.read_lecture(FIXTURE)


# FIXTURE VALUES
@pytest.mark.parametrize("gate, inputs, effort, parasitic", [
    ("NAND", 2, "4/3", "2"),
    ("NOR", 4, "9/3", "4"),
    ("XOR, XNOR", 3, "6, 12, 6", "6"),
    ("Inverter", 1, "1", "1"),
    ("Tristate / mux", 2, "2", "4"),
])
def test_fixture_gives_lecture_values(rows, gate, inputs, effort, parasitic):
    assert lecture.lecture_values(rows, gate, inputs) == (effort, parasitic)


def test_blank_cells_give_none(rows):
    assert lecture.lecture_values(rows, "NAND", 1) == (None, None)
    assert lecture.lecture_values(rows, "Inverter", 2) == (None, None)


def test_question_mark_gives_none():
    rows = {("logical_effort", "XOR, XNOR", "2"): "?", ("parasitic_delay", "XOR, XNOR", "2"): "4"}
    assert lecture.lecture_values(rows, "XOR, XNOR", 2) == (None, "4")


def test_unknown_gate_or_input_count_is_refused(rows):
    with pytest.raises(lecture.LectureError):
        lecture.lecture_values(rows, "XOR", 2)
    with pytest.raises(lecture.LectureError):
        lecture.lecture_values(rows, "NAND", 5)


# VALUES AND INPUTS
def test_value_of_fractions_and_whole_numbers():
    assert lecture.value("4/3") == 4 / 3
    assert lecture.value("6/3") == 2.0
    assert lecture.value("2") == 2.0


@pytest.mark.parametrize("text", ["$(n+2)/3$", "2n", "?", "", "4/0", "1/2/3"])
def test_value_refuses_other_text(text):
    with pytest.raises(lecture.LectureError):
        lecture.value(text)


def test_input_effort_by_position():
    assert lecture.input_effort("6, 12, 6", 1) == "12"
    assert lecture.input_effort("4/3", 2) == "4/3"
    with pytest.raises(lecture.LectureError):
        lecture.input_effort("6, 12, 6", 3)


# REFUSED FILES
def test_missing_file_is_refused(tmp_path):
    with pytest.raises(lecture.LectureError, match="missing.tsv"):
        lecture.read_lecture(tmp_path / "missing.tsv")


def test_garbled_row_is_refused_with_its_line(tmp_path):
    path = tmp_path / "garbled.tsv"
    path.write_text("# comment\n" + HEADER + "logical_effort\tNAND\t2\t4/3\nlogical_effort\tNOR\t2\n")
    with pytest.raises(lecture.LectureError, match=r"garbled\.tsv:4:"):
        lecture.read_lecture(path)


def test_repeated_key_is_refused(tmp_path):
    path = tmp_path / "repeated.tsv"
    path.write_text(HEADER + "parasitic_delay\tNAND\t2\t2\nparasitic_delay\tNAND\t2\t3\n")
    with pytest.raises(lecture.LectureError, match=r"repeated\.tsv:3:.*line 2"):
        lecture.read_lecture(path)


@pytest.mark.parametrize("text", [
    "",
    "# comment only\n",
    "table\tgate\tvalue\nlogical_effort\tNAND\t4/3\n",
    HEADER + "stage_effort\tNAND\t2\t4/3\n",
])
def test_missing_header_or_unknown_table_is_refused(tmp_path, text):
    path = tmp_path / "lecture.tsv"
    path.write_text(text)
    with pytest.raises(lecture.LectureError, match=r"lecture\.tsv:\d+:"):
        lecture.read_lecture(path)


# THE TABLE THAT TRAVELS WITH THE PACKAGE

def test_the_packaged_table_is_the_fixture_byte_for_byte():
    assert lecture.packaged_table().read_bytes() == FIXTURE.read_bytes()
    assert lecture.read_lecture() == lecture.read_lecture(FIXTURE)


def test_a_given_table_overrides_the_packaged_one(tmp_path):
    table = tmp_path / "table.tsv"
    table.write_text(HEADER + "logical_effort\tNAND\t2\t5/3\n")
    assert lecture.lecture_values(lecture.read_lecture(table), "NAND", 2) == ("5/3", None)
    assert lecture.lecture_values(lecture.read_lecture(), "NAND", 2) == ("4/3", "2")


@pytest.mark.spice
def test_effort_prints_the_lecture_columns_from_a_folder_outside_the_project(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    result = subprocess.run([sys.executable, "-m", "utsens", "effort", "sg13g2_mux2_1", "--ref", "sg13g2_inv_1",
                             "--fanout", "1,2,4,6,8", "-j", "2"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600, env=environment)
    assert result.returncode == 0, result.stderr
    rows = {line.split()[0]: line.split()[-2:] for line in result.stdout.splitlines()
            if line.split() and line.split()[0] in ("A0", "A1", "S")}
    assert rows == {"A0": ["2", "4"], "A1": ["2", "4"], "S": ["-", "-"]}
    assert [path.name for path in tmp_path.iterdir()] == ["build"]


def test_a_tristate_inverter_takes_the_lecture_row_of_one_input_and_a_tristate_buffer_none(rows):
    from utsens import kit
    from utsens.characterize.lecture import gate_type, pin_values
    from utsens.discovery import logic, netlist

    subckts = netlist.parse(kit.spice_netlist())
    inverter = logic.analyse(subckts["sg13g2_einvn_2"])
    assert gate_type(inverter) == ("Tristate / mux", 1, ["A"])
    assert pin_values(inverter, rows) == {"A": ("2", "2"), "TE_B": (None, None)}
    assert gate_type(logic.analyse(subckts["sg13g2_ebufn_2"])) is None
