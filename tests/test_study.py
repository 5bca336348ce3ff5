"""Study table tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import study  # noqa: E402
import wire_loads  # noqa: E402

VALUES = "row,where,value,unit,netlist\npower,tt,12.5,mW,schematic\nbandwidth,tt,5.0,MHz,schematic\nbandwidth,ss,6.5,MHz,schematic\n"


def run_folder(tmp_path, name, text):
    folder = tmp_path / name / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text(text)
    return tmp_path / name


def test_margin_is_the_distance_from_the_nearer_bound():
    print("study: margins")
    assert study.margin(12.5, None, 20) == pytest.approx(7.5)
    assert study.margin(5.0, 3.5, 7) == pytest.approx(1.5)
    assert study.margin(6.5, 3.5, 7) == pytest.approx(0.5)
    assert study.margin(2.0, 3.5, 7) == pytest.approx(-1.5)
    assert study.margin(-40.0, None, -35) == pytest.approx(5.0)
    assert study.margin(None, 3.5, 7) is None
    with pytest.raises(study.StudyError):
        study.margin(1.0, None, None)


def test_values_are_read_by_row_and_corner(tmp_path):
    print("study: values.csv")
    found = study.values(run_folder(tmp_path, "base", VALUES.replace("tt,12.5", "tt cwire=3e-16,12.5")))
    assert found[("power", "tt")] == 12.5
    assert found[("bandwidth", "ss")] == 6.5


def test_garbled_or_missing_runs_fail(tmp_path):
    print("study: refused runs")
    with pytest.raises(study.StudyError):
        study.values(tmp_path / "nothing")
    with pytest.raises(study.StudyError):
        study.values(run_folder(tmp_path, "garbled", VALUES.replace("12.5", "twelve")))
    with pytest.raises(study.StudyError):
        study.values(run_folder(tmp_path, "empty", "row,where,value\n"))
    with pytest.raises(study.StudyError):
        study.values(run_folder(tmp_path, "columns", "name,corner\npower,tt\n"))


def test_wire_table_moves_margins_both_ways(tmp_path):
    print("study: wire-load table")
    rows = {"power": dict(minimum=None, maximum=20, unit="mW", corners=["tt"], stretch=False),
            "bandwidth": dict(minimum=3.5, maximum=7, unit="MHz", corners=None, stretch=False)}
    base = {("power", "tt"): 12.5, ("bandwidth", "tt"): 5.0, ("bandwidth", "ss"): 6.5}
    doubled = {("power", "tt"): 13.5, ("bandwidth", "tt"): 4.5, ("bandwidth", "ss"): 6.0}
    text, missing = wire_loads.table(rows, base, doubled)
    lines = text.splitlines()
    assert missing == []
    assert "| power | at most 20 mW | tt | 12.5 | 7.5 | 13.5 | 6.5 | -1 |" in lines
    assert "| bandwidth | 3.5 to 7 MHz | tt | 5 | 1.5 | 4.5 | 1 | -0.5 |" in lines
    assert "| bandwidth | 3.5 to 7 MHz | ss | 6.5 | 0.5 | 6 | 1 | 0.5 |" in lines
    _, missing = wire_loads.table(rows, base, {("power", "tt"): 13.5})
    assert missing == ["bandwidth at tt", "bandwidth at ss"]


def test_table_goes_between_the_markers(tmp_path):
    print("study: document markers")
    document = tmp_path / "doc.md"
    start = study.START.format(tool="tools/wire_loads.py")
    document.write_text(f"# Title\n\nProse.\n\n{start}\nold\n{study.END}\n\nAfter.\n")
    study.replace_table(document, "tools/wire_loads.py", "| a |\n|---|")
    text = document.read_text()
    assert "old" not in text and "| a |" in text and text.endswith("After.\n")
    document.write_text("# Title\n")
    with pytest.raises(study.StudyError):
        study.replace_table(document, "tools/wire_loads.py", "| a |")
