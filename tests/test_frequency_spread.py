"""Starving current spread measurement"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import frequency_spread as spread_tool  # noqa: E402

RUN = "\n".join([
    "Circuit: * frequency spread operating point",
    "i(vdown) = -6.50000e-04",
    "i(vup) = 6.40000e-04",
    "i(vicp) = 4.00000e-06",
    "i(vdd) = -1.20000e-03",
    "v(nbias) = 4.10000e-01",
    "v(pbias) = 4.30000e-01",
    "v(icp_ref) = 4.00000e-01",
    "v(vpreset) = 3.50000e-01",
])

STAGE = "\n".join([
    "* Ring stage",
    ".subckt ring_stage inp inn outp outn band3 band2 band1 band0 nstarve pstarve vdd vss",
    "Nstarve_down bottom nstarve vss vss nmos_lvt l=21n nfin=4 m=52 $ reason",
    "Nstarve_up top pstarve vdd vdd pmos_lvt l=21n nfin=4 m=52 $ reason",
    "Ndrive_pdown outp inp bottom vss nmos_slvt l=21n nfin=4 m=50",
    ".ends ring_stage",
])


def test_values_reads_every_figure():
    print("reading a run's figures")
    found = spread_tool.values(RUN)
    assert found["i(vdown)"] == pytest.approx(-6.5e-4)
    assert found["i(vup)"] == pytest.approx(6.4e-4)
    assert found["v(vpreset)"] == pytest.approx(0.35)


def test_values_refuses_a_missing_figure():
    print("dropping the up current")
    with pytest.raises(spread_tool.SpreadError):
        spread_tool.values(RUN.replace("i(vup) = 6.40000e-04", ""))


def test_values_refuses_a_garbled_or_repeated_figure():
    print("garbling and repeating a figure")
    with pytest.raises(spread_tool.SpreadError):
        spread_tool.values(RUN.replace("4.10000e-01", "4.1x"))
    with pytest.raises(spread_tool.SpreadError):
        spread_tool.values(RUN + "\nv(nbias) = 4.10000e-01")
    with pytest.raises(spread_tool.SpreadError):
        spread_tool.values(RUN.replace("4.10000e-01", "nan"))


def test_change_has_its_sign_and_size():
    print("changes from a nominal level")
    assert spread_tool.change_pct(110.0, 100.0) == pytest.approx(10.0)
    assert spread_tool.change_pct(50.0, 100.0) == pytest.approx(-50.0)
    with pytest.raises(spread_tool.SpreadError):
        spread_tool.change_pct(1.0, 0.0)


def test_spread_has_a_known_sigma():
    print("sigma of four known levels")
    sigma, worst, index = spread_tool.spread(100.0, [98.0, 102.0, 98.0, 102.0])
    assert sigma == pytest.approx(2.3094, rel=1e-4)
    assert abs(worst) == pytest.approx(2.0)


def test_spread_picks_the_worst_in_both_orders():
    print("worst of a large drop and a smaller rise, both orders")
    sigma, worst, index = spread_tool.spread(100.0, [90.0, 105.0, 101.0])
    assert (worst, index) == (pytest.approx(-10.0), 0)
    sigma, worst, index = spread_tool.spread(100.0, [101.0, 105.0, 90.0])
    assert (worst, index) == (pytest.approx(-10.0), 2)
    sigma, worst, index = spread_tool.spread(100.0, [95.0, 112.0])
    assert (worst, index) == (pytest.approx(12.0), 1)


def test_spread_refuses_too_few_seeds():
    print("one seed only")
    with pytest.raises(spread_tool.SpreadError):
        spread_tool.spread(100.0, [99.0])


def test_stage_tails_copy_the_starving_devices():
    print("copying the stage's starving devices")
    down, up = spread_tool.stage_tails(STAGE)
    assert down == "Ntail_down tail_down nstarve 0 0 nmos_lvt l=21n nfin=4 m=52"
    assert up == "Ntail_up tail_up pstarve vdd_copy vdd_copy pmos_lvt l=21n nfin=4 m=52"


def test_stage_tails_refuse_a_missing_device():
    print("dropping the up starving device")
    with pytest.raises(spread_tool.SpreadError):
        spread_tool.stage_tails(STAGE.replace("Nstarve_up", "Nother_up"))


def test_contribution_divides_by_the_root_of_the_copies():
    print("one device's sigma from its change")
    assert spread_tool.contribution(-20.0, 16) == pytest.approx(5.0)
    assert spread_tool.contribution(12.0, 1) == pytest.approx(12.0)
    with pytest.raises(spread_tool.SpreadError):
        spread_tool.contribution(1.0, 0)


CELLS = "\n".join([
    "* Bias and converter",
    ".subckt bias vdd vss en pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 nbias pbias icp_ref vpreset",
    "Ncore_p1 ncore pcore vdd vdd pmos_lvt l=42n nfin=1 m=64 $ reason",
    "Nicp_ref icp_ref icp_ref vdd vdd pmos_rvt l=42n nfin=1 m=8 $ reason",
    "Rref sense_ref vss 7k",
    ".ends bias",
    ".subckt ring_vi vctrl nbias nstarve pstarve vdd vss",
    "Nfixed sum nbias vss vss nmos_rvt l=21n nfin=1 m=128",
    ".ends ring_vi",
])


def test_devices_lists_every_transistor_with_its_copies():
    print("listing the devices of both cells")
    found = spread_tool.devices(CELLS)
    assert found == {"xbias.ncore_p1": 64, "xbias.nicp_ref": 8, "xconv.nfixed": 128}


def test_devices_refuse_a_missing_cell():
    print("dropping the converter")
    with pytest.raises(spread_tool.SpreadError):
        spread_tool.devices(CELLS.split(".subckt ring_vi")[0])


def test_reference_copy_keeps_the_diode_size():
    print("copying the icp_ref diode")
    assert spread_tool.reference_copy(CELLS) == "Nicp_copy icp_copy icp_ref vdd_copy vdd_copy pmos_rvt l=42n nfin=1 m=8"
    with pytest.raises(spread_tool.SpreadError):
        spread_tool.reference_copy(CELLS.replace("Nicp_ref", "Nother"))


def test_reference_copy_keeps_the_source_resistor():
    print("copying a degenerated icp_ref diode")
    degenerated = CELLS.replace("Nicp_ref icp_ref icp_ref vdd vdd", "Nicp_ref icp_ref icp_ref icp_ref_source vdd")
    degenerated = degenerated.replace("Rref sense_ref vss 7k", "Rref sense_ref vss 7k\nRicp_ref vdd icp_ref_source {6.25k*res_scale}")
    assert spread_tool.reference_copy(degenerated).splitlines() == [
        "Nicp_copy icp_copy icp_ref copy_source vdd_copy pmos_rvt l=42n nfin=1 m=8",
        "Rcopy_source vdd_copy copy_source {6.25k*res_scale}"]
    with pytest.raises(spread_tool.SpreadError):
        spread_tool.reference_copy(degenerated.replace("Ricp_ref vdd icp_ref_source", "Ricp_ref vss icp_ref_source"))
