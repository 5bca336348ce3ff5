"""Edge-by-edge loop model tests"""

import json
import math

import numpy as np
import pytest
from scipy.linalg import expm

from model import linear, loop, mash
from model.loop import EdgeModel, ParameterError
from test_model_linear import POINTS, nominal

PERIOD = 4e-9


def test_frequency_fit_is_held_outside_its_points():
    print("cubic fit through a cubic, held at the ends")
    p = nominal(oscillator_hz={3: tuple(3e9 + 2e9 * (v - 0.35) + 5e9 * (v - 0.35) ** 3 for v in POINTS)})
    assert loop.frequency(p, 3, 0.42) == pytest.approx(3e9 + 2e9 * 0.07 + 5e9 * 0.07 ** 3, rel=1e-12)
    assert loop.kvco(p, 3, 0.42) == pytest.approx(2e9 + 15e9 * 0.07 ** 2, rel=1e-9)
    assert loop.frequency(p, 3, 0.05) == pytest.approx(loop.frequency(p, 3, 0.15))
    assert loop.frequency(p, 3, 0.69) == pytest.approx(loop.frequency(p, 3, 0.55))
    assert loop.kvco(p, 3, 0.6) == 0 and loop.kvco(p, 3, 0.1) == 0
    target = float(loop.frequency(p, 3, 0.3))
    assert loop.lock_voltage(p, 3, target) == pytest.approx(0.3, abs=1e-9)
    with pytest.raises(ParameterError, match="does not reach"):
        loop.lock_voltage(p, 3, 5e9)


def test_filter_step_matches_the_closed_form():
    print("current step into R1 C1 with C2, R3 C3 made negligible")
    p = nominal(r3_ohm=1.0, c3_f=1e-19)
    total = p.c1_f + p.c2_f
    tau = p.r1_ohm * p.c1_f * p.c2_f / total
    current = 10e-6
    for seconds in (0.3e-9, 3e-9, 30e-9, 300e-9):
        ramp = current * seconds / total
        vcp = 0.3 + ramp + current * p.r1_ohm * (p.c1_f / total) ** 2 * (1 - math.exp(-seconds / tau))
        assert loop.filter_after(p, 0.3, 0.3, 0.3, current, seconds)[2] == pytest.approx(vcp, rel=1e-7)

    # Share the charge between C1 and C2 with no current
    settled = (p.c1_f * 0.2 + p.c2_f * 0.5) / total
    after = loop.filter_after(p, 0.5, 0.2, 0.5, 0.0, 2e-9)[0]
    assert after == pytest.approx(settled + (0.5 - settled) * math.exp(-2e-9 / tau), rel=1e-7)


def test_filter_step_matches_the_matrix_exponential():
    print("whole network against expm")
    p = nominal(r3_ohm=5e3, c3_f=0.7e-12)
    capacitance = np.array([p.c2_f, p.c1_f, p.c3_f])
    g1, g3 = 1 / p.r1_ohm, 1 / p.r3_ohm
    matrix = -np.array([[g1 + g3, -g1, -g3], [-g1, g1, 0], [-g3, 0, g3]]) / capacitance[:, None]
    start, current, seconds = np.array([0.4, 0.3, 0.35]), -7e-6, 5e-9
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = matrix
    augmented[0, 3] = current / p.c2_f
    expected = (expm(augmented * seconds) @ np.append(start, 1.0))[:3]
    assert np.allclose(loop.filter_after(p, *start, current, seconds), expected, rtol=0, atol=1e-12)

    # Keep the total charge exactly with no current
    after = np.array(loop.filter_after(p, *start, 0.0, 1e-6))
    assert capacitance @ after == pytest.approx(capacitance @ start, rel=1e-12)


def test_phase_runs_at_constant_vctrl():
    print("divided edges of a held vctrl every N / f")
    p = nominal()
    model = EdgeModel(p, vcp=0.35, zero=0.35, vctrl=0.35)
    model.band, model.ratio, model.frequency_scale = 12, 16, 1.1
    f = 4e9 * 1.1
    edges = [e.time_s for e in (model.next_event() for _ in range(60)) if e.kind == "divided"]
    assert len(edges) > 20
    assert np.allclose(np.diff(edges), 16 / f, rtol=0, atol=1e-17)
    assert edges[0] == pytest.approx(16 / f + p.divider_delay_s, abs=1e-17)

    # Give no divided edge from a stopped ring
    model.running = False
    assert all(model.next_event().kind == "reference" for _ in range(40))


def test_detector_signs_late_and_early():
    print("late edge: up first; early edge: down first and bbpd high")
    p = nominal()
    f = 4e9
    late = EdgeModel(p, vcp=0.35, zero=0.35, vctrl=0.35, phase_cycles=16 - 100e-12 * f + p.divider_delay_s * f)
    late.band, late.preset, late.detector_enable = 12, False, True
    first, second, third = late.next_event(), late.next_event(), late.next_event()
    assert (first.kind, first.up, first.dn, first.bbpd) == ("reference", 1, 0, 0)
    assert (second.kind, second.up, second.dn) == ("divided", 1, 1)
    assert second.time_s == pytest.approx(100e-12, abs=0.5e-12)
    assert (third.kind, third.up, third.dn) == ("reset", 0, 0)
    assert third.time_s == pytest.approx(second.time_s + p.reset_pulse_s, abs=1e-18)
    assert late.state()["vcp"] > 0.35

    early = EdgeModel(p, time_s=2e-9, vcp=0.35, zero=0.35, vctrl=0.35,
                      phase_cycles=16 - 1.9e-9 * f + p.divider_delay_s * f)
    early.band, early.preset, early.detector_enable = 12, False, True
    first, second = early.next_event(), early.next_event()
    assert (first.kind, first.up, first.dn) == ("divided", 0, 1)
    assert (second.kind, second.up, second.dn, second.bbpd) == ("reference", 1, 1, 1)
    early.next_event()
    assert early.state()["vcp"] < 0.35


def test_edge_model_and_run_agree_edge_for_edge():
    print("step interface against run over 300 cycles of fractional ratios")
    p = nominal(leakage_a=3e-9, pump_mismatch=0.01)
    ratios = mash.ratios(16, 0b0101000001, 600)
    lock = loop.lock_voltage(p, 12, 16.3125 * 250e6)
    model = EdgeModel(p, vcp=lock, zero=lock, vctrl=lock + 0.002, phase_cycles=10.0)
    model.band, model.pump_code, model.trim_code = 12, 30, 2
    model.preset, model.detector_enable = False, True
    references, divided, vctrl = [], [], []
    used = 0
    while len(references) < 301:
        event = model.next_event()
        if event.kind == "reference":
            references.append(event.time_s)
            vctrl.append(model.state()["vctrl"])
        elif event.kind == "divided":
            divided.append(event.time_s)
            model.ratio = int(ratios[used])
            used += 1

    # Start run from the step model's first divided edge
    result = loop.run(p, 300, 12, 30, ratios, trim_code=2, start_error_s=divided[0] - references[0],
                      vcp=lock, zero=lock, vctrl=lock + 0.002)
    assert np.array_equal(result.reference_s, references[:300])
    assert np.allclose(result.divided_s[:290], divided[:290], rtol=0, atol=1e-15)
    assert np.allclose(result.vctrl_v, vctrl[:300], rtol=0, atol=1e-9)


def test_static_error_from_leakage_and_mismatch():
    print("static error -leakage T / Icp, and m times the reset pulse")
    icp = 32 * 0.5e-6
    for leakage in (10e-9, -20e-9):
        result = loop.run(nominal(leakage_a=leakage), 3000, 12, 32, 16)
        print(f"leakage {leakage * 1e9:+.0f} nA: {result.error_s[-1] * 1e12:+.3f} ps")
        assert result.error_s[-1] == pytest.approx(-leakage * PERIOD / icp, rel=1e-3)
    result = loop.run(nominal(pump_mismatch=0.02), 3000, 12, 32, 16)
    assert result.error_s[-1] == pytest.approx(0.02 * 45e-12, rel=1e-3)

    # Balance a positive trim by an early divided edge
    result = loop.run(nominal(), 3000, 12, 32, 16, trim_code=3)
    assert result.error_s[-1] == pytest.approx(-3 * 40e-9 * PERIOD / icp, rel=1e-3)


def test_starting_error_of_300_ps_decays():
    print("300 ps start, settled after 6 us")
    result = loop.run(nominal(), 1500, 12, 32, 16, start_error_s=300e-12)
    assert result.error_s[0] == pytest.approx(300e-12, abs=1e-18)
    assert np.max(np.abs(result.error_s[-200:])) < 1e-12
    assert abs(result.vctrl_v[-1] - loop.lock_voltage(nominal(), 12, 4e9)) < 1e-4
    assert result.phase_cycles[-1] == pytest.approx(16 * (1500 - 1) + 300e-12 * 4e9, abs=0.01)


def linear_error_response(p, band, code, ratio, times):
    """e(t) / e(0) = 1 - step response of G/(1+G), by an inverse FFT."""
    step, count = 0.25e-9, 2 ** 17
    f = np.fft.rfftfreq(count, step)
    f[0] = 1.0
    closed = linear.closed_loop(p, band, code, ratio, f)
    closed[0] = 1.0
    rise = np.cumsum(np.fft.irfft(closed, count))
    return 1 - np.interp(times, np.arange(count) * step, rise)


def test_step_response_agrees_with_the_linear_model():
    print("10 ps step against 1 - step of G/(1+G), each sample centred on its held period")
    p = nominal()
    result = loop.run(p, 500, 12, 32, 16, start_error_s=10e-12)
    expected = linear_error_response(p, 12, 32, 16, (np.arange(500) + 0.5) * PERIOD)
    difference = np.max(np.abs(result.error_s / 10e-12 - expected))
    print(f"largest difference {difference * 100:.2f}% of the step")
    assert difference < 0.04
    assert np.min(result.error_s) < -0.1 * 10e-12


def test_pump_stops_near_the_rails():
    print("up held on with the ring stopped: vcp stops below vdd")
    p = nominal()
    model = EdgeModel(p, vcp=0.35, zero=0.35, vctrl=0.35)
    model.band, model.preset, model.detector_enable, model.running = 12, False, True, False
    for _ in range(400):
        model.next_event()
    vcp = model.state()["vcp"]
    assert p.vdd - loop.PUMP_HEADROOM_V <= vcp < p.vdd
    model.pump_code = 1
    for _ in range(100):
        model.next_event()
    assert model.state()["vcp"] < p.vdd


def test_parameters_round_trip(tmp_path):
    p = nominal(oscillator_hz={2: (3e9,) * 5, 12: (4e9, 4.1e9, 4.2e9, 4.3e9, 4.4e9)})
    path = tmp_path / "parameters.json"
    loop.save_parameters(p, path, "generated by test_model_loop")
    assert json.loads(path.read_text())["note"] == "generated by test_model_loop"
    assert loop.load_parameters(path) == p


@pytest.mark.parametrize("change, name", [
    (lambda d: d.pop("r1_ohm"), "no r1_ohm"),
    (lambda d: d.update(c1_f=float("nan")), "c1_f is not finite"),
    (lambda d: d.update(pump_unit_a=float("inf")), "pump_unit_a is not finite"),
    (lambda d: d.update(r3_ohm=-1.0), "r3_ohm must be positive"),
    (lambda d: d.update(oscillator_vctrl=[0.3, 0.2, 0.4, 0.5, 0.6]), "oscillator_vctrl must ascend"),
    (lambda d: d["oscillator_hz"].update({"12": [4e9, 4e9]}), r"oscillator_hz\[12\] has 2 values"),
    (lambda d: d["oscillator_hz"].update({"16": [4e9] * 5}), "band must be an integer 0..15"),
    (lambda d: d["oscillator_hz"]["12"].__setitem__(2, None), r"oscillator_hz\[12\]\[2\] must be a number"),
])
def test_load_refuses_bad_files_by_name(tmp_path, change, name):
    path = tmp_path / "parameters.json"
    loop.save_parameters(nominal(), path, "test")
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError, match=name):
        loop.load_parameters(path)


def test_load_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(ParameterError, match="cannot be read"):
        loop.load_parameters(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{\"vdd\": 0.7,")
    with pytest.raises(ParameterError, match="cannot be read"):
        loop.load_parameters(tmp_path / "bad.json")


def test_refuses_bad_controls_by_name():
    p = nominal()
    for call, name in (
            (lambda: loop.run(p, 10, 12, 32, 8), "ratio"),
            (lambda: loop.run(p, 10, 12, 32, np.array([16, 25, 16])), "ratio 25"),
            (lambda: loop.run(p, 10, 12, 0, 16), "pump_code"),
            (lambda: loop.run(p, 10, 12, 64, 16), "pump_code"),
            (lambda: loop.run(p, 10, 12, 32, 16, trim_code=16), "trim_code"),
            (lambda: loop.run(p, 10, 12, 32, 16, trim_code=-16), "trim_code"),
            (lambda: loop.run(p, 10, 5, 32, 16), "band 5 was not measured"),
            (lambda: loop.run(p, 100, 12, 32, np.array([16, 17])), "ratios ran out"),
            (lambda: loop.fractional_ratios(16, 0b0101000000, 10), "word must be odd"),
            (lambda: loop.fractional_ratios(16, 1025, 10), "word must be an integer"),
            (lambda: loop.fractional_ratios(25, 1, 10), "ratio")):
        with pytest.raises(ParameterError, match=name):
            call()
    model = EdgeModel(p)
    model.band, model.ratio = 12, 25
    with pytest.raises(ParameterError, match="ratio"):
        model.next_event()
    for tap in (64, -1, 3.0, True):
        model.ratio, model.tap = 16, tap
        with pytest.raises(ParameterError, match=f"tap must be an integer 0..63, not {tap!r}"):
            model.next_event()
    with pytest.raises(ParameterError, match="tap must be an integer 0..63, not 64"):
        loop.vpreset(p, 64)
    with pytest.raises(ParameterError, match="tap"):
        loop.run(p, 10, 12, 32, 16, preset_until_s=8e-9, tap=-1)


def test_preset_holds_the_tap_level():
    print("preset: vcp held at vpreset_v + (tap - 32) * step, vctrl relaxing through R3 C3")
    p = nominal(vpreset_v=0.35, vpreset_step_v=0.0035)
    assert loop.vpreset(p, 32) == pytest.approx(0.35)
    assert loop.vpreset(p, 0) == pytest.approx(0.35 - 32 * 0.0035)
    assert loop.vpreset(p, 63) == pytest.approx(0.35 + 31 * 0.0035)
    for tap in (0, 18, 46, 63):
        model = EdgeModel(p, vcp=0.3, zero=0.3, vctrl=0.3)
        model.band, model.tap, model.running = 12, tap, False
        while model.next_event().time_s < 40e-9:
            pass
        state = model.state()
        assert state["vcp"] == pytest.approx(loop.vpreset(p, tap), abs=1e-12)
        assert state["zero"] == pytest.approx(loop.vpreset(p, tap), abs=1e-12)
        decay = math.exp(-state["time_s"] / (p.r3_ohm * p.c3_f))
        expected = loop.vpreset(p, tap) + (0.3 - loop.vpreset(p, tap)) * decay
        assert state["vctrl"] == pytest.approx(expected, abs=1e-9)

    # Start the long run from the tap's level
    tap = 40
    result = loop.run(p, 20, 12, 32, 16, vcp=0.3, zero=0.3, vctrl=0.3, preset_until_s=60e-9, tap=tap)
    assert result.vctrl_v[0] == pytest.approx(loop.vpreset(p, tap), abs=2e-4)


def test_refuses_a_ladder_outside_the_supply():
    print("parameters: the old 50 mV step puts tap 0 below ground")
    with pytest.raises(ParameterError, match="vpreset at tap 0 is -1.2500 V"):
        nominal(vpreset_v=0.35, vpreset_step_v=0.05)
    with pytest.raises(ParameterError, match="vpreset at tap 63"):
        nominal(vpreset_v=0.6, vpreset_step_v=0.004)


def test_passing_reference_edges_matches_stepping_them():
    print("pass_reference_edges: 300 reference edges at once against one event at a time")
    p = nominal()
    stepped, passed = EdgeModel(p, vctrl=0.34), EdgeModel(p, vctrl=0.34)
    for model in (stepped, passed):
        model.band, model.tap, model.ratio = 12, 40, 16
    seen = 0
    while seen < 300:
        seen += stepped.next_event().kind == "reference"
    assert passed.pass_reference_edges(300) == stepped.state()
    assert passed.state()["time_s"] == pytest.approx(299 * PERIOD, abs=1e-15)
    assert passed.next_event() == stepped.next_event()
    with pytest.raises(ParameterError, match="edges"):
        passed.pass_reference_edges(-1)
