"""Loop model speed"""

import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import loop, mash  # noqa: E402

CYCLES = 250_000
PYTHON_CYCLES = 2_000
N_INTEGER = 16
WORD = 0b0101000001
POINTS = (0.15, 0.25, 0.35, 0.45, 0.55)


def design_parameters():
    """The loop's design values with a ring of Kvco = 0.6 f; they set the work, not a result."""
    return loop.Parameters(
        source="design values, for timing only", vdd=0.7, reference_hz=250e6, oscillator_vctrl=POINTS,
        oscillator_hz={12: tuple(4e9 * (1 + 0.6 * (v - 0.35)) for v in POINTS)}, divider_delay_s=17e-12,
        pump_unit_a=0.5e-6, pump_mismatch=0.01, leakage_a=1e-9, trim_step_a=40e-9, reset_pulse_s=45e-12,
        r1_ohm=8.6e3, c1_f=39e-12, c2_f=1e-12, r3_ohm=8.6e3, c3_f=0.46e-12, vpreset_v=0.35, vpreset_step_v=0.0036)


def timed_run(cycles):
    """CPU seconds of one fractional run of `cycles` reference cycles, started 300 ps off."""
    parameters = design_parameters()
    ratios = mash.ratios(N_INTEGER, WORD, 2 * cycles + 64)
    started = time.process_time()
    result = loop.run(parameters, cycles, 12, 32, ratios, start_error_s=300e-12)
    seconds = time.process_time() - started
    return seconds, float(result.error_s[-1])


def pin_to_one_core():
    core = min(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {core})
    return core


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--python-only":
        seconds, last = timed_run(int(sys.argv[2]))
        print(json.dumps(dict(seconds=seconds, last_error_s=last)))
        return 0
    core = pin_to_one_core()
    print(f"benchmark_model: pinned to core {core}", flush=True)

    # Compile, then time the numba kernel on 1 ms of loop
    started = time.process_time()
    timed_run(100)
    print(f"benchmark_model: numba compile and 100 cycles took {time.process_time() - started:.2f} CPU s", flush=True)
    numba_seconds, numba_last = timed_run(CYCLES)
    print(f"benchmark_model: numba, {CYCLES} cycles: {numba_seconds:.3f} CPU s", flush=True)

    # Time the same kernel as plain Python on a shorter run, in a process with numba's compiler off
    environment = dict(os.environ, NUMBA_DISABLE_JIT="1")
    done = subprocess.run([sys.executable, __file__, "--python-only", str(PYTHON_CYCLES)], env=environment,
                          capture_output=True, text=True, check=False)
    if done.returncode != 0:
        print(done.stdout + done.stderr, file=sys.stderr)
        print("benchmark_model: the plain Python run failed", file=sys.stderr)
        return 1
    python = json.loads(done.stdout.strip().splitlines()[-1])
    python_seconds = python["seconds"] * CYCLES / PYTHON_CYCLES
    print(f"benchmark_model: plain Python, {PYTHON_CYCLES} cycles: {python['seconds']:.3f} CPU s, "
          f"scaled to {CYCLES}: {python_seconds:.1f} CPU s", flush=True)

    # Check that both ran the same loop over the short run
    short_seconds, short_last = timed_run(PYTHON_CYCLES)
    if abs(short_last - python["last_error_s"]) > 1e-15:
        print(f"benchmark_model: the two kernels end {short_last:.6g} and {python['last_error_s']:.6g} s apart",
              file=sys.stderr)
        return 1
    print(f"numba_seconds = {numba_seconds:.3f}")
    print(f"python_seconds_scaled = {python_seconds:.1f}")
    print(f"speed_ratio = {python_seconds / numba_seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
