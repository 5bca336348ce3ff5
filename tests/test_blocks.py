"""Block measurements on signals with known answers"""

import math
import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import blocks

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import loop_case  # noqa: E402

FILTER = dict(r1=4.3e3, c1=78e-12, c2=2e-12, r3=4.3e3, c3=0.92e-12)


def square(edges, stop, width, step=1e-12, rise=10e-12, high=0.7):
    """Pulses that rise linearly over `rise` at each edge and fall `width` later."""
    time = np.arange(0, stop, step)
    level = np.zeros_like(time)
    for edge in edges:
        rising = np.clip((time - edge) / rise + 0.5, 0, 1)
        falling = np.clip((edge + width - time) / rise + 0.5, 0, 1)
        level = np.maximum(level, np.minimum(rising, falling))
    return time, level * high


def test_crossings_find_rising_and_falling_midpoints():
    print("crossings: pulses at 1, 3 and 5 ns, 0.5 ns wide")
    edges = [1e-9, 3e-9, 5e-9]
    time, voltage = square(edges, 7e-9, 0.5e-9)
    assert blocks.crossings(time, voltage, 0.35) == pytest.approx(edges, abs=0.1e-12)
    assert blocks.crossings(time, voltage, 0.35, rising=False) == pytest.approx(np.add(edges, 0.5e-9), abs=0.1e-12)


def test_crossings_refuse_garbled_waves():
    time = np.arange(5.0)
    for bad_time, bad_voltage in [(time, np.arange(4.0)), (time, [0, 1, np.nan, 1, 0]), (time[::-1], time), ([0.0], [1.0])]:
        with pytest.raises(blocks.BlockError):
            blocks.crossings(bad_time, bad_voltage, 0.5)


def test_ring_frequency_of_a_sine():
    print("ring frequency: a 4.2 GHz sine")
    time = np.arange(0, 3e-9, 2e-12)
    voltage = 0.35 + 0.3 * np.sin(2 * np.pi * 4.2e9 * time)
    assert blocks.ring_frequency(time, voltage, 0.35, 0.5e-9) == pytest.approx(4.2e9, rel=1e-4)


def test_ring_frequency_spans_whole_pairs_of_alternating_periods():
    print("ring frequency: periods alternate 240 and 260 ps")
    edges = np.cumsum([100e-12] + [240e-12, 260e-12] * 5 + [240e-12])
    time, voltage = square(edges, edges[-1] + 150e-12, 100e-12)
    assert blocks.ring_frequency(time, voltage, 0.35, 0) == pytest.approx(1 / 250e-12, rel=1e-4)


def test_ring_frequency_refuses_a_stopped_ring():
    time = np.arange(0, 3e-9, 2e-12)
    with pytest.raises(blocks.BlockError, match="does not oscillate"):
        blocks.ring_frequency(time, np.full_like(time, 0.7), 0.35, 0.5e-9)
    slow = 0.35 + 0.3 * np.sin(2 * np.pi * 1.2e9 * time)
    with pytest.raises(blocks.BlockError, match="does not oscillate"):
        blocks.ring_frequency(time, slow, 0.35, 0.5e-9)


def test_paired_delays_take_the_latest_input_before_each_output():
    print("delay pairing: outputs 25 ps after every sixteenth input")
    period = 250e-12
    inputs = np.arange(64) * period
    outputs = inputs[[5, 21, 37]] + 25e-12
    assert blocks.paired_delays(inputs, outputs, period) == pytest.approx([25e-12] * 3)


def test_paired_delays_refuse_ambiguous_or_missing_edges():
    period = 250e-12
    inputs = np.arange(10) * period
    with pytest.raises(blocks.BlockError):
        blocks.paired_delays(inputs, [-1e-12], period)
    with pytest.raises(blocks.BlockError):
        blocks.paired_delays([0.0, 1e-9], [0.6e-9], period)
    with pytest.raises(blocks.BlockError):
        blocks.paired_delays([], [1e-9], period)
    with pytest.raises(blocks.BlockError):
        blocks.paired_delays(inputs, [], period)


def test_counts_between_output_edges():
    inputs = np.arange(100) * 1.0
    outputs = np.array([3.5, 19.5, 28.5])
    assert blocks.counts_between(outputs, inputs).tolist() == [16, 9]
    with pytest.raises(blocks.BlockError):
        blocks.counts_between([3.5], inputs)


@pytest.mark.parametrize("up_first", [True, False])
def test_overlap_from_the_later_rise_to_the_earlier_fall(up_first):
    print(f"overlap: {'up' if up_first else 'dn'} rises 10 ps before the other and falls 10 ps before it")
    first, second = square([1e-9], 2e-9, 50e-12), square([1.01e-9], 2e-9, 50e-12)
    time = first[0]
    up, dn = (first[1], second[1]) if up_first else (second[1], first[1])
    assert blocks.overlap_width(time, up, dn, 0.35) == pytest.approx(40e-12, abs=0.1e-12)


def test_overlap_reads_the_pulse_after_the_given_time():
    time, up = square([1e-9, 3e-9], 4e-9, 60e-12)
    _, dn = square([1e-9, 3.02e-9], 4e-9, 60e-12)
    assert blocks.overlap_width(time, up, dn, 0.35) == pytest.approx(60e-12, abs=0.1e-12)
    assert blocks.overlap_width(time, up, dn, 0.35, after=2e-9) == pytest.approx(40e-12, abs=0.1e-12)


def test_overlap_refuses_pulses_that_never_meet_or_never_fall():
    time, up = square([1e-9], 3e-9, 50e-12)
    _, dn = square([2e-9], 3e-9, 50e-12)
    with pytest.raises(blocks.BlockError, match="never high together"):
        blocks.overlap_width(time, up, dn, 0.35)
    _, stuck = square([1e-9], 3e-9, 5e-9)
    with pytest.raises(blocks.BlockError, match="never fall"):
        blocks.overlap_width(time, stuck, stuck, 0.35)


def test_window_count_is_whole_cycles():
    assert blocks.window_count(4e9, 16, 256) == 256
    assert blocks.window_count(4e9 * 256.9 / 256, 16, 256) == 256
    assert blocks.window_count(4e9 * 257 / 256 * (1 + 1e-12), 16, 256) == 257
    for bad in (0.0, -4e9, math.nan, math.inf):
        with pytest.raises(blocks.BlockError):
            blocks.window_count(bad, 16, 256)


def test_lock_point_on_a_known_cubic():
    print("lock point: f = 4 GHz + 3.6 GHz/V (v - 0.35) + 2 GHz/V^2 (v - 0.35)^2")
    voltages = np.linspace(0.15, 0.55, 5)

    def curve(v):
        return 4e9 + 3.6e9 * (v - 0.35) + 2e9 * (v - 0.35) ** 2

    lock, kappa = blocks.lock_point(voltages, curve(voltages), 0.7, curve(0.4))
    assert lock == pytest.approx(0.4, abs=1e-4)
    assert kappa == pytest.approx((3.6e9 + 4e9 * 0.05) / curve(0.4), rel=1e-3)


def test_lock_point_refuses_a_missed_target_or_a_falling_curve():
    voltages = np.linspace(0.15, 0.55, 5)
    rising = 4e9 + 3.6e9 * (voltages - 0.35)
    with pytest.raises(blocks.OutOfBand, match="misses"):
        blocks.lock_point(voltages, rising, 0.7, 6e9)
    with pytest.raises(blocks.BlockError, match="does not rise"):
        blocks.lock_point(voltages, rising[::-1], 0.7, 4e9)
    with pytest.raises(blocks.BlockError):
        blocks.lock_point(voltages[:3], rising[:3], 0.7, 4e9)


def frequencies():
    start, stop, per_decade = blocks.FILTER_FREQUENCIES
    return np.logspace(np.log10(start), np.log10(stop), int(round(np.log10(stop / start) * per_decade)) + 1)


def test_filter_fit_recovers_the_design_values():
    print("filter fit: the design values")
    values, worst = blocks.fit_filter(frequencies(), *blocks.filter_impedances(FILTER, frequencies()))
    assert worst < 1e-6
    for name in blocks.FILTER_NAMES:
        assert values[name] == pytest.approx(FILTER[name], rel=1e-4)


@pytest.mark.parametrize("name", blocks.FILTER_NAMES)
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_filter_fit_recovers_each_value_moved(name, factor):
    moved = {**FILTER, name: FILTER[name] * factor}
    values, _ = blocks.fit_filter(frequencies(), *blocks.filter_impedances(moved, frequencies()))
    for other in blocks.FILTER_NAMES:
        assert values[other] == pytest.approx(moved[other], rel=1e-3)


def test_filter_impedances_are_those_of_the_network():
    print("filter impedances: limits at low and high frequency")
    z11, z21, z22 = blocks.filter_impedances(FILTER, [1.0, 1e12])
    total = FILTER["c1"] + FILTER["c2"] + FILTER["c3"]
    assert abs(z11[0]) == pytest.approx(1 / (2 * np.pi * total), rel=1e-3)
    assert z21[0] == pytest.approx(z11[0], rel=1e-3)
    assert abs(z22[1]) == pytest.approx(1 / (2 * np.pi * 1e12 * FILTER["c3"]), rel=1e-2)


def test_filter_fit_refuses_garbled_impedances():
    f = frequencies()
    z11, z21, z22 = blocks.filter_impedances(FILTER, f)
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter(f[:5], z11[:5], z21[:5], z22[:5])
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter(f, np.where(f > 1e6, np.nan, z11), z21, z22)
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter(f, z11, z21[:-1], z22)


def test_printed_figures_are_read_once_each():
    log = "noise\nvpreset_middle = 0.3495\nvpreset_high = 3.98e-01\n"
    assert blocks.printed_figures(log, ["vpreset_middle", "vpreset_high"]) == {"vpreset_middle": 0.3495, "vpreset_high": 0.398}
    for bad in [log + "vpreset_middle = 0.35\n", "vpreset_high = 0.4\n", "vpreset_middle = nan\nvpreset_high = 0.4\n",
                "vpreset_middle = 0.3x\nvpreset_high = 0.4\n"]:
        with pytest.raises(blocks.BlockError):
            blocks.printed_figures(bad, ["vpreset_middle", "vpreset_high"])


def test_columns_must_be_numbers_in_pairs(tmp_path):
    path = tmp_path / "wave.data"
    path.write_text("0 0.1 0 0.2\n1e-12 0.3 1e-12 0.4\n")
    time, waves = blocks.read_columns(path, ["a", "b"])
    assert waves["b"].tolist() == [0.2, 0.4]
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(path, ["a"])
    path.write_text("0 0.1 0 x\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(path, ["a", "b"])
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(tmp_path / "missing.data", ["a"])


def test_header_moves_the_temperature_only(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models\n.temp 25\n.param vdd=0.7\n")
    corner = blocks.Corner("tt", header, tmp_path / "cells.spice", tmp_path, 0.7, 25.0)
    assert blocks.header_at(corner) == header
    assert blocks.header_at(corner, 25) == header
    moved = blocks.header_at(corner, -40).read_text()
    assert ".temp -40\n" in moved and ".temp 25" not in moved and ".param vdd=0.7" in moved
    header.write_text("* tt\n.include models\n")
    with pytest.raises(blocks.BlockError):
        blocks.header_at(corner, 125)


def test_the_environment_must_name_the_corner(monkeypatch, tmp_path):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]:
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    assert blocks.corner_from_environment().vdd == 0.7
    monkeypatch.setenv("SIGNOFF_TEMP", "warm")
    with pytest.raises(blocks.BlockError):
        blocks.corner_from_environment()
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(blocks.BlockError, match="SIGNOFF_TEMP"):
        blocks.corner_from_environment()


def fake_ngspice(folder, monkeypatch, text, code):
    """Put an ngspice on PATH that prints `text` and exits with `code`."""
    binary = folder / "bin"
    binary.mkdir()
    script = binary / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")


def test_an_abort_with_exit_code_0_fails(tmp_path, monkeypatch):
    print("simulate: ngspice aborts and exits 0")
    fake_ngspice(tmp_path, monkeypatch, "doAnalyses: TRAN:  Timestep too small; time = 1e-09\nrun simulation(s) aborted", 0)
    with pytest.raises(blocks.StalledStep):
        blocks.simulate(tmp_path, "ring", "* deck\n.end\n")
    assert (tmp_path / "ring.log").exists()


GMIN_LOG = """Circuit: * alcmash oscillator point ring_b15_v3717_m40c
No. of Data Rows : 411
Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node n.xoscillator.xconverter.ncontrol#t
Note: Dynamic gmin stepping completed"""


def test_singular_warnings_while_gmin_stepping_pass(tmp_path, monkeypatch):
    print("simulate: a singular-matrix warning before gmin stepping completes, then 411 data rows")
    fake_ngspice(tmp_path, monkeypatch, GMIN_LOG, 0)
    log, _ = blocks.simulate(tmp_path, "ring", "* deck\n.end\n")
    assert "No. of Data Rows" in log


@pytest.mark.parametrize("change", [("Note: Dynamic gmin stepping completed", ""), ("No. of Data Rows : 411", ""),
                                    ("Note: Dynamic gmin stepping completed", "Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node vcp"),
                                    ("Warning: singular matrix", "Error: singular matrix")])
def test_singular_warnings_elsewhere_fail(tmp_path, monkeypatch, change):
    fake_ngspice(tmp_path, monkeypatch, GMIN_LOG.replace(*change), 0)
    with pytest.raises(blocks.BlockError):
        blocks.simulate(tmp_path, "ring", "* deck\n.end\n")


def test_singular_warnings_with_a_failed_exit_fail(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, GMIN_LOG, 1)
    with pytest.raises(blocks.BlockError):
        blocks.simulate(tmp_path, "ring", "* deck\n.end\n")


LADDER_LOG = """Circuit: * alcmash preset ladder vpreset_m40c
vpreset_tap_0 = 0.2317
vpreset_tap_1 = 0.2352
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Note: Starting dynamic gmin stepping
Warning: singular matrix:  check nodes xbias.side_b and vground#branch

Note: Dynamic gmin stepping completed
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed"""


def test_singular_warnings_inside_a_later_points_stepping_pass(tmp_path, monkeypatch):
    print("simulate: a warning inside the second operating point's completed stepping, in a run of points")
    fake_ngspice(tmp_path, monkeypatch, LADDER_LOG, 0)
    log, _ = blocks.simulate(tmp_path, "vpreset", "* deck\n.end\n", points=True)
    assert "vpreset_tap_1 = 0.2352" in log


def test_singular_warnings_inside_a_later_points_stepping_fail_outside_a_run_of_points(tmp_path, monkeypatch):
    print("simulate: the same log from a run that is not marked as points")
    fake_ngspice(tmp_path, monkeypatch, LADDER_LOG, 0)
    with pytest.raises(blocks.BlockError):
        blocks.simulate(tmp_path, "vpreset", "* deck\n.end\n")


@pytest.mark.parametrize("change", [
    ("\nNote: Dynamic gmin stepping completed\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed", ""),
    ("Warning: singular matrix:  check nodes xbias.side_b and vground#branch\n",
     "Warning: singular matrix:  check nodes xbias.side_b and vground#branch\nWarning: Dynamic gmin stepping failed\n"),
    ("Note: Starting dynamic gmin stepping\nWarning", "Warning"),
    ("Warning: singular matrix", "Error: singular matrix"),
    ("vpreset_tap_1 = 0.2352", "vpreset_tap_1 = 0.2352\nop simulation(s) aborted")])
def test_singular_warnings_in_a_run_of_points_fail_elsewhere(tmp_path, monkeypatch, change):
    print(f"simulate: a run of points with {change[1]!r} for {change[0]!r}")
    text = LADDER_LOG.replace(*change)
    assert text != LADDER_LOG
    fake_ngspice(tmp_path, monkeypatch, text, 0)
    with pytest.raises(blocks.BlockError):
        blocks.simulate(tmp_path, "vpreset", "* deck\n.end\n", points=True)


STALL_AFTER_WARNING = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check nodes xoscillator.xtap180.middle and vsupply#branch
Note: Dynamic gmin stepping completed
doAnalyses: TRAN:  Timestep too small; time = 2.24819e-09, timestep = 6.25e-24: trouble with node "band0"
run simulation(s) aborted
Error: incomplete or empty netlist"""


def test_a_stall_after_a_stepping_warning_is_a_stall(tmp_path, monkeypatch):
    print("simulate: a singular-matrix warning while stepping, then a stall at 2.24819 ns")
    fake_ngspice(tmp_path, monkeypatch, STALL_AFTER_WARNING, 0)
    with pytest.raises(blocks.StalledStep) as raised:
        blocks.simulate(tmp_path, "seed", "* deck\n.end\n")
    assert raised.value.moment == pytest.approx(2.24819e-9)


OPERATING_POINT_STALL = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node n.xoscillator.xclock90.nunit0#t
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
    Any of the following steps may fail.!
doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "band0"
run simulation(s) aborted
Error: no such vector v(ck0)"""


def test_an_operating_point_that_stepping_missed_is_a_stall(tmp_path, monkeypatch):
    print("simulate: gmin and source stepping fail, and the transient stalls at its initial timepoint")
    fake_ngspice(tmp_path, monkeypatch, OPERATING_POINT_STALL, 0)
    with pytest.raises(blocks.StalledStep) as raised:
        blocks.simulate(tmp_path, "seed", "* deck\n.end\n")
    assert math.isnan(raised.value.moment)


def test_an_operating_point_stall_after_another_error_is_no_stall(tmp_path, monkeypatch):
    print("simulate: an error that is not the operating point's, then the same stall")
    fake_ngspice(tmp_path, monkeypatch, OPERATING_POINT_STALL.replace("Error: Transient op failed", "Error: unknown model"), 0)
    with pytest.raises(blocks.BlockError) as raised:
        blocks.simulate(tmp_path, "seed", "* deck\n.end\n")
    assert not isinstance(raised.value, blocks.StalledStep)


def test_a_stall_after_an_error_is_no_stall(tmp_path, monkeypatch):
    print("simulate: an error line, then a stall")
    fake_ngspice(tmp_path, monkeypatch, STALL_AFTER_WARNING.replace("Warning: singular matrix", "Error: singular matrix"), 0)
    with pytest.raises(blocks.BlockError) as raised:
        blocks.simulate(tmp_path, "seed", "* deck\n.end\n")
    assert not isinstance(raised.value, blocks.StalledStep)


def test_the_filter_run_shows_a_halved_r1(tmp_path):
    print("filter run: ngspice AC runs of the filter as drawn and with R1 halved, at typical")
    corner = loop_case.build_corner(tmp_path, "tt")
    drawn = blocks.filter_values(corner)
    for name in blocks.FILTER_NAMES:
        assert drawn[name] == pytest.approx(FILTER[name], rel=0.03)
    text = corner.netlist.read_text()
    assert text.count("R1 vcp zero {4.3k*res_scale}") == 1
    corner.netlist.write_text(text.replace("R1 vcp zero {4.3k*res_scale}", "R1 vcp zero {2.15k*res_scale}"))
    halved = blocks.filter_values(blocks.Corner("tt", corner.header, corner.netlist, tmp_path / "halved", corner.vdd, corner.temp))
    assert halved["r1"] == pytest.approx(drawn["r1"] / 2, rel=0.02)
    assert halved["c1"] == pytest.approx(drawn["c1"], rel=0.02)


def test_a_stalled_run_runs_again_with_a_tight_charge_tolerance(tmp_path, monkeypatch):
    print("simulate: two runs stall, the third has chgtol 0.01 fC and goes through")
    binary = tmp_path / "bin"
    binary.mkdir()
    script = binary / "ngspice"
    script.write_text("#!/bin/sh\nif grep -q 'chgtol=1e-17' \"$2\"; then echo done; exit 0; fi\n"
                      "echo 'doAnalyses: TRAN:  Timestep too small; time = 2e-10, timestep = 6e-24'\nexit 0\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    decks = []

    def deck(run, level):
        decks.append((run, level))
        return f"* {run}\n{blocks.TIGHT_OPTIONS if level == 2 else ''}\n.end\n"

    assert blocks.simulate_or_tighten(tmp_path, "ring", deck, 3) == ("ring_tight2", 2)
    assert decks == [("ring", 0), ("ring_tight1", 1), ("ring_tight2", 2)]
    assert (tmp_path / "ring_stalled.log").exists() and (tmp_path / "ring_tight1_stalled.log").exists()
    assert (tmp_path / "ring_tight2.log").exists()
    decks.clear()
    assert blocks.simulate_or_tighten(tmp_path, "next", deck, 3, first=2) == ("next_tight2", 2)
    assert decks == [("next_tight2", 2)]


def test_a_run_that_stalls_twice_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "doAnalyses: TRAN:  Timestep too small; time = 2e-10", 0)
    with pytest.raises(blocks.StalledStep):
        blocks.simulate_or_tighten(tmp_path, "ring", lambda run, level: f"* {run}\n.end\n")


def test_the_tap_load_has_the_divider_clock_gates():
    print("tap load: the clock gates of the divider's first stage and retiming flop")
    fins = blocks.divider_clock_fins()
    assert fins == {"nmos_rvt": 14, "pmos_rvt": 7}
    load = blocks.tap_load()
    assert "Ntap_load_nmos_rvt tap_load tap vss vss nmos_rvt l=21n nfin=14" in load
    assert "Ntap_load_pmos_rvt tap_load tap vdd vdd pmos_rvt l=21n nfin=7" in load


def test_window_mean_of_a_pulse():
    print("window mean: a 10 uA pulse from 5 to 7 ns on a -5 nA level")
    time = np.arange(0, 14e-9, 10e-12)
    current = np.where((time >= 5e-9) & (time < 7e-9), 10e-6, 0.0) - 5e-9
    assert blocks.window_mean(time, current, 5.8e-9, 6.9e-9) == pytest.approx(10e-6 - 5e-9, rel=1e-9)
    assert blocks.window_mean(time, current, 3e-9, 4.8e-9) == pytest.approx(-5e-9, rel=1e-9)
    assert blocks.window_mean(time, current, 4e-9, 6e-9) == pytest.approx(5e-6 - 5e-9, rel=1e-2)
    for start, stop in [(-1e-9, 1e-9), (13e-9, 15e-9), (6e-9, 5e-9)]:
        with pytest.raises(blocks.BlockError):
            blocks.window_mean(time, current, start, stop)


# The preset ladder

EVEN_LADDER = [0.7 / 3 + tap * 0.7 / 192 for tap in range(64)]


def ladder_log(levels):
    return "\n".join(["Circuit: alcmash preset ladder"] + [f"vpreset_tap_{tap} = {value:.6e}" for tap, value in enumerate(levels)])


def test_an_even_ladder_gives_the_middle_tap_and_one_step():
    print("ladder: vdd/3 + k vdd/192 at 0.7 V, so tap 32 at 0.35 V and 3.646 mV a tap")
    levels = blocks.ladder_from_log(ladder_log(EVEN_LADDER))
    assert levels["middle"] == pytest.approx(0.35, abs=1e-6)
    assert levels["step"] == pytest.approx(0.7 / 192, rel=1e-5)
    assert levels["taps"][46] == pytest.approx(0.35 + 14 * 0.7 / 192, abs=1e-6)
    assert len(levels["taps"]) == 64


def test_the_step_is_the_span_over_63_taps():
    print("ladder: steps of 3.3 mV below tap 32 and 3.7 mV above")
    uneven = [0.24 + 0.0033 * min(tap, 32) + 0.0037 * max(tap - 32, 0) for tap in range(64)]
    levels = blocks.ladder_levels(uneven)
    assert levels["middle"] == pytest.approx(0.24 + 32 * 0.0033)
    assert levels["step"] == pytest.approx((32 * 0.0033 + 31 * 0.0037) / 63)


def test_a_step_over_4_mv_fails():
    print("ladder: one step of 4.55 mV from tap 40 to tap 41")
    ladder = np.array(EVEN_LADDER)
    ladder[41:] += 0.0009
    with pytest.raises(blocks.BlockError, match="4.55 mV from tap 40 to tap 41"):
        blocks.ladder_levels(ladder)
    ladder = np.array(EVEN_LADDER)
    ladder[41:] += 0.0003
    assert blocks.ladder_levels(ladder)["middle"] == pytest.approx(0.35, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.0009, 0.0015), (0.0015, 0.0009)])
def test_the_largest_step_over_4_mv_is_named_in_either_order(first, second):
    ladder = np.array(EVEN_LADDER)
    ladder[11:] += first
    ladder[51:] += second
    larger = 10 if first > second else 50
    with pytest.raises(blocks.BlockError, match=rf"from tap {larger} to tap {larger + 1}.*2 steps over it"):
        blocks.ladder_levels(ladder)


def test_a_falling_or_flat_tap_fails():
    print("ladder: tap 20 below tap 19, then tap 20 equal to tap 19")
    ladder = list(EVEN_LADDER)
    ladder[20] = ladder[19] - 0.001
    with pytest.raises(blocks.BlockError, match="does not rise from tap 19 to tap 20"):
        blocks.ladder_levels(ladder)
    ladder[20] = ladder[19]
    with pytest.raises(blocks.BlockError, match="does not rise from tap 19 to tap 20"):
        blocks.ladder_levels(ladder)


def test_a_missing_or_garbled_tap_fails():
    print("ladder: tap 17 missing, garbled, not a number, twice; 63 levels")
    lines = ladder_log(EVEN_LADDER).splitlines()
    with pytest.raises(blocks.BlockError, match="vpreset_tap_17 0 times"):
        blocks.ladder_from_log("\n".join(line for line in lines if not line.startswith("vpreset_tap_17 ")))
    for bad in ("vpreset_tap_17 = 0.29x", "vpreset_tap_17 = nan"):
        with pytest.raises(blocks.BlockError, match="vpreset_tap_17"):
            blocks.ladder_from_log("\n".join(bad if line.startswith("vpreset_tap_17 ") else line for line in lines))
    with pytest.raises(blocks.BlockError, match="vpreset_tap_17 2 times"):
        blocks.ladder_from_log("\n".join(lines + ["vpreset_tap_17 = 0.3"]))
    with pytest.raises(blocks.BlockError, match="63 levels"):
        blocks.ladder_levels(EVEN_LADDER[:63])
    with pytest.raises(blocks.BlockError, match="tap 5 is not a number"):
        blocks.ladder_levels(EVEN_LADDER[:5] + [math.nan] + EVEN_LADDER[6:])


def test_tap_codes_hold_the_tap_in_binary():
    print("tap codes: tap 46 is 101110")
    alters = blocks.tap_alters(46, 0.7)
    assert alters == [f"alter vpcode{bit}_driver dc = {0.7 if bit in (1, 2, 3, 5) else 0}" for bit in range(6)]
    lines = blocks.tap_lines(37, 0.7)
    for bit in range(6):
        assert f"Vpcode{bit}_driver pcode{bit}_driver vss {0.7 if bit in (0, 2, 5) else 0}" in lines
    for bad in (-1, 64, 32.0):
        with pytest.raises(blocks.BlockError):
            blocks.tap_alters(bad, 0.7)
    with pytest.raises(blocks.BlockError):
        blocks.tap_lines(64, 0.7)


def test_curve_frequency_is_the_lock_points_fit():
    print("curve frequency: a known cubic read between its points")
    voltages = np.linspace(0.15, 0.55, 5)

    def curve(v):
        return 4e9 + 3.6e9 * (v - 0.35) + 2e9 * (v - 0.35) ** 2

    assert blocks.curve_frequency(voltages, curve(voltages), 0.7, 0.3123) == pytest.approx(curve(0.3123), rel=1e-9)
    lock, _ = blocks.lock_point(voltages, curve(voltages), 0.7, curve(0.3123))
    assert lock == pytest.approx(0.3123, abs=1e-4)
    for outside in (0.149, 0.551, math.nan):
        with pytest.raises(blocks.BlockError):
            blocks.curve_frequency(voltages, curve(voltages), 0.7, outside)


# The logic's rules, through a stand-in for model/calibration.py's preset search

BENT_LADDER = [0.24 + 0.0033 * min(tap, 32) + 0.0037 * max(tap - 32, 0) for tap in range(64)]
CURVE_VOLTAGES = tuple(np.linspace(0.15, 0.55, 5))


def nearest_count_search(count_of, ratio):
    """A stand-in preset search: the tap whose 2048-cycle count lies nearest the target, the lower of two."""
    counts = [count_of(tap, 2048) for tap in range(64)]
    tap = min(range(64), key=lambda k: (abs(counts[k] - 2048), k))
    return tap, tap in (0, 63)


@pytest.fixture
def logic_rules(monkeypatch):
    """Stand-ins for the logic's closing ratio, preset search and gain taps."""
    monkeypatch.setattr(blocks.calibration, "closing_ratio", lambda n_integer, word: n_integer + (word >= 512), raising=False)
    monkeypatch.setattr(blocks.calibration, "choose_tap", nearest_count_search, raising=False)
    monkeypatch.setattr(blocks.calibration, "gain_taps", lambda tap: (max(tap - 14, 0), min(tap + 14, 63)), raising=False)


def ring_through(voltage, frequency_hz, kappa=0.9):
    """A band whose frequency meets frequency_hz at voltage, rising by kappa per volt."""
    return lambda v: frequency_hz * (1 + kappa * (v - voltage))


def fake_blocks(monkeypatch, ring, seen=None):
    corner = blocks.Corner("tt", Path("header.spice"), Path("cells.spice"), Path("."), 0.7, 25.0)
    monkeypatch.setattr(blocks, "vpreset_levels", lambda corner, temp=None: blocks.ladder_levels(BENT_LADDER))
    monkeypatch.setattr(blocks, "oscillator_curve",
                        lambda corner, band, temp=None: (CURVE_VOLTAGES, tuple(ring(v) for v in CURVE_VOLTAGES)))

    def frequency(corner, band, vctrl, temp=None):
        if seen is not None:
            seen.append(round(vctrl, 6))
        return ring(vctrl)

    monkeypatch.setattr(blocks, "oscillator_frequency", frequency)
    return corner


def test_the_preset_search_counts_at_each_measured_tap(monkeypatch, logic_rules):
    print("preset search: 4.0 GHz just above tap 37 of a bent ladder, so tap 37 is kept")
    ring = ring_through(BENT_LADDER[37] + 0.0001, 4.0e9)
    corner = fake_blocks(monkeypatch, ring)
    tap, at_end, counts = blocks.preset_search(corner, 12, 16, 0)
    assert (tap, at_end) == (37, False)
    assert counts[(37, 2048)] == 2047 and counts[(38, 2048)] > 2050
    assert all(count == blocks.window_count(ring(BENT_LADDER[k]), 16, window) for (k, window), count in counts.items())


def test_the_preset_search_aims_at_the_closing_ratio(monkeypatch, logic_rules):
    print("preset search: word 600 closes at 17, so 4.25 GHz sets the tap")
    corner = fake_blocks(monkeypatch, ring_through(BENT_LADDER[30], 4.25e9))
    assert blocks.preset_search(corner, 12, 16, 600)[0] == 30
    assert blocks.preset_search(corner, 12, 16, 100)[0] != 30


def test_a_search_at_the_ladders_end_says_so(monkeypatch, logic_rules):
    corner = fake_blocks(monkeypatch, ring_through(0.52, 4.0e9))
    assert blocks.preset_search(corner, 12, 16, 0)[:2] == (63, True)


def test_a_tap_outside_the_ladder_fails(monkeypatch, logic_rules):
    corner = fake_blocks(monkeypatch, ring_through(0.35, 4.0e9))
    monkeypatch.setattr(blocks.calibration, "choose_tap", lambda count_of, ratio: (64, True))
    with pytest.raises(blocks.BlockError, match="tap 64"):
        blocks.preset_search(corner, 12, 16, 0)
    monkeypatch.setattr(blocks.calibration, "choose_tap", lambda count_of, ratio: (count_of(64, 256), False))
    with pytest.raises(blocks.BlockError, match="tap 64"):
        blocks.preset_search(corner, 12, 16, 0)


def test_calibration_counts_the_gain_about_the_kept_tap(monkeypatch, logic_rules):
    print("calibration: band search at tap 32, tap 40 kept, gain counts at taps 26 and 54")
    seen = []
    corner = fake_blocks(monkeypatch, ring_through(BENT_LADDER[40] + 0.0001, 4.0e9), seen)
    monkeypatch.setattr(blocks, "band_search", lambda corner, n_integer, word, temp=None:
                        (seen.append(round(blocks.vpreset_levels(corner)["middle"], 6)) or 12, {12: 256}))
    kept = blocks.calibrate(corner, 16, 0)
    assert (kept["band"], kept["preset_tap"], kept["gain_taps"]) == (12, 40, (26, 54))
    assert seen == [round(BENT_LADDER[32], 6), round(BENT_LADDER[54], 6), round(BENT_LADDER[26], 6)]
    ring = ring_through(BENT_LADDER[40] + 0.0001, 4.0e9)
    high, low = (blocks.window_count(ring(BENT_LADDER[k]), 16, 2048) for k in (54, 26))
    assert (kept["count_high"], kept["count_low"]) == (high, low)
    assert kept["pump_code"] == blocks.calibration.pump_code(high, low)


def test_gain_taps_out_of_order_fail(monkeypatch, logic_rules):
    corner = fake_blocks(monkeypatch, ring_through(0.35, 4.0e9))
    monkeypatch.setattr(blocks.calibration, "gain_taps", lambda tap: (tap + 14, tap - 14))
    with pytest.raises(blocks.BlockError, match="not two rising taps"):
        blocks.calibrated_code(corner, 12, 16, tap=32)


def test_the_logic_rules_keep_a_tap_beside_the_lock_point(monkeypatch):
    print("calibration: model/calibration.py's own rules on a bent ladder, lock 1 mV above tap 21")
    corner = fake_blocks(monkeypatch, ring_through(BENT_LADDER[21] + 0.001, 4.0e9))
    tap, at_end, counts = blocks.preset_search(corner, 12, 16, 0)
    assert tap == 21 and not at_end
    assert {window for _, window in counts} == {blocks.calibration.BAND_WINDOW, blocks.calibration.PRESET_WINDOW}
