import re
from pathlib import Path

import pytest

from constraint_reference import SimulationError, long_offset, setup_deck, setup_trials, trial_of
from utsens.liberty import reader

LIBRARY = Path(__file__).parents[1] / "liberty" / "utsens_flipflop_tt.lib"
CELL = "sg13g2_dfrbp_1"
EDGES = ("rise", "fall")
OTHER = {"rise": "fall", "fall": "rise"}
TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
SHIFT = 10e-12

# At index_1[1], index_2[1] the written rise and fall values lie 18 ps apart, too close for
# the swapped edge to show, so the point takes the next CLK slew, where they differ by 52 ps.
POINT = (1, 2)


# WRITTEN SETUP TABLES
def setup_tables(path: Path) -> dict[str, tuple[tuple[float, ...], tuple[float, ...], tuple[tuple[float, ...], ...]]]:
    library = reader.read(path)
    unit = TIME_UNITS.get(library.attributes.get("time_unit", ""))
    if unit is None:
        raise LookupError(f"{path}: time_unit is none of {', '.join(TIME_UNITS)}")

    cells = [cell for cell in library.children("cell") if cell.name == CELL]
    if len(cells) != 1:
        raise LookupError(f"{path}: {len(cells)} cells named {CELL}")
    timings = [timing for pin in cells[0].children("pin") if pin.name == "D" for timing in pin.children("timing")]
    groups = [timing for timing in timings if timing.attributes.get("timing_type") == "setup_rising"
              and timing.attributes.get("related_pin") == "CLK"]
    if len(groups) != 1:
        raise LookupError(f"{path}: {len(groups)} setup_rising groups of D on CLK in {CELL}")

    templates = reader.templates_of(library)
    tables = {}
    for edge in EDGES:
        found = groups[0].children(f"{edge}_constraint")
        if len(found) != 1:
            raise LookupError(f"{path}: {len(found)} {edge}_constraint tables in the setup of {CELL}")
        d_slews, clk_slews = reader.table_indices(found[0], templates)
        values = reader.table_values(found[0])
        if d_slews is None or clk_slews is None or len(values) != len(d_slews) \
                or any(len(row) != len(clk_slews) for row in values):
            raise LookupError(f"{path}: the setup {edge}_constraint of {CELL} does not fill its indices")
        tables[edge] = (tuple(unit * slew for slew in d_slews), tuple(unit * slew for slew in clk_slews),
                        tuple(tuple(unit * value for value in row) for row in values))
    return tables


@pytest.fixture(scope="module")
def point():
    tables = setup_tables(LIBRARY)
    i, j = POINT
    d_slews, clk_slews, _ = tables["rise"]
    assert tables["fall"][:2] == (d_slews, clk_slews)
    return d_slews[i], clk_slews[j], {edge: tables[edge][2][i][j] for edge in EDGES}


# TRIALS
@pytest.fixture(scope="module")
def trials(point):
    d_slew, clk_slew, written = point
    tried = {(edge, value) for edge in EDGES for value in (written[edge], -written[edge], written[OTHER[edge]])}
    requests = [(value, d_slew, clk_slew, edge, shift) for edge, value in sorted(tried) for shift in (SHIFT, -SHIFT)]
    results = setup_trials(requests)
    return {(edge, value, shift): result for (value, _, _, edge, shift), result in zip(requests, results)}


def holds(trials, edge, value):
    """Whether D stored SHIFT ahead of value and missed SHIFT after it."""
    return trials[edge, value, SHIFT].works and not trials[edge, value, -SHIFT].works


@pytest.mark.spice
@pytest.mark.parametrize("edge", EDGES)
def test_the_written_setup_stores_before_and_misses_after(trials, point, edge):
    value = point[2][edge]
    early, late = trials[edge, value, SHIFT], trials[edge, value, -SHIFT]
    assert early.works, early
    assert not late.works, late


@pytest.mark.spice
@pytest.mark.parametrize("edge", EDGES)
def test_a_swapped_sign_fails_the_check(trials, point, edge):
    value = point[2][edge]
    assert holds(trials, edge, value)
    assert not holds(trials, edge, -value)


@pytest.mark.spice
@pytest.mark.parametrize("edge", EDGES)
def test_a_swapped_edge_fails_the_check(trials, point, edge):
    written = point[2]
    assert abs(written["rise"] - written["fall"]) > 2 * SHIFT
    assert holds(trials, edge, written[edge])
    assert not holds(trials, edge, written[OTHER[edge]])


# MISSING OR GARBLED LIBRARY
SYNTHETIC = """library (synthetic) {
  time_unit : "1ns";
  cell (sg13g2_dfrbp_1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.02, 0.5");
          values ("0.1, 0.05", "0.3, 0.2");
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.02, 0.5");
          values ("0.12, 0.0", "0.3, 0.18");
        }
      }
    }
  }
}
"""


def test_the_synthetic_tables_read_in_seconds(tmp_path):
    (tmp_path / "synthetic.lib").write_text(SYNTHETIC)
    tables = setup_tables(tmp_path / "synthetic.lib")
    d_slews, clk_slews, values = tables["fall"]
    assert d_slews == clk_slews == pytest.approx((0.02e-9, 0.5e-9))
    assert values[1] == pytest.approx((0.3e-9, 0.18e-9))


@pytest.mark.parametrize("old, new, error, message", [
    ("cell (sg13g2_dfrbp_1)", "cell (sg13g2_dfrbp_2)", LookupError, "0 cells named"),
    ("setup_rising", "hold_rising", LookupError, "0 setup_rising groups"),
    ('related_pin : "CLK"', 'related_pin : "RESET_B"', LookupError, "0 setup_rising groups"),
    ("fall_constraint", "fall_transition", LookupError, "0 fall_constraint tables"),
    ('values ("0.1, 0.05", "0.3, 0.2")', 'values ("0.1, 0.05")', LookupError, "does not fill"),
    ('"1ns"', '"1us"', LookupError, "time_unit"),
    ('"0.3, 0.2"', '"0.3, 0.2x"', reader.LibertyError, "not a list of numbers"),
    ("    }\n  }\n}\n", "    }\n  }\n", reader.LibertyError, "never closed"),
])
def test_a_missing_or_garbled_library_raises(tmp_path, old, new, error, message):
    assert SYNTHETIC.count(old) == 1
    (tmp_path / "broken.lib").write_text(SYNTHETIC.replace(old, new))
    with pytest.raises(error, match=message):
        setup_tables(tmp_path / "broken.lib")


# FAILED RUNS
SLEW = 20e-12


# Q rises, so a measure waiting for a fall never crosses and leaves no line.
@pytest.mark.spice
def test_a_measure_that_never_crosses_raises():
    deck = setup_deck(long_offset(SLEW, SLEW, "rise"), SLEW, SLEW, "rise")
    deck, count = re.subn(r"(?m)^(meas tran clock_to_q .*) rise=1$", r"\1 fall=1", deck)
    assert count == 1
    with pytest.raises(SimulationError, match="0 lines for measure 'clock_to_q'"):
        trial_of(deck, "rise")


# With RESET_B held low the preparation cycle cannot load the 1 that the fall trial needs.
@pytest.mark.spice
def test_a_reset_never_released_raises():
    deck = setup_deck(long_offset(SLEW, SLEW, "fall"), SLEW, SLEW, "fall")
    deck, count = re.subn(r"(?m)^v_reset_b .*$", "v_reset_b RESET_B 0 dc 0", deck)
    assert count == 1
    with pytest.raises(SimulationError, match="before the trial ramps"):
        trial_of(deck, "fall")
