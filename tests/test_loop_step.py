"""Step comparison and reference placement on known responses"""

import numpy as np
import pytest

from benches import loop_measure as measure

CYCLES = 176


def decay(initial, cycles_per_e, cycles=CYCLES):
    """A time error that falls from its first value by e every `cycles_per_e` cycles."""
    return initial * np.exp(-np.arange(cycles) / cycles_per_e)


def test_step_error_of_equal_responses_is_zero():
    print("step error: equal responses")
    response = decay(300e-12, 40)
    assert measure.step_error(response, response.copy()) == 0


def test_step_error_known_answer():
    print("step error: a constant offset of 30 ps on a 300 ps step")
    response = decay(300e-12, 40)
    assert measure.step_error(response, response + 30e-12) == pytest.approx(0.1)
    assert measure.step_error(response, response - 30e-12) == pytest.approx(0.1)


def test_step_error_reads_the_window_mean():
    print("step error: one cycle off by 160 ps moves a 16-cycle mean by 10 ps")
    response = decay(300e-12, 40)
    other = response.copy()
    other[80] += 160e-12
    assert measure.step_error(response, other, 16) == pytest.approx(10e-12 / 300e-12)


def test_step_error_catches_a_doubled_time_constant():
    response = decay(300e-12, 40)
    slower = decay(300e-12, 80)
    cycles = np.arange(16, CYCLES + 1)
    exact = np.max(np.abs([np.mean(response[k - 16:k] - slower[k - 16:k]) for k in cycles])) / 300e-12
    assert measure.step_error(response, slower) == pytest.approx(exact)
    assert measure.step_error(response, slower) > 0.2


def test_step_error_is_a_share_of_the_bench_step_of_either_sign():
    response = decay(300e-12, 40)
    assert measure.step_error(-response, -response - 30e-12) == pytest.approx(0.1)
    assert measure.step_error(response, -response) > 1.5


def test_step_error_refuses_bad_input():
    response = decay(300e-12, 40)
    with pytest.raises(measure.MeasurementError):
        measure.step_error(response, response[:-1])
    with pytest.raises(measure.MeasurementError):
        measure.step_error(np.zeros(CYCLES), response)
    with pytest.raises(measure.MeasurementError):
        measure.step_error(response, np.where(np.arange(CYCLES) == 5, np.nan, response))
    with pytest.raises(measure.MeasurementError):
        measure.step_error(response[:10], response[:10])
    with pytest.raises(measure.MeasurementError):
        measure.step_error([], [])


def test_response_figures_known_answer():
    print("response figures: a ramp whose window means are known")
    errors = np.arange(CYCLES) * 1e-12
    figures = measure.response_figures(errors, 16, (50, 100, 150))
    assert figures["initial"] == 0
    assert figures["after_50"] == pytest.approx(42.5e-12)
    assert figures["after_100"] == pytest.approx(92.5e-12)
    assert figures["after_150"] == pytest.approx(142.5e-12)
    assert figures["lock"] == pytest.approx(measure.lock_error(errors))


def test_response_figures_keep_the_sign():
    falling = -decay(300e-12, 40)
    figures = measure.response_figures(falling)
    assert figures["initial"] == pytest.approx(-300e-12)
    assert figures["after_50"] < 0
    assert figures["after_50"] < figures["after_100"] < figures["after_150"] < 0


def test_response_figures_refuse_a_short_run():
    with pytest.raises(measure.MeasurementError):
        measure.response_figures(np.zeros(150))
    with pytest.raises(measure.MeasurementError):
        measure.response_figures(np.zeros(CYCLES), 16, (10,))
    with pytest.raises(measure.MeasurementError):
        measure.response_figures(np.full(CYCLES, np.inf))


def test_largest_difference_in_either_order():
    print("largest difference: unequal series in both orders")
    first = np.array([20e-12, 18e-12, 15e-12, 11e-12])
    second = np.array([20e-12, 21e-12, 14e-12, 11e-12])
    assert measure.largest_difference(first, second) == pytest.approx(3e-12)
    assert measure.largest_difference(second, first) == pytest.approx(3e-12)
    assert measure.largest_difference(first, -first) == pytest.approx(40e-12)


def test_largest_difference_refuses_bad_input():
    with pytest.raises(measure.MeasurementError):
        measure.largest_difference([1.0, 2.0], [1.0])
    with pytest.raises(measure.MeasurementError):
        measure.largest_difference([], [])
    with pytest.raises(measure.MeasurementError):
        measure.largest_difference([1.0, float("nan")], [1.0, 2.0])


PLACED = ("reference placed: path 41.250 ps, ring period 249.9850 ps, divided edge expected at 9317.000 ps, "
          "reference edge at 9255.750 ps, enable at 7286.375 ps")


def test_reference_placement_read_from_the_log():
    print("reference placement: one record amid ngspice's progress")
    found = measure.reference_placement("noise\n" + PLACED + "\nmodulator ratio 16 at 9300 ps\n")
    assert found["path"] == pytest.approx(41.25e-12)
    assert found["ring"] == pytest.approx(249.985e-12)
    assert found["expected"] == pytest.approx(9317e-12)
    assert found["reference"] == pytest.approx(9255.75e-12)
    assert found["enable"] == pytest.approx(7286.375e-12)


def test_reference_placement_refuses_a_missing_doubled_or_garbled_record():
    with pytest.raises(measure.MeasurementError):
        measure.reference_placement("modulator ratio 16 at 9300 ps\n")
    with pytest.raises(measure.MeasurementError):
        measure.reference_placement(PLACED + "\n" + PLACED)
    with pytest.raises(measure.MeasurementError):
        measure.reference_placement(PLACED.replace("enable at 7286.375", "enable at 9286.375"))
    with pytest.raises(measure.MeasurementError):
        measure.reference_placement(PLACED.replace("path 41.250", "path -1.000"))


def test_periodic_edges_pass_and_a_lost_or_added_edge_fails():
    print("periodic: a clock with a lost edge and one with an extra edge")
    period = 4e-9
    edges = 8.9e-9 + np.arange(20) * period + 0.5e-12 * np.sin(np.arange(20))
    assert measure.periodic(edges, period, 2e-12) is not None
    with pytest.raises(measure.MeasurementError, match="lost or added"):
        measure.periodic(np.delete(edges, 7), period, 2e-12)
    with pytest.raises(measure.MeasurementError, match="lost or added"):
        measure.periodic(np.sort(np.append(edges, edges[3] + 1e-9)), period, 2e-12)
    with pytest.raises(measure.MeasurementError):
        measure.periodic(edges + np.arange(20) * 3e-12, period, 2e-12)


def test_periodic_refuses_bad_input():
    with pytest.raises(measure.MeasurementError):
        measure.periodic([1e-9], 4e-9, 2e-12)
    with pytest.raises(measure.MeasurementError):
        measure.periodic([1e-9, float("nan")], 4e-9, 2e-12)
