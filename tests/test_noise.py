"""Jitter estimate measurements"""

import math

import numpy as np
import pytest

from benches import noise

PERIOD = 250e-12
CARRIER = 4e9


def kicked_trains(delays, kick_times, edges_per_cycle=2, cycles=200):
    """Edge trains of a clean clock, and the same clock delayed by each kick from its time on."""
    reference = np.arange(cycles * edges_per_cycle) * PERIOD / edges_per_cycle + 3e-12
    kicked = reference.copy()
    for moment, delay in zip(kick_times, delays):
        kicked[reference > moment] += delay
    return reference, kicked


def test_kick_delays_known():
    print("kicks of known delay, both signs")
    kick_times = 10 * PERIOD + np.arange(6) * 3 * PERIOD + np.array([0.1, 0.3, 0.5, 0.7, 0.9, 0.2]) * PERIOD
    delays = np.array([0.4e-12, -0.7e-12, 1.1e-12, 0.0, -0.2e-12, 0.05e-12])
    reference, kicked = kicked_trains(delays, kick_times)
    found = noise.kick_responses([reference], [kicked], kick_times, PERIOD)
    assert np.allclose(found, delays, atol=1e-16)


def test_kick_delays_swapped_runs_change_sign():
    print("swapping the kicked and unkicked runs flips every delay")
    kick_times = 10 * PERIOD + np.arange(4) * 3 * PERIOD
    delays = np.array([0.3e-12, 0.6e-12, -0.2e-12, 0.9e-12])
    reference, kicked = kicked_trains(delays, kick_times)
    found = noise.kick_responses([kicked], [reference], kick_times, PERIOD)
    assert np.allclose(found, -delays, atol=1e-16)


def test_kick_delays_skip_recovery():
    print("edges during the recovery after a kick are left out")
    kick_times = 10 * PERIOD + np.arange(3) * 3 * PERIOD
    delays = np.array([0.5e-12, 0.5e-12, 0.5e-12])
    reference, kicked = kicked_trains(delays, kick_times)
    for moment in kick_times:
        near = (reference > moment) & (reference < moment + 0.9 * PERIOD)
        kicked[near] += 5e-12
    found = noise.kick_responses([reference], [kicked], kick_times, PERIOD)
    assert np.allclose(found, delays, atol=1e-16)


def test_kick_delays_bad_input():
    print("unpaired, garbled or unordered input raises")
    kick_times = 10 * PERIOD + np.arange(3) * 3 * PERIOD
    reference, kicked = kicked_trains([1e-13] * 3, kick_times)
    with pytest.raises(noise.NoiseError):
        noise.kick_responses([reference], [kicked[:-1]], kick_times, PERIOD)
    broken = kicked.copy()
    broken[50] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.kick_responses([reference], [broken], kick_times, PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.kick_responses([reference], [kicked], kick_times[::-1], PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.kick_responses([reference], [kicked + PERIOD / 2], kick_times, PERIOD)


def test_kick_phases():
    print("kick phases from the reference edges")
    edges = np.arange(10) * PERIOD
    phases = noise.kick_phases([2.25 * PERIOD, 5.75 * PERIOD], edges)
    assert np.allclose(phases, [0.25, 0.75])
    with pytest.raises(noise.NoiseError):
        noise.kick_phases([-1e-12], edges)


def test_white_noise_through_rms():
    print("white noise goes through the rms sensitivity")
    grid = np.arange(64) / 64
    offsets = np.array([1e5, 1e6, 1e7])
    constant = noise.ring_phase_noise(offsets, CARRIER, np.full((1, 64), 100.0), np.full((1, 64), 1e-22), np.zeros((1, 64)))
    assert np.allclose(constant, (2 * np.pi * CARRIER) ** 2 * 100.0 ** 2 * 1e-22 / (2 * np.pi * offsets) ** 2, rtol=1e-12)
    assert math.isclose(constant[1], 1.6e-11, rel_tol=1e-9)

    # A sine has half the power of its peak
    sine = noise.ring_phase_noise(offsets, CARRIER, 100.0 * np.sin(2 * np.pi * grid)[None, :], np.full((1, 64), 1e-22),
                                  np.zeros((1, 64)))
    assert np.allclose(sine, constant / 2, rtol=1e-9)


def test_flicker_noise_through_mean():
    print("flicker noise goes through the mean sensitivity")
    grid = np.arange(64) / 64
    offsets = np.array([1e4, 1e5])
    square = np.where(grid < 0.5, 100.0, -100.0)[None, :]
    cancelled = noise.ring_phase_noise(offsets, CARRIER, square, np.zeros((1, 64)), np.full((1, 64), 1e-17))
    assert np.allclose(cancelled, 0.0, atol=1e-30)

    # Gating the flicker to the positive half leaves half the mean
    gated = noise.ring_phase_noise(offsets, CARRIER, square, np.zeros((1, 64)), np.where(grid < 0.5, 1e-17, 0.0)[None, :])
    full = (2 * np.pi * CARRIER) ** 2 * (100.0 ** 2 * 1e-17 / offsets) / (2 * np.pi * offsets) ** 2
    assert np.allclose(gated, full / 4, rtol=1e-9)


def test_sources_add_in_power():
    print("independent sources add in power")
    one = noise.ring_phase_noise([1e6], CARRIER, np.full((1, 8), 50.0), np.full((1, 8), 1e-22), np.full((1, 8), 1e-18))
    two = noise.ring_phase_noise([1e6], CARRIER, np.full((2, 8), 50.0), np.full((2, 8), 1e-22), np.full((2, 8), 1e-18))
    assert np.allclose(two, 2 * one, rtol=1e-12)


def test_phase_noise_bad_input():
    print("mismatched or negative input raises")
    with pytest.raises(noise.NoiseError):
        noise.ring_phase_noise([1e6], CARRIER, np.ones((1, 8)), np.ones((1, 7)), np.ones((1, 8)))
    with pytest.raises(noise.NoiseError):
        noise.ring_phase_noise([1e6], CARRIER, np.ones((1, 8)), -np.ones((1, 8)), np.ones((1, 8)))
    with pytest.raises(noise.NoiseError):
        noise.ring_phase_noise([0.0], CARRIER, np.ones((1, 8)), np.ones((1, 8)), np.ones((1, 8)))


def test_integration_known():
    print("integration over 100 kHz to 100 MHz")
    offsets = np.logspace(4, 8, 400)

    # A 1/f^2 slope integrates to A (1/f1 - 1/f2)
    slope = 1e-2 / offsets ** 2
    expected = math.sqrt(1e-2 * (1 / 1e5 - 1 / 1e8)) / (2 * math.pi * CARRIER)
    assert math.isclose(noise.integrated_jitter(offsets, slope, CARRIER), expected, rel_tol=1e-4)

    # A flat floor integrates to its level times the width
    flat = np.full(offsets.size, 1e-14)
    expected = math.sqrt(1e-14 * (1e8 - 1e5)) / (2 * math.pi * CARRIER)
    assert math.isclose(noise.integrated_jitter(offsets, flat, CARRIER), expected, rel_tol=1e-4)

    # Outside the band counts for nothing
    bump = np.where(offsets < 9e4, 1.0, 0.0) + 1e-300
    assert noise.integrated_jitter(offsets, bump, CARRIER) < 1e-20


def test_integration_bad_input():
    print("a spectrum that misses the band or is garbled raises")
    offsets = np.logspace(5.5, 8, 50)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(offsets, np.ones(50), CARRIER)
    offsets = np.logspace(4, 8, 50)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(offsets, -np.ones(50), CARRIER)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(offsets, np.full(50, np.nan), CARRIER)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(offsets[::-1], np.ones(50), CARRIER)


def test_white_flicker_split():
    print("white level and flicker coefficient of a density")
    frequencies = np.logspace(3, 10, 8)
    density = np.sqrt(2e-22 + 3e-17 / frequencies)
    white, flicker = noise.white_flicker(frequencies, density)
    assert math.isclose(white, 2e-22, rel_tol=1e-6)
    assert math.isclose(flicker, 3e-17, rel_tol=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.white_flicker(frequencies[3:], density[3:])
    with pytest.raises(noise.NoiseError):
        noise.white_flicker(frequencies, density[:-1])


def test_pump_shares_and_gating():
    print("the pump's noise by its on-time share, white by d and flicker by d squared")
    levels = {"idle": (1e-26, 1e-22), "both": (4e-24, 4e-20), "up": (2e-24, 2e-20), "down": (3e-24, 1e-20)}
    white, flicker = noise.pump_noise(levels, 0.01, 0.002)
    assert math.isclose(white, 0.988 * 1e-26 + 0.01 * 4e-24 + 0.002 * 3e-24, rel_tol=1e-12)
    assert math.isclose(flicker, 0.988 ** 2 * 1e-22 + 0.01 ** 2 * 4e-20 + 0.002 ** 2 * 1e-20, rel_tol=1e-12)

    # The noisier single source serves the offset, whichever it is
    levels["up"], levels["down"] = levels["down"], levels["up"]
    assert math.isclose(noise.pump_noise(levels, 0.01, 0.002)[0], white, rel_tol=1e-12)


def test_resample_wraps():
    print("resampling is periodic over one cycle")
    found = noise.periodic_resample([0.1, 0.6], [1.0, 3.0], np.array([0.0, 0.1, 0.35, 0.85, 0.95]))
    assert np.allclose(found, [1.4, 1.0, 2.0, 2.0, 1.6])
    with pytest.raises(noise.NoiseError):
        noise.periodic_resample([0.1, 1.2], [1.0, 3.0], np.array([0.5]))


def test_readers_refuse_garbled_files(tmp_path):
    print("garbled ngspice output raises")
    table = tmp_path / "table.data"
    table.write_text(" time v(a)\n 0 1\n 1e-12\n")
    with pytest.raises(noise.NoiseError):
        noise.read_table(table, ["v(a)"])
    table.write_text(" time v(a)\n 0 1\n 1e-12 nan?\n")
    with pytest.raises(noise.NoiseError):
        noise.read_table(table, ["v(a)"])
    raw = tmp_path / "run.raw"
    raw.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage\nValues:\n 0\t1e3\n\t1e-9\n 1\t1e4\n")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(raw)
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "missing.raw")


def test_device_totals_keep_names_with_underscores():
    print("device totals are told from their parts")
    vectors = {"frequency": np.ones(2), "onoise_spectrum": np.ones(2),
               "onoise_n.xstage1.nstarve_down": np.full(2, 3.0), "onoise_n.xstage1.nstarve_down_id": np.full(2, 2.0),
               "onoise_n.xstage1.nstarve_down_1overf": np.full(2, 1.0), "onoise_r.xconverter.rdegen": np.full(2, 4.0),
               "onoise_r.xconverter.rdegen_thermal": np.full(2, 4.0), "onoise_rcontrol": np.full(2, 5.0)}
    found = noise.device_totals(vectors, ["xstage1", "xconverter"])
    assert sorted(found) == ["n.xstage1.nstarve_down", "r.xconverter.rdegen"]
    assert found["n.xstage1.nstarve_down"][0] == 3.0
    with pytest.raises(noise.NoiseError):
        noise.device_totals(vectors, ["xpump"])


def test_kicks_cover_one_cycle():
    print("each kind of node is kicked at evenly spread phases")
    plan = noise.kick_plan(PERIOD)
    for kind in noise.KICK_NODES:
        times = np.array([moment for moment, node in plan if node == kind])
        phases = np.sort(np.mod(times / PERIOD, 1.0))
        assert times.size == noise.KICKS_PER_NODE
        assert np.allclose(np.diff(phases), 1 / noise.KICKS_PER_NODE, atol=1e-9)
    assert np.all(np.diff([moment for moment, _ in plan]) > noise.KICK_SPACING * PERIOD * (1 - 1e-9))


def test_resistor_noise():
    print("a resistor's one-sided thermal noise is 4kTR")
    assert math.isclose(noise.thermal(26.85, 1e3), 4 * 1.380649e-23 * 300.0 * 1e3, rel_tol=1e-12)
    assert math.isclose(noise.thermal(26.85, 8.6e3) / noise.thermal(26.85, 4.3e3), 2.0, rel_tol=1e-12)


def test_estimate_refuses_bad_input(tmp_path):
    print("the estimate refuses a bad corner record or operating point before it simulates")
    corner = {"name": "tt", "folder": tmp_path, "temp": 25.0, "vdd": 0.7}
    with pytest.raises(noise.NoiseError):
        noise.estimate({"name": "tt", "vdd": 0.7}, 12, 0.35, None, 21)
    with pytest.raises(noise.NoiseError):
        noise.estimate(corner, 12.5, 0.35, None, 21)
    with pytest.raises(noise.NoiseError):
        noise.estimate(corner, 12, float("nan"), None, 21)
    with pytest.raises(noise.NoiseError):
        noise.estimate(corner, 12, 0.9, None, 21)


def test_grounded_deck_ties_vss_to_ground(tmp_path):
    print("buffer deck: the edge run's copy has every vss at ground itself, with no 0 V source")
    corner = noise.blocks.Corner("ff", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 0.735, -40.0)
    deck, chains = noise.buffer_deck(corner, 76e-12)
    assert set(chains) == {"refbuf", "divbuf", "tapbuf", "clkbuf_rise", "clkbuf_fall"}
    assert "Vground vss 0 0" in deck
    tied = noise.grounded(deck)
    assert "Vground" not in tied
    assert not any("vss" in line.split() for line in tied.splitlines() if not line.startswith("*"))
    for name in ("clkbuf_rise", "clkbuf_fall"):
        assert f"x{name} in_{name} out_{name} duty4 duty3 duty2 duty1 duty0 vdd 0 clkbuf" in tied
        assert f"Cload_{name} out_{name} 0 " in tied
    print("buffer deck: the rising path's input falls first, the falling path's rises first")
    assert "Vdrive_clkbuf_rise drive_clkbuf_rise 0 dc 0 pulse(0.735 0 50p" in tied
    assert "Vdrive_clkbuf_fall drive_clkbuf_fall 0 dc 0 pulse(0 0.735 50p" in tied
    with pytest.raises(noise.NoiseError):
        noise.grounded(tied)


SPLIT_BUFFER = """.subckt split in out code vdd vss
Nfirst_down middle in vss vss nmos_lvt l=21n nfin=1 m=4
Nfirst_up middle in vdd vdd pmos_lvt l=21n nfin=1 m=4
Nrise_down rise_gate middle vss vss nmos_lvt l=21n nfin=1 m=2
Nrise_up rise_gate middle vdd vdd pmos_lvt l=21n nfin=1 m=2
Nfall_down fall_gate middle vss vss nmos_lvt l=21n nfin=1 m=4
Nfall_up fall_gate middle vdd vdd pmos_lvt l=21n nfin=1 m=1
Nlast_down out fall_gate vss vss nmos_lvt l=21n nfin=4
Nlast_up out rise_gate vdd vdd pmos_lvt l=21n nfin=4
Cunit fall_gate plate 1f
Nswitch plate code vss vss nmos_lvt l=21n nfin=1
.ends split
"""


def test_chain_stages_follow_each_predriver(tmp_path):
    print("buffer chain: the pull-up's path and the pull-down's path through a split output stage")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SPLIT_BUFFER)
    up = noise.chain_stages(netlist, "split", "up")
    down = noise.chain_stages(netlist, "split", "down")
    assert [node for node, _ in up] == ["middle", "rise_gate", "out"]
    assert [node for node, _ in down] == ["middle", "fall_gate", "out"]
    assert up[1][1] == ["nrise_down", "nrise_up"] and down[1][1] == ["nfall_down", "nfall_up"]
    assert up[2][1] == down[2][1] == ["nlast_down", "nlast_up"]
    with pytest.raises(noise.NoiseError, match="not a chain"):
        noise.chain_stages(netlist, "split")


def test_chain_stages_reach_a_predriver_through_its_resistor(tmp_path):
    print("buffer chain: a predriver device that reaches its node through a resistor belongs to that stage")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SPLIT_BUFFER.replace("Nfall_up fall_gate middle", "Nfall_up fall_drive middle")
                       .replace("Cunit fall_gate plate 1f", "Rfall fall_drive fall_gate 1k\nCunit fall_gate plate 1f"))
    down = noise.chain_stages(netlist, "split", "down")
    assert [node for node, _ in down] == ["middle", "fall_gate", "out"]
    assert down[1][1] == ["nfall_down", "nfall_up"]


def test_chain_stages_pass_over_gate_capacitors(tmp_path):
    print("buffer chain: devices whose drain and source are one node load a stage and are not one")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SPLIT_BUFFER.replace("Cunit fall_gate plate 1f",
                                            "Nunit plate fall_gate plate vdd pmos_lvt l=21n nfin=1 m=16\n"
                                            "Nfixed vss rise_gate vss vss nmos_lvt l=21n nfin=1 m=30"))
    up = noise.chain_stages(netlist, "split", "up")
    down = noise.chain_stages(netlist, "split", "down")
    assert [node for node, _ in up] == ["middle", "rise_gate", "out"]
    assert [node for node, _ in down] == ["middle", "fall_gate", "out"]
    assert "nfixed" not in up[1][1] and "nunit" not in down[1][1]


def test_chain_stages_refuse_a_fork_with_no_single_predriver(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SPLIT_BUFFER.replace("Nlast_up out rise_gate", "Nlast_up out code"))
    with pytest.raises(noise.NoiseError, match="no single predriver"):
        noise.chain_stages(netlist, "split", "up")


def test_switching_level_known_and_refused():
    print("switching level: the swept input at which a node crosses mid-supply, either way")
    levels = np.linspace(0, 0.7, 71)
    assert noise.switching_level(levels, 0.7 - 2 * levels, 0.7) == pytest.approx(0.175)
    assert noise.switching_level(levels, 2 * levels - 0.3, 0.7) == pytest.approx(0.325)
    with pytest.raises(noise.NoiseError, match="0 times"):
        noise.switching_level(levels, np.full(71, 0.1), 0.7)
    with pytest.raises(noise.NoiseError, match="3 times"):
        noise.switching_level(levels, 0.7 * np.abs(np.sin(6 * levels)), 0.7)
