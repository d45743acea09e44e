from types import SimpleNamespace

import pytest

from utsens import cli
from utsens.rank.confirm import ArcRank, EdgeRank, Entry, RankError
from utsens.rank.report import corner_differences, corner_lines

KEY = ("sg13g2_a221oi_1", "C1->Y", "rise")
OTHER = ("sg13g2_a221oi_1", "C1->Y", "fall")


# PICKS BETWEEN CORNERS

def test_a_slowest_pick_that_moves_is_marked_in_both_orders():
    # vector 0 is the slower at tt and vector 1 at ss, then the reverse
    assert corner_differences({"tt": {KEY: (0, 2)}, "ss": {KEY: (1, 2)}}) == {KEY: ("slowest",)}
    assert corner_differences({"tt": {KEY: (1, 2)}, "ss": {KEY: (0, 2)}}) == {KEY: ("slowest",)}
    assert corner_differences({"ss": {KEY: (1, 2)}, "tt": {KEY: (0, 2)}}) == {KEY: ("slowest",)}


def test_a_fastest_pick_that_moves_is_marked_in_both_orders():
    assert corner_differences({"tt": {KEY: (0, 2)}, "ss": {KEY: (0, 3)}}) == {KEY: ("fastest",)}
    assert corner_differences({"tt": {KEY: (0, 3)}, "ss": {KEY: (0, 2)}}) == {KEY: ("fastest",)}


def test_one_corner_apart_marks_both_picks_of_that_edge_only():
    picks = {"tt": {KEY: (0, 2), OTHER: (4, 5)},
             "ff": {KEY: (0, 2), OTHER: (4, 5)},
             "ss": {KEY: (1, 3), OTHER: (4, 5)}}
    assert corner_differences(picks) == {KEY: ("slowest", "fastest")}


def test_equal_picks_are_not_marked():
    picks = {name: {KEY: (0, 2), OTHER: (4, 5)} for name in ("tt", "ff", "ss")}
    assert corner_differences(picks) == {}


@pytest.mark.parametrize("picks", [
    {"tt": {KEY: (0, 2), OTHER: (4, 5)}, "ss": {KEY: (0, 2)}},
    {"tt": {KEY: (0, 2)}, "ss": {KEY: (0, 2), OTHER: (4, 5)}},
    {"tt": {KEY: (0, 2)}, "ss": {}},
])
def test_a_corner_without_a_result_fails(picks):
    with pytest.raises(RankError, match="no result at"):
        corner_differences(picks)


# PRINTED PICKS

def ranked_at(slowest, delays):
    vectors = [SimpleNamespace(when=when, sense="negative_unate", edge=None, pin_edge=None, state=(), side=())
               for when in ("A1&!B1", "!A1&B1", "!A1&!B1")]
    arc = SimpleNamespace(input="C1", output="Y", sense="negative_unate", vectors=vectors,
                          timing_type="combinational")
    entries = [Entry(index, 1e-10, delay) for index, delay in enumerate(delays)]
    edge = EdgeRank("rise", entries, slowest, 2)
    return ArcRank("sg13g2_a221oi_1", arc, 329.4e-12, 39e-15, "switching", {"rise": edge})


def test_the_printed_picks_mark_a_moved_slowest_with_its_delay_at_each_corner():
    tt = [500e-12, 490e-12, 370e-12]
    ss = [740e-12, 760e-12, 520e-12]
    results = {"tt": (ranked_at(0, tt), {"rise": dict(enumerate(tt))}),
               "ss": (ranked_at(1, ss), {"rise": dict(enumerate(ss))})}
    lines, problems = corner_lines(results)
    assert problems == []
    assert "    slowest differs between corners" in lines
    assert "fastest differs between corners" not in "\n".join(lines)
    moved = [line.split() for line in lines if line.endswith(("slowest at tt", "slowest at ss"))]
    assert moved == [["A1&!B1", "500.00", "740.00", "slowest", "at", "tt"],
                     ["!A1&B1", "490.00", "760.00", "slowest", "at", "ss"]]


# REFUSALS

@pytest.mark.parametrize("options, says", [
    (["--corners", "tt,zz"], "'zz' not in the corner table"),
    (["--corners", "tt,ff,tt"], "names tt more than once"),
    (["--corners", "ss"], "two corners or more"),
    (["--corners", "tt,ss", "--corner", "ff"], "--corner"),
    (["--corner=ff", "--corners", "tt,ss"], "--corners"),
])
def test_rank_refuses_its_corners_before_any_pool(options, says, monkeypatch, capsys):
    def no_pool(*args, **kwargs):
        raise AssertionError("a pool was started")

    monkeypatch.setattr("utsens.spice.pool.Pool", no_pool)
    # the parser refuses the two options together, the command a bad list of corners
    try:
        status = cli.main(["rank", "sg13g2_nand2_1", "--arc", "A:Y", *options])
    except SystemExit as stop:
        status = stop.code
    assert status == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert says in printed.err and printed.err.count("\n") == 1


# NGSPICE

def printed_delays(text, corners):
    """{(edge, corner): (slowest ps, fastest ps)} from the rows of rank --corners."""
    delays, edge = {}, None
    for line in text.splitlines():
        words = line.split()
        if line.startswith("  Y "):
            edge = words[1].rstrip(",")
        elif line.startswith("    ") and words and words[0] in corners:
            delays[(edge, words[0])] = (float(words[4]), float(words[6]))
    return delays


@pytest.mark.spice
def test_nand2_is_fastest_at_ff_and_slowest_at_ss(tmp_path, capsys):
    corners = ("tt", "ff", "ss")
    status = cli.main(["rank", "sg13g2_nand2_1", "--arc", "A:Y", "--corners", ",".join(corners), "--exhaustive",
                       "-j", "2", "--cache", str(tmp_path / "cache"), "--run-dir", str(tmp_path / "run")])
    printed = capsys.readouterr().out
    assert status == 0, printed
    delays = printed_delays(printed, corners)
    assert {edge for edge, _ in delays} == {"rise", "fall"} and len(delays) == 6
    for edge in ("rise", "fall"):
        for place in (0, 1):
            assert delays[(edge, "ff")][place] < delays[(edge, "tt")][place] < delays[(edge, "ss")][place], delays
    assert "picks differ on 0 of 2 arc edges" in printed
    assert "rank: 0 picks differ from the exhaustive sweep" in printed
