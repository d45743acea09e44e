from pathlib import Path

import pytest

from utsens.kit import KitError, KitLibrary
from utsens.liberty import reader
from utsens.liberty.header import read_header, unit_value
from utsens.liberty.reader import LibertyError

CASES = Path(__file__).parent / "cases"


# UNITS

def test_unit_values():
    assert unit_value("1ns", "s") == 1e-9
    assert unit_value("1ps", "s") == 1e-12
    assert unit_value("1pf", "f") == 1e-12
    assert unit_value("1ff", "f") == 1e-15
    assert unit_value("1V", "V") == 1.0
    assert unit_value("1mV", "V") == 1e-3
    for text, base in (("1ns", "f"), ("1xs", "s"), ("ns", "s"), ("", "s")):
        with pytest.raises(LibertyError):
            unit_value(text, base)


# HEADER

def test_header_without_time_unit(tmp_path):
    text = (CASES / "liberty_default_max.lib").read_text()
    assert '  time_unit : "1ns";\n' in text
    path = tmp_path / "no_time_unit.lib"
    path.write_text(text.replace('  time_unit : "1ns";\n', ""))
    with pytest.raises(LibertyError, match="no time_unit"):
        read_header(reader.read(path))
    with pytest.raises(KitError, match="no time_unit"):
        KitLibrary.read(path)


def test_header_with_threshold_past_100(tmp_path):
    text = (CASES / "liberty_default_max.lib").read_text()
    path = tmp_path / "threshold.lib"
    path.write_text(text.replace("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 100.1;"))
    with pytest.raises(LibertyError, match="not a percentage"):
        read_header(reader.read(path))
    path.write_text(text.replace("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 100;"))
    assert read_header(reader.read(path)).slew_upper_rise == 100.0
