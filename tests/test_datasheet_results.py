"""Datasheet results table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import datasheet_results as results  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BANDWIDTH = {"name": "bandwidth", "figure": "model.bandwidth_mhz", "min": 3.5, "max": 7, "unit": "MHz"}
JITTER = {"name": "jitter_integer", "figure": "model.jitter_ps", "max": 4, "unit": "ps"}
TUNING = {"name": "tuning_low", "figure": "vco.fmin_ghz", "max": 3.2, "unit": "GHz"}


def test_margin_takes_the_nearer_limit():
    assert results.margin(BANDWIDTH, 6.9) == pytest.approx(0.1)
    assert results.margin(BANDWIDTH, 3.6) == pytest.approx(0.1)
    assert results.margin(BANDWIDTH, 5.0) == pytest.approx(1.5)
    assert results.margin(JITTER, 5.22) == pytest.approx(-1.22)
    assert results.margin(TUNING, 1.828) == pytest.approx(1.372)


def test_table_gives_each_corner_and_the_worst_margin():
    values = results.read_values(CASES / "datasheet_values.csv")
    lines = results.table([BANDWIDTH, JITTER, TUNING], values, own=set()).splitlines()
    assert lines[2].startswith("| bandwidth | 3.5 to 7 MHz | 5.37 | 6.9 | 3.6 | 0.1 |")
    assert "| 5.22 |  |  | −1.22 (unmet) |" in lines[3]
    assert lines[4].startswith("| tuning_low | at most 3.2 GHz | 1.828 | 3.3 |  | −0.1 (unmet) |")


def test_worst_margin_does_not_follow_the_corner_order():
    low_first = {("bandwidth", "tt"): 3.6, ("bandwidth", "ss"): 5.0}
    low_last = {("bandwidth", "tt"): 5.0, ("bandwidth", "ss"): 3.6}
    for values in (low_first, low_last):
        assert "| 0.1 |" in results.table([BANDWIDTH], values, own=set())


def test_a_row_with_no_value_reads_not_measured():
    assert "not measured" in results.table([JITTER], {("bandwidth", "tt"): 5.0}, own=set())


def test_garbled_and_missing_values_fail(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value\nbandwidth,tt,fast\n")
    with pytest.raises(results.ResultsError):
        results.read_values(garbled)
    headless = tmp_path / "headless.csv"
    headless.write_text("bandwidth,tt,5\n")
    with pytest.raises(results.ResultsError):
        results.read_values(headless)
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value\n")
    with pytest.raises(results.ResultsError):
        results.read_values(empty)
    with pytest.raises(OSError):
        results.read_values(tmp_path / "absent.csv")


def test_rows_come_from_the_configuration_and_its_limits():
    rows = results.read_rows(results.ROOT / "signoff" / "alcmash.toml")
    names = [row["name"] for row in rows]
    assert "bandwidth" in names and "ring_start" in names
