"""Linear loop model tests"""

import numpy as np
import pytest

from model import linear
from model.loop import ParameterError, Parameters

POINTS = (0.15, 0.25, 0.35, 0.45, 0.55)
KAPPA = 0.6


def nominal(**changes):
    """The loop's design values, with a ring of Kvco = 0.6 f at 4 GHz in band 12."""
    values = dict(source="test values, design nominal", vdd=0.7, reference_hz=250e6, oscillator_vctrl=POINTS,
                  oscillator_hz={12: tuple(4e9 * (1 + KAPPA * (v - 0.35)) for v in POINTS)},
                  divider_delay_s=17e-12, pump_unit_a=0.5e-6, pump_mismatch=0.0, leakage_a=0.0,
                  trim_step_a=40e-9, reset_pulse_s=45e-12, r1_ohm=8.6e3, c1_f=39e-12, c2_f=1e-12,
                  r3_ohm=8.6e3, c3_f=0.46e-12, vpreset_v=0.35, vpreset_step_v=0.0036)
    values.update(changes)
    return Parameters(**values)


def nodal(parameters, f_hz, injected):
    """vctrl from currents injected into vcp, the zero node and vctrl, by nodal analysis."""
    p = parameters
    found = []
    for s in 2j * np.pi * np.atleast_1d(f_hz):
        admittance = np.array([[s * p.c2_f + 1 / p.r1_ohm + 1 / p.r3_ohm, -1 / p.r1_ohm, -1 / p.r3_ohm],
                               [-1 / p.r1_ohm, 1 / p.r1_ohm + s * p.c1_f, 0],
                               [-1 / p.r3_ohm, 0, 1 / p.r3_ohm + s * p.c3_f]])
        found.append(np.linalg.solve(admittance, injected)[2])
    return np.array(found)


FREQUENCIES = np.array([1e3, 1e5, 1e6, 3e6, 1e7, 4e7, 1e8])


def test_filter_impedance_matches_nodal_analysis():
    print("filter impedance against a nodal solve")
    p = nominal()
    assert np.allclose(linear.filter_impedance(p, FREQUENCIES), nodal(p, FREQUENCIES, [1, 0, 0]), rtol=1e-9)

    # Integrate on all three capacitors at low frequency
    s = 2j * np.pi * 10.0
    assert linear.filter_impedance(p, 10.0) == pytest.approx(1 / (s * (p.c1_f + p.c2_f + p.c3_f)), rel=1e-4)


def test_resistor_noise_transfers_match_nodal_analysis():
    print("series sources in R1 and R3 as Norton currents")
    p = nominal(r3_ohm=5e3)
    transfers = linear.resistor_to_vctrl(p, FREQUENCIES)
    r1 = nodal(p, FREQUENCIES, [1 / p.r1_ohm, -1 / p.r1_ohm, 0])
    r3 = nodal(p, FREQUENCIES, [-1 / p.r3_ohm, 0, 1 / p.r3_ohm])
    assert np.allclose(np.abs(transfers["r1"]), np.abs(r1), rtol=1e-9)
    assert np.allclose(np.abs(transfers["r3"]), np.abs(r3), rtol=1e-9)


def test_loop_gain_crosses_unity_where_hand_calculation_puts_it():
    print("crossover near Icp R1 Kvco / (2 pi N)")
    p = nominal()
    kvco = KAPPA * 4e9
    crossover = 32 * 0.5e-6 * p.r1_ohm * kvco / (2 * np.pi * 16)
    assert abs(linear.loop_gain(p, 12, 32, 16, crossover)) == pytest.approx(1.0, abs=0.1)

    # Halve the pump and the gain halves
    ratio = linear.loop_gain(p, 12, 16, 16, crossover) / linear.loop_gain(p, 12, 32, 16, crossover)
    assert ratio == pytest.approx(0.5, rel=1e-9)

    # Lag by half a reference period as well as the integrator
    high = linear.loop_gain(p, 12, 32, 16, 1e9)
    no_delay = high * np.exp(2j * np.pi * 1e9 / p.reference_hz / 2)
    assert np.angle(high / no_delay) == pytest.approx(np.angle(np.exp(-1j * np.pi * 1e9 / p.reference_hz)))


def test_kvco_given_overrides_lock_point():
    p = nominal()
    assert linear.ring_gain(p, 12, 16) == pytest.approx(KAPPA * 4e9, rel=1e-6)
    doubled = nominal(oscillator_hz={12: tuple(4e9 * (1 + 2 * KAPPA * (v - 0.35)) for v in POINTS)})
    ratio = linear.loop_gain(doubled, 12, 32, 16, 1e6) / linear.loop_gain(p, 12, 32, 16, 1e6)
    assert ratio == pytest.approx(2.0, rel=1e-6)


def test_bandwidth_and_peaking_of_the_design():
    print("design loop: about 5.2 MHz and 1.1 dB")
    bandwidth, peaking = linear.bandwidth_peaking(nominal(), 12, 32, 16)
    print(f"bandwidth {bandwidth / 1e6:.3f} MHz, peaking {peaking:.3f} dB")
    assert 4.8e6 < bandwidth < 5.5e6
    assert 0.9 < peaking < 1.3
    assert abs(linear.closed_loop(nominal(), 12, 32, 16, bandwidth)) == pytest.approx(10 ** (-3 / 20), rel=1e-4)


def test_bandwidth_orders_with_pump_code_both_ways():
    p = nominal()
    low, high = linear.bandwidth_peaking(p, 12, 24, 16), linear.bandwidth_peaking(p, 12, 40, 16)
    assert low[0] < high[0] and low[1] > high[1]

    # A larger C1 moves the zero down and damps the loop, and half R1 halves the gain
    design = linear.bandwidth_peaking(p, 12, 32, 16)
    assert linear.bandwidth_peaking(nominal(c1_f=78e-12), 12, 32, 16)[1] < design[1]
    half = linear.bandwidth_peaking(nominal(r1_ohm=4.3e3), 12, 32, 16)
    assert half[0] < 0.6 * design[0] and half[1] > design[1] + 1


def test_noise_transfers_at_their_limits():
    print("noise transfers at low and high frequency")
    p = nominal()
    low, high = linear.noise_to_output(p, 12, 32, 16, 1e3), linear.noise_to_output(p, 12, 32, 16, 1e8)
    assert abs(low["oscillator"]) < 1e-3 and abs(high["oscillator"]) == pytest.approx(1, abs=0.02)
    assert abs(low["detector"]) == pytest.approx(2 * np.pi * p.reference_hz * 16, rel=1e-3)
    assert abs(low["pump"]) == pytest.approx(2 * np.pi * 16 / (32 * p.pump_unit_a), rel=1e-3)
    assert abs(high["detector"]) < 0.05 * abs(low["detector"])
    assert set(low) == {"oscillator", "pump", "r1", "r3", "detector"}


def test_refuses_bad_inputs_by_name():
    p = nominal()
    for call, name in ((lambda: linear.loop_gain(p, 12, 32, 8, 1e6), "ratio"),
                       (lambda: linear.loop_gain(p, 12, 32, 25, 1e6), "ratio"),
                       (lambda: linear.loop_gain(p, 12, 0, 16, 1e6), "pump_code"),
                       (lambda: linear.loop_gain(p, 12, 64, 16, 1e6), "pump_code"),
                       (lambda: linear.loop_gain(p, 3, 32, 16, 1e6), "band 3"),
                       (lambda: linear.loop_gain(p, 12, 32, 24, 1e6), "does not reach")):
        with pytest.raises(ParameterError, match=name):
            call()
