"""Static phase error measurement tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import pump  # noqa: E402
from benches import pump_measure as measure  # noqa: E402

PERIOD = 4e-9
VDD = 0.7


def test_offsets_pair_each_reference_edge_with_its_divided_edge():
    print("static: offsets of late and early divided edges")
    reference = np.array([2e-9, 6e-9, 10e-9])
    divided = np.array([2e-9 + 30e-12, 6e-9 - 12e-12, 10e-9 + 1e-12])
    offsets = measure.cycle_offsets(reference, divided, PERIOD)
    assert offsets * 1e12 == pytest.approx([30, -12, 1], abs=1e-6)
    with pytest.raises(measure.MeasurementError):
        measure.cycle_offsets(reference, divided[:1], PERIOD)
    with pytest.raises(measure.MeasurementError):
        measure.cycle_offsets(reference, np.array([]), PERIOD)


def test_decisions_read_the_flag_and_refuse_a_middle_level():
    print("static: sampler flag per cycle")
    time = np.linspace(0, 12e-9, 1201)
    flag = np.where((time > 4e-9) & (time < 8e-9), VDD, 0.0)
    early = measure.cycle_decisions(time, flag, [3e-9, 5e-9, 9e-9], VDD)
    assert early.tolist() == [False, True, False]
    with pytest.raises(measure.MeasurementError):
        measure.cycle_decisions(time, np.full_like(time, VDD / 2), [5e-9], VDD)
    with pytest.raises(measure.MeasurementError):
        measure.cycle_decisions(time, flag, [13e-9], VDD)
    with pytest.raises(measure.MeasurementError):
        measure.cycle_decisions(time[:1], flag[:1], [0.0], VDD)


def test_sampler_threshold_lies_between_the_last_early_and_first_late_offset():
    print("static: sampler threshold")
    offsets = np.array([-6, -2, 2, 6, 12]) * 1e-12
    early = np.array([True, True, False, False, False])
    assert measure.sampler_threshold(offsets, early) == pytest.approx(0.0, abs=1e-18)
    shifted = np.array([True, True, True, False, False])
    assert measure.sampler_threshold(offsets, shifted) == pytest.approx(4e-12)
    # The same cycles in another order give the same threshold
    order = [4, 0, 3, 1, 2]
    assert measure.sampler_threshold(offsets[order], shifted[order]) == pytest.approx(4e-12)


def test_sampler_that_never_turns_or_turns_the_wrong_way_fails():
    print("static: refused sampler readings")
    offsets = np.array([-6, -2, 2, 6]) * 1e-12
    with pytest.raises(measure.MeasurementError):
        measure.sampler_threshold(offsets, np.array([True] * 4))
    with pytest.raises(measure.MeasurementError):
        measure.sampler_threshold(offsets, np.array([False] * 4))
    with pytest.raises(measure.MeasurementError):
        measure.sampler_threshold(offsets, np.array([False, False, True, True]))
    with pytest.raises(measure.MeasurementError):
        measure.sampler_threshold(offsets, np.array([True, False, True, False]))
    with pytest.raises(measure.MeasurementError):
        measure.sampler_threshold(offsets, np.array([True, False]))


def test_offset_at_charge_on_a_line_with_an_offset():
    print("static: zero of charge against offset")
    icp, extra = 10e-6, 0.25e-15
    offsets = np.array([-40, -20, -12, -6, -2, 2, 6, 12, 40]) * 1e-12
    charge = icp * offsets + extra
    assert measure.offset_at_charge(offsets, charge, 0.0) == pytest.approx(-25e-12, abs=1e-15)
    # A bleed of 40 nA over a period needs 16 ps more of down pulse
    assert measure.offset_at_charge(offsets, charge, -40e-9 * PERIOD) == pytest.approx(-41e-12, abs=1e-15)
    # Beyond the measured offsets the line goes on from the last two points
    assert measure.offset_at_charge(offsets, charge, icp * 100e-12 + extra) == pytest.approx(100e-12, abs=1e-15)
    assert measure.offset_at_charge(offsets[::-1], charge[::-1], 0.0) == pytest.approx(-25e-12, abs=1e-15)


def test_offset_at_charge_refuses_a_falling_or_short_curve():
    print("static: refused charge curves")
    offsets = np.array([-10, 0, 10]) * 1e-12
    with pytest.raises(measure.MeasurementError):
        measure.offset_at_charge(offsets, -1e-5 * offsets, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.offset_at_charge(offsets[:1], offsets[:1], 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.offset_at_charge(offsets, np.array([0.0, math.nan, 1.0]), 0.0)


def test_trim_search_settles_where_the_sign_turns_either_way():
    print("static: trim search from both sides")
    late = lambda code: 25e-12 - 10e-12 * code  # noqa: E731
    code, visited, ran_out = measure.trim_search(lambda c: late(c) < 0, 15)
    assert code == 3 and visited == [0, 1, 2, 3] and not ran_out
    early = lambda code: -25e-12 - 10e-12 * code  # noqa: E731
    code, visited, ran_out = measure.trim_search(lambda c: early(c) < 0, 15)
    assert code == -3 and visited == [0, -1, -2, -3] and not ran_out


def test_trim_search_that_runs_off_the_end_holds_the_end_code():
    print("static: trim search that runs out")
    code, visited, ran_out = measure.trim_search(lambda c: True, 15)
    assert code == -15 and len(visited) == 16 and ran_out
    code, visited, ran_out = measure.trim_search(lambda c: False, 15)
    assert code == 15 and visited[-1] == 15 and ran_out


def test_steps_per_code():
    print("static: steps between codes")
    assert measure.steps_per_code(np.array([20, 10, -2]) * 1e-12) * 1e12 == pytest.approx([10, 12])
    with pytest.raises(measure.MeasurementError):
        measure.steps_per_code(np.array([1e-12]))


def test_window_mean_and_pulse_charge_of_a_rectangle():
    print("static: pulse charge above the bleed")
    time = np.array([0, 1.0e-9, 1.0e-9 + 1e-15, 1.02e-9, 1.02e-9 + 1e-15, 4e-9])
    current = np.array([5e-9, 5e-9, 10e-6, 10e-6, 5e-9, 5e-9])
    assert measure.window_mean(time, current, 2e-9, 3e-9) == pytest.approx(5e-9)
    charge = measure.pulse_charges(time, current, [1.5e-9], (-1e-9, 1e-9), [5e-9])
    assert charge[0] == pytest.approx(0.2e-15, rel=1e-3)
    with pytest.raises(measure.MeasurementError):
        measure.pulse_charges(time, current, [1.5e-9], (-2e-9, 1e-9), [5e-9])
    with pytest.raises(measure.MeasurementError):
        measure.pulse_charges(time, current, [1.5e-9], (0.1e-9, 1e-9), [5e-9])
    with pytest.raises(measure.MeasurementError):
        measure.pulse_charges(time, current, [1.5e-9, 2e-9], (-1e-9, 1e-9), [5e-9])


def test_slope_of_a_line():
    print("static: slope")
    assert measure.slope([0, 1e-11, 2e-11], [1e-16, 2e-16, 3e-16]) == pytest.approx(1e-5)
    with pytest.raises(measure.MeasurementError):
        measure.slope([1e-11], [1e-16])
    with pytest.raises(measure.MeasurementError):
        measure.slope([1e-11, 1e-11], [1e-16, 2e-16])


def test_fref_amplitude_of_a_sine_on_a_ramp():
    print("static: ripple at fref")
    time = np.linspace(0, 40e-9, 40001)
    wave = 0.36 + 2e-3 * time / 40e-9 + 1e-4 * np.sin(2 * np.pi * time / PERIOD + 0.3)
    assert measure.fref_amplitude(time, wave, 8e-9, PERIOD, 4) == pytest.approx(1e-4, rel=0.002)
    second = 0.36 + 1e-4 * np.cos(4 * np.pi * time / PERIOD)
    assert measure.fref_amplitude(time, second, 8e-9, PERIOD, 4) < 1e-7
    with pytest.raises(measure.MeasurementError):
        measure.fref_amplitude(time, wave, 30e-9, PERIOD, 4)
    with pytest.raises(measure.MeasurementError):
        measure.fref_amplitude(time, wave, 8e-9, PERIOD, 0)


def test_spur_from_narrowband_fm():
    print("static: spur")
    assert measure.spur_dbc(2.5e9, 1e-4, 250e6) == pytest.approx(20 * math.log10(5e-4), abs=1e-9)
    assert measure.spur_dbc(2.5e9, 2e-4, 250e6) - measure.spur_dbc(2.5e9, 1e-4, 250e6) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(measure.MeasurementError):
        measure.spur_dbc(2.5e9, 0.0, 250e6)
    with pytest.raises(measure.MeasurementError):
        measure.spur_dbc(-1.0, 1e-4, 250e6)


def test_worst_magnitude_in_both_orders():
    print("static: worst residual")
    assert measure.worst_magnitude({"a": 3e-12, "b": -7e-12}) == ("b", -7e-12)
    assert measure.worst_magnitude({"b": -7e-12, "a": 3e-12}) == ("b", -7e-12)
    assert measure.worst_magnitude({"a": 9e-12, "b": -7e-12}) == ("a", 9e-12)
    with pytest.raises(measure.MeasurementError):
        measure.worst_magnitude({})
    with pytest.raises(measure.MeasurementError):
        measure.worst_magnitude({"a": math.nan})


def test_spread_in_percent():
    print("static: Icp spread")
    mean, sigma = measure.spread([9e-6, 10e-6, 11e-6])
    assert mean == pytest.approx(10e-6) and sigma == pytest.approx(10.0)
    with pytest.raises(measure.MeasurementError):
        measure.spread([10e-6])


def test_code_currents_add_the_bits():
    print("static: bleed at every code from its bits")
    unit = 40e-9
    states = [0, 1, -1, 2, -2, 4, -4, 8, -8]
    quiet = [-5e-9 + state * unit * (1.1 if state > 0 else 1.0) for state in states]
    currents = pump.code_currents(states, quiet)
    assert currents.size == 31
    assert currents[15] == pytest.approx(-5e-9)
    assert currents[30] == pytest.approx(-5e-9 + 15 * 1.1 * unit)
    assert currents[0] == pytest.approx(-5e-9 - 15 * unit)
    assert currents[15 + 5] - currents[15] == pytest.approx(5 * 1.1 * unit)
    with pytest.raises(measure.MeasurementError):
        pump.code_currents(states[:-1], quiet[:-1])


def test_trim_levels_are_sign_and_magnitude():
    print("static: trim register levels")
    assert pump.trim_levels(5, VDD) == {"trim4": VDD, "trim0": VDD, "trim1": 0, "trim2": VDD, "trim3": 0}
    assert pump.trim_levels(-5, VDD) == {"trim4": 0, "trim0": VDD, "trim1": 0, "trim2": VDD, "trim3": 0}
    assert pump.trim_levels(0, VDD) == {"trim4": 0, "trim0": 0, "trim1": 0, "trim2": 0, "trim3": 0}


def test_raw_voltages_keep_nodes_and_refuse_a_garbled_file(tmp_path):
    print("static: operating point file")
    path = tmp_path / "nodes.raw"
    path.write_text("Title: x\nNo. Variables: 4\nVariables:\n\t0\tv(vcp)\tvoltage\n\t1\tv(n.xpump.nup#di)\tvoltage\n"
                    "\t2\tv(xpump.ncas)\tvoltage\n\t3\ti(vhold)\tcurrent\nValues:\n 0\t0.36\n\t0.1\n\t0.25\n\t-1e-9\n")
    assert pump.raw_voltages(path) == {"vcp": 0.36, "xpump.ncas": 0.25}
    path.write_text(path.read_text().replace("\t-1e-9\n", ""))
    with pytest.raises(pump.BenchError):
        pump.raw_voltages(path)
    with pytest.raises(pump.BenchError):
        pump.raw_voltages(tmp_path / "missing.raw")


def test_clock_source_falls_at_each_edge_for_its_inverter():
    print("static: clock source")
    line = pump.clock_source("reference", [2e-9], 2e-9, VDD)
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == VDD and np.interp(2.0e-9 + 8e-12, times, levels) == 0
    assert np.interp(4.1e-9, times, levels) == VDD


def test_parabola_crossing_finds_the_lock_and_its_slope():
    print("static: lock point from the preset taps")
    voltages = np.array([0.30, 0.35, 0.40])
    frequencies = 3.8e9 + 4e9 * (voltages - 0.30) + 5e9 * (voltages - 0.30) ** 2
    lock, slope = pump.parabola_crossing(voltages, frequencies, 4.0e9)
    expected = 0.30 + (-4 + math.sqrt(16 + 4 * 5 * 0.2)) / 10
    assert lock == pytest.approx(expected, abs=1e-5)
    assert slope == pytest.approx(4e9 + 10e9 * (expected - 0.30), rel=1e-3)
    with pytest.raises(pump.BenchError):
        pump.parabola_crossing(voltages, frequencies, 4.5e9)
    with pytest.raises(pump.BenchError):
        pump.parabola_crossing(voltages, frequencies[::-1], 4.0e9)


def test_step_figures_give_least_and_most_at_each_code():
    print("static: printed trim steps at two pump codes")
    low = np.full(30, 10e-12)
    low[3], low[17] = 8.5e-12, 11.5e-12
    high = np.linspace(9e-12, 10.5e-12, 30)
    figures = pump.step_figures({34: high, 16: low})
    assert figures["trim_steps_code16_least_ps"] == pytest.approx(8.5)
    assert figures["trim_steps_code16_most_ps"] == pytest.approx(11.5)
    assert figures["trim_steps_code34_least_ps"] == pytest.approx(9.0)
    assert figures["trim_steps_code34_most_ps"] == pytest.approx(10.5)
    # The same steps in reverse order give the same figures
    assert pump.step_figures({16: low[::-1], 34: high[::-1]}) == figures


def test_step_figures_refuse_missing_or_garbled_steps():
    print("static: refused trim steps")
    with pytest.raises(pump.BenchError):
        pump.step_figures({})
    with pytest.raises(pump.BenchError):
        pump.step_figures({16: np.full(29, 10e-12)})
    with pytest.raises(pump.BenchError):
        pump.step_figures({16: np.concatenate([np.full(29, 10e-12), [np.nan]])})
    with pytest.raises(pump.BenchError):
        pump.step_figures({16: np.concatenate([np.full(29, 10e-12), [-1e-12]])})
    with pytest.raises(pump.BenchError):
        pump.step_figures({"16": np.full(30, 10e-12)})


def test_a_stalled_sweep_runs_loose_and_then_tight_with_a_short_step(tmp_path, monkeypatch):
    print("static: stalled sweeps run again loose, then tight with a 10 ps step")
    corner = pump.blocks.Corner("tt", tmp_path / "h", tmp_path / "n", tmp_path, VDD, 25)
    decks = []

    def fake(folder, name, deck):
        decks.append(deck)
        (folder / f"{name}.log").parent.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.log").write_text("log")
        if len(decks) < 3:
            raise pump.blocks.StalledStep("Timestep too small", 6.08e-9)
        return "log", 1.0

    monkeypatch.setattr(pump.blocks, "simulate", fake)
    deck = f"* sweep\n{pump.OPTIONS}\ntran 1p 3.775000e-08 0 {pump.STEP}\n.end\n"
    assert pump.run(corner, "sweep_s2", deck) == ("log", 1.0)
    assert decks[0] == deck
    assert ".option chgtol=1e-16\n" in decks[1] and f" 0 {pump.STEP}\n" in decks[1]
    assert ".option chgtol=1e-18\n" in decks[2] and " 0 1e-11\n" in decks[2]
    assert (tmp_path / "static" / "sweep_s2_stalled1.log").exists() and (tmp_path / "static" / "sweep_s2_stalled2.log").exists()


def test_a_sweep_that_stalls_every_time_or_cannot_be_loosened_fails(tmp_path, monkeypatch):
    print("static: refused stalled sweeps")
    corner = pump.blocks.Corner("tt", tmp_path / "h", tmp_path / "n", tmp_path, VDD, 25)

    def stalled(folder, name, deck):
        (folder / f"{name}.log").parent.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.log").write_text("log")
        raise pump.blocks.StalledStep("Timestep too small", 6.08e-9)

    monkeypatch.setattr(pump.blocks, "simulate", stalled)
    with pytest.raises(pump.BenchError):
        pump.run(corner, "sweep_s2", f"* sweep\n{pump.OPTIONS}\ntran 1p 3.775000e-08 0 {pump.STEP}\n.end\n")
    with pytest.raises(pump.BenchError):
        pump.run(corner, "sweep_s2", "* sweep\ntran 1p 3.775000e-08 0 2e-10\n.end\n")
