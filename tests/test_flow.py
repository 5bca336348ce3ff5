"""Flow bench report readers on known answers"""

import json
from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).resolve().parent / "cases"
TIMING = (CASES / "flow_check_timing.log").read_text()
POWER = (CASES / "flow_check_power.log").read_text()
ROUTE = (CASES / "flow_route.log").read_text()
DRC = (CASES / "flow_drc.rpt").read_text()


def timing_sections():
    return flow.sections(TIMING, flow.TIMING_SECTIONS)


def test_sections_of_the_timing_report():
    print("sections: every marker pair of the timing report, tool lines before them left out")
    found = timing_sections()
    assert set(found) == set(flow.TIMING_SECTIONS)
    assert found["setup"] == "worst slack max 351.40"
    assert "OpenROAD" not in "".join(found.values())


@pytest.mark.parametrize("name", flow.TIMING_SECTIONS)
def test_a_missing_section_fails(name):
    text = TIMING.replace(f"flow-check: begin {name}\n", "").replace(f"flow-check: end {name}\n", "")
    with pytest.raises(flow.FlowError, match=name):
        flow.sections(text, flow.TIMING_SECTIONS)


def test_garbled_markers_fail():
    print("sections: an open, nested or repeated section must raise")
    for text in (TIMING.replace("flow-check: end hold\n", ""),
                 TIMING.replace("flow-check: end setup\n", "", 1),
                 TIMING + "flow-check: begin setup\nworst slack max 1.0\nflow-check: end setup\n",
                 TIMING.replace("flow-check: end clocks", "flow-check: end area", 1)):
        with pytest.raises(flow.FlowError):
            flow.sections(text, flow.TIMING_SECTIONS)


def test_worst_slacks_of_the_timing_report():
    found = timing_sections()
    assert flow.worst_slack(found["setup"], "max") == pytest.approx(351.40)
    assert flow.worst_slack(found["hold"], "min") == pytest.approx(18.09)
    assert flow.worst_slack("worst slack min -12.50", "min") == pytest.approx(-12.5)


@pytest.mark.parametrize("text", ["", "worst slack max", "worst slack max twelve", "worst slack max INF",
                                  "worst slack max 1.0\nworst slack max 2.0", "worst slack min 1.0"])
def test_a_garbled_or_missing_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "max")


def test_clock_periods_against_the_specification():
    print("clocks: 4000 and 1875 ps pass, a divided clock at the reference rate must raise")
    periods = flow.clock_periods(timing_sections()["clocks"])
    assert periods == {"reference_clock": 4000.0, "divided_clock": 1875.0}
    flow.check_clocks(periods, flow.TIMING_CLOCKS_PS)
    with pytest.raises(flow.FlowError, match="divided_clock"):
        flow.check_clocks({"reference_clock": 4000.0, "divided_clock": 4000.0}, flow.TIMING_CLOCKS_PS)
    with pytest.raises(flow.FlowError):
        flow.check_clocks({"reference_clock": 4000.0}, flow.TIMING_CLOCKS_PS)
    for text in ("", "clock divided_clock fast", "period of divided_clock 1875"):
        with pytest.raises(flow.FlowError):
            flow.clock_periods(text)


def test_crossings_of_the_timing_report():
    paths = flow.crossings(timing_sections()["crossings"])
    assert len(paths) == 3
    assert paths[0] == ("reference_clock", "divided_clock", "registers.fraction[1]$_DFFE_PN0P_/QN",
                        "modulator.ratio[0]$_DFF_PN0_/D", True, pytest.approx(1046.90))
    assert paths[2][4] is False and paths[2][5] == pytest.approx(-65.77)
    undeclared = flow.summarise_crossings(paths)
    assert undeclared == [("divided_clock", "reference_clock", "lock_detect.counter.divided_count[*]$_DFFE_PN0P_",
                           "lock_detect.counter.count[*]$_DFFE_PN0P_")]


@pytest.mark.parametrize("line", ["crossing reference_clock divided_clock a/QN b/D declared",
                                  "crossing reference_clock divided_clock a/QN b/D maybe 1.0",
                                  "crossing reference_clock divided_clock a/QN b/D declared slack",
                                  "path reference_clock divided_clock a/QN b/D declared 1.0"])
def test_a_garbled_crossing_fails(line):
    with pytest.raises(flow.FlowError):
        flow.crossings(line)


def test_total_power_of_the_power_report():
    found = flow.sections(POWER, flow.POWER_SECTIONS)
    assert flow.total_power(found["power"]) == pytest.approx(3.7442e-4)
    assert flow.clock_periods(found["clocks"]) == flow.POWER_CLOCKS_PS


def test_a_garbled_or_missing_power_total_fails():
    print("power: a missing total, a garbled one, or parts that do not add up must raise")
    power = flow.sections(POWER, flow.POWER_SECTIONS)["power"]
    for text in (power.replace("Total ", "Sum "), power.replace("3.7442e-04", "3.74x2e-04"),
                 power.replace("3.7442e-04", "7.4884e-04"), ""):
        with pytest.raises(flow.FlowError):
            flow.total_power(text)


def test_areas_of_the_report():
    cell, die, core = flow.areas(timing_sections()["area"])
    assert cell == pytest.approx(574)
    assert die == pytest.approx(40.717 ** 2)
    assert core == pytest.approx(36.612 * 36.45)


def test_garbled_areas_fail():
    area = timing_sections()["area"]
    for text in (area.replace("Design area", "Area"), area.replace("die 40.717", "die forty"),
                 area.replace("574 um^2", "5740 um^2"), ""):
        with pytest.raises(flow.FlowError):
            flow.areas(text)


def test_router_violations_take_the_last_count():
    print("router: 999, 117 and then 3 violations give 3")
    assert flow.router_violations(ROUTE) == 3
    assert flow.router_violations(ROUTE.replace("= 3.", "= 0.")) == 0


def test_an_unfinished_or_countless_routing_log_fails():
    with pytest.raises(flow.FlowError, match="end of detailed routing"):
        flow.router_violations(ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    countless = "\n".join(line for line in ROUTE.splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.router_violations(countless)


def test_drc_report_lists_its_violations():
    assert flow.drc_report_violations(DRC) == 3
    assert flow.drc_report_violations("") == 0


def test_antenna_violations_take_the_last_check():
    assert flow.antenna_violations(ROUTE) == (2, 4)
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(ROUTE.replace("[INFO ANT-0002]", "[INFO ANT-0099]"))


def test_layout_violations_must_agree(tmp_path):
    print("layout: the router's count must equal its report's list, and both files must be there")
    logs = tmp_path / "logs" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    reports = tmp_path / "reports" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(ROUTE)
    with pytest.raises(flow.FlowError, match="missing"):
        flow.layout_violations(tmp_path)
    (reports / "5_route_drc.rpt").write_text(DRC)
    assert flow.layout_violations(tmp_path) == (3, 2, 4)
    (reports / "5_route_drc.rpt").write_text("")
    with pytest.raises(flow.FlowError, match="lists 0"):
        flow.layout_violations(tmp_path)


def test_worst_slack_over_corners_in_both_orders():
    print("corners: -5 ps at one corner and +20 at the other give -5, in either order")
    assert flow.worst_over_corners({"slow": -5.0, "fast": 20.0}) == (-5.0, "slow")
    assert flow.worst_over_corners({"fast": 20.0, "slow": -5.0}) == (-5.0, "slow")
    assert flow.worst_over_corners({"slow": 30.0, "fast": 12.5}) == (12.5, "fast")
    assert flow.worst_over_corners({"fast": 12.5, "slow": 30.0}) == (12.5, "fast")
    with pytest.raises(flow.FlowError):
        flow.worst_over_corners({})


def test_record_round_trip(tmp_path):
    path = tmp_path / "logic_power.json"
    flow.write_record(path, 0.37442, 1657.9, 574.0)
    power, record = flow.read_record(path)
    assert power == pytest.approx(0.3744)
    assert flow.GENERATOR in record["generated"]
    assert record["area_um2"] == pytest.approx(1657.9)


def test_a_missing_or_garbled_record_fails(tmp_path):
    print("record: a missing file, bad JSON, no generator or no positive power must raise")
    path = tmp_path / "logic_power.json"
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_record(path)
    flow.write_record(path, 0.37442, 1657.9, 574.0)
    good = json.loads(path.read_text())
    for text in ("{", "[]", json.dumps({**good, "generated": "by hand"}), json.dumps({**good, "power_mw": -0.4}),
                 json.dumps({**good, "power_mw": "0.4"}), json.dumps({**good, "power_mw": True}),
                 json.dumps({key: value for key, value in good.items() if key != "activity"})):
        path.write_text(text)
        with pytest.raises(flow.FlowError):
            flow.read_record(path)


def test_difference_from_the_record_in_both_orders():
    assert flow.difference_pct(0.5, 0.4) == pytest.approx(25.0)
    assert flow.difference_pct(0.4, 0.5) == pytest.approx(20.0)
    assert flow.difference_pct(0.4, 0.4) == 0.0
