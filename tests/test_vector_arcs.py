import re
import subprocess
from pathlib import Path
from typing import NamedTuple

import pytest

from liberty_tables import interpolate
from utsens.liberty import reader

ROOT = Path(__file__).parent.parent
SAMPLE = ROOT / "liberty" / "utsens_sample_tt.lib"
PROC = ROOT / "sta" / "vector_arcs.tcl"
SLEW = 0.1  # ns at every input port
LOAD = 0.01  # pF at z
ROUNDING = 5e-7  # half the last digit of -digits 6
STAGE = re.compile(r"^\s+(\S+)\s+(\S+)\s+\S+\s+\S+ \^ u1/Y ", re.MULTILINE)


class Vector(NamedTuple):
    cell: str
    inputs: tuple[str, ...]
    held: dict[str, int]  # u1 input pin and its value
    toggled: str
    edge: str  # at the toggled port
    values: dict[str, int]
    active: str  # when of the arc that switches
    inactive: str  # when of the toggled pin's arc tripled in the slow copy


XNOR2 = Vector("sg13g2_xnor2_1", ("A", "B"), {"A": 1}, "B", "rise",
               {"u1/A": 1, "u1/B": 1, "u2/A": 1}, "A", "!A")
O21AI = Vector("sg13g2_o21ai_1", ("A1", "A2", "B1"), {"A1": 1, "A2": 0}, "B1", "fall",
               {"u1/A1": 1, "u1/A2": 0, "u1/B1": 0, "u2/A": 1}, "A1&!A2", "A1&A2")


# LIBERTY COPIES

def arc_table(library, cell: str, related: str, when: str, kind: str):
    group = next(group for group in library.children("cell") if group.name == cell)
    timing = next(timing for pin in group.children("pin") for timing in pin.children("timing")
                  if timing.attributes["related_pin"] == related and timing.attributes.get("when") == when)
    return timing.children(kind)[0]


def tripled(text: str, cell_name: str, chosen) -> str:
    """The copy with every rise_transition value of the chosen arcs three times over."""
    cell = next(group for group in reader.parse(text).children("cell") if group.name == cell_name)
    tables = [timing.children("rise_transition")[0] for pin in cell.children("pin") for timing in pin.children("timing")
              if chosen(timing.attributes["related_pin"], timing.attributes.get("when"))]

    # From the end of the file, so the earlier positions still hold
    for table in sorted(tables, key=lambda table: table.position, reverse=True):
        _, start = table.first_complex("values")
        end = text.index(";", start) + 1
        rows = ", ".join('"' + ", ".join(repr(3 * value) for value in row) + '"' for row in reader.table_values(table))
        text = f"{text[:start]}values ({rows});{text[end:]}"
    return text


# OPENSTA

def design(vector: Vector) -> str:
    ports = [pin.lower() for pin in vector.inputs]
    connections = ", ".join(f".{pin}({port})" for pin, port in zip(vector.inputs, ports))
    return (f"module top ({', '.join(ports)}, z);\n"
            f"  input {', '.join(ports)};\n"
            "  output z;\n"
            "  wire y;\n"
            f"  {vector.cell} u1 ({connections}, .Y(y));\n"
            "  sg13g2_inv_1 u2 (.A(y), .Y(z));\n"
            "endmodule\n")


def run_sta(folder: Path, liberty: str, vector: Vector, values: dict | None, report: str = "") -> tuple[int, str]:
    """Time the vector on a copy of the library, calling the proc first unless values is None."""
    folder.mkdir(exist_ok=True)
    (folder / "lib.lib").write_text(liberty)
    (folder / "design.v").write_text(design(vector))

    lines = ["read_liberty lib.lib", "read_verilog design.v", "link_design top",
             f"set_input_transition {SLEW} [all_inputs]", f"set_load {LOAD} [all_outputs]",
             "set sta_cond_default_arcs_enabled 0"]
    lines += [f"set_case_analysis {value} [get_ports {pin.lower()}]" for pin, value in vector.held.items()]
    if values is not None:
        entries = " ".join(f"{pin} {value}" for pin, value in values.items())
        held = " ".join(f"u1/{pin}" for pin in vector.held)
        lines += [f"source {{{PROC.resolve()}}}", f"set undos [utsens_vector_arcs {{{entries}}} {{{held}}}]"]
    lines.append(f"report_checks -{vector.edge}_from [get_ports {vector.toggled.lower()}] -to [get_ports z] "
                 "-fields {slew cap} -digits 6 -unconstrained")
    (folder / "run.tcl").write_text("\n".join(lines) + "\n" + report)

    result = subprocess.run(["sta", "-no_init", "-exit", "run.tcl"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, timeout=60)
    return result.returncode, result.stdout


def output_stage(output: str) -> tuple[float, float]:
    """Cap (pF) and slew (ns) reported at u1/Y."""
    found = STAGE.search(output)
    assert found, output
    return float(found.group(1)), float(found.group(2))


# SLEW OF THE SWITCHING ARC

@pytest.mark.parametrize("vector", [XNOR2, O21AI], ids=lambda vector: vector.cell)
def test_the_output_slew_is_the_switching_arc_alone(tmp_path, vector):
    text = SAMPLE.read_text()
    slow = tripled(text, vector.cell, lambda related, when: related == vector.toggled and when == vector.inactive)
    held = tripled(text, vector.cell, lambda related, when: related in vector.held)

    status, output = run_sta(tmp_path / "slow", slow, vector, vector.values)
    assert status == 0, output
    cap, slew = output_stage(output)
    for name, liberty in (("plain", text), ("held", held)):
        status, output = run_sta(tmp_path / name, liberty, vector, vector.values)
        assert status == 0, output
        assert output_stage(output) == (cap, slew)
    status, output = run_sta(tmp_path / "merged", slow, vector, None)
    assert status == 0, output
    _, merged = output_stage(output)

    # The cap is printed to 1e-6 pF, so the table is read at both ends of its rounding
    library = reader.parse(text)
    table = arc_table(library, vector.cell, vector.toggled, vector.active, "rise_transition")
    ends = [interpolate(library, table, SLEW, cap + offset) for offset in (-ROUNDING, ROUNDING)]
    assert min(ends) - ROUNDING <= slew <= max(ends) + ROUNDING
    assert merged > 2 * slew


# CONDITIONS THE PROC REFUSES

def xor_copy(text: str) -> str:
    start = text.index("cell (sg13g2_o21ai_1)")
    cell = text[start:].replace('when : "A1&A2";', 'when : "A1^A2";', 1)
    cell = cell.replace("sdf_cond : \"A1 == 1'b1 && A2 == 1'b1\";", 'sdf_cond : "A1 ^ A2";', 1)
    return text[:start] + cell


@pytest.mark.parametrize("edit, values, expected", [
    (xor_copy, O21AI.values, ["'^'", "u1/B1 -> u1/Y combinational A1^A2"]),
    (str, {"u1/A1": 1, "u1/B1": 0, "u2/A": 1}, ["u1/A2", "u1/B1 -> u1/Y combinational"]),
    (str, {**O21AI.values, "u1/A2": 2}, ["'2'", "u1/A2", "u1/B1 -> u1/Y combinational"]),
], ids=["xor", "missing pin", "value 2"])
def test_a_condition_that_cannot_be_evaluated_stops_sta(tmp_path, edit, values, expected):
    status, output = run_sta(tmp_path, edit(SAMPLE.read_text()), O21AI, values)
    errors = [line for line in output.split("\n") if line.startswith("Error")]
    assert status != 0 and errors, output
    for part in expected:
        assert part in errors[-1]
    assert "utsens_vector_arcs" in errors[-1]


# UNDO

def test_the_undo_scripts_leave_no_disable_of_their_own(tmp_path):
    report = ('puts "utsens during"\nreport_disabled_edges\n'
              'foreach undo $undos { eval $undo }\n'
              'puts "utsens after"\nreport_disabled_edges\n'
              'foreach pin {a1 a2} { unset_case_analysis [get_ports $pin] }\n'
              'set sta_cond_default_arcs_enabled 1\n'
              'puts "utsens clear"\nreport_disabled_edges\n')
    status, output = run_sta(tmp_path, SAMPLE.read_text(), O21AI, O21AI.values, report)
    assert status == 0, output
    _, during, after, clear = re.split(r"^utsens (?:during|after|clear)$", output, flags=re.MULTILINE)

    disabled = sorted(line.split(" constraint")[0] for line in during.split("\n") if "constraint" in line)
    assert disabled == ["u1 A1 Y", "u1 A1 Y when: !A2*B1", "u1 A2 Y", "u1 A2 Y when: !A1*B1",
                        "u1 B1 Y when: !A1*A2", "u1 B1 Y when: A1*A2"]
    assert "constraint" not in after
    assert clear.strip() == ""
