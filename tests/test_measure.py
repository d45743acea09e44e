import pickle
from pathlib import Path

import pytest

from utsens.spice.measure import MeasureError, RunError, parse_measures

CASES = Path(__file__).parent / "cases"


def output(name: str) -> list[str]:
    return (CASES / name).read_text().split("\n")[:-1]


def run_error(lines, names):
    with pytest.raises(RunError) as caught:
        parse_measures(lines, names, "abc")
    assert type(caught.value) is RunError
    assert caught.value.deck_hash == "abc"
    return str(caught.value)


# GOOD OUTPUT
def test_good_lines_parse():
    values = parse_measures(output("spice_meas_good.out"), ["tpd", "tf"])
    assert values == {"tpd": 1.732511e-10, "tf": 1.899258e-10}


def test_names_keep_caller_order_and_case():
    values = parse_measures(output("spice_meas_good.out"), ["TF", "tpd"])
    assert list(values) == ["TF", "tpd"]
    assert values["TF"] == 1.899258e-10


def test_largest_finite_value_passes():
    lines = output("spice_meas_good.out")
    lines[-1] = "tf = 1.7976931348623157e308"
    assert parse_measures(lines, ["tpd", "tf"])["tf"] == 1.7976931348623157e308


# FAILED MEASURES
def test_no_crossing_is_measure_error():
    with pytest.raises(MeasureError) as caught:
        parse_measures(output("spice_meas_no_crossing.out"), ["tpd"], "abc")
    assert "tpd" in str(caught.value)
    assert caught.value.deck_hash == "abc"


def test_batch_no_crossing_is_measure_error():
    with pytest.raises(MeasureError) as caught:
        parse_measures(output("spice_meas_batch_no_crossing.out"), ["tpd", "tf", "tr"])
    assert "tr" in str(caught.value)
    # the measures that did cross stay with the error, under the names asked for
    assert set(caught.value.found) == {"tpd", "tf"} and "tr" not in caught.value.found


def test_missing_vector_is_run_error():
    run_error(output("spice_meas_no_vector.out"), ["tpd"])


def test_crossing_cause_without_failure_is_run_error():
    lines = output("spice_meas_good.out") + ["out of interval"]
    run_error(lines, ["tpd", "tf"])


def test_failure_of_unasked_measure_is_run_error():
    lines = output("spice_meas_no_crossing.out")
    run_error(lines, ["tdelay"])


def test_error_line_beats_measure_error():
    lines = output("spice_meas_no_crossing.out") + ["Error: no such device or model name c9"]
    assert "c9" in run_error(lines, ["tpd"])


# ERROR AND UNKNOWN LINES
@pytest.mark.parametrize("line", [
    "Error: no such device or model name c9",
    "doAnalyses: TRAN:  Timestep too small; time = 2.875e-31, timestep = 1.25e-42",
    "tran simulation(s) aborted",
    "Warning: singular matrix",
])
def test_ngspice_error_line_is_run_error(line):
    assert line in run_error(output("spice_meas_good.out") + [line], ["tpd", "tf"])


def test_unparsed_line_is_run_error():
    lines = output("spice_meas_good.out")
    lines.insert(3, "something ngspice never prints")
    assert "something ngspice never prints" in run_error(lines, ["tpd", "tf"])


def test_table_row_outside_table_is_run_error():
    lines = output("spice_meas_good.out") + ["y                                          1.2"]
    run_error(lines, ["tpd", "tf"])


def test_unasked_measure_is_run_error():
    run_error(output("spice_meas_good.out"), ["tpd"])


# MISSING, REPEATED AND NON-FINITE VALUES
def test_missing_name_is_run_error():
    assert "tr" in run_error(output("spice_meas_good.out"), ["tpd", "tf", "tr"])


def test_empty_output_is_run_error():
    run_error([], ["tpd"])


def test_duplicated_name_is_run_error():
    lines = output("spice_meas_good.out")
    run_error(lines + [lines[-1]], ["tpd", "tf"])


def test_repeated_request_is_run_error():
    run_error(output("spice_meas_good.out"), ["tpd", "tf", "TPD"])


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "1.8e308"])
def test_non_finite_value_is_run_error(value):
    lines = output("spice_meas_good.out")
    lines[-1] = f"tf                  =  {value} targ=  4.283912e-10 trig=  2.384654e-10"
    run_error(lines, ["tpd", "tf"])


@pytest.mark.parametrize("text", ["1.899258e-10x", "1.899258e-10 targ=  4.28e-10 trig=  junk"])
def test_garbled_value_is_run_error(text):
    lines = output("spice_meas_good.out")
    lines[-1] = f"tf = {text}"
    run_error(lines, ["tpd", "tf"])


# ERROR OBJECTS
def test_errors_keep_deck_hash_across_processes():
    for kind in (RunError, MeasureError):
        error = pickle.loads(pickle.dumps(kind("no crossing", "f00d")))
        assert type(error) is kind
        assert error.deck_hash == "f00d"
        assert "f00d" in str(error)
    assert pickle.loads(pickle.dumps(MeasureError("no crossing", "f00d", {"start": 1.2}))).found == {"start": 1.2}


# OPERATING POINT AIDS
def test_completed_gmin_stepping_is_benign():
    lines = ["Note: Starting dynamic gmin stepping", "Trying gmin =   1.0000E-03 ",
             "Note: One successful gmin step", "Note: Dynamic gmin stepping completed"]
    values = parse_measures(lines + output("spice_meas_good.out"), ["tpd", "tf"])
    assert values == {"tpd": 1.732511e-10, "tf": 1.899258e-10}


def test_failed_gmin_stepping_is_run_error():
    lines = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed"]
    assert "gmin" in run_error(lines + output("spice_meas_good.out"), ["tpd", "tf"])
