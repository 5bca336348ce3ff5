"""Loop bench on a stalled or failed ngspice"""

import math
import os
import stat
from pathlib import Path

import numpy as np
import pytest

from benches import blocks, loop
from benches import loop_measure as measure

STALL = "doAnalyses: TRAN:  Timestep too small; time = 6.7425e-09, timestep = 6.25e-24: cause unrecorded."


def fake_ngspice(folder, monkeypatch, text, code):
    """Put an ngspice on PATH that prints `text` and exits with `code`."""
    binary = folder / "bin"
    binary.mkdir()
    script = binary / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")


def test_a_stall_is_told_apart_with_its_time(tmp_path, monkeypatch):
    print("stall: ngspice reports a time step too small at 6.7425 ns")
    fake_ngspice(tmp_path, monkeypatch, STALL, 1)
    with pytest.raises(loop.StalledStep) as raised:
        loop.simulate(tmp_path, "settling", "* deck\n.end\n")
    assert raised.value.moment == pytest.approx(6.7425e-9)
    assert (tmp_path / "settling.log").exists()


def test_a_stall_without_a_time_is_still_a_stall(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "doAnalyses: TRAN:  Timestep too small: initial timepoint", 1)
    with pytest.raises(loop.StalledStep) as raised:
        loop.simulate(tmp_path, "settling", "* deck\n.end\n")
    assert math.isnan(raised.value.moment)


def test_another_failure_is_no_stall(tmp_path, monkeypatch):
    print("stall: ngspice reports an error that is not a stall")
    fake_ngspice(tmp_path, monkeypatch, "Error: no such vector v(nothing)", 1)
    with pytest.raises(loop.BenchError) as raised:
        loop.simulate(tmp_path, "settling", "* deck\n.end\n")
    assert not isinstance(raised.value, loop.StalledStep)


def test_a_clean_exit_with_an_error_line_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "run simulation(s) aborted", 0)
    with pytest.raises(loop.BenchError):
        loop.simulate(tmp_path, "settling", "* deck\n.end\n")


CORNER = blocks.Corner("tt", Path("header.spice"), Path("cells.spice"), Path("."), 0.7, 25.0)
COEFFICIENTS = [4.0e9, 4.0e9, 0.0, 0.0]
DELAY = 30e-12


def stalling(folder, stalls, seen):
    """A run_loop that stalls `stalls` times, writing ngspice's log each time, then runs through."""
    def run(folder_given, name, corner, **settings):
        seen.append((settings["step"], settings["extra"].splitlines()[-1]))
        (folder / f"{name}.log").write_text(STALL + "\n")
        if len(seen) <= stalls:
            raise loop.StalledStep(f"ngspice failed on {name}: {STALL}", 6.7425e-9)
        return ("log", 1.0, None, None, None, None)
    return run


def test_a_stalled_settling_run_is_run_again_in_order(tmp_path, monkeypatch, capsys):
    print("stall: the settling run stalls once, then runs through")
    seen = []
    monkeypatch.setattr(loop, "run_loop", stalling(tmp_path, 1, seen))
    found = loop.fitted_settling_run(tmp_path, CORNER, 12, 21, 33, 0.3562, COEFFICIENTS, DELAY)
    assert found[0] == "log"
    assert seen == [(step, f".option chgtol={tolerance}") for step, tolerance in loop.FITTED_TRIALS[:2]]
    step, tolerance = loop.FITTED_TRIALS[0]
    assert (tmp_path / f"settling_stalled_{step * 1e12:.0f}ps_{tolerance:g}.log").read_text().startswith("doAnalyses")
    output = capsys.readouterr().out
    assert "stalled at 6.7425 ns" in output
    assert "Timestep too small" not in output


def test_a_settling_run_that_always_stalls_fails(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(loop, "run_loop", stalling(tmp_path, len(loop.FITTED_TRIALS), seen))
    with pytest.raises(loop.BenchError, match="stalls at every step"):
        loop.fitted_settling_run(tmp_path, CORNER, 12, 21, 33, 0.3562, COEFFICIENTS, DELAY)
    assert [step for step, _ in seen] == [step for step, _ in loop.FITTED_TRIALS]


def test_a_ten_cycle_run_that_always_stalls_fails_after_each_step(tmp_path, monkeypatch, capsys):
    print("stall: the ten-cycle run stalls at every step")
    seen = []

    def run(folder_given, name, corner, **settings):
        seen.append(settings["step"])
        (tmp_path / f"{name}.log").write_text(STALL + "\n")
        raise loop.StalledStep(f"ngspice failed on {name}: {STALL}", 42e-9)

    voltages = []
    monkeypatch.setattr(loop, "run_loop", run)
    monkeypatch.setattr(loop, "ten_cycle_voltage", lambda corner, band, vlock, kappa, step: voltages.append(step) or vlock)
    with pytest.raises(loop.BenchError, match="stalls at every step"):
        loop.ten_cycle_run(tmp_path, CORNER, 12, 21, 33, 0.36, 0.93)
    assert seen == list(loop.TEN_CYCLE_STEPS)
    assert voltages == list(loop.TEN_CYCLE_STEPS)
    for step in loop.TEN_CYCLE_STEPS:
        assert (tmp_path / f"ten_cycle_stalled_{step * 1e12:.0f}ps.log").exists()
    assert "Timestep too small" not in capsys.readouterr().out


KLU_LOG = """Circuit: * alcmash ten_cycle
Warning: singular matrix:  check node xalcmash.tap

Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node xalcmash.xpump.mid

Note: Dynamic gmin stepping completed
reference placed: path 86.114 ps
No. of Data Rows : 12527
Note: Simulation executed from .control section"""


def test_singular_warnings_while_finding_the_operating_point_pass(tmp_path, monkeypatch):
    print("stall: KLU's singular-matrix warnings before gmin stepping completes")
    fake_ngspice(tmp_path, monkeypatch, KLU_LOG, 0)
    log, seconds = loop.simulate(tmp_path, "ten_cycle", "* deck\n.end\n")
    assert "No. of Data Rows" in log and seconds >= 0


def test_singular_warnings_after_the_operating_point_fail(tmp_path, monkeypatch):
    late = KLU_LOG.replace("No. of Data Rows", "Warning: singular matrix:  check node vcp\nNo. of Data Rows")
    fake_ngspice(tmp_path, monkeypatch, late, 0)
    with pytest.raises(loop.BenchError):
        loop.simulate(tmp_path, "ten_cycle", "* deck\n.end\n")


def test_warnings_only_at_operating_point_judges_each_line():
    trouble = blocks.TROUBLE
    assert measure.warnings_only_at_operating_point(KLU_LOG, trouble)
    output, errors = "No. of Data Rows : 12527\n", KLU_LOG.replace("No. of Data Rows : 12527", "")
    assert measure.warnings_only_at_operating_point(output + errors, trouble)
    assert not measure.warnings_only_at_operating_point(KLU_LOG.replace("Warning: singular matrix:  check node xalcmash.tap",
                                                                        "Error: singular matrix"), trouble)
    assert not measure.warnings_only_at_operating_point(KLU_LOG.replace("No. of Data Rows : 12527", ""), trouble)
    assert not measure.warnings_only_at_operating_point(KLU_LOG.replace("Note: Dynamic gmin stepping completed", ""), trouble)
    assert not measure.warnings_only_at_operating_point(KLU_LOG + "\nrun simulation(s) aborted", trouble)
    clean = "\n".join(line for line in KLU_LOG.splitlines() if "singular" not in line)
    assert not measure.warnings_only_at_operating_point(clean, trouble)
    with pytest.raises(measure.MeasurementError):
        measure.warnings_only_at_operating_point(None, trouble)
    with pytest.raises(measure.MeasurementError):
        measure.warnings_only_at_operating_point(KLU_LOG, "singular")


def test_a_stall_after_singular_warnings_is_still_a_stall(tmp_path, monkeypatch):
    print("stall: a stall after KLU's warnings at the operating point")
    stalled = KLU_LOG.replace("reference placed: path 86.114 ps", STALL + "\nrun simulation(s) aborted")
    fake_ngspice(tmp_path, monkeypatch, stalled, 1)
    with pytest.raises(loop.StalledStep) as raised:
        loop.simulate(tmp_path, "ten_cycle", "* deck\n.end\n")
    assert raised.value.moment == pytest.approx(6.7425e-9)


OPERATING_POINT_LOG = """Warning: Dynamic gmin stepping failed
Error: Transient op failed, timestep too small
doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded."""


def solver_runs(folder, monkeypatch, failing):
    """A simulate that fails the operating point for the solvers in `failing`, and waveforms of four clean periods."""
    decks = []

    def simulate(folder_given, name, deck):
        solver = "klu" if ".option klu" in deck else "sparse"
        decks.append(solver)
        if solver in failing:
            (folder / f"{name}.log").write_text(OPERATING_POINT_LOG + "\n")
            raise loop.StalledStep(f"ngspice failed on {name}: {OPERATING_POINT_LOG}", float("nan"))
        (folder / f"{name}.log").write_text("No. of Data Rows : 4000\n")
        return "log", 1.0

    def read_columns(path, names):
        time = np.arange(0, 20e-9 + 1e-13, 1e-12)
        clock = 0.7 * ((time % loop.PERIOD) > loop.PERIOD / 2)
        return time, {name: clock for name in names}

    monkeypatch.setattr(loop, "simulate", simulate)
    monkeypatch.setattr(measure, "read_columns", read_columns)
    return decks


SETTINGS = dict(parts=[], band=12, code=21, tap=33, program="settling", stop=20e-9, starts="", preset=True, step=20e-12,
                sources="* sources")


def test_an_operating_point_that_klu_misses_runs_again_without_it(tmp_path, monkeypatch, capsys):
    print("stall: KLU finds no operating point, ngspice's own solver does")
    decks = solver_runs(tmp_path, monkeypatch, {"klu"})
    monkeypatch.setattr(loop, "includes", lambda corner, temp, parts, shunt: "* includes")
    loop.run_loop(tmp_path, "settling", CORNER, released=1e-9, **SETTINGS)
    assert decks == ["klu", "sparse"]
    assert (tmp_path / "settling_klu_operating_point.log").read_text().startswith("Warning")
    assert "own solver" in capsys.readouterr().out


def test_an_operating_point_that_neither_solver_finds_fails(tmp_path, monkeypatch):
    decks = solver_runs(tmp_path, monkeypatch, {"klu", "sparse"})
    monkeypatch.setattr(loop, "includes", lambda corner, temp, parts, shunt: "* includes")
    with pytest.raises(loop.StalledStep):
        loop.run_loop(tmp_path, "settling", CORNER, released=1e-9, **SETTINGS)
    assert decks == ["klu", "sparse"]


def test_a_stall_after_the_start_is_not_run_again_without_klu(tmp_path, monkeypatch):
    decks = []

    def simulate(folder_given, name, deck):
        decks.append(deck)
        (tmp_path / f"{name}.log").write_text(STALL + "\n")
        raise loop.StalledStep(f"ngspice failed on {name}: {STALL}", 6.7425e-9)

    monkeypatch.setattr(loop, "simulate", simulate)
    monkeypatch.setattr(loop, "includes", lambda corner, temp, parts, shunt: "* includes")
    with pytest.raises(loop.StalledStep):
        loop.run_loop(tmp_path, "settling", CORNER, released=1e-9, **SETTINGS)
    assert len(decks) == 1


def test_the_fitted_start_lies_below_the_count_of_zero(tmp_path, monkeypatch):
    print("stall: the fitted divider's starting phase must lie below a count of zero")
    seen = []
    monkeypatch.setattr(loop, "run_loop", stalling(tmp_path, 0, seen))
    monkeypatch.setattr(loop, "FIRST_COUNT", 64)
    with pytest.raises(loop.BenchError, match="count of zero"):
        loop.fitted_settling_run(tmp_path, CORNER, 12, 21, 33, 0.3562, COEFFICIENTS, DELAY)
    assert seen == []


def test_the_settling_run_starts_from_the_kept_tap(tmp_path, monkeypatch):
    print("preset: tap 37 held in the deck, and the filter started at its 0.3662 V")
    seen = []

    def run(folder_given, name, corner, **settings):
        seen.append(settings)
        return ("log", 1.0, None, None, None, None)

    monkeypatch.setattr(loop, "run_loop", run)
    loop.fitted_settling_run(tmp_path, CORNER, 12, 21, 37, 0.3662, COEFFICIENTS, DELAY)
    assert seen[0]["tap"] == 37 and seen[0]["shunt"] == blocks.LADDER_SHUNT
    assert "v(vcp)=0.366200 v(vctrl)=0.366200" in seen[0]["starts"]
    assert "0.350000" not in seen[0]["starts"]
    deck = loop.loop_deck("title", "data", CORNER, **{**SETTINGS, "tap": 37, "starts": seen[0]["starts"]})
    for bit in range(6):
        assert f"Vpcode{bit}_driver pcode{bit}_driver vss {0.7 if bit in (0, 2, 5) else 0}" in deck
    assert "pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 preset\n+ duty0_4 duty0_3 duty0_2 duty0_1 duty0_0 duty90_4" in deck
    assert "dcc_enable sign0 sign90 sign180 sign270 vcp vctrl vdd vss alcmash" in deck
    assert "Vdcc_enable_driver dcc_enable_driver vss 0" in deck
    assert all(f"Vduty{phase}_{bit}_driver duty{phase}_{bit}_driver vss 0" in deck for phase in (0, 90, 180, 270) for bit in range(5))
    assert ".option rshunt=1e+09" in deck
    assert ".option rshunt=1e+10" in loop.loop_deck("title", "data", CORNER, **{**SETTINGS, "shunt": blocks.LADDER_SHUNT})


def test_warnings_only_while_stepping_judges_each_stepping():
    print("stall: warnings inside each point's stepping of a run of many points")
    trouble = blocks.TROUBLE
    start, done = "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"
    warning = "Warning: singular matrix:  check node xbias.side_b"
    assert measure.warnings_only_while_stepping("\n".join([start, done, start, warning, done]), trouble)
    assert not measure.warnings_only_while_stepping("\n".join([start, done, start, done]), trouble)
    assert not measure.warnings_only_while_stepping("\n".join([start, done, warning, start, done]), trouble)
    assert not measure.warnings_only_while_stepping("\n".join([start, warning]), trouble)
    with pytest.raises(measure.MeasurementError):
        measure.warnings_only_while_stepping(None, trouble)
    with pytest.raises(measure.MeasurementError):
        measure.warnings_only_while_stepping(start, "singular")
