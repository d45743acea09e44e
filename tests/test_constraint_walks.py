from pathlib import Path
from types import SimpleNamespace

import pytest

import history_reference
from history_reference import (Point, SimulationError, bound_of, read_points, search, searches,
                               trial_deck, written_at)
from utsens.liberty import reader

ROOT = Path(__file__).parents[1]
POINTS = ROOT / "tests" / "cases" / "constraint_walks.toml"
SAMPLES = {"flipflop": "liberty/flipflop_cells.txt", "latch": "liberty/latch_cells.txt"}
MISSES = {
    "dlhq_tt_hold_rise_still": "listed miss: with D unchanged since the DC point the latch keeps its 0 against D "
                               "rising 43.36 ps before GATE falls, where the written hold (-34.26 ps) follows a D "
                               "that fell 0.5 ns before, as the method's history does; 4.19 times the bound late",
    "dlhq_tt_hold_rise_5ns": "listed miss: with D fallen 5 ns before GATE falls the latch keeps its 0 against D "
                             "rising 36.51 ps before, where the written hold (-34.26 ps) follows a D that fell "
                             "0.5 ns before; 1.13 times the bound late",
    "dlhq_ss_setup_fall_far": (
        "listed miss on the safe side: with D risen 0.5 ns before a direct run needs 4.97 ps, "
        "4.41 bounds earlier than the written 13.79 ps, which follows D still since the DC point"),
    "dlhq_ss_setup_fall_first_moved": (
        "listed miss on the safe side: with D risen 0.5 ns before a direct run needs 66.76 ps, "
        "2.33 bounds earlier than the written 74.53 ps, which follows D still since the DC point"),
    "dlhq_tt_setup_fall_far_moved": (
        "listed miss on the safe side: with D risen 0.5 ns before a direct run needs -15.10 ps, "
        "3.42 bounds earlier than the written -8.26 ps, which follows D still since the DC point"),
    "dlhq_tt_setup_fall_first_moved": (
        "listed miss on the safe side: with D risen 0.5 ns before a direct run needs 40.20 ps, "
        "2.04 bounds earlier than the written 44.30 ps, which follows D still since the DC point"),
    "dlhq_ff_setup_fall_far_moved": (
        "listed miss on the safe side: with D risen 0.5 ns before a direct run needs -37.76 ps, "
        "1.97 bounds earlier than the written -33.82 ps, which follows D still since the DC point"),
    "dlhq_ff_setup_fall_first_moved": (
        "listed miss on the safe side: with D risen 0.5 ns before a direct run needs 28.27 ps, "
        "1.22 bounds earlier than the written 30.70 ps, which follows D still since the DC point"),
    "dfrbp_ff_setup_fall_moved": (
        "listed miss on the safe side: with D fallen and risen 0.5 ns before a direct run needs -28.24 ps, "
        "1.50 bounds earlier than the written -25.24 ps, which follows D still, its only history"),
    "dfrbp_tt_setup_fall_moved": (
        "listed miss on the safe side: with D fallen and risen 0.5 ns before a direct run needs -38.28 ps, "
        "2.25 bounds earlier than the written -33.78 ps, which follows D still, its only history"),
    "dfrbp_ss_setup_fall_moved": (
        "listed miss on the safe side: with D fallen and risen 0.5 ns before a direct run needs -54.81 ps, "
        "2.66 bounds earlier than the written -47.52 ps, which follows D still, its only history"),
    "dfrbp_ss_recovery_rise_still": (
        "miss: with RESET_B low since the DC point a direct run needs 40.15 ps, 1.54 bounds later than "
        "the written 37.06 ps of the flip-flop sample at ss, which the search of both histories has not "
        "rebuilt yet"),
}


def sample_of(cell, corner):
    """The committed sample Liberty that holds the cell at the corner."""
    for name, cells in SAMPLES.items():
        listed = [line.strip() for line in (ROOT / cells).read_text().splitlines()
                  if line.strip() and not line.startswith("#")]
        if cell in listed:
            return ROOT / "liberty" / f"utsens_{name}_{corner}.lib"
    raise LookupError(f"no committed sample holds {cell}")


def within(written, direct):
    return abs(written - direct) <= bound_of(direct)


# DIRECT RUNS
@pytest.fixture(scope="module")
def found():
    points = read_points(POINTS)
    written = [written_at(sample_of(point.cell, point.corner), point) for point in points]
    return {point.name: (point, value, direct)
            for point, value, direct in zip(points, written, searches(list(zip(points, written))))}


def point_names():
    return [pytest.param(point.name, marks=pytest.mark.xfail(strict=True, reason=MISSES[point.name]))
            if point.name in MISSES else point.name for point in read_points(POINTS)]


@pytest.mark.spice
@pytest.mark.parametrize("name", point_names())
def test_the_written_table_holds_to_a_direct_run(found, name):
    point, written, direct = found[name]
    assert within(written, direct), (f"{name}: written {written * 1e12:.2f} ps, direct {direct * 1e12:.2f} ps, "
                                     f"{(written - direct) / bound_of(direct):+.2f} of the bound")


@pytest.mark.spice
def test_a_swapped_edge_or_a_doubled_value_misses(found):
    # twice each written value, and the other edge's value where the two lie more than two bounds apart
    swapped = 0
    for name, (point, written, direct) in found.items():
        if name in MISSES:
            continue
        assert not within(2 * written, direct), name
        flipped = Point(**{**point.__dict__, "edge": "fall" if point.edge == "rise" else "rise"})
        try:
            other = written_at(sample_of(point.cell, point.corner), flipped)
        except LookupError as error:
            # a recovery table has the release edge alone
            assert f"0 {flipped.edge}_constraint tables" in str(error)
            continue
        if abs(other - written) > 2 * bound_of(direct):
            assert not within(other, direct), name
            swapped += 1
    assert swapped >= 3


# BOUND
@pytest.mark.parametrize("written, direct, holds", [
    (-41.99e-12, -40.0e-12, True), (-42.01e-12, -40.0e-12, False),     # 2 ps floor, written below
    (-38.01e-12, -40.0e-12, True), (-37.99e-12, -40.0e-12, False),     # written above
    (104.99e-12, 100.0e-12, True), (105.1e-12, 100.0e-12, False),      # 5% of the direct value
    (95.01e-12, 100.0e-12, True), (94.9e-12, 100.0e-12, False),
])
def test_the_bound_is_five_percent_or_two_ps(written, direct, holds):
    assert within(written, direct) is holds


# SEARCH
def fake_cell(monkeypatch, threshold):
    monkeypatch.setattr(history_reference, "works_at", lambda point, offset: offset >= threshold)


@pytest.mark.parametrize("centre, threshold", [(-40e-12, -42.16e-12), (-40e-12, -10e-12), (20e-12, -60e-12),
                                               (100e-12, 104.96e-12)])
def test_the_search_finds_the_least_working_offset(monkeypatch, centre, threshold):
    fake_cell(monkeypatch, threshold)
    value = search(SimpleNamespace(name="p"), centre)
    assert threshold <= value <= threshold + history_reference.RESOLUTION


def test_a_cell_that_always_works_raises(monkeypatch):
    monkeypatch.setattr(history_reference, "works_at", lambda point, offset: True)
    with pytest.raises(SimulationError, match="no bracket"):
        search(SimpleNamespace(name="p"), -40e-12)


def test_a_cell_that_fails_at_the_longer_offset_raises(monkeypatch):
    monkeypatch.setattr(history_reference, "works_at", lambda point, offset: offset < -40e-12)
    with pytest.raises(SimulationError, match="works at"):
        search(SimpleNamespace(name="p"), -40e-12)


# POINTS FILE
ENTRY = '''[[point]]
name = "p"
cell = "sg13g2_dlhq_1"
corner = "tt"
timing_type = "hold_falling"
pin = "D"
related = "GATE"
edge = "rise"
constrained_ps = 49.7
related_ps = 1885.2
walk = ["D=1 GATE=1", "D=0 GATE=1"]
events = ["GATE=0", "D=1"]
output = "Q"
before = 0
after = 0
follows = ""
why = "a test entry"
'''


def test_an_entry_reads_in_seconds(tmp_path):
    (tmp_path / "points.toml").write_text(ENTRY)
    (point,) = read_points(tmp_path / "points.toml")
    assert point.constrained == pytest.approx(49.7e-12) and point.related_slew == pytest.approx(1885.2e-12)
    assert point.walk[-1] == (("D", 0), ("GATE", 1)) and point.events == (("GATE", 0), ("D", 1))
    assert point.timed is None


@pytest.mark.parametrize("old, new, message", [
    ('why = "a test entry"\n', "", "missing or unknown"),
    ('corner = "tt"', 'corner = "nokit"', "not one the bench knows"),
    ('"D=1 GATE=1", ', '"D=1 GATE=2", ', "not a list of PIN=0 or PIN=1"),
    ('"D=1 GATE=1", ', '"D=1", ', "every input"),
    ('events = ["GATE=0", "D=1"]', 'events = ["GATE=0"]', "two single-pin changes"),
    ('events = ["GATE=0", "D=1"]', 'events = ["GATE=1", "D=1"]', "does not change"),
    ('follows = ""', 'follows = "GATE"', "follows must name"),
    ('after = 0', 'after = 1', "follows must name"),
    ("constrained_ps = 49.7", "constrained_ps = 49.7x", "Invalid|Expected"),
])
def test_a_garbled_entry_raises(tmp_path, old, new, message):
    assert ENTRY.count(old) == 1
    (tmp_path / "points.toml").write_text(ENTRY.replace(old, new))
    with pytest.raises(Exception, match=message):
        read_points(tmp_path / "points.toml")


def test_the_walk_and_the_trial_ramps_are_in_the_deck(tmp_path):
    (tmp_path / "points.toml").write_text(ENTRY)
    (point,) = read_points(tmp_path / "points.toml")
    deck = trial_deck(point, -40e-12)
    assert "v_d D 0 pwl(0.000000e+00 1.2 5.000000e-10 1.2 5.100000e-10 0" in deck
    assert ".ic" not in deck and "meas tran delay" not in deck


# WRITTEN TABLES
def test_a_missing_table_or_cell_raises(tmp_path):
    (tmp_path / "points.toml").write_text(ENTRY)
    (point,) = read_points(tmp_path / "points.toml")
    library = sample_of(point.cell, "tt")
    with pytest.raises(LookupError, match="0 cells named"):
        written_at(library, Point(**{**point.__dict__, "cell": "sg13g2_dlhq_2"}))
    with pytest.raises(LookupError, match="0 setup_rising groups"):
        written_at(library, Point(**{**point.__dict__, "timing_type": "setup_rising"}))
    with pytest.raises(LookupError, match="outside the index"):
        written_at(library, Point(**{**point.__dict__, "related_slew": 9e-9}))
    (tmp_path / "garbled.lib").write_text(library.read_text().replace("time_unit : \"1ns\"", "time_unit : \"1us\""))
    with pytest.raises(LookupError, match="time_unit"):
        written_at(tmp_path / "garbled.lib", point)
    with pytest.raises(LookupError, match="no committed sample"):
        sample_of("sg13g2_inv_1", "tt")
    with pytest.raises(reader.LibertyError):
        (tmp_path / "cut.lib").write_text(library.read_text()[:5000])
        written_at(tmp_path / "cut.lib", point)
