import re

import pytest

from sequential_reference import SimulationError, clock_in_deck, clock_to_q, read_measures, timing_of

SLEW = 18.6e-12
LOAD = 1e-15


@pytest.fixture(scope="module")
def timings():
    return {edge: clock_to_q(SLEW, LOAD, edge) for edge in ("rise", "fall")}


# CLOCK TO Q
@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_is_plausible(timings, edge):
    assert 100e-12 < timings[edge]["delay"] < 400e-12
    assert timings[edge]["transition"] > 0


@pytest.mark.spice
def test_edges_differ(timings):
    assert timings["rise"]["delay"] != pytest.approx(timings["fall"]["delay"], rel=0.01)


# STORED VALUE
# With RESET_B held low the clock-in cycle cannot load the 1, so Q is still 0 at the timed edge.
@pytest.mark.spice
def test_reset_never_released_raises():
    deck, count = re.subn(r"(?m)^v_reset_b .*$", "v_reset_b RESET_B 0 dc 0", clock_in_deck(SLEW, LOAD, "fall"))
    assert count == 1
    with pytest.raises(SimulationError, match="before the timed edge"):
        timing_of(deck, "fall")


# MEASURE LINES
GOOD = "clock_to_q          =  1.789007e-10 targ=  1.219440e-08 trig=  1.201550e-08\n"


def test_good_line_parses():
    assert read_measures(GOOD, ["clock_to_q"]) == {"clock_to_q": 1.789007e-10}


@pytest.mark.parametrize("output", [
    GOOD.replace("1.789007e-10", "1.789007x-10"),
    GOOD.replace("targ=  1.219440e-08", "targ 1.219440e-08"),
    "Error: measure  clock_to_q  trig(TARG) : out of interval\n",
    GOOD + GOOD,
])
def test_garbled_line_raises(output):
    with pytest.raises(SimulationError):
        read_measures(output, ["clock_to_q"])
