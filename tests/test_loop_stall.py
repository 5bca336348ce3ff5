"""Loop bench on a stalled or failed ngspice"""

import math
import os
import stat

import pytest

from benches import loop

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


TEN = dict(divider_delay=15e-12, path_delay=40e-12, buffer_delay=20e-12)
COEFFICIENTS = [4.0e9, 4.0e9, 0.0, 0.0]


def stalling(folder, stalls, seen):
    """A run_loop that stalls `stalls` times, writing ngspice's log each time, then runs through."""
    def run(folder_given, name, vdd, **settings):
        seen.append((settings["step"], settings["extra"].splitlines()[-1]))
        (folder / f"{name}.log").write_text(STALL + "\n")
        if len(seen) <= stalls:
            raise loop.StalledStep(f"ngspice failed on {name}: {STALL}", 6.7425e-9)
        return ("log", 1.0, None, None, None)
    return run


def test_a_stalled_settling_run_is_run_again_in_order(tmp_path, monkeypatch, capsys):
    print("stall: the settling run stalls once, then runs through")
    seen = []
    monkeypatch.setattr(loop, "run_loop", stalling(tmp_path, 1, seen))
    found = loop.fitted_settling_run(tmp_path, 0.7, 12, 21, COEFFICIENTS, TEN)
    assert found[0] == "log"
    assert seen == [(10e-12, ".option chgtol=1e-17"), (5e-12, ".option chgtol=1e-18")]
    assert (tmp_path / "settling_stalled_10ps.log").read_text().startswith("doAnalyses")
    output = capsys.readouterr().out
    assert "stalled at 6.7425 ns" in output
    assert "Timestep too small" not in output


def test_a_settling_run_that_always_stalls_fails(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(loop, "run_loop", stalling(tmp_path, 3, seen))
    with pytest.raises(loop.BenchError, match="stalls at every step"):
        loop.fitted_settling_run(tmp_path, 0.7, 12, 21, COEFFICIENTS, TEN)
    assert [step for step, _ in seen] == [10e-12, 5e-12, 2e-12]
