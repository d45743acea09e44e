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

# Points of D and CLK slews: on the kit's grid, where the written rise and fall values lie 52 ps
# apart (at a CLK slew of 516 ps they lie only 18 ps apart, too close for a swapped edge to show),
# and at the middle of a grid cell, where the table is read by bilinear interpolation.
POINTS = {"grid": (516e-12, 1263e-12), "between": (267.5e-12, 1885e-12)}
NEAR = 0.5e-12    # a named slew this near an index value is that value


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


def written_at(table, d_slew, clk_slew):
    """The table read as a timing tool reads it: bilinear between the grid points around the slews,
    each named slew taken as the index value it lies within NEAR of."""
    d_slews, clk_slews, values = table

    def interval(axis, value):
        value = next((point for point in axis if abs(point - value) <= NEAR), value)
        if not axis[0] <= value <= axis[-1]:
            raise LookupError(f"{value * 1e12:.4g} ps lies outside the index")
        k = min(max(i for i in range(len(axis)) if axis[i] <= value), len(axis) - 2)
        return k, (value - axis[k]) / (axis[k + 1] - axis[k])

    (i, u), (j, v) = interval(d_slews, d_slew), interval(clk_slews, clk_slew)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


@pytest.fixture(scope="module", params=sorted(POINTS))
def point(request):
    tables = setup_tables(LIBRARY)
    d_slew, clk_slew = POINTS[request.param]
    return d_slew, clk_slew, {edge: written_at(tables[edge], d_slew, clk_slew) for edge in EDGES}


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


def test_a_table_is_read_between_grid_points_as_a_timing_tool_reads_it():
    # corners that all differ, read off the grid in both axes and in the last interval of each
    table = ((10e-12, 20e-12, 40e-12), (100e-12, 200e-12, 400e-12),
             ((1.0, 2.0, 4.0), (3.0, 5.0, 8.0), (7.0, 11.0, 16.0)))
    assert written_at(table, 30e-12, 300e-12) == pytest.approx(0.25 * (5.0 + 8.0 + 11.0 + 16.0))
    assert written_at(table, 15e-12, 150e-12) == pytest.approx(0.25 * (1.0 + 2.0 + 3.0 + 5.0))
    assert written_at(table, 20.3e-12, 200e-12) == pytest.approx(5.0)
    with pytest.raises(LookupError, match="outside the index"):
        written_at(table, 50e-12, 200e-12)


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
