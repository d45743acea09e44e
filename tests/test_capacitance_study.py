import re
import shutil
import subprocess
from pathlib import Path

import pytest

from utsens import kit
from utsens.characterize.capacitance_study import PinPoint, pin_spreads
from utsens.characterize.runs import pdk_root
from utsens.paths.classes import PathRun
from utsens.paths.timed import PathResult
from utsens.paths.vectors import Vector
from utsens.reports import capacitance_study as study
from utsens.reports.errors import ReportError

ROOT = Path(__file__).parent.parent
SAMPLE = ROOT / "liberty" / "utsens_sample_tt.lib"
FF = 1e-15
PS = 1e-12


def point(pin="A", edge="rise", vector="slowest", slew=100 * PS, end=3.7 * FF, threshold=2.7 * FF,
          cell="sg13g2_inv_1"):
    return PinPoint(cell, pin, edge, vector, "", slew, 10 * FF, end, threshold)


# THE FIGURES WRITTEN AND THEIR SPREAD

def test_the_written_figure_is_the_slowest_vector_at_the_middle_slew():
    points = [point(slew=slew * PS, end=end * FF, threshold=end * 0.7 * FF, vector=vector)
              for vector, slew, end in [("slowest", 20, 3.0), ("slowest", 100, 3.5), ("slowest", 900, 4.0),
                                        ("fastest", 100, 9.0)]]
    assert study.written_values(points, "end") == {("sg13g2_inv_1", "A", "rise"): pytest.approx(3.5 * FF)}
    assert study.written_values(points, "threshold") == {("sg13g2_inv_1", "A", "rise"): pytest.approx(2.45 * FF)}


@pytest.mark.parametrize("order", [(2.0, 3.0), (3.0, 2.0)])
def test_a_spread_takes_the_least_and_greatest_in_either_order(order):
    points = [point(end=order[0] * FF, threshold=1.5 * FF), point(vector="fastest", end=order[1] * FF,
                                                                  threshold=2.4 * FF)]
    spread = pin_spreads(points)[("sg13g2_inv_1", "A", "rise")]
    assert spread["end"] == (pytest.approx(2.0 * FF), pytest.approx(3.0 * FF))
    assert spread["threshold"] == (pytest.approx(1.5 * FF), pytest.approx(2.4 * FF))


# A LIBRARY WITH OTHER FIGURES

def test_the_pin_figures_and_ranges_are_replaced_in_a_copy():
    values = {("sg13g2_inv_1", "A", "rise"): 2.5 * FF, ("sg13g2_inv_1", "A", "fall"): 2.7 * FF}
    ranges = {("sg13g2_inv_1", "A", "rise"): (2.0 * FF, 3.0 * FF), ("sg13g2_inv_1", "A", "fall"): (2.1 * FF, 3.1 * FF)}
    text = study.with_capacitances(SAMPLE.read_text(), values, ranges)
    start, end = study.pin_block(text, "sg13g2_inv_1", "A")
    block = text[start:end]
    assert "\n      capacitance : 0.0026;" in block
    assert "\n      rise_capacitance : 0.0025;" in block and "\n      fall_capacitance : 0.0027;" in block
    assert "rise_capacitance_range (0.002, 0.003);" in block and "fall_capacitance_range (0.0021, 0.0031);" in block
    # every other cell and pin keeps its text
    original = SAMPLE.read_text()
    old_start, old_end = study.pin_block(original, "sg13g2_inv_1", "A")
    assert (text[:start], text[end:]) == (original[:old_start], original[old_end:])


def test_a_pin_the_library_lacks_fails():
    with pytest.raises(ReportError, match="holds no pin Q"):
        study.with_capacitances(SAMPLE.read_text(), {("sg13g2_inv_1", "Q", "rise"): FF, ("sg13g2_inv_1", "Q", "fall"): FF})
    with pytest.raises(ReportError, match="holds no cell sg13g2_nokit_1"):
        study.pin_block(SAMPLE.read_text(), "sg13g2_nokit_1", "A")


def test_opensta_reads_the_copy_with_ranges(tmp_path):
    values = {("sg13g2_inv_1", "A", edge): 2.5 * FF for edge in ("rise", "fall")}
    ranges = {("sg13g2_inv_1", "A", edge): (2.0 * FF, 3.0 * FF) for edge in ("rise", "fall")}
    library = tmp_path / "ranges.lib"
    library.write_text(study.with_capacitances(SAMPLE.read_text(), values, ranges))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\nputs [get_property [get_lib_pins */sg13g2_inv_1/A] capacitance]\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and not re.search(r"Warning|Error", done.stdout + done.stderr), done.stdout


# THE CHOICE

def result(error, kind, wiring="no wires"):
    path = PathRun("y", "fall", 100 * PS, (), kind)
    return PathResult("d0", "", Vector("a", "rise", (), (("y", "fall"),)), "y", "fall", wiring, kind,
                      100 * PS * (1 + error), 100 * PS, path)


def results(end, threshold):
    return {(definition, "max"): [("design", result(error, kind)) for error, kind in errors]
            for definition, errors in (("end", end), ("threshold", threshold))}


def test_the_worst_share_of_the_class_bound_chooses():
    # today's worst is a class-M path at 12% (0.60 of 20%), the other's a class-S path at -9% (0.90 of 10%)
    chosen, shares, tie = study.choice(results([(0.065, "S"), (0.12, "M")], [(-0.09, "S"), (0.08, "M")]))
    assert (chosen, tie) == ("end", False)
    assert shares == {"end": pytest.approx(0.65), "threshold": pytest.approx(0.90)}


@pytest.mark.parametrize("end, threshold, chosen", [(0.08, 0.05, "threshold"), (0.05, 0.08, "end")])
def test_either_definition_is_chosen_in_either_order(end, threshold, chosen):
    assert study.choice(results([(end, "S")], [(threshold, "S")]))[0] == chosen


@pytest.mark.parametrize("apart, tie", [(0.0299, True), (0.0301, False)])
def test_worst_errors_within_the_resolution_tie_and_keep_todays(apart, tie):
    found = study.choice(results([(0.05 + apart / 100, "S")], [(0.05, "S")]))
    assert found[2] == tie
    assert found[0] == ("end" if tie else "threshold")


# THE CHARGE TO THE THRESHOLD AGAINST A SECOND SIMULATION
# A batch deck of its own: sg13g2_inv_1 with a 5 fF load, A ramping over the 100 ps slew between
# the library's 20% and 80%, so a full ramp of 166.667 ps from 20 ps; the charge its source draws
# until A reaches half the supply, over half the supply.

OWN_DECK = """* second simulation of sg13g2_inv_1 A's charge to its threshold
.lib cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
vdd VDD 0 1.2
vss VSS 0 0
va A 0 pwl(0 {start} 20p {start} 186.667p {end})
x1 {ports} sg13g2_inv_1
cy Y 0 5f
.control
set num_threads=1
tran 0.1p 1n
meas tran q integ i(va) from=20p to=103.333p
.endc
.end
"""


def own_threshold_capacitance(tmp_path, edge):
    folder = tmp_path / edge
    folder.mkdir()
    shutil.copyfile(Path(pdk_root()) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    ports = next(line for line in kit.spice_netlist().read_text().splitlines()
                 if line.startswith(".subckt sg13g2_inv_1 ")).split()[2:]
    start, end = ("0", "1.2") if edge == "rise" else ("1.2", "0")
    (folder / "deck.sp").write_text(OWN_DECK.format(netlist=kit.spice_netlist(), start=start, end=end,
                                                    ports=" ".join(ports)))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "PDK_ROOT": pdk_root(), "PDK": "ihp-sg13g2"})
    charge = float(re.search(r"^q\s*=\s*(\S+)", done.stdout, re.M)[1])
    return abs(charge) / 0.6


def product_threshold_capacitance(tmp_path, edge):
    from utsens.characterize.capacitance import threshold_capacitance
    from utsens.characterize.runs import open_pool
    from utsens.characterize.timing import Measurer, Stimulus, render_circuit, run_stimuli
    from utsens.discovery import netlist
    from utsens.liberty import reader
    from utsens.liberty.header import read_header

    corner = kit.CORNERS["tt"]
    subckt = netlist.parse(kit.spice_netlist())["sg13g2_inv_1"]
    measurer = Measurer("sg13g2_inv_1", read_header(reader.read(SAMPLE)), corner,
                        render_circuit("sg13g2_inv_1", subckt, corner), subckt)
    stimulus = Stimulus("A", edge, (), "Y", "fall" if edge == "rise" else "rise", 100 * PS, 5 * FF)
    with open_pool(1, None, tmp_path / "run") as pool:
        values = run_stimuli(pool, measurer, [stimulus], charge=True)[stimulus]
    return threshold_capacitance(values, stimulus, measurer, None)


def test_the_charge_to_the_threshold_matches_a_second_deck_on_each_edge(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    rise, fall = (product_threshold_capacitance(tmp_path, edge) for edge in ("rise", "fall"))
    own_rise, own_fall = (own_threshold_capacitance(tmp_path, edge) for edge in ("rise", "fall"))
    assert rise == pytest.approx(own_rise, rel=0.01)
    assert fall == pytest.approx(own_fall, rel=0.01)
    # the two edges differ by more than the agreement, so a swapped edge fails
    assert abs(own_rise - own_fall) > 0.02 * own_rise


def test_the_report_names_a_studied_cell_the_library_leaves_out():
    entries = [("design", result(0.05, "S", wiring)) for wiring in ("no wires", "wires")]
    found = {(definition, path_delay): entries for definition in ("end", "threshold") for path_delay in ("max",)}
    points = [point(), point(edge="fall")]
    text, _ = study.study_report(points, 2, found, [], "utsens capacitance-study x", "x.lib", ["sg13g2_mux2_1"])
    assert "sg13g2_mux2_1 of the cells studied is not in `x.lib`, so its pins stand in the table" in text
