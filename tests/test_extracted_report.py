import re
from pathlib import Path

import pytest

from test_report import signoff_folder
from utsens import cli
from utsens.reports.errors import ArcClass, ReportError
from utsens.reports.extracted import Shift, pair_tables, read_tables, shift_table, write_extracted_report

CASES = Path(__file__).parent / "cases"
SAMPLE = Path(__file__).parent.parent / "liberty" / "utsens_sample_tt.lib"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
# against a kit figure of 100 ps: plain +10%, -4%, +3%, +30%; extracted +5%, -2%, +1%, +20%
PLAIN_ROWS = ("sg13g2_inv_1,A-Y,combinational,cell_rise,0 0,110,100",
              "sg13g2_nand2_1,A-Y,combinational,cell_fall,0 0,96,100",
              "sg13g2_o21ai_1,B1-Y,combinational,cell_rise,0 0,103,100",
              "sg13g2_xnor2_1,A-Y@B,combinational,fall_transition,1 2,130,100")
EXTRACTED_ROWS = ("sg13g2_inv_1,A-Y,combinational,cell_rise,0 0,105,100",
                  "sg13g2_nand2_1,A-Y,combinational,cell_fall,0 0,98,100",
                  "sg13g2_o21ai_1,B1-Y,combinational,cell_rise,0 0,101,100",
                  "sg13g2_xnor2_1,A-Y@B,combinational,fall_transition,1 2,120,100")


# LIBRARY EDITS

def timing_groups(lines):
    """(cell, related pin, when, first line, closing line) of each timing group."""
    found = []
    cell = start = None
    for number, line in enumerate(lines):
        word = line.strip()
        if line.startswith("  cell ("):
            cell = word[len("cell ("):word.index(")")]
        elif line == "      timing () {":
            start, related, when = number, None, None
        elif word.startswith("related_pin :"):
            related = word.split('"')[1]
        elif word.startswith("when :"):
            when = word.split('"')[1]
        elif line == "      }" and start is not None:
            found.append((cell, related, when, start, number))
            start = None
    return found


def _numbers(values):
    return ", ".join(repr(value) for value in values)


def edit_table(text, cell, related, when, table, edit):
    """The library with one table's indices and values replaced by edit(slews, loads, rows)."""
    lines = text.split("\n")
    [(_, _, _, start, end)] = [group for group in timing_groups(lines) if group[:3] == (cell, related, when)]
    head = next(number for number in range(start, end) if lines[number].strip().startswith(f"{table} ("))
    close = next(number for number in range(head, end) if lines[number] == "        }")
    quoted = re.findall(r'"([^"]*)"', "".join(lines[head + 1:close]))
    slews, loads, *rows = [[float(value) for value in part.split(",")] for part in quoted]
    slews, loads, rows = edit(slews, loads, rows)
    body = [f'          index_1 ("{_numbers(slews)}");', f'          index_2 ("{_numbers(loads)}");',
            "          values ( \\",
            *[f'            "{_numbers(row)}"{"," if number < len(rows) - 1 else ""} \\'
              for number, row in enumerate(rows)],
            "          );"]
    return "\n".join(lines[:head + 1] + body + lines[close:])


def scaled(text, cell, related, when, table, factor):
    return edit_table(text, cell, related, when, table,
                      lambda slews, loads, rows: (slews, loads, [[value * factor for value in row] for row in rows]))


def without_cell(text, cell):
    start = text.index(f"  cell ({cell}) {{")
    end = text.find("\n  cell (", start)
    end = text.rindex("\n}") if end < 0 else end
    return text[:start] + text[end + 1:]


def write_inputs(tmp_path, extracted, plain=None, plain_rows=PLAIN_ROWS, extracted_rows=EXTRACTED_ROWS):
    """The plain and extracted libraries and signoff folders of a report."""
    inputs = {"plain_lib": tmp_path / "utsens_tt.lib", "extracted_lib": tmp_path / "utsens_tt_extracted.lib",
              "plain_signoff": tmp_path / "utsens", "extracted_signoff": tmp_path / "utsens_extracted"}
    inputs["plain_lib"].write_text(SAMPLE.read_text() if plain is None else plain)
    inputs["extracted_lib"].write_text(extracted)
    for folder, rows in ((inputs["plain_signoff"], plain_rows), (inputs["extracted_signoff"], extracted_rows)):
        (folder / "models").mkdir(parents=True)
        (folder / "models" / "reference.tt.csv").write_text(HEADER + "".join(row + "\n" for row in rows))
    return inputs


def report(tmp_path, extracted, **given):
    inputs = write_inputs(tmp_path, extracted, **given)
    return write_extracted_report(**inputs, corner_name="tt", output_dir=tmp_path / "report",
                                  command="utsens report --extracted-lib x.lib").read_text()


def shifts_of(plain_text, extracted_text, tmp_path):
    (tmp_path / "plain.lib").write_text(plain_text)
    (tmp_path / "extracted.lib").write_text(extracted_text)
    return pair_tables(read_tables(tmp_path / "plain.lib")[2], read_tables(tmp_path / "extracted.lib")[2],
                       tmp_path / "plain.lib", tmp_path / "extracted.lib")


def class_rows(text):
    """The rows of the shift table, by arc class."""
    section = text.split("## Shift from the plain library")[1].split("###")[0]
    return {row.split(" | ")[0][2:]: row.split(" | ")[1:] for row in section.splitlines()
            if row.startswith("| ") and not row.startswith("| arc class")}


# SHIFTS

def test_one_table_scaled_by_three_percent_shifts_its_class_only(tmp_path):
    extracted = scaled(SAMPLE.read_text(), "sg13g2_inv_1", "A", None, "cell_rise", 1.03)
    text = report(tmp_path, extracted)
    rows = class_rows(text)
    # 9 slews by 10 loads; the first entry 19.4024 ps becomes 19.9845 ps, (19.9845 - 19.4024) / 19.4024 = 3%
    entries, median, largest = rows.pop("one stage, negative_unate, rise delay")
    assert (entries, median) == ("90", "+3.00%") and largest.startswith("+3.00% (sg13g2_inv_1 A-Y cell_rise at ")
    assert rows and all((median, largest[:8]) == ("+0.00%", "+0.00% (") for _, median, largest in rows.values())
    shifts, unpaired, off_grid = shifts_of(SAMPLE.read_text(), extracted, tmp_path)
    first = next(shift for shift in shifts if (shift.cell, shift.table) == ("sg13g2_inv_1", "cell_rise"))
    assert (first.plain, first.extracted) == (pytest.approx(19.4024e-12), pytest.approx(19.984472e-12))
    assert first.shift_pct == pytest.approx(3.0)
    assert (unpaired, off_grid) == ([], 0)
    assert "Every table has its partner" in text


def test_when_groups_pair_by_their_when_and_not_their_place(tmp_path):
    text = SAMPLE.read_text()
    lines = text.split("\n")
    groups = {group[2]: group for group in timing_groups(lines) if group[:2] == ("sg13g2_xnor2_1", "A")}
    (_, _, _, first, first_end), (_, _, _, second, second_end) = groups["!B"], groups["B"]
    assert first_end + 1 == second
    swapped = "\n".join(lines[:first] + lines[second:second_end + 1] + lines[first:first_end + 1] +
                        lines[second_end + 1:])
    extracted = scaled(swapped, "sg13g2_xnor2_1", "A", "B", "cell_rise", 1.03)

    shifts, _, _ = shifts_of(text, extracted, tmp_path)
    plain = read_tables(tmp_path / "plain.lib")[2]["sg13g2_xnor2_1"]
    assert plain[("A", "Y", "combinational", "!B", "cell_rise")] != plain[("A", "Y", "combinational", "B",
                                                                                  "cell_rise")]
    target = ("sg13g2_xnor2_1", "A-Y@B", "cell_rise")
    moved = [shift.shift_pct for shift in shifts if (shift.cell, shift.arc, shift.table) == target]
    assert len(moved) == 80 and moved == pytest.approx([3.0] * 80)
    assert all(shift.shift_pct == 0 for shift in shifts if (shift.cell, shift.arc, shift.table) != target)


def test_the_largest_shift_is_picked_in_either_order_and_a_tie_keeps_the_first():
    def at(plain, extracted, slew):
        return Shift("sg13g2_inv_1", "A-Y", "cell_rise", slew * 1e-12, 1e-15, plain, extracted)

    arc_class = ArcClass("one stage", "negative_unate", "rise", "delay")
    unequal = [at(100.0, 101.0, 10), at(100.0, 96.0, 20), at(100.0, 103.0, 30)]
    for ordered in (unequal, unequal[::-1]):
        assert shift_table({arc_class: ordered})[2] == ("| one stage, negative_unate, rise delay | 3 | +1.00% | "
                                                        "-4.00% (sg13g2_inv_1 A-Y cell_rise at 20 ps, 1 fF) |")
    tie = [at(100.0, 103.0, 10), at(100.0, 97.0, 20)]
    assert "+3.00% (sg13g2_inv_1 A-Y cell_rise at 10 ps" in shift_table({arc_class: tie})[2]
    assert "-3.00% (sg13g2_inv_1 A-Y cell_rise at 20 ps" in shift_table({arc_class: tie[::-1]})[2]


def test_only_index_points_of_both_tables_are_compared(tmp_path):
    def added(slews, loads, rows):
        # a slew of 40 ps between the second and third, its row 5% above the second
        return slews[:2] + [0.04] + slews[2:], loads, rows[:2] + [[value * 1.05 for value in rows[1]]] + rows[2:]

    text = SAMPLE.read_text()
    extracted = text
    for table in ("cell_rise", "rise_transition"):
        extracted = edit_table(extracted, "sg13g2_inv_1", "A", None, table, added)
    shifts, _, off_grid = shifts_of(text, extracted, tmp_path)
    paired = [shift for shift in shifts if shift.cell == "sg13g2_inv_1" and shift.table == "cell_rise"]
    assert len(paired) == 90 and off_grid == 20
    assert all(shift.shift_pct == 0 for shift in shifts)
    assert 40 not in {round(shift.slew * 1e12) for shift in paired}

    def moved(slews, loads, rows):
        return [slew * 1.1 for slew in slews], loads, rows

    for table in ("cell_rise", "rise_transition"):
        text = edit_table(text, "sg13g2_inv_1", "A", None, table, moved)
    with pytest.raises(ReportError, match=r"extracted.lib: sg13g2_inv_1 A-Y cell_rise shares no index point"):
        shifts_of(SAMPLE.read_text(), text, tmp_path)


def test_a_three_state_disable_pairs_its_delays_only(tmp_path):
    # its transitions are written as zeros, which give no percentage
    text = (SAMPLE.parent / "utsens_three_state_tt.lib").read_text()
    shifts, unpaired, _ = shifts_of(text, text, tmp_path)
    assert {shift.table for shift in shifts if shift.arc == "TE_B-Z~three_state_disable"} == {"cell_rise", "cell_fall"}
    assert unpaired == []


def test_a_table_in_one_library_only_is_named(tmp_path):
    lines = SAMPLE.read_text().split("\n")
    [(_, _, _, start, end)] = [group for group in timing_groups(lines) if group[:3] == ("sg13g2_xnor2_1", "A", "B")]
    text = report(tmp_path, "\n".join(lines[:start] + lines[end + 1:]))
    assert ("| sg13g2_xnor2_1 | A-Y@B | cell_rise, rise_transition, cell_fall, fall_transition | "
            "the plain library |") in text


# AGAINST THE KIT

def test_kit_medians_cover_the_cells_of_the_extracted_library_only(tmp_path):
    extracted = without_cell(SAMPLE.read_text(), "sg13g2_xnor2_1")
    text = report(tmp_path, extracted, extracted_rows=EXTRACTED_ROWS[:3])
    # plain: 10, 4 and 3%, and 30% of xnor2_1 left out; extracted: 5, 2 and 1%
    assert re.search(r"\| plain \| \S+reference.tt.csv \| 3 \| 4.00% \|", text)
    assert re.search(r"\| extracted \| \S+reference.tt.csv \| 3 \| 2.00% \|", text)
    assert "| one stage, negative_unate, rise delay | 1 | 10.00% | 1 | 5.00% |" in text
    assert "The plain library holds 1 further cells." in text
    assert "| commit | " in text and "first line `/* Do not edit, rerun the command that wrote this file: " in text


# BAD INPUTS

def test_a_missing_reference_table_fails(tmp_path):
    inputs = write_inputs(tmp_path, SAMPLE.read_text())
    csv = inputs["extracted_signoff"] / "models" / "reference.tt.csv"
    csv.unlink()
    with pytest.raises(ReportError, match=re.escape(f"{csv}: no such file")):
        write_extracted_report(**inputs, corner_name="tt", output_dir=tmp_path / "report", command="x")


def test_a_garbled_library_fails_with_its_name(tmp_path):
    inputs = write_inputs(tmp_path, SAMPLE.read_text().replace("0.0194024,", "0.0194O24,", 1))
    with pytest.raises(ReportError, match=re.escape(f"{inputs['extracted_lib']}:") + r"\d+: not a list of numbers"):
        write_extracted_report(**inputs, corner_name="tt", output_dir=tmp_path / "report", command="x")


def test_a_cell_that_the_plain_library_lacks_fails(tmp_path):
    inputs = write_inputs(tmp_path, SAMPLE.read_text(), plain=without_cell(SAMPLE.read_text(), "sg13g2_xnor2_1"))
    with pytest.raises(ReportError, match="sg13g2_xnor2_1 is not in the plain library"):
        write_extracted_report(**inputs, corner_name="tt", output_dir=tmp_path / "report", command="x")


# COMMAND

def test_the_report_command_writes_the_extracted_report_too(tmp_path, capsys):
    # the error report's reference table holds inv_1 and xnor2_1, so the extracted library holds those
    extracted = without_cell(without_cell(SAMPLE.read_text(), "sg13g2_nand2_1"), "sg13g2_o21ai_1")
    inputs = write_inputs(tmp_path, extracted, extracted_rows=(EXTRACTED_ROWS[0], EXTRACTED_ROWS[3]))
    argv = ["report", "--signoff", str(signoff_folder(tmp_path)), "--probes", str(CASES / "probes_two_classes.csv"),
            "--extracted-lib", str(inputs["extracted_lib"]), "--plain-lib", str(inputs["plain_lib"]),
            "--extracted-signoff", str(inputs["extracted_signoff"]), "-o", str(tmp_path / "out")]
    assert cli.main(argv) == 0, capsys.readouterr().err
    assert str(tmp_path / "out" / "extracted_tt.md") in capsys.readouterr().out
    assert "| command | `utsens report --signoff" in (tmp_path / "out" / "extracted_tt.md").read_text()
    assert cli.main(argv[:5] + ["--plain-lib", str(inputs["plain_lib"])]) == 2
    assert "--plain-lib goes with --extracted-lib" in capsys.readouterr().err
