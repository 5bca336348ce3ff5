"""Modulator bench"""

import json
import os
import subprocess
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge
from cocotb_tools.runner import get_results, get_runner

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import tones  # noqa: E402
from model import mash  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "mash111.sv"
N_INTEGER = 16
PERIOD = 2 ** mash.THIRD_BITS
FIRST_GRID = 2 ** (mash.FIRST_BITS + 1)
ALL_GRID = 2 ** mash.THIRD_BITS
TONE_WORD = 0b0101000001
WORDS = (TONE_WORD, 0b0000000001, 0b1111111111, 0b0111111111, 0b1000000001, 0b0000000011,
         0b0101010101, 0b1010101011, 0b1111111101, 0b0100000001)
LOWEST_OFFSET = -3
HIGHEST_OFFSET = 4
FEWEST_RATIOS = 3
# The delay registers of the cancelling network hold reset's zeros for two cycles, after which the
# output repeats with the accumulators. Sums over a period start well clear of that.
SETTLE = 16
# Lines are counted down to 200 dB below the largest. A bin that a whole-period window leaves empty
# comes out of the transform as exactly zero, and float64 rounding of a nonzero bin stays under
# eps * log2(length) * sum|y|, about -273 dB of the largest line here (the bench prints it and fails
# if the floor comes within 40 dB of it). The weakest real lines sit at the lowest bins, where the
# third-order shaping buries them: with all three stages dithered five lie between -243 and -200 dB
# and are not counted.
FLOOR_DB = -200.0
ROUNDING_MARGIN_DB = 40.0
# The level printed when every bin off the grid is exactly zero
EMPTY_DB = -400.0
CLOCK_PS = 2000


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"mash: {text}", flush=True)


def bits(word):
    return format(word, f"0{mash.FIRST_BITS}b")


def plan():
    """(word, dither, cycles) for each run: a period past the settling, and two more for the tone word."""
    runs = []
    for word in WORDS:
        for dither in (True, False):
            cycles = 3 * PERIOD if word == TONE_WORD else PERIOD + SETTLE
            runs.append((word, dither, cycles))
    return runs


def key(word, dither):
    return f"{bits(word)}_{'dither' if dither else 'plain'}"


async def start(dut, word, dither):
    await FallingEdge(dut.clock)
    dut.reset_n.value = 0
    dut.fractional.value = 1
    dut.dither.value = int(dither)
    dut.n_integer.value = N_INTEGER
    dut.fraction.value = word >> 1
    await ClockCycles(dut.clock, 2, rising=False)
    dut.reset_n.value = 1


async def collect(dut, cycles):
    """The ratio after each rising edge, read at the falling edge that follows."""
    seen = np.empty(cycles, dtype=np.int64)
    falling = FallingEdge(dut.clock)
    for n in range(cycles):
        await falling
        seen[n] = dut.ratio.value.to_unsigned()
    return seen


@cocotb.test()
async def record_ratios(dut):
    """Run each word from reset and keep every cycle's ratio."""
    runs = json.loads(os.environ["MASH_PLAN"])
    cocotb.start_soon(Clock(dut.clock, CLOCK_PS, unit="ps").start())
    record = {}
    for index, (word, dither, cycles) in enumerate(runs):
        await start(dut, word, dither)
        record[key(word, dither)] = await collect(dut, cycles)
        dut._log.info("run %d of %d: word %s, dither %s, %d cycles", index + 1, len(runs), bits(word),
                      "on" if dither else "off", cycles)
    np.savez(os.environ["MASH_RECORD"], **record)


def environment():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("the bench runs under signoff, and SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def lint(folder):
    """Lint the modulator with every Verilator warning on. Any warning fails the bench."""
    command = ["verilator", "--lint-only", "-Wall", str(SOURCE)]
    say(f"linting {SOURCE.relative_to(ROOT)} with {' '.join(command[:3])}")
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"Verilator lint did not run: {error}") from error
    text = done.stdout + done.stderr
    (folder / "lint.log").write_text(text)
    warnings = sum(line.startswith("%Warning") for line in text.splitlines())
    errors = sum(line.startswith("%Error") and "Exiting due to" not in line for line in text.splitlines())
    print(f"lint_warnings = {warnings}")
    if warnings or errors or done.returncode:
        print(text, file=sys.stderr)
        raise BenchError(f"Verilator lint gave {warnings} warnings and {errors} errors (exit {done.returncode})")


def simulate(folder, runs):
    """Run the cocotb test on Icarus and return its record of ratios."""
    build = folder / "icarus"
    record = folder / "ratios.npz"
    if record.exists():
        record.unlink()
    say(f"building {SOURCE.relative_to(ROOT)} in Icarus under {build}")
    runner = get_runner("icarus")
    runner.build(sources=[SOURCE], hdl_toplevel="mash111", build_dir=build, timescale=("1ps", "1ps"))
    say(f"running {len(runs)} runs, {sum(run[2] for run in runs)} cycles in all")
    extra = {"PYTHONPATH": str(ROOT), "MASH_PLAN": json.dumps(runs), "MASH_RECORD": str(record)}
    results = runner.test(hdl_toplevel="mash111", test_module="benches.mash", test_dir=build, build_dir=build,
                          seed=1, extra_env=extra)
    total, failed = get_results(results)
    if total != 1 or failed:
        raise BenchError(f"the cocotb run failed: {failed} of {total} tests failed, see {results}")
    if not record.exists():
        raise BenchError(f"the cocotb run left no record at {record}")
    with np.load(record) as saved:
        return {name: saved[name] for name in saved.files}


def check_runs(record, runs):
    """Compare each run with the model, and check its sum over a period, its swing and its spread."""
    mismatches = mismatched_runs = sum_errors = swing_errors = narrow_runs = cycles_checked = 0
    for word, dither, cycles in runs:
        ratios = record.get(key(word, dither))
        if ratios is None or len(ratios) != cycles:
            raise BenchError(f"the record lacks {cycles} cycles of word {bits(word)}")
        expected = mash.ratios(N_INTEGER, word, cycles, dither)
        missed = int(np.sum(ratios != expected))
        offsets = ratios - N_INTEGER
        total = int(offsets[SETTLE:SETTLE + PERIOD].sum())
        outside = int(np.sum((offsets < LOWEST_OFFSET) | (offsets > HIGHEST_OFFSET)))
        distinct = len(np.unique(ratios))
        say(f"word {bits(word)} dither {'on ' if dither else 'off'}: {missed} of {cycles} cycles differ from the model, "
            f"a period sums to {total} against 16 A {16 * word}, swing {offsets.min()}..{offsets.max()}, {distinct} ratios")
        mismatches += missed
        mismatched_runs += missed > 0
        sum_errors += total != PERIOD * word // 2 ** mash.FIRST_BITS
        swing_errors += outside
        narrow_runs += distinct < FEWEST_RATIOS
        cycles_checked += cycles
    return dict(mismatches=mismatches, mismatched_runs=mismatched_runs, sum_errors=sum_errors,
                swing_errors=swing_errors, narrow_runs=narrow_runs, cycles_checked=cycles_checked)


def rounding_db(window, amplitudes):
    """A bound on the transform's float64 rounding, in dB below the largest line."""
    bound = np.finfo(float).eps * np.log2(len(window)) * np.abs(window).sum() * 2 / len(window)
    return 20 * np.log10(bound / amplitudes.max())


def tone_count(offsets, grid, name):
    """Stray lines of the tone word's output past its first period, over whole periods."""
    tail = offsets[PERIOD:]
    repeat = tones.period(tail)
    window = tail[:len(tail) // repeat * repeat]
    amplitudes = tones.spectrum(window, repeat)
    rounding = rounding_db(window, amplitudes)
    if FLOOR_DB < rounding + ROUNDING_MARGIN_DB:
        raise BenchError(f"the floor of {FLOOR_DB} dB lies within {ROUNDING_MARGIN_DB} dB of the rounding bound {rounding:.1f} dB")
    result = tones.count(window, repeat, grid, FLOOR_DB)
    largest = max(result["largest_off_db"], EMPTY_DB)
    say(f"{name}: period {repeat} cycles, window {len(window)} cycles ({len(window) // repeat} periods), grid fref/{grid}, "
        f"{result['on_grid']} lines on the grid and {result['off_grid']} off it above {FLOOR_DB} dB, "
        f"rounding bound {rounding:.1f} dB")
    if result["off_grid"]:
        say(f"{name}: stray bins {list(result['stray_bins'][:20])} of {len(window)}")
    if result["largest_off_db"] == -np.inf:
        say(f"{name}: every bin off the grid is exactly empty, printed as {EMPTY_DB} dB")
    return dict(period=repeat, window=len(window), on_grid=result["on_grid"], off_grid=result["off_grid"],
                largest_off_db=largest, rounding_db=rounding)


def main():
    folder = environment()
    lint(folder)

    # Record every run from the RTL
    runs = plan()
    say("words checked " + ", ".join(bits(word) for word in WORDS) + f", each with and without dither, N_int {N_INTEGER}")
    record = simulate(folder, runs)

    # Compare with the model
    checked = check_runs(record, runs)

    # Count the tone word's lines
    first = tone_count(record[key(TONE_WORD, False)] - N_INTEGER, FIRST_GRID, "first stage dithered")
    every = tone_count(record[key(TONE_WORD, True)] - N_INTEGER, ALL_GRID, "all stages dithered")

    print(f"words_checked = {len(WORDS)}")
    print(f"cycles_checked = {checked['cycles_checked']}")
    print(f"mismatches = {checked['mismatches']}")
    print(f"mismatched_runs = {checked['mismatched_runs']}")
    print(f"sum_errors = {checked['sum_errors']}")
    print(f"swing_errors = {checked['swing_errors']}")
    print(f"narrow_runs = {checked['narrow_runs']}")
    print(f"floor_db = {FLOOR_DB:.1f}")
    for name, result in (("first", first), ("all", every)):
        print(f"period_{name} = {result['period']}")
        print(f"stray_tones_{name} = {result['off_grid']}")
        print(f"lines_on_grid_{name} = {result['on_grid']}")
        print(f"largest_off_grid_{name}_db = {result['largest_off_db']:.1f}")
        print(f"rounding_{name}_db = {result['rounding_db']:.1f}")
    used = os.times()
    print(f"cpu_seconds = {used.user + used.system + used.children_user + used.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"mash: the bench cannot give its figures: {error}", file=sys.stderr)
        sys.exit(1)
