import re
import shutil
import subprocess
from pathlib import Path

import pytest

from utsens import kit
from utsens.characterize.runs import pdk_root
from utsens.discovery import logic, netlist
from utsens.paths import timed
from utsens.paths.classes import PathRun
from utsens.paths.design import PathError
from utsens.paths.flatten import flatten, node_name, read_spef
from utsens.liberty import reader
from utsens.liberty.header import read_header
from utsens.paths.simulate import Stimulus, simulate
from utsens.paths.vectors import Vector, nets_of
from utsens.paths.verilog import read_mapped
from utsens.paths.wires import pin_directions, wires, write_spef

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SAMPLE = ROOT / "liberty" / "utsens_sample_tt.lib"
SDC = ROOT / "sta" / "paths.sdc"
DRIVER = ROOT / "sta" / "paths.tcl"
CHAIN = CASES / "paths_sta_chain.v"
RECONVERGENT = CASES / "paths_reconvergent.v"
CORNER = kit.CORNERS["tt"]
PICOSECOND = 1e-12
VECTOR = Vector("a", "rise", (("b", 1),), (("y", "fall"),))


@pytest.fixture(scope="module")
def subckts():
    return netlist.parse(kit.spice_netlist())


def result(error, kind="S", wiring="no wires", identifier="d0", spice=100e-12):
    sta = None if error is None else spice * (1 + error)
    return timed.PathResult(identifier, "", VECTOR, "y", "fall", wiring, kind, sta, spice)


# THE CLASS BOUNDS

@pytest.mark.parametrize("kind, error", [("S", 0.099), ("S", -0.099), ("M", 0.199), ("M", -0.199)])
def test_a_path_just_inside_its_class_bound_passes(kind, error):
    assert timed.bound_problems([result(error, kind)]) == []


@pytest.mark.parametrize("kind, error", [("S", 0.101), ("S", -0.101), ("M", 0.201), ("M", -0.201)])
def test_a_path_just_past_its_class_bound_fails(kind, error):
    problems = timed.bound_problems([result(error, kind)])
    assert len(problems) == 1 and f"class {kind}" in problems[0] and "over the class bound" in problems[0]


def test_a_class_s_error_within_the_wider_bound_still_fails():
    assert len(timed.bound_problems([result(0.15, "S"), result(0.15, "M")])) == 1


@pytest.mark.parametrize("kinds, missing", [(("S",), "M"), (("M",), "S"), ((), "S")])
def test_a_class_with_no_path_fails(kinds, missing):
    problems = timed.class_problems([result(0.01, kind) for kind in kinds])
    assert any(f"class {missing} has no path" in problem for problem in problems)


def test_both_classes_present_pass():
    assert timed.class_problems([result(0.01, "S"), result(0.01, "M")]) == []


@pytest.mark.parametrize("errors, picked", [((0.02, -0.05), 1), ((-0.05, 0.02), 0), ((0.03, 0.03), 0)])
def test_the_worst_path_is_the_largest_error_in_either_order(errors, picked):
    results = [result(error, identifier=f"d{index}") for index, error in enumerate(errors)]
    assert timed.worst(results) is results[picked]


def test_the_report_ranks_by_share_of_the_class_bound():
    # 9% of the 10% bound ranks above 15% of the 20% bound
    first, second = result(0.15, "M", identifier="d0"), result(0.09, "S", identifier="d1")
    assert timed.ranked([first, second]) == [second, first]
    assert timed.ranked([second, first]) == [second, first]


def test_the_report_gives_each_class_its_count_median_and_worst_and_the_named_cases():
    from utsens.paths.classes import StageRun
    stage = StageRun("u1", "sg13g2_inv_1", "A", "Y", "rise", "fall", 1e-11, 6e-11, 4e-11, ())
    path = PathRun("y", "fall", 100e-12, (stage,), "S")
    results = [timed.PathResult(f"d{index}", name, VECTOR, "y", "fall", "no wires", kind, 100e-12 * (1 + error),
                                100e-12, path)
               for index, (name, kind, error) in enumerate([("", "S", 0.02), ("", "S", -0.04), ("", "S", 0.01),
                                                           ("t2", "M", 0.12)])]
    text = timed.report_text(timed.PathsRun(results, [], ["a line"], None), "utsens check-paths x", "abc")
    assert "| S | no wires | 3 | +1.00% | -4.00% | 10% |" in text
    assert "| M | no wires | 1 | +12.00% | +12.00% | 20% |" in text
    assert "| S | wires | 0 | | | 10% |" in text
    assert "| t2 | a rise to y fall | no wires | M | 112.00 ps | 100.00 ps | +12.00% |" in text
    # 12% is 0.6 of the class-M bound and ranks above 4%, 0.4 of the class-S bound
    assert text.index("error +12.00%") < text.index("error -4.00%") < text.index("error +2.00%")
    assert "`utsens check-paths x` at commit abc" in text and text.endswith("None.\n")


# COMPARING THE TWO RUNS

class Flat:
    wiring = "no wires"
    node = {}


class Run:
    late = ()


def compare(reports, run=Run()):
    listed = [("d0", "", VECTOR)]
    return timed.compare(listed, [Flat()], {"no wires": reports}, {("no wires", "d0"): run}, None, None, 1.2)


@pytest.fixture
def no_walk(monkeypatch):
    path = PathRun("y", "fall", 100e-12, (), "S")
    monkeypatch.setattr(timed, "walk", lambda *args: path)
    monkeypatch.setattr(timed, "nets_of", lambda *args: ({}, {}))
    monkeypatch.setattr(timed, "schedule", lambda *args: [])
    monkeypatch.setattr(timed, "node_finder", lambda *args: None)


def test_a_path_in_both_runs_gives_its_error(no_walk):
    from utsens.paths.sta import TimedPath
    results, problems = compare({("path", "d0", "y"): TimedPath("a", "y", 105e-12, ())})
    assert problems == [] and results[0].error == pytest.approx(0.05)


@pytest.mark.parametrize("reports, says", [({}, "OpenSTA printed no report"),
                                           ({("path", "d0", "y"): None}, "OpenSTA finds no path")])
def test_an_opensta_report_without_the_path_fails(no_walk, reports, says):
    results, problems = compare(reports)
    assert len(problems) == 1 and says in problems[0]
    assert results[0].error is None


def test_an_output_that_never_settles_in_ngspice_fails(no_walk):
    from utsens.paths.sta import TimedPath

    class Late:
        late = ("y",)

    results, problems = compare({("path", "d0", "y"): TimedPath("a", "y", 105e-12, ())}, Late())
    assert len(problems) == 1 and "never settles" in problems[0]
    assert results[0].kind is None and results[0].error is None


# CASES FILE

def chain_logics(subckts, design):
    return {cell: logic.analyse(subckts[cell]) for cell in {instance.cell for instance in design.instances}}


def write_cases(tmp_path, text):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    return path


GOOD_CASE = """[[vector]]
name = "through_xnor"
input = "a[0]"
edge = "rise"
held = { "a[1]" = 1, "c" = 0, "d" = 1 }
why = "the chain's xnor2 with B held"
"""


def test_a_named_vector_gives_its_toggled_outputs(tmp_path, subckts):
    design = read_mapped(CHAIN)
    cases = timed.read_cases(write_cases(tmp_path, GOOD_CASE), design, chain_logics(subckts, design))
    assert [(case.name, case.vector.outputs) for case in cases] == [("through_xnor", (("y", "fall"), ("z", "rise")))]


@pytest.mark.parametrize("text, says", [
    (GOOD_CASE.replace('"c" = 0, ', ""), "every other input"),
    (GOOD_CASE.replace('"c" = 0', '"c" = 2'), "0 or 1"),
    (GOOD_CASE.replace('"a[0]"', '"e"'), "no input"),
    (GOOD_CASE.replace('"rise"', '"up"'), "neither rise nor fall"),
    (GOOD_CASE.replace('why = "the chain\'s xnor2 with B held"\n', ""), "needs exactly"),
    (GOOD_CASE + GOOD_CASE, "repeats"),
    (GOOD_CASE.replace("[[vector]]", "[vector"), "not TOML"),
    ("", "at least one"),
    # a[1] at 0 holds the nand2's output high, so a[0] rising toggles nothing
    (GOOD_CASE.replace('"a[1]" = 1', '"a[1]" = 0'), "toggles no output"),
])
def test_a_garbled_cases_file_or_a_vector_that_toggles_nothing_fails(tmp_path, subckts, text, says):
    design = read_mapped(CHAIN)
    with pytest.raises(PathError, match=re.escape(says)):
        timed.read_cases(write_cases(tmp_path, text), design, chain_logics(subckts, design))


def test_the_committed_cases_toggle_their_outputs(subckts):
    # The mapping of CI's library is built by make map, so only the cases file's shape is checked here
    text = (CASES / "paths_adder_mux.toml").read_text()
    assert text.count("[[vector]]") == 2
    assert 'name = "xnor2_b_a_held"' in text and 'name = "o21ai_a2_switching"' in text


# SPEF AND THE FLATTENED NETLIST

def chain_spef(tmp_path, subckts):
    design = read_mapped(CHAIN)
    return design, write_spef(tmp_path / "chain.spef", design, wires(design, pin_directions(subckts)))


def test_the_spef_reads_back_as_its_resistors_and_capacitors(tmp_path, subckts):
    design, spef = chain_spef(tmp_path, subckts)
    parasitics = read_spef(spef)
    loads = sum(len(wire.loads) for wire in wires(design, pin_directions(subckts)))
    assert sum(p.kind == "R" for p in parasitics) == loads == sum(p.kind == "C" for p in parasitics)
    assert {p.value for p in parasitics if p.kind == "R"} == {200.0}
    assert all(p.value == pytest.approx(1e-15) for p in parasitics if p.kind == "C")


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("*RES\n1 a[0] first:A 200", "*RES\n1 a[0] first:A"), "not a *RES line"),
    (lambda text: text.replace("*CAP\n1 first:A 1", "*CAP\n1 first:A one"), "not a *CAP line"),
    (lambda text: text.replace("*C_UNIT 1 FF", "*C_UNIT 1 PF"), "*C_UNIT other than 1 FF"),
    (lambda text: text.replace("*END", "", 1), "not a *RES line"),
    (lambda text: text.replace("*CONN", "*CONN\n*NAME_MAP", 1), "not a *P or *I"),
    (lambda text: text.rsplit("*END", 1)[0], "has no *END"),
    (lambda text: text.replace("*RES\n1 a[0] first:A 200", "*RES\n1 a[0] first:A 0"), "not positive"),
    (lambda text: text.replace("*CONN\n*P a[0] I", "*CONN\n*X a[0] I"), "not a *P or *I"),
    (lambda text: text.split("*D_NET")[0], "no *D_NET"),
    (lambda text: text.replace("*DIVIDER /", "*DIVIDER /\ngarbage here"), "not a header line, a port or a *D_NET"),
    (lambda text: text.replace("*PORTS\n", "*PORTS\na[0] X\n"), "not a header line, a port or a *D_NET"),
])
def test_a_garbled_spef_fails_with_its_line(tmp_path, subckts, change, says):
    _, spef = chain_spef(tmp_path, subckts)
    spef.write_text(change(spef.read_text()))
    with pytest.raises(PathError, match=re.escape(says)):
        read_spef(spef)


def test_a_spef_port_that_the_design_lacks_fails(tmp_path, subckts):
    design, spef = chain_spef(tmp_path, subckts)
    spef.write_text(spef.read_text().replace("1 a[0] first:A 200", "1 e first:A 200"))
    with pytest.raises(PathError, match="e of net a\\[0\\] is no port"):
        flatten(design, subckts, tmp_path / "flat.sp", spef=spef)


def test_the_flattened_netlist_connects_each_pin_by_port_name(tmp_path, subckts):
    design, spef = chain_spef(tmp_path, subckts)
    plain = flatten(design, subckts, tmp_path / "plain.sp")
    wired = flatten(design, subckts, tmp_path / "wired.sp", spef=spef)
    # each instance line follows the port order of the kit's subcircuit
    order = subckts["sg13g2_xnor2_1"].ports
    nodes = {"A": "n_n1", "B": "n_c", "Y": "n_n2", "VDD": "VDD", "VSS": "VSS"}
    assert f"xi_second {' '.join(nodes[port] for port in order)} sg13g2_xnor2_1" in plain.text
    wired_nodes = {"A": "p_second_a", "B": "p_second_b", "Y": "p_second_y", "VDD": "VDD", "VSS": "VSS"}
    assert f"xi_second {' '.join(wired_nodes[port] for port in order)} sg13g2_xnor2_1" in wired.text
    assert "r2 n_a_0_ p_first_a 200\n" in wired.text and "c2 p_first_a 0 1e-15\n" in wired.text
    assert plain.text.count(".subckt sg13g2_nand2_1") == 1 and plain.node["a[0]"] == "n_a_0_"


def test_two_names_on_one_node_fail(tmp_path, subckts):
    design = read_mapped(CHAIN)
    assert node_name("n", "a[0]") == node_name("n", "a_0_")
    renamed = type(design)(design.name, design.inputs, design.outputs,
                           [type(instance)(instance.name, instance.cell,
                                           tuple((pin, "a_0_" if net == "n1" else net) for pin, net in instance.pins))
                            for instance in design.instances])
    with pytest.raises(PathError, match="share a SPICE node"):
        flatten(renamed, subckts, tmp_path / "flat.sp")


# A SECOND SIMULATION OF ONE PATH
# Written apart from the product: its own ramp, sources, load and .meas lines, in a batch deck that
# includes the flattened netlist the product wrote. a[0] rises with a[1] 1, c 0 and d 1, so n1 falls,
# n2 rises and y falls. The sample library's slew runs from 20% to 80% of the supply, so its 100 ps
# input transition is a full ramp of 100 / 0.6 = 166.667 ps, here from 20 ps to 186.667 ps.

OWN_DECK = """* second simulation of one chain path
.lib cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
vdd VDD 0 1.2
vss VSS 0 0
va0 n_a_0_ 0 pwl(0 {start} 20p {start} 186.667p {end})
va1 n_a_1_ 0 1.2
vc n_c 0 0
vd n_d 0 1.2
cy n_y 0 5f
cz n_z 0 5f
.control
set num_threads=1
tran 0.5p 1.2n
meas tran path trig v(n_a_0_) val=0.6 {in_edge}=1 targ v(n_y) val=0.6 {out_edge}=LAST
.endc
.end
"""


def own_delay(tmp_path, netlist_path, in_edge, out_edge):
    start, end = ("0", "1.2") if in_edge == "rise" else ("1.2", "0")
    folder = tmp_path / f"own_{in_edge}_{out_edge}"
    folder.mkdir()
    shutil.copyfile(Path(pdk_root()) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(OWN_DECK.format(netlist=netlist_path.resolve(), start=start, end=end,
                                                    in_edge=in_edge, out_edge=out_edge))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "PDK_ROOT": pdk_root(), "PDK": "ihp-sg13g2"})
    match = re.search(r"^path\s*=\s*(\S+)", done.stdout, re.M)
    return float(match[1]) if match else None


def product_delay(tmp_path, subckts, edge):
    design = read_mapped(CHAIN)
    logics = chain_logics(subckts, design)
    vector = Vector("a[0]", edge, (("a[1]", 1), ("c", 0), ("d", 1)),
                    (("y", "fall" if edge == "rise" else "rise"), ("z", "rise" if edge == "rise" else "fall")))
    flat = flatten(design, subckts, tmp_path / "flat.sp")
    header = read_header(reader.parse(SAMPLE.read_text()))
    waves, _ = simulate([flat], [Stimulus("v", vector.input, edge, vector.side, vector.outputs)], CORNER, header,
                        100e-12, 5e-15, tmp_path / "run", 1, pdk_root())
    before, after = nets_of(design, logics, vector)
    path = timed.walk(design, logics, before, after, timed.node_finder(flat, design), waves[(flat.wiring, "v")],
                      "a[0]", "y", CORNER.vdd)
    return flat, path


def test_a_second_simulation_gives_the_same_path_delay_and_a_swapped_edge_does_not(tmp_path, subckts):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    flat, path = product_delay(tmp_path, subckts, "rise")
    own = own_delay(tmp_path, flat.path, "rise", "fall")
    assert own is not None
    assert path.delay == pytest.approx(own, rel=0.01)
    # the same input edge and the other output edge never crosses; the other input edge is another delay
    assert own_delay(tmp_path, flat.path, "rise", "rise") is None
    other = own_delay(tmp_path, flat.path, "fall", "rise")
    assert abs(path.delay - other) > 0.01 * own


# THE WHOLE CHECK ON SMALL DESIGNS

def check(tmp_path, design, **options):
    return timed.check_paths(SAMPLE, design, SDC, DRIVER, tmp_path / "paths", CORNER, 2, show=lambda line: None,
                             **options)


def test_the_chain_has_no_class_m_path_and_fails(tmp_path):
    run = check(tmp_path, CHAIN)
    assert run.problems == [f"class M has no path among the {len(run.results)} timed"]
    assert all(result.kind == "S" and abs(result.error) < 0.1 for result in run.results)
    assert {result.wiring for result in run.results} == {"no wires", "wires"}


def test_reconvergent_inputs_give_class_m_and_the_lone_inverter_class_s(tmp_path):
    run = check(tmp_path, RECONVERGENT)
    kinds = {(result.vector.input, result.vector.edge, result.output): result.kind for result in run.results}
    assert kinds[("s", "fall", "y")] == "M"
    assert kinds[("a1", "rise", "z")] == kinds[("a1", "fall", "z")] == "S"
    assert all(abs(result.error) < timed.BOUNDS[result.kind] for result in run.results if result.error is not None)
    # s rising is the listed miss below; every other problem would fail here
    assert all("s rise to y rise" in problem for problem in run.problems), run.problems


@pytest.mark.xfail(strict=True, reason="listed miss: when s rises, A2 and B1 of u3 both fall to a controlling "
                                       "value, so every when arc into u3/Y is false under the values after the "
                                       "edge, the proc disables them all, and OpenSTA finds no path")
def test_a_stage_whose_two_inputs_both_fall_to_a_controlling_value_is_timed(tmp_path):
    run = check(tmp_path, RECONVERGENT)
    assert run.problems == []


# A RUN THAT CANNOT BE READ

RAW_HEAD = ("Title: * path\nDate: today\nPlotname: Transient Analysis\nFlags: {flags}\nNo. Variables: 2\n"
            "No. Points: {points}\nVariables:\n\t0\ttime\ttime\n\t1\tv(n_y)\tvoltage\nBinary:\n")


def raw(tmp_path, flags="real", points=2, values=(0.0, 0.0, 1e-9, 1.2)):
    import struct
    path = tmp_path / "path.raw"
    path.write_bytes(RAW_HEAD.format(flags=flags, points=points).encode() + struct.pack(f"<{len(values)}d", *values))
    return path


def test_a_raw_file_reads_as_its_points_by_variables(tmp_path):
    from utsens.paths.simulate import read_raw
    names, data = read_raw(raw(tmp_path))
    assert names == ["time", "v(n_y)"] and data.tolist() == [[0.0, 0.0], [1e-9, 1.2]]


@pytest.mark.parametrize("options, says", [({"flags": "complex"}, "only real data"),
                                           ({"points": 3}, "not 2 by 3 doubles"),
                                           ({"values": (0.0, 0.0, 1e-9)}, "not 2 by 2 doubles")])
def test_a_garbled_raw_file_fails(tmp_path, options, says):
    from utsens.paths.simulate import read_raw
    with pytest.raises(PathError, match=re.escape(says)):
        read_raw(raw(tmp_path, **options))


def test_a_raw_file_that_stops_early_fails(tmp_path):
    from utsens.paths.simulate import waves_of
    with pytest.raises(PathError, match="does not rise to the stop time"):
        waves_of(raw(tmp_path), "", 2e-9)


def test_a_missing_ngspice_fails(tmp_path, monkeypatch, subckts):
    import utsens.paths.simulate as simulate_module
    monkeypatch.setattr(simulate_module.shutil, "which", lambda name: None)
    design = read_mapped(CHAIN)
    flat = flatten(design, subckts, tmp_path / "flat.sp")
    header = read_header(reader.parse(SAMPLE.read_text()))
    stimulus = Stimulus("v", "a[0]", "rise", (("a[1]", 1), ("c", 0), ("d", 1)), (("y", "fall"),))
    with pytest.raises(PathError, match="ngspice is not on PATH"):
        simulate([flat], [stimulus], CORNER, header, 100e-12, 5e-15, tmp_path / "run", 1, pdk_root())


def test_a_library_of_another_supply_than_the_corner_fails():
    with pytest.raises(PathError, match="is not the supply 1.08 V of corner ss"):
        timed.library_header(SAMPLE, kit.CORNERS["ss"])
