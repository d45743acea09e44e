import importlib.util
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
BENCH = Path(__file__).parent.parent / "bench" / "budget.py"


def load_bench():
    spec = importlib.util.spec_from_file_location("budget", BENCH)
    module = importlib.util.module_from_spec(spec)
    sys.modules["budget"] = module
    spec.loader.exec_module(module)
    return module


budget = load_bench()


# DECK KEYS

def test_deck_key_names_switching_input_side_vector_and_output_edge():
    deck = budget.read_deck(CASES / "bench_deck.sp")
    point = deck.point
    assert (point.cell, point.corner) == ("sg13g2_nand2_1", "tt")
    assert point.pin == "b" and point.ramp == ("1.2", "1e-11", "1.71e-10", "0")
    assert point.side == (("a", "1.2"),)
    assert point.loads == (("y", "2.34e-14"),)
    assert (point.output, point.edge) == ("y", "rise")
    assert deck.measures == ("delay", "transition", "finish") and not deck.charge
    assert deck.circuit.endswith("c_y Y 0 1f\n.end") and deck.commands[-1].startswith("meas tran finish")


def test_deck_key_ignores_stop_time():
    text = (CASES / "bench_deck.sp").read_text()
    longer = text.replace("tran 6.82e-13 4.1e-10 0 6.82e-13", "tran 6.82e-13 8.2e-10 0 6.82e-13")
    assert longer != text
    assert budget.parse_deck(longer).point == budget.parse_deck(text).point


def test_garbled_deck_fails():
    with pytest.raises(budget.BenchError, match="unparsed line"):
        budget.read_deck(CASES / "bench_deck_garbled.sp")


def test_charge_deck_is_marked():
    text = (CASES / "bench_deck.sp").read_text()
    charge = text.replace(".endc", "meas tran charge integ i(v_b) from=1e-11 to=4.1e-10\n.endc")
    assert budget.parse_deck(charge).charge


# RUN REPORT

def test_report_line_gives_points_simulated_and_cached():
    text = ("written: build/bench/new/sg13g2_inv_1/utsens_bench.lib (1 of 1 cells)\n"
            "points: 212, of which 208 simulated in ngspice and 4 taken from the cache\n"
            "wall 9 s, CPU 60 s, 8 workers\n"
            "points by step: reference 2, refinement grid 146, probes 60, capacitance 4\n")
    assert budget.parse_report(text) == (212, 208, 4)


def test_garbled_report_line_fails():
    with pytest.raises(budget.BenchError, match="unparsed points line"):
        budget.parse_report("points: 212, of which 2O8 simulated in ngspice and 4 taken from the cache\n")
    with pytest.raises(budget.BenchError, match="one points line"):
        budget.parse_report("wall 9 s, CPU 60 s, 8 workers\n")


# POINTS THAT MOVED

def point(pin):
    return budget.Point("sg13g2_nand2_1", "tt", (("y", "1e-15"),), pin, ("0", "1e-11", "6e-11", "1.2"),
                        (("a", "1.2"),), "y", "fall")


@pytest.mark.parametrize("swapped", [False, True])
def test_move_just_over_the_limit_is_listed_and_just_under_is_not(swapped):
    over, under, alone = point("b"), point("a"), point("c")
    first = {over: budget.Measured(100e-12, 50e-12, "o1"), under: budget.Measured(100e-12, 50e-12, "u1"),
             alone: budget.Measured(1e-12, 1e-12, "c1")}
    second = {over: budget.Measured(100.2001e-12, 50e-12, "o2"),
              under: budget.Measured(100e-12, 50.1999e-12, "u2")}
    old, new = (second, first) if swapped else (first, second)
    moves = budget.find_moves(old, new)
    assert moves.matched == 2
    assert (moves.only_old, moves.only_new) == ((0, 1) if swapped else (1, 0))
    assert [entry[0] for entry in moves.moved] == [over]
    assert abs(moves.delay) == pytest.approx(0.2001e-12) and abs(moves.slew) == pytest.approx(0.1999e-12)
    assert (moves.delay < 0) == swapped


# RATIO TABLE

def test_ratio_table_gives_new_over_old_and_a_total():
    old = budget.Run(points=210, simulated=200, cached=10, cpu=80.0, wall=12.0)
    new = budget.Run(points=160, simulated=150, cached=10, cpu=20.0, wall=4.0)
    small_old = budget.Run(points=40, simulated=40, cached=0, cpu=20.0, wall=3.0)
    small_new = budget.Run(points=30, simulated=30, cached=0, cpu=10.0, wall=2.0)
    lines = budget.budget_table([("sg13g2_nand4_1", 8, old, new), ("sg13g2_inv_1", 2, small_old, small_new)])
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]
    assert rows[0] == ["sg13g2_nand4_1", "8", "200", "80.0", "10.00", "150", "20.0", "2.50", "0.75", "0.25"]
    assert rows[1][-2:] == ["0.75", "0.50"]
    assert rows[2] == ["total", "10", "240", "100.0", "10.00", "180", "30.0", "3.00", "0.75", "0.30"]


def test_ratio_against_nothing_fails():
    empty = budget.Run(points=0, simulated=0, cached=0, cpu=0.0, wall=0.0)
    some = budget.Run(points=1, simulated=1, cached=0, cpu=1.0, wall=1.0)
    with pytest.raises(budget.BenchError):
        budget.budget_table([("sg13g2_inv_1", 2, empty, some)])


# CACHED RESULTS
GOOD_OUTPUT = ("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
               "delay               =  6.616850e-11 targ=  9.461850e-11 trig=  2.845000e-11\n"
               "transition          =  7.409195e-11 targ=  1.368888e-10 trig=  6.279681e-11\n"
               "finish              =  1.368888e-10\n")


def cache_of(tmp_path, output):
    key = "a" * 64
    (tmp_path / f"{key}.sp").write_text((CASES / "bench_deck.sp").read_text())
    (tmp_path / f"{key}.out").write_text(output)
    return tmp_path


def test_a_cached_run_is_read_with_the_flow_s_strict_parse(tmp_path):
    scan = budget.scan_cache(cache_of(tmp_path, GOOD_OUTPUT), 0.5)
    (measured,) = scan.points.values()
    assert measured.delay == pytest.approx(66.1685e-12)
    assert measured.slew == pytest.approx(2 * 74.09195e-12)


@pytest.mark.parametrize("output", [
    GOOD_OUTPUT.replace("finish              =  1.368888e-10\n", ""),
    GOOD_OUTPUT + "an unexpected line\n",
    GOOD_OUTPUT.replace("6.616850e-11 targ", "6.6x6850e-11 targ"),
])
def test_a_cached_run_missing_a_measure_or_holding_a_stray_line_fails(tmp_path, output):
    with pytest.raises(budget.RunError):
        budget.scan_cache(cache_of(tmp_path, output), 0.5)


NO_CROSSING_OUTPUT = GOOD_OUTPUT.replace("finish              =  1.368888e-10\n",
                                         "out of interval\nmeas tran finish when v(y)=0.96 rise=LAST failed!\n")


def test_a_cached_try_that_never_crossed_is_counted_and_left_out(tmp_path):
    scan = budget.scan_cache(cache_of(tmp_path, NO_CROSSING_OUTPUT), 0.5)
    assert (scan.decks, scan.uncrossed, scan.points) == (1, 1, {})
    with pytest.raises(budget.BenchError, match="only 0 crossing decks"):
        budget.pool_decks(tmp_path)


def test_the_pool_decks_skip_a_try_that_never_crossed(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "POOL_DECKS", 1)
    cache_of(tmp_path, NO_CROSSING_OUTPUT)
    crossing = tmp_path / f"{'b' * 64}.sp"
    crossing.write_text((CASES / "bench_deck.sp").read_text())
    crossing.with_suffix(".out").write_text(GOOD_OUTPUT)
    ((path, _),) = budget.pool_decks(tmp_path)
    assert path == crossing
