"""Model bench measurement tests"""

import math

import numpy as np
import pytest

from benches import model as bench

REFERENCE_HZ = 250e6
PERIOD = 2 ** 10
SIZE = 4 * PERIOD


def phase_of(lines, ratio=16.25):
    """Ring cycles at each reference edge for an excess phase made of (amplitude rad, bin) lines."""
    k = np.arange(SIZE)
    excess = sum(amplitude * np.cos(2 * np.pi * where * k / SIZE + 0.3) for amplitude, where in lines)
    return 1000.0 + ratio * k + excess / (2 * np.pi)


def test_a_phase_sinusoid_reads_as_half_its_amplitude():
    print("0.02 rad at bin 40: -40 dBc at 40 fref / n")
    lines = bench.phase_lines(bench.excess_phase(phase_of([(0.02, 40)]), 16.25), PERIOD)
    level, where = bench.largest_line(lines, REFERENCE_HZ)
    assert level == pytest.approx(20 * math.log10(0.01), abs=1e-9)
    assert where == pytest.approx(40 * REFERENCE_HZ / SIZE)


def test_largest_line_is_found_in_both_orders():
    for lines in ([(0.02, 40), (0.005, 300)], [(0.005, 40), (0.02, 300)]):
        found = bench.phase_lines(bench.excess_phase(phase_of(lines), 16.25), PERIOD)
        level, where = bench.largest_line(found, REFERENCE_HZ)
        larger = max(lines)
        assert level == pytest.approx(20 * math.log10(larger[0] / 2), abs=1e-9)
        assert where == pytest.approx(larger[1] * REFERENCE_HZ / SIZE)


def test_excess_phase_removes_the_mean_ratio():
    print("a wrong mean ratio leaves a ramp, so its lines grow")
    right = bench.phase_lines(bench.excess_phase(phase_of([(0.001, 40)]), 16.25), PERIOD)
    wrong = bench.phase_lines(bench.excess_phase(phase_of([(0.001, 40)]), 16.2501), PERIOD)
    assert bench.largest_line(right, REFERENCE_HZ)[0] == pytest.approx(20 * math.log10(0.0005), abs=1e-6)
    assert bench.largest_line(wrong, REFERENCE_HZ)[0] > -40


def test_band_jitter_counts_only_lines_in_the_band():
    carrier = 4e9
    inside = round(10e6 * SIZE / REFERENCE_HZ)
    below = round(50e3 * SIZE / REFERENCE_HZ)
    lines = bench.phase_lines(bench.excess_phase(phase_of([(0.01, inside), (0.5, below)]), 16.25), PERIOD)
    expected = 0.01 / math.sqrt(2) / (2 * math.pi * carrier)
    assert bench.band_jitter(lines, REFERENCE_HZ, carrier) == pytest.approx(expected, rel=1e-9)


def test_bad_input_is_refused():
    with pytest.raises(bench.BenchError, match="whole modulator periods"):
        bench.phase_lines(np.zeros(SIZE + 1), PERIOD)
    with pytest.raises(bench.BenchError, match="not a number"):
        phase = phase_of([(0.01, 40)])
        phase[7] = np.nan
        bench.excess_phase(phase, 16.25)
    with pytest.raises(bench.BenchError, match="two reference edges"):
        bench.excess_phase([1.0], 16.25)
    with pytest.raises(bench.BenchError, match="every line off DC is zero"):
        bench.largest_line(bench.phase_lines(np.zeros(SIZE), PERIOD), REFERENCE_HZ)
    with pytest.raises(bench.BenchError, match="miss the band"):
        bench.band_jitter(np.ones(9), 1e6, 4e9)
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.figure("bandwidth_mhz", float("nan"))


@pytest.mark.parametrize("cold, hot", [(4.0e9, 4.2e9), (4.2e9, 4.0e9)])
def test_ring_temperature_ratio_is_hot_over_cold(monkeypatch, cold, hot):
    print(f"ring drift: {cold / 1e9:.1f} GHz at -40 C and {hot / 1e9:.1f} GHz at 125 C")
    asked = []

    def frequency(corner, band, vctrl, temp=None):
        asked.append((band, vctrl, temp))
        return {-40.0: cold, 125.0: hot}[temp]

    monkeypatch.setattr(bench.blocks, "oscillator_frequency", frequency)
    assert bench.ring_temperature_ratio("corner") == pytest.approx(hot / cold)
    assert sorted(asked) == [(12, 0.35, -40.0), (12, 0.35, 125.0)]


def made_up_parameters():
    from model import loop
    return loop.Parameters(
        source="made up", vdd=0.7, reference_hz=250e6, oscillator_vctrl=(0.15, 0.25, 0.35, 0.45, 0.55),
        oscillator_hz={12: (3.3e9, 3.65e9, 4.0e9, 4.35e9, 4.7e9)}, divider_delay_s=25e-12, pump_unit_a=0.5e-6,
        pump_mismatch=0.0, leakage_a=0.0, trim_step_a=40e-9, reset_pulse_s=45e-12, r1_ohm=8.6e3, c1_f=39e-12,
        c2_f=1e-12, r3_ohm=8.6e3, c3_f=0.46e-12, vpreset_v=0.35, vpreset_step_v=0.0036)


def test_the_lock_is_printed_against_the_kept_tap(capsys):
    print("calibration figures: lock 6 mV above tap 34")
    parameters = made_up_parameters()
    bench.print_calibration(parameters, 12, 21, 34, 0.3572, 0.3632, 0.93, "_frac")
    output = capsys.readouterr().out
    assert "preset_tap_frac = 34\n" in output
    assert "lock_from_preset_mv_frac = 6\n" in output


ICP_NAMES = ["icp_low", "icp_high", "cold_to_hot_icp_low", "cold_to_hot_icp_high"]


def test_icp_cases_run_at_three_sigma_either_side(monkeypatch, capsys):
    print("Icp cases: the unit current at 0.895 and 1.105 of its value, nothing else moved")
    parameters = made_up_parameters()
    asked = []

    def figures(scaled, band, code):
        asked.append((scaled, band, code))
        return scaled.pump_unit_a * 1e13, scaled.pump_unit_a * 1e6

    monkeypatch.setattr(bench, "loop_figures", figures)
    found = bench.icp_cases(parameters, 12, 21, "cold_to_hot")
    assert sorted(found) == ["cold_to_hot_icp_high", "cold_to_hot_icp_low"]
    assert [scaled.pump_unit_a / parameters.pump_unit_a for scaled, _, _ in asked] == pytest.approx([0.895, 1.105])
    assert all((band, code) == (12, 21) for _, band, code in asked)
    for scaled, _, _ in asked:
        assert scaled.r1_ohm == parameters.r1_ohm and scaled.oscillator_hz == parameters.oscillator_hz
    output = capsys.readouterr().out
    assert "bandwidth_cold_to_hot_icp_low_mhz = 4.475\n" in output
    assert "peaking_cold_to_hot_icp_high_db = 0.5525\n" in output


def test_icp_moves_the_linear_bandwidth_its_own_way():
    print("Icp cases on the linear model: more current, more bandwidth")
    parameters = made_up_parameters()
    found = bench.icp_cases(parameters, 12, 21)
    nominal, _ = bench.loop_figures(parameters, 12, 21)
    assert found["icp_low"][0] < nominal < found["icp_high"][0]
    assert found["icp_high"][0] / found["icp_low"][0] > 1.1


@pytest.mark.parametrize("first, second", [((4.0e6, 1.5), (6.0e6, 0.9)), ((6.0e6, 0.9), (4.0e6, 1.5))])
def test_icp_worst_is_found_in_both_orders(first, second):
    print(f"Icp worst of {first} and {second}")
    cases = {"icp_low": first, "icp_high": second, "cold_to_hot_icp_low": (5.0e6, 1.0),
             "cold_to_hot_icp_high": (5.5e6, 1.2)}
    (least, least_case), (most, most_case), (peak, peaked_case) = bench.icp_worst(cases, ICP_NAMES)
    assert (least, most, peak) == (4.0e6, 6.0e6, 1.5)
    low_first = first[0] < second[0]
    assert least_case == ("icp_low" if low_first else "icp_high")
    assert most_case == ("icp_high" if low_first else "icp_low")
    assert peaked_case == least_case


def test_icp_worst_refuses_a_missing_or_garbled_case():
    print("Icp worst: a case not run, left out or not a number fails")
    cases = {name: (5.0e6, 1.0) for name in ICP_NAMES}
    with pytest.raises(bench.BenchError, match="cold_to_hot_icp_high was not run"):
        bench.icp_worst({**cases, "cold_to_hot_icp_high": None}, ICP_NAMES)
    with pytest.raises(bench.BenchError, match="icp_low was not run"):
        bench.icp_worst({name: cases[name] for name in ICP_NAMES[1:]}, ICP_NAMES)
    for garbled in ((float("nan"), 1.0), (5.0e6, float("inf"))):
        with pytest.raises(bench.BenchError, match="not numbers"):
            bench.icp_worst({**cases, "icp_high": garbled}, ICP_NAMES)
