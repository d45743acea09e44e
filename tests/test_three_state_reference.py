import re

import pytest

from three_state_reference import SimulationError, delay_of, disable_deck, disable_delays, read_measures

CELLS = ("sg13g2_ebufn_2", "sg13g2_einvn_2")
SLEW = 18.6e-12


@pytest.fixture(scope="module")
def delays():
    return {cell: disable_delays(cell, SLEW) for cell in CELLS}


def with_line(deck: str, element: str, line: str) -> str:
    changed, count = re.subn(rf"(?m)^{element} .*$", line, deck)
    assert count == 1
    return changed


# DISABLE DELAYS
@pytest.mark.spice
def test_ebufn_disable_delays(delays):
    assert delays["sg13g2_ebufn_2"]["rise"] == pytest.approx(39.2e-12, rel=0.03)
    assert delays["sg13g2_ebufn_2"]["fall"] == pytest.approx(25.5e-12, rel=0.03)


@pytest.mark.spice
@pytest.mark.parametrize("cell", CELLS)
def test_one_to_z_is_faster(delays, cell):
    assert delays[cell]["fall"] < delays[cell]["rise"]


# FAILED RUNS
# A plain buffer on Z ignores TE_B, and the second TE_B edge turns the driver on again after it let go.
@pytest.mark.spice
@pytest.mark.parametrize("element, line, message", [
    ("xdut", "xdut Z A VDD VSS sg13g2_buf_2", "0 lines for measure 'disable_delay'"),
    ("v_te_b", "v_te_b TE_B 0 pwl(0 0 50p 0 81p 1.2 400p 1.2 431p 0)", "hold current ends at 1.000"),
])
def test_current_that_stays_raises(element, line, message):
    deck = with_line(disable_deck("sg13g2_ebufn_2", SLEW, "rise"), element, line)
    with pytest.raises(SimulationError, match=message):
        delay_of(deck)


# MEASURE LINES
GOOD = "held                =  -2.795153e-04\ndisable_delay       =  3.918413e-11 targ=  1.046841e-10 trig=  6.550000e-11\n"


def test_good_lines_parse():
    assert read_measures(GOOD, ["held", "disable_delay"]) == {"held": -2.795153e-04, "disable_delay": 3.918413e-11}


@pytest.mark.parametrize("output", [
    GOOD.replace("3.918413e-11", "3.918413x-11"),
    GOOD.replace("targ=  1.046841e-10", "targ 1.046841e-10"),
    GOOD.replace("-2.795153e-04", "nan"),
    GOOD.split("\n")[0] + "\nError: measure  disable_delay  trig(TARG) : out of interval\n",
    GOOD + GOOD,
])
def test_bad_lines_raise(output):
    with pytest.raises(SimulationError):
        read_measures(output, ["held", "disable_delay"])
