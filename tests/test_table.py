from pathlib import Path

import pytest

from kedbiasref.table import TableError, table

CASES = Path(__file__).resolve().parent / "cases"


def test_min_typ_max_over_corners():
    lines = table(CASES / "table_values.csv", CASES / "table_config.toml").splitlines()
    assert lines[2].split(" | ")[2:6] == ["0.67", "0.67", "0.9", "at most 1.5"]
    assert lines[2].endswith("| core extracted |")


def test_two_typical_points_give_a_range():
    lines = table(CASES / "table_values.csv", CASES / "table_config.toml").splitlines()
    assert lines[3].split(" | ")[2:5] == ["0.02", "0.02 to 3.1", "5.2"]


def test_conditions_name_the_range_of_the_ripple_row():
    lines = table(CASES / "table_values.csv", CASES / "table_config.toml").splitlines()
    assert lines[4].split(" | ")[:2] == ["| supply_ripple", "Output change per volt of 100 kHz supply ripple, low range, stretch goal"]
    assert lines[4].split(" | ")[5] == "at most 1 (stretch)"


def test_missing_values_fail():
    with pytest.raises(TableError, match="cannot read"):
        table(CASES / "no_such_values.csv", CASES / "table_config.toml")


def test_garbled_value_fails():
    with pytest.raises(TableError, match="drift at slow vdd=3.3 is not a number"):
        table(CASES / "table_garbled.csv", CASES / "table_config.toml")
