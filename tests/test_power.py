"""Power bench measurements and deck on known answers"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from benches import blocks
from benches import flow
from benches import loop_measure as measure
from benches import power
from benches import power_measure

PERIOD = 4e-9
VDD = 0.7


def uneven_time(start, stop, step=0.1e-12, seed=1):
    """Sample times with uneven steps, as a transient gives them."""
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, int((stop - start) / step) + 10) * step
    time = start + np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def test_supply_power_of_a_ring_current_over_whole_reference_cycles():
    print("supply power: 1 mA with a 4.8 GHz ripple, over two reference cycles that hold 38.4 ring cycles")
    frequency, mean, ripple = 4.8e9, 1e-3, 0.4e-3
    time = uneven_time(0, 10e-9)
    current = -(mean + ripple * np.sin(2 * np.pi * frequency * time))
    start, stop = 1e-9, 1e-9 + 2 * PERIOD
    omega = 2 * np.pi * frequency
    exact = mean + ripple * (math.cos(omega * start) - math.cos(omega * stop)) / (omega * (stop - start))
    found = power_measure.supply_power(time, current, VDD, start, PERIOD, 2)
    assert found == pytest.approx(VDD * exact, rel=1e-6)
    assert found == pytest.approx(0.7e-3, rel=1e-3)


def test_supply_power_reads_the_window_it_is_given():
    print("supply power: 1 mA, then 2 mA from 5 ns, read over the first, the second and both cycles")
    time = uneven_time(0, 10e-9, step=1e-12)
    current = -np.where(time < 5e-9, 1e-3, 2e-3)
    assert power_measure.supply_power(time, current, VDD, 1e-9, PERIOD, 1) == pytest.approx(0.7e-3, rel=1e-3)
    assert power_measure.supply_power(time, current, VDD, 5e-9, PERIOD, 1) == pytest.approx(1.4e-3, rel=1e-3)
    assert power_measure.supply_power(time, current, VDD, 1e-9, PERIOD, 2) == pytest.approx(1.05e-3, rel=1e-3)
    assert power_measure.cycle_powers(time, current, VDD, 1e-9, PERIOD, 2) == pytest.approx([0.7e-3, 1.4e-3], rel=1e-3)


def test_supply_power_scales_with_the_supply():
    time = uneven_time(0, 5e-9, step=1e-12)
    current = np.full_like(time, -1e-3)
    assert power_measure.supply_power(time, current, 0.665, 0.5e-9, PERIOD, 1) == pytest.approx(0.665e-3, rel=1e-9)
    assert power_measure.supply_power(time, current, 0.735, 0.5e-9, PERIOD, 1) == pytest.approx(0.735e-3, rel=1e-9)


def test_supply_power_refuses_a_current_that_flows_into_the_supply():
    print("supply power: a current of the wrong sign must raise")
    time = uneven_time(0, 5e-9, step=1e-12)
    with pytest.raises(measure.MeasurementError, match="sign"):
        power_measure.supply_power(time, np.full_like(time, 1e-3), VDD, 0.5e-9, PERIOD, 1)


@pytest.mark.parametrize("start, cycles", [(2e-9, 1), (-1e-9, 1), (0.5e-9, 0), (0.5e-9, 1.5), (0.5e-9, True), (math.nan, 1)])
def test_supply_power_refuses_a_window_it_cannot_read(start, cycles):
    time = uneven_time(0, 5e-9, step=1e-12)
    with pytest.raises(measure.MeasurementError):
        power_measure.supply_power(time, np.full_like(time, -1e-3), VDD, start, PERIOD, cycles)


def test_supply_power_refuses_garbled_waveforms():
    time = uneven_time(0, 5e-9, step=1e-12)
    current = np.full_like(time, -1e-3)
    broken = current.copy()
    broken[100] = np.nan
    for bad_time, bad_current in ((time, broken), (time[:-1], current), (time[::-1], current), (time[:1], current[:1])):
        with pytest.raises(measure.MeasurementError):
            power_measure.supply_power(bad_time, bad_current, VDD, 0.5e-9, PERIOD, 1)
    with pytest.raises(measure.MeasurementError):
        power_measure.supply_power(time, current, 0.0, 0.5e-9, PERIOD, 1)


def clock(time, frequency, duty=0.5):
    return np.where((time * frequency) % 1 < duty, VDD, 0.0)


def test_mean_frequency_of_a_clock():
    print("frequency: a 4.8 GHz clock, a 25% duty clock and one at half the rate")
    time = uneven_time(0, 9e-9)
    assert power_measure.mean_frequency(time, clock(time, 4.8e9), VDD / 2, 1e-9, 9e-9) == pytest.approx(4.8e9, rel=1e-4)
    assert power_measure.mean_frequency(time, clock(time, 4.8e9, 0.25), VDD / 2, 1e-9, 9e-9) == pytest.approx(4.8e9, rel=1e-4)
    assert power_measure.mean_frequency(time, clock(time, 2.4e9), VDD / 2, 1e-9, 9e-9) == pytest.approx(2.4e9, rel=1e-4)


def test_mean_frequency_reads_only_its_window():
    time = uneven_time(0, 9e-9)
    voltage = np.where(time < 5e-9, clock(time, 4.0e9), clock(time, 4.8e9))
    assert power_measure.mean_frequency(time, voltage, VDD / 2, 5.01e-9, 9e-9) == pytest.approx(4.8e9, rel=1e-4)
    assert power_measure.mean_frequency(time, voltage, VDD / 2, 0.01e-9, 4.99e-9) == pytest.approx(4.0e9, rel=1e-4)


def test_mean_frequency_refuses_a_clock_that_stops():
    print("frequency: a flat or stopped clock must raise")
    time = uneven_time(0, 9e-9)
    with pytest.raises(measure.MeasurementError, match="does not oscillate"):
        power_measure.mean_frequency(time, np.full_like(time, VDD), VDD / 2, 1e-9, 9e-9)
    with pytest.raises(measure.MeasurementError, match="does not oscillate"):
        power_measure.mean_frequency(time, np.where(time < 1.5e-9, clock(time, 4.8e9), 0.0), VDD / 2, 1e-9, 9e-9)
    with pytest.raises(measure.MeasurementError):
        power_measure.mean_frequency(time, clock(time, 4.8e9), VDD / 2, 9e-9, 1e-9)


def test_frequency_within_judges_both_sides():
    assert power_measure.frequency_within(4.8e9 * 1.004, 4.8e9, 0.005) == pytest.approx(0.004)
    assert power_measure.frequency_within(4.8e9 * 0.996, 4.8e9, 0.005) == pytest.approx(-0.004)
    for found in (4.8e9 * 1.006, 4.8e9 * 0.994, 2.4e9, 9.6e9, math.nan):
        with pytest.raises(measure.MeasurementError):
            power_measure.frequency_within(found, 4.8e9, 0.005)


def test_settled_judges_the_spread_in_either_order():
    print("settled: cycle powers 0.5% apart pass and 5% apart fail, in either order")
    assert power_measure.settled([2.500e-3, 2.5125e-3], 0.01) == pytest.approx(0.005, rel=1e-2)
    assert power_measure.settled([2.5125e-3, 2.500e-3], 0.01) == pytest.approx(0.005, rel=1e-2)
    for values in ([2.5e-3, 2.625e-3], [2.625e-3, 2.5e-3], [2.5e-3, 2.5e-3, 2.625e-3]):
        with pytest.raises(measure.MeasurementError, match="not settled"):
            power_measure.settled(values, 0.01)
    for values in ([2.5e-3], [], [2.5e-3, math.nan], [0.0, 0.0]):
        with pytest.raises(measure.MeasurementError):
            power_measure.settled(values, 0.01)


def test_supply_columns_must_all_be_there(tmp_path):
    print("columns: a missing or garbled column must raise")
    names = power.CURRENTS + ["ck0"]
    rows = np.column_stack([np.linspace(0, 1e-9, 5)] * (2 * len(names)))
    whole = tmp_path / "whole.data"
    np.savetxt(whole, rows)
    time, waves = measure.read_columns(whole, names)
    assert sorted(waves) == sorted(names)
    short = tmp_path / "short.data"
    np.savetxt(short, rows[:, :-2])
    with pytest.raises(measure.MeasurementError, match="columns"):
        measure.read_columns(short, names)
    garbled = tmp_path / "garbled.data"
    garbled.write_text(whole.read_text().replace("0.000000000000000000e+00", "nonsense", 1))
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(garbled, names)
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(tmp_path / "absent.data", names)


def test_the_split_puts_every_cell_on_its_group():
    print("split: every cell instance on its group's supply, the filter's vctrl detached")
    text = power.split_hierarchy()
    for line in text.splitlines():
        element = line.partition("$")[0].split()
        if not element or element[0].startswith("*"):
            continue
        assert "vdd" not in element, line
        if element[0][0] in "xX" and element[-1] in power.CELL_GROUP:
            supply = power.SUPPLIES[power.CELL_GROUP[element[-1]]]
            assert supply in element, line
            assert not set(power.SUPPLIES.values()) - {supply} & set(element), line
    assert "xfilter vcp filter_vctrl preset vpreset vdd_pump_detector_bias vss filter" in text
    assert "xclock0 ring1p ck0 duty0_4 duty0_3 duty0_2 duty0_1 duty0_0 vdd_clock_buffers vss clkbuf" in text
    assert "xsense90 ck90 refbuf_out dcc_enable sign90 vdd_duty_senses vss dcc_sense" in text
    assert "xsense_load1 divbuf_out sense_load1 vdd_pump_detector_bias vss inbuf" in text
    assert "xconverter vctrl nbias nstarve pstarve vdd_ring vss ring_vi" in text
    assert "Ndummy90_up load90 dummy90 vdd_divider vdd_divider pmos_rvt" in text
    assert text.count("oscillator_power") == 3 and text.count("divider_power") == 3


def write_levels(root, oscillator_lines):
    """A copy of the circuits with an altered oscillator."""
    (root / "circuits").mkdir()
    for path in (power.ROOT / "circuits").glob("*.sp"):
        (root / "circuits" / path.name).write_text(path.read_text())
    text = (power.ROOT / "circuits" / "oscillator.sp").read_text()
    (root / "circuits" / "oscillator.sp").write_text(text.replace(".ends oscillator", oscillator_lines + "\n.ends oscillator"))


def test_the_split_refuses_a_cell_of_no_group(tmp_path, monkeypatch):
    write_levels(tmp_path, "xspare ring1p spare vdd vss spare_buffer")
    monkeypatch.setattr(power, "ROOT", tmp_path)
    with pytest.raises(power.BenchError, match="no supply group"):
        power.split_hierarchy()


def test_the_split_refuses_a_cell_on_another_supply(tmp_path, monkeypatch):
    write_levels(tmp_path, "xspare ring1p spare vdd_other vss clkbuf")
    monkeypatch.setattr(power, "ROOT", tmp_path)
    with pytest.raises(power.BenchError, match="does not connect"):
        power.split_hierarchy()


def test_the_split_refuses_a_bare_device_at_the_top(tmp_path, monkeypatch):
    write_levels(tmp_path, "")
    text = (tmp_path / "circuits" / "alcmash.sp").read_text()
    (tmp_path / "circuits" / "alcmash.sp").write_text(text.replace(".ends alcmash", "Rleak vdd vcp 1g\n.ends alcmash"))
    monkeypatch.setattr(power, "ROOT", tmp_path)
    with pytest.raises(power.BenchError, match="bare device"):
        power.split_hierarchy()


def test_the_deck_holds_ratio_19_and_the_opened_loop():
    print("deck: ratio 10011, four supplies, vctrl held through 10 kOhm")
    corner = blocks.Corner("tt", Path("header.spice"), Path("cells.spice"), Path("."), VDD, 25.0)
    deck = power.power_deck("power_3ps", corner, 15, 22, 0.3124, ".nodeset v(nbias)=0.4", 3e-12)
    levels = {bit: float(line.split()[-1]) for bit in range(5) for line in deck.splitlines()
              if line.startswith(f"Vr{bit}_driver ")}
    assert levels == {4: VDD, 3: 0.0, 2: 0.0, 1: VDD, 0: VDD}
    assert sum(bit << k for k, bit in enumerate(levels[k] > 0 for k in range(5))) == 19
    for supply in power.SUPPLIES.values():
        assert f"V{supply} {supply} 0 {{vdd}}" in deck
    assert "Rcontrol control vctrl 10k" in deck and "Vcontrol control vss 0.312400" in deck
    assert ".nodeset v(xalcmash.nbias)=0.4" in deck
    assert "v(xalcmash.filter_vctrl)=0.312400" in deck
    assert ".tran 1p 5e-09 0 3e-12" in deck
    assert ".option klu" not in deck
    print("deck: every duty code at 0 and the senses enabled")
    for phase in blocks.DUTY_PHASES:
        for bit in range(5):
            assert f"Vduty{phase}_{bit}_driver duty{phase}_{bit}_driver vss 0" in deck
    assert f"Vdcc_enable_driver dcc_enable_driver vss {VDD}" in deck
    assert "+ duty0_4 duty0_3 duty0_2 duty0_1 duty0_0 duty90_4" in deck and "dcc_enable sign0 sign90 sign180 sign270 vcp vctrl" in deck
    assert ".option klu" in power.power_deck("power_3ps_klu", corner, 15, 22, 0.3124, "", 3e-12, "klu")


def fake_run(monkeypatch, tmp_path, log, raised):
    """blocks.simulate in place of ngspice: writes the log and raises as it would."""
    def run(folder, name, deck):
        (Path(folder) / f"{name}.log").write_text(log)
        if raised:
            raise raised
        return log, 1.0
    monkeypatch.setattr(blocks, "simulate", run)


def test_simulate_runs_again_where_no_operating_point_is_found(tmp_path, monkeypatch):
    print("simulate: a missing operating point or a stall asks for another run, any other failure stops")
    log = "Warning: source stepping failed\nError: Transient op failed, timestep too small\n"
    fake_run(monkeypatch, tmp_path, log, blocks.BlockError("ngspice failed"))
    with pytest.raises(power.Retry, match="no operating point"):
        power.simulate(tmp_path, "run", "")
    fake_run(monkeypatch, tmp_path, "", blocks.StalledStep("ngspice failed", 2.5e-9))
    with pytest.raises(power.Retry, match="2.5000 ns"):
        power.simulate(tmp_path, "run", "")
    fake_run(monkeypatch, tmp_path, "Error: no such vector i(vvdd_ring)\n", blocks.BlockError("ngspice failed"))
    with pytest.raises(blocks.BlockError) as caught:
        power.simulate(tmp_path, "run", "")
    assert not isinstance(caught.value, power.Retry)


def test_simulate_passes_singular_warnings_only_before_the_operating_point(tmp_path, monkeypatch):
    early = ("Warning: singular matrix:  check node xalcmash.tap\nNote: Starting dynamic gmin stepping\n"
             "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 26\n")
    fake_run(monkeypatch, tmp_path, early, blocks.BlockError("ngspice failed"))
    assert power.simulate(tmp_path, "run", "")[0] == early
    late = early + "Warning: singular matrix:  check node xalcmash.tap\n"
    fake_run(monkeypatch, tmp_path, late, blocks.BlockError("ngspice failed"))
    with pytest.raises(blocks.BlockError):
        power.simulate(tmp_path, "run", "")


def test_logic_power_from_the_flow_record(tmp_path):
    print("logic power: the flow bench's record gives 0.3744 mW and names its source")
    path = tmp_path / "logic_power.json"
    flow.write_record(path, 0.37442, 1657.9, 574.0)
    power_mw, source = power.logic_power(path)
    assert power_mw == pytest.approx(0.3744)
    assert source.startswith(flow.RECORD_NAME) and "typical" in source


def test_logic_power_refuses_a_missing_record(tmp_path):
    with pytest.raises(power.BenchError, match="missing"):
        power.logic_power(tmp_path / "logic_power.json")


def test_logic_power_refuses_a_garbled_record(tmp_path):
    print("logic power: broken JSON, a record by hand or no power must raise")
    path = tmp_path / "logic_power.json"
    flow.write_record(path, 0.37442, 1657.9, 574.0)
    good = json.loads(path.read_text())
    for text in ("{\"power_mw\": 0.4", json.dumps({**good, "generated": "by hand"}),
                 json.dumps({key: value for key, value in good.items() if key != "power_mw"})):
        path.write_text(text)
        with pytest.raises(power.BenchError):
            power.logic_power(path)
