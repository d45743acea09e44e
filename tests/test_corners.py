import re

import pytest

from utsens import cli, kit
from utsens.characterize.runs import open_pool
from utsens.characterize.timing import EDGES, Measurer, arc_stimulus, render_circuit, run_stimuli
from utsens.discovery import logic, netlist
from utsens.rank.confirm import reference_of

CELL = "sg13g2_inv_1"
NAMES = ("tt", "ff", "ss")


@pytest.fixture(scope="module")
def subckt():
    return netlist.read_cell(kit.spice_netlist(), CELL)


def deck_settings(deck):
    """The model sections, supplies and temperatures that a deck sets."""
    sections = re.findall(r"^\.lib\s+cornerMOSlv\.lib\s+(\S+)\s*$", deck, re.MULTILINE)
    supplies = [float(value) for value in re.findall(r"^vdd_supply\s+VDD\s+0\s+(\S+)\s*$", deck, re.MULTILINE)]
    temperatures = [float(value) for value in re.findall(r"^\.temp\s+(\S+)\s*$", deck, re.MULTILINE)]
    return sections, supplies, temperatures


# DECK
def test_the_corner_table_holds_the_three_corners():
    assert sorted(kit.CORNERS) == sorted(NAMES)
    assert [(kit.CORNERS[name].models_section, kit.CORNERS[name].vdd, kit.CORNERS[name].temp) for name in NAMES] \
        == [("mos_tt", 1.2, 25.0), ("mos_ff", 1.32, -40.0), ("mos_ss", 1.08, 125.0)]


@pytest.mark.parametrize("name", NAMES)
def test_the_deck_sets_its_own_corner_and_no_other(subckt, name):
    corner = kit.CORNERS[name]
    deck = render_circuit(CELL, subckt, corner)
    sections, supplies, temperatures = deck_settings(deck)
    assert sections == [corner.models_section]
    assert supplies == [corner.vdd]
    assert temperatures == [corner.temp]
    assert f".lib cornerMOSlv.lib {corner.models_section}\n" in deck
    assert f".temp {corner.temp:g}\n" in deck

    for other in kit.CORNERS.values():
        if other.name == name:
            continue
        assert other.models_section not in deck
        assert other.vdd not in supplies
        assert other.temp not in temperatures


@pytest.mark.parametrize("name", NAMES)
def test_each_corner_reads_the_kit_liberty_of_its_own_voltage_and_temperature(name):
    corner = kit.CORNERS[name]
    header = kit.KitLibrary.read(kit.liberty_path(corner)).header
    assert float(header.attributes["nom_voltage"]) == corner.vdd
    assert float(header.attributes["nom_temperature"]) == corner.temp
    _, conditions = header.operating_conditions
    assert float(conditions["voltage"]) == corner.vdd
    assert float(conditions["temperature"]) == corner.temp


def test_no_two_corners_read_the_same_kit_liberty():
    paths = {kit.liberty_path(corner) for corner in kit.CORNERS.values()}
    assert len(paths) == len(kit.CORNERS)


# ORDERING
@pytest.mark.spice
def test_the_reference_point_is_faster_at_ff_and_slower_at_ss_on_both_edges(tmp_path, subckt):
    derived = logic.analyse(subckt)
    arc = derived.arcs[0]
    vector = arc.vectors[0]
    delays = {}
    with open_pool(2, tmp_path / "cache", tmp_path / "run") as pool:
        for name in NAMES:
            corner = kit.CORNERS[name]
            library = kit.KitLibrary.read(kit.liberty_path(corner))
            slew, load = reference_of(library.cell(CELL), arc.output)
            measurer = Measurer(CELL, library.header, corner, render_circuit(CELL, subckt, corner), subckt)
            stimuli = {edge: arc_stimulus(arc, vector, edge, slew, load) for edge in EDGES}
            measured = run_stimuli(pool, measurer, list(stimuli.values()))
            for edge, stimulus in stimuli.items():
                delays[name, edge] = measured[stimulus]["delay"]
                print(f"{name} {edge} at {slew * 1e12:.4g} ps {load * 1e15:.4g} fF: "
                      f"{delays[name, edge] * 1e12:.3f} ps")

    for edge in EDGES:
        assert 0 < delays["ff", edge] < delays["tt", edge] < delays["ss", edge]


# WORKER COUNT
@pytest.mark.spice
def test_the_library_is_the_same_with_one_worker_and_with_three(tmp_path, monkeypatch):
    written = {}
    for jobs in (1, 3):
        folder = tmp_path / f"j{jobs}"
        folder.mkdir()
        (folder / "cells.txt").write_text(f"{CELL}\n")

        # Same relative paths in both runs, because the command line is written into the Liberty
        monkeypatch.chdir(folder)
        status = cli.main(["liberty", "--cells", "cells.txt", "-o", "utsens_ss.lib", "--corner", "ss",
                           "-j", str(jobs), "--cache", "cache", "--run-dir", "run",
                           "--report", "report.txt", "--probes", "probes.csv"])
        assert status == 0
        assert "simulated in ngspice and 0 taken from the cache" in (folder / "report.txt").read_text()
        written[jobs] = (folder / "utsens_ss.lib").read_bytes()

    assert written[1] == written[3]
