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


def bench_log(tmp_path, run, bench, corner, text):
    folder = tmp_path / run / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return tmp_path / run


QUADRATURE_LOG = "quadrature: seed 1\nseed1_ps = 4.1\nerror_ps = 5.7\nspacing_sigma_ps = 2.83\ncpu_s = 400\n"
PUMP_LOG = ("pump: seed 16\nstatic_error_ps = 38.5\ntrim_slope_least_ps = 0.066\ntrim_slope_most_ps = 115.9\n"
            "icp_sigma_pct = 50.9\n")
SEEDED_ROWS = {
    "quadrature_error": dict(minimum=None, maximum=4, unit="ps", corners=None, stretch=False, figure="quadrature.error_ps"),
    "static_phase_error": dict(minimum=None, maximum=20, unit="ps", corners=None, stretch=False, figure="pump.static_error_ps"),
    "trim_slope_least": dict(minimum=8, maximum=None, unit="ps", corners=None, stretch=False, figure="pump.trim_slope_least_ps"),
    "trim_slope_most": dict(minimum=None, maximum=12, unit="ps", corners=None, stretch=False, figure="pump.trim_slope_most_ps"),
    "bandwidth": dict(minimum=3.5, maximum=7, unit="MHz", corners=None, stretch=False, figure="model.bandwidth_mhz")}


def test_logged_figures_are_read_by_corner(tmp_path):
    print("study: figures from each corner's log, a stopped corner giving none")
    bench_log(tmp_path, "run", "quadrature", "tt_wire", QUADRATURE_LOG)
    bench_log(tmp_path, "run", "quadrature", "ss_wire", QUADRATURE_LOG.replace("5.7", "4.4"))
    bench_log(tmp_path, "run", "quadrature", "ff_wire", "quadrature: failed: Timestep too small\n")
    found = study.logged_figures(tmp_path / "run", "quadrature", {"error_ps", "spacing_sigma_ps"})
    assert found == {("error_ps", "tt"): 5.7, ("spacing_sigma_ps", "tt"): 2.83, ("error_ps", "ss"): 4.4,
                     ("spacing_sigma_ps", "ss"): 2.83}


def test_garbled_or_missing_logs_fail(tmp_path):
    print("study: refused logs")
    with pytest.raises(study.StudyError, match="did not run"):
        study.logged_figures(tmp_path / "nothing", "quadrature", {"error_ps"})
    bench_log(tmp_path, "garbled", "quadrature", "tt", "error_ps = five\n")
    with pytest.raises(study.StudyError, match="reads 'five'"):
        study.logged_figures(tmp_path / "garbled", "quadrature", {"error_ps"})
    bench_log(tmp_path, "nan", "quadrature", "tt", "error_ps = nan\n")
    with pytest.raises(study.StudyError, match="not finite"):
        study.logged_figures(tmp_path / "nan", "quadrature", {"error_ps"})
    bench_log(tmp_path, "twice", "quadrature", "tt", "error_ps = 5.7\nerror_ps = 4.4\n")
    with pytest.raises(study.StudyError, match="printed as 5.7 and as 4.4"):
        study.logged_figures(tmp_path / "twice", "quadrature", {"error_ps"})
    bench_log(tmp_path, "corners", "quadrature", "tt", QUADRATURE_LOG)
    bench_log(tmp_path, "corners", "quadrature", "tt_wire", QUADRATURE_LOG)
    with pytest.raises(study.StudyError, match="second run"):
        study.logged_figures(tmp_path / "corners", "quadrature", {"error_ps"})


def test_seeded_rows_take_their_own_row_or_the_budget():
    print("study: seeded rows")
    seeded = wire_loads.seeded_rows(SEEDED_ROWS)
    assert list(seeded) == ["quadrature_error", "spacing_sigma_ps (budget)", "static_phase_error", "trim_slope_least",
                            "trim_slope_most", "icp_sigma_pct (budget)"]
    assert seeded["spacing_sigma_ps (budget)"]["maximum"] == 1.1
    assert seeded["icp_sigma_pct (budget)"]["maximum"] == 3.5
    own = dict(minimum=None, maximum=3.5, unit="%", corners=None, stretch=False, figure="pump.icp_sigma_pct")
    assert "icp_sigma" in wire_loads.seeded_rows({**SEEDED_ROWS, "icp_sigma": own})
    without = {name: row for name, row in SEEDED_ROWS.items() if name != "static_phase_error"}
    with pytest.raises(study.StudyError, match="pump.static_error_ps has neither"):
        wire_loads.seeded_rows(without)


def test_seeded_rows_stand_at_every_corner(tmp_path):
    print("study: seeded rows from both loads, a stopped corner listed with no value")
    base = bench_log(tmp_path, "base", "quadrature", "tt", QUADRATURE_LOG)
    bench_log(tmp_path, "base", "quadrature", "ss", QUADRATURE_LOG.replace("5.7", "4.4"))
    bench_log(tmp_path, "base", "quadrature", "ff", QUADRATURE_LOG.replace("5.7", "8.3"))
    for corner in ("tt", "ss", "ff"):
        bench_log(tmp_path, "base", "pump", corner, PUMP_LOG if corner == "ss" else "pump: error: seed 2\n")
    benches = bench_log(tmp_path, "benches", "quadrature", "tt cwire=3e-16", "quadrature: failed at seed 4\n")
    bench_log(tmp_path, "benches", "quadrature", "ss cwire=3e-16", QUADRATURE_LOG.replace("5.7", "4.2"))
    bench_log(tmp_path, "benches", "quadrature", "ff cwire=3e-16", QUADRATURE_LOG.replace("5.7", "8.6"))
    for corner in ("tt", "ss", "ff"):
        bench_log(tmp_path, "benches", "pump", f"{corner} cwire=3e-16", PUMP_LOG.replace("38.5", "40.5"))
    block = tmp_path / "block" / "spec" / "pump_block"
    block.mkdir(parents=True)

    rows = wire_loads.seeded_rows(SEEDED_ROWS)
    before = wire_loads.seeded_values([base], rows)
    after = wire_loads.seeded_values([benches, tmp_path / "block"], rows)
    assert before[("quadrature_error", "ff")] == 8.3 and ("static_phase_error", "tt") not in before
    assert after[("static_phase_error", "tt")] == 40.5 and ("quadrature_error", "tt") not in after
    with pytest.raises(study.StudyError, match="no run of the quadrature bench"):
        wire_loads.seeded_values([tmp_path / "block"], rows)

    text, missing = wire_loads.table(rows, before, after)
    lines = text.splitlines()
    assert "| quadrature_error | at most 4 ps | tt | 5.7 | -1.7 | no value |  |  |" in lines
    assert "| quadrature_error | at most 4 ps | ss | 4.4 | -0.4 | 4.2 | -0.2 | 0.2 |" in lines
    assert "| static_phase_error | at most 20 ps | tt | no value |  | 40.5 | -20.5 |  |" in lines
    assert "| static_phase_error | at most 20 ps | ss | 38.5 | -18.5 | 40.5 | -20.5 | -2 |" in lines
    assert "| trim_slope_least | at least 8 ps | ss | 0.066 | -7.934 | 0.066 | -7.934 | 0 |" in lines
    assert "| spacing_sigma_ps (budget) | at most 1.1 ps | ff | 2.83 | -1.73 | 2.83 | -1.73 | 0 |" in lines
    assert missing == ["quadrature_error at tt", "spacing_sigma_ps (budget) at tt"]
