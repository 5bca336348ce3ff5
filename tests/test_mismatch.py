"""Seeded threshold mismatch tests"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mismatch  # noqa: E402

NETLIST = """* two levels
.subckt inverter in out vdd vss
Ndown out in vss vss nmos_rvt l=21n nfin=2 m=4
Nup out in vdd vdd pmos_rvt l=21n nfin=2
Cwire out vss {cwire}
.ends inverter
.subckt pair in out vdd vss
xfirst in middle vdd vss inverter
xsecond middle out vdd
+ vss inverter
.ends pair
"""


def test_every_instance_gets_its_own_copy():
    print("mismatch: two pairs, four inverters")
    lines, definitions, offsets = mismatch.mismatched(NETLIST, ["xa a b vdd vss pair", "xb b c vdd vss pair"], seed=3)
    assert lines == ["xa a b vdd vss pair__xa", "xb b c vdd vss pair__xb"]
    assert definitions.count(".subckt inverter__") == 4
    assert len(offsets) == 8
    assert len(set(offsets.values())) == 8
    assert "xa.xfirst.ndown" in offsets and "xb.xsecond.nup" in offsets
    assert "Cwire out vss {cwire}" in definitions


def test_collapsed_offset_is_the_mean_of_the_expanded_draws():
    print("mismatch: collapsed against expanded")
    _, collapsed, _ = mismatch.mismatched(NETLIST, ["xa a b vdd vss pair"], seed=5)
    _, expanded, offsets = mismatch.mismatched(NETLIST, ["xa a b vdd vss pair"], seed=5, expand=True)
    copies = [offsets[f"xa.xfirst.ndown_{index}"] for index in range(1, 5)]
    assert collapsed.count("m=4") == 2 and "m=" not in expanded
    assert expanded.count("Ndown_") == 8
    _, _, collapsed_offsets = mismatch.mismatched(NETLIST, ["xa a b vdd vss pair"], seed=5)
    assert collapsed_offsets["xa.xfirst.ndown"] == pytest.approx(np.mean(copies), abs=1e-12)
    assert collapsed_offsets["xa.xfirst.nup"] == pytest.approx(offsets["xa.xfirst.nup_1"], abs=1e-12)


def test_draws_repeat_and_differ_by_seed():
    print("mismatch: seeds")
    first = mismatch.mismatched(NETLIST, ["xa a b vdd vss pair"], seed=7)[2]
    again = mismatch.mismatched(NETLIST, ["xa a b vdd vss pair"], seed=7)[2]
    other = mismatch.mismatched(NETLIST, ["xa a b vdd vss pair"], seed=8)[2]
    assert first == again
    assert all(first[key] != other[key] for key in first)


def test_sigma_falls_with_the_root_of_the_copies():
    print("mismatch: sigma of one draw and of a mean of four")
    singles = np.concatenate([mismatch.draws(seed, "x.n", 1) for seed in range(4000)])
    fours = np.array([np.mean(mismatch.draws(seed, "x.n", 4)) for seed in range(4000)])
    assert np.std(singles) == pytest.approx(0.02, rel=0.05)
    assert np.std(fours) == pytest.approx(0.01, rel=0.05)
    assert abs(np.mean(singles)) < 0.002


def test_bad_inputs_fail():
    print("mismatch: refused inputs")
    with pytest.raises(mismatch.MismatchError):
        mismatch.mismatched(NETLIST, ["xa a b vdd vss nothing"], seed=1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.mismatched(NETLIST, ["xa a b vdd vss pair", "xa a b vdd vss pair"], seed=1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.mismatched(NETLIST.replace("m=4", "m=four"), ["xa a b vdd vss pair"], seed=1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.mismatched(NETLIST.replace(".ends pair", ""), ["xa a b vdd vss pair"], seed=1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.mismatched(NETLIST, ["Vx a 0 1"], seed=1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.mismatched(NETLIST, ["xa a b vdd vss pair"], seed=-1)


def test_offset_reaches_the_device(tmp_path):
    print("mismatch: a drawn offset moves the drain current in ngspice")
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    text = ".subckt one d g vss\nNone d g vss vss nmos_rvt l=21n nfin=2\n.ends one\n"
    currents = []
    for sigma in (0.0, 0.02):
        lines, definitions, offsets = mismatch.mismatched(text, ["xdut d g 0 one"], seed=11, sigma_v=sigma)
        deck = "\n".join(["* offset probe", f".include {pdk}/asap7/models/ngspice/7nm_TT.pm", definitions, *lines,
                          "Vd d 0 0.7", "Vg g 0 0.4", ".control", "op", "print -i(vd)", ".endc", ".end"])
        (tmp_path / "probe.sp").write_text(deck)
        (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
        result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
        found = [line for line in result.stdout.splitlines() if line.strip().startswith("-i(vd)")]
        assert found, result.stdout + result.stderr
        currents.append(float(found[-1].split("=")[1]))
    offset = list(offsets.values())[0]
    print(f"mismatch: offset {offset * 1e3:.2f} mV moves the current from {currents[0] * 1e6:.3f} to {currents[1] * 1e6:.3f} uA")
    assert abs(currents[1] / currents[0] - 1) > 0.02
    assert np.sign(currents[1] - currents[0]) == np.sign(offset)


def test_added_offsets_shift_one_device():
    print("mismatch: an added offset on one device, with no draws")
    _, definitions, offsets = mismatch.mismatched(NETLIST, ["xa a b vdd vss pair"], seed=0, sigma_v=0,
                                                  extra={"xa.xsecond.ndown": 0.02})
    assert offsets["xa.xsecond.ndown"] == pytest.approx(0.02)
    assert offsets["xa.xfirst.ndown"] == 0 and offsets["xa.xsecond.nup"] == 0
    assert "delvtrand=2.000000e-02" in definitions
    _, _, drawn = mismatch.mismatched(NETLIST, ["xa a b vdd vss pair"], seed=4)
    _, _, shifted = mismatch.mismatched(NETLIST, ["xa a b vdd vss pair"], seed=4, extra={"xa.xfirst.nup": -0.01})
    assert shifted["xa.xfirst.nup"] == pytest.approx(drawn["xa.xfirst.nup"] - 0.01)
    assert shifted["xa.xfirst.ndown"] == drawn["xa.xfirst.ndown"]


def test_added_offsets_must_name_a_device():
    print("mismatch: refused added offsets")
    with pytest.raises(mismatch.MismatchError, match="xa.xthird"):
        mismatch.mismatched(NETLIST, ["xa a b vdd vss pair"], seed=1, extra={"xa.xthird.ndown": 0.02})
    with pytest.raises(mismatch.MismatchError):
        mismatch.mismatched(NETLIST, ["xa a b vdd vss pair"], seed=1, extra={"xa.xfirst.ndown": float("nan")})
