import copy
import dataclasses
import os
import shutil
import string
import subprocess
import sys
from pathlib import Path

import pytest

from utsens import cli, kit
from utsens.characterize.capacitance import pin_capacitances
from utsens.characterize.timing import EDGES, RETRIES, Measurer, Stimulus, input_edge, render_circuit, run_stimuli
from utsens.discovery import logic, netlist
from utsens.spice.cache import Cache, batch_version
from utsens.spice.measure import RunError, parse_measures
from utsens.spice.pool import Pool

CASES = Path(__file__).parent / "cases"
CORNER = kit.CORNERS["tt"]
PDK_ROOT = os.environ["PDK_ROOT"]


@pytest.fixture(scope="module")
def library():
    return kit.KitLibrary.read(kit.liberty_path(CORNER))


def cell_setup(cell, library):
    subckt = netlist.read_cell(kit.spice_netlist(), cell)
    derived = logic.analyse(subckt)
    measurer = Measurer(cell, library.header, CORNER, render_circuit(cell, subckt, CORNER), subckt)
    return subckt, derived, measurer


def stimuli_at(arc, vector, points):
    return [Stimulus(arc.input, input_edge(vector, edge), vector.side, arc.output, edge, slew, load)
            for edge in EDGES for slew, load in points]


def corners_of(cell, library, output):
    slews, loads = library.cell(cell).indices(output)
    return [(slews[0], loads[0]), (slews[-1], loads[-1])]


# STEP
@pytest.mark.spice
@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "sg13g2_a221oi_1"])
def test_halving_the_step_moves_delay_and_slew_under_a_fifth_of_a_picosecond(tmp_path, library, cell):
    _, derived, measurer = cell_setup(cell, library)
    arc = derived.arcs[-1]
    vector = arc.vectors[0]
    stimuli = stimuli_at(arc, vector, corners_of(cell, library, arc.output))
    with Pool(2, tmp_path / "run", None, PDK_ROOT) as pool:
        coarse = run_stimuli(pool, measurer, stimuli)
        _, _, finer = cell_setup(cell, library)
        finer.steps = 2 * measurer.steps
        fine = run_stimuli(pool, finer, stimuli)
    for stimulus in stimuli:
        for name in ("delay", "transition"):
            moved = abs(coarse[stimulus][name] - fine[stimulus][name])
            print(f"{cell} {stimulus.output_edge} {stimulus.slew:.4g} s {stimulus.load:.4g} F {name}: "
                  f"{moved * 1e12:.3f} ps")
            assert moved < 0.2e-12


@pytest.mark.spice
@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "sg13g2_a221oi_1"])
def test_a_window_from_a_neighbour_keeps_delay_and_slew_and_its_step_halves_cleanly(tmp_path, library, cell):
    _, derived, fallback = cell_setup(cell, library)
    arc = derived.arcs[-1]
    vector = arc.vectors[0]
    slews, loads = library.cell(cell).indices(arc.output)

    corners = stimuli_at(arc, vector, corners_of(cell, library, arc.output))
    neighbours = stimuli_at(arc, vector, [(slews[1], loads[1]), (slews[-2], loads[-2])])
    with Pool(2, tmp_path / "run", None, PDK_ROOT) as pool:
        plain = run_stimuli(pool, fallback, corners)

        # windows from the neighbouring grid points
        _, _, windowed = cell_setup(cell, library)
        run_stimuli(pool, windowed, neighbours)
        _, _, finer = cell_setup(cell, library)
        finer.hints = copy.deepcopy(windowed.hints)
        finer.steps = 2 * windowed.steps
        for stimulus in corners:
            tries = windowed.spans(stimulus)
            assert len(tries) == RETRIES + 2 and tries[0][0] < tries[1][0]
        windows = run_stimuli(pool, windowed, corners)
        fine = run_stimuli(pool, finer, corners)
    assert windowed.runs == len(neighbours) + len(corners)

    for stimulus in corners:
        for name in ("delay", "transition"):
            moved = abs(windows[stimulus][name] - plain[stimulus][name])
            halved = abs(fine[stimulus][name] - windows[stimulus][name])
            print(f"{cell} {stimulus.output_edge} {stimulus.slew:.4g} s {stimulus.load:.4g} F {name}: "
                  f"{moved * 1e12:.3f} ps from the fallback, {halved * 1e12:.3f} ps from a halved step")
            assert moved < 0.2e-12 and halved < 0.2e-12


# SECOND SIMULATIONS
@pytest.mark.spice
def test_replay_of_a_nand4_point_agrees_with_the_pool(tmp_path, library, capsys):
    cell = "sg13g2_nand4_1"
    _, derived, measurer = cell_setup(cell, library)
    arc = next(a for a in derived.arcs if a.input == "A")
    vector = arc.vectors[0]
    slews, loads = library.cell(cell).indices("Y")
    stimulus = Stimulus("A", input_edge(vector, "fall"), vector.side, "Y", "fall", slews[3], loads[3])
    cache = Cache(tmp_path / "cache", kit.spiceinit(), PDK_ROOT, kit.KIT, batch_version())
    with Pool(1, tmp_path / "run", cache, PDK_ROOT) as pool:
        job = measurer.job(stimulus, *measurer.spans(stimulus)[0])
        outcome = pool.run([job])[0]
    assert outcome.values is not None

    assert cli.main(["replay", outcome.key, "--cache", str(tmp_path / "cache"),
                     "--run-dir", str(tmp_path / "replay")]) == 0
    printed = capsys.readouterr().out
    replayed = parse_measures(printed.split("\n"), list(job.measures), outcome.key)
    for name in ("delay", "transition"):
        assert replayed[name] == pytest.approx(outcome.values[name], rel=0.01)


def ac_capacitances(tmp_path, subckt, cell, pin, sides, bias, held):
    deck = string.Template((CASES / "ac_pincap.sp").read_text()).substitute(
        cell=cell, pin=pin, bias=bias, held=held, subckt=subckt.text,
        sides="\n".join(f"v_{name.lower()} {name} 0 {1.2 * value}" for name, value in sides),
        ports=" ".join(subckt.ports), output=subckt.outputs[0])
    folder = tmp_path / f"ac_{bias}"
    folder.mkdir()
    shutil.copyfile(kit.spiceinit(), folder / ".spiceinit")
    (folder / "ac.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT), timeout=120)
    assert result.returncode == 0, result.stderr[-500:]
    return parse_measures(result.stdout.split("\n"), ["input", "coupling"])


def charge_and_ac(tmp_path, library):
    """Charge over swing of sg13g2_nand4_1 B, and the AC figures at the edge's two DC states."""
    cell = "sg13g2_nand4_1"
    subckt, derived, measurer = cell_setup(cell, library)
    arc = next(a for a in derived.arcs if a.input == "B")
    vector = arc.vectors[0]
    slews, loads = library.cell(cell).indices("Y")
    with Pool(2, tmp_path / "run", None, PDK_ROOT) as pool:
        charge = pin_capacitances(pool, measurer, {"B": (arc, vector)}, slews, loads)
    by_charge = (charge[("B", "rise")] + charge[("B", "fall")]) / 2
    states = []
    for value in (0, 1):
        held = 1.2 * derived.truth["Y"][tuple(value if name == "B" else dict(vector.side)[name]
                                               for name in derived.inputs)]
        figures = ac_capacitances(tmp_path, subckt, cell, "B", vector.side, 1.2 * value, held)
        assert figures["input"] > 0 and figures["coupling"] > 0
        print(f"B at {1.2 * value} V: input {figures['input'] * 1e15:.3f} fF, "
              f"coupling {figures['coupling'] * 1e15:.3f} fF")
        states.append(figures)
    return by_charge, states


@pytest.mark.spice
def test_pin_capacitance_agrees_with_an_ac_measurement(tmp_path, library):
    by_charge, states = charge_and_ac(tmp_path, library)

    # The output swings the other way over the edge, so its coupling capacitance
    # sees twice the supply: charge over swing is the input figure plus the coupling.
    by_ac = sum(state["input"] + state["coupling"] for state in states) / 2
    print(f"charge over swing {by_charge * 1e15:.3f} fF, from AC {by_ac * 1e15:.3f} fF")
    assert abs(by_charge - by_ac) <= 0.3 * by_ac


@pytest.mark.spice
@pytest.mark.xfail(strict=True, reason="listed miss: the charge over swing of sg13g2_nand4_1 B (3.66 fF) is 40% "
                   "above the small-signal input capacitance at the edge's two DC states (2.62 fF), which "
                   "leaves out the charge through the output's coupling")
def test_pin_capacitance_agrees_with_the_plain_ac_input_capacitance(tmp_path, library):
    by_charge, states = charge_and_ac(tmp_path, library)
    by_ac = sum(state["input"] for state in states) / 2
    assert abs(by_charge - by_ac) <= 0.3 * by_ac


# FAILED RUNS
@pytest.mark.spice
def test_a_threshold_never_crossed_fails_after_its_retries(tmp_path, library):
    cell = "sg13g2_inv_1"
    _, derived, measurer = cell_setup(cell, library)
    measurer.header = dataclasses.replace(library.header, output_threshold_fall=-10.0)
    arc = derived.arcs[0]
    vector = arc.vectors[0]
    stimulus = Stimulus("A", "rise", vector.side, "Y", "fall", 20e-12, 5e-15)
    with Pool(1, tmp_path / "run", None, PDK_ROOT) as pool:
        with pytest.raises(RunError, match="never crossed"):
            run_stimuli(pool, measurer, [stimulus])
    assert measurer.runs == 4


def test_a_missing_kit_stops_the_command(tmp_path):
    cells = tmp_path / "cells.txt"
    cells.write_text("sg13g2_inv_1\n")
    result = subprocess.run([sys.executable, "-m", "utsens.cli", "liberty", "--cells", str(cells),
                             "-o", str(tmp_path / "out.lib"), "--run-dir", str(tmp_path / "run"),
                             "--cache", str(tmp_path / "cache"), "--report", str(tmp_path / "r.txt")],
                            capture_output=True, text=True, env=dict(os.environ, PDK_ROOT=str(tmp_path / "nokit")),
                            timeout=120)
    assert result.returncode != 0
    assert not (tmp_path / "out.lib").exists()


def test_a_failed_run_gives_a_non_zero_exit(monkeypatch, tmp_path):
    import utsens.characterize.library

    def failing(*args, **kwargs):
        raise RunError("planted failure", "abc123")

    monkeypatch.setattr(utsens.characterize.library, "characterize_cell", failing)
    cells = tmp_path / "cells.txt"
    cells.write_text("sg13g2_inv_1\n")
    status = cli.main(["liberty", "--cells", str(cells), "-o", str(tmp_path / "out.lib"), "-j", "1",
                       "--run-dir", str(tmp_path / "run"), "--cache", str(tmp_path / "cache"),
                       "--report", str(tmp_path / "r.txt")])
    assert status != 0
    assert not (tmp_path / "out.lib").exists()


def test_a_garbled_cell_list_fails(tmp_path, capsys):
    cells = tmp_path / "cells.txt"
    cells.write_text("sg13g2_inv_1 sg13g2_nand4_1\n")
    assert cli.main(["liberty", "--cells", str(cells), "-o", str(tmp_path / "out.lib")]) == 2
    assert capsys.readouterr().err == f"utsens: {cells}:1: one cell name a line, not 'sg13g2_inv_1 sg13g2_nand4_1'\n"
