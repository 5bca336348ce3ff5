"""Logic bench"""

import argparse
import json
import math
import os
import resource
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from cocotb_tools.runner import get_results, get_runner  # noqa: E402

CASE_FILE = ROOT / "tests" / "cases" / "loop_typical.json"
SWEEP_CASE_FILES = {"tt": CASE_FILE, "ss": ROOT / "tests" / "cases" / "loop_slow.json",
                    "ff": ROOT / "tests" / "cases" / "loop_fast.json"}
SWEEP_RECORD = ROOT / "doc" / "lock_sweep.csv"
SWEEP_COLUMNS = ("corner", "target_hz", "n_integer", "word", "closing_ratio", "band", "tap", "at_end", "lock_tap",
                 "lock_v", "ladder_lowest_v", "ladder_highest_v", "tap_distance", "code", "locked", "restarts",
                 "preset_cycles", "cycles", "vctrl")
MODULES = ("synchroniser", "divided_counter", "lock_detect", "band_search", "cp_trim", "dcc_trim", "regs", "sequencer",
           "mash111", "alcmash_logic")
SOURCES = [ROOT / "rtl" / f"{module}.sv" for module in MODULES]
DEPENDS = {"divided_counter": ("synchroniser",), "lock_detect": ("synchroniser", "divided_counter"),
           "cp_trim": ("synchroniser",), "dcc_trim": ("synchroniser",), "alcmash_logic": MODULES[:-1]}
LOOP_CASES = ("cold_start_3200_fractional", "cold_start_4000_integer", "cold_start_4000_fractional",
              "cold_start_4800_fractional", "cold_start_4000_slow", "cold_start_4800_slow", "preset_above_ladder",
              "preset_below_ladder", "overrides", "ratio_refused", "preset_override_refused", "target_out_of_range",
              "ring_does_not_run", "drift_off_lock", "divided_clock_stops", "duty_tracking")
RESULT_CASES = ("cold_3200_fractional", "cold_4000_integer", "cold_4000_fractional", "cold_4800_fractional",
                "cold_4000_slow", "cold_4800_slow", "above_ladder", "below_ladder", "overrides", "ratio_refused",
                "preset_refused", "out_of_range", "ring_stopped", "drift", "stopped", "sweep", "reset", "duty_3200",
                "duty_4800", "duty_beyond", "duty_override", "duty_tracking")


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"logic: {text}", flush=True)


def lint():
    """Verilator lint of each module with every warning on; returns the modules that are not clean."""
    unclean = []
    for module in MODULES:
        files = [ROOT / "rtl" / f"{name}.sv" for name in (*DEPENDS.get(module, ()), module)]
        command = ["verilator", "--lint-only", "-Wall", "--top-module", module, *map(str, files)]
        try:
            finished = subprocess.run(command, capture_output=True, text=True)
        except FileNotFoundError:
            raise BenchError("verilator is not installed") from None
        clean = finished.returncode == 0 and "%Warning" not in finished.stderr
        say(f"lint {module}: {'clean' if clean else 'NOT CLEAN'}")
        if not clean:
            print(finished.stderr, flush=True)
            unclean.append(module)
    return unclean


def simulate(work, toplevel, sources, module, cases, name, case_file=CASE_FILE):
    """Build one top level in Icarus and run the named cocotb tests on it."""
    build = work / f"build_{name}"
    runner = get_runner("icarus")
    say(f"building {toplevel} in Icarus")
    runner.build(sources=sources, hdl_toplevel=toplevel, build_dir=build, timescale=("1ps", "1ps"), always=True)
    environment = {"LOGIC_RESULTS": str(work / "logic_results.jsonl"), "LOGIC_CASE": str(case_file)}
    say(f"running {', '.join(cases)} on {toplevel}")
    results = runner.test(hdl_toplevel=toplevel, test_module=module, testcase=list(cases), build_dir=build,
                          test_dir=build, seed=1, extra_env=environment, results_xml=str(build / "results.xml"))
    tests, failed = get_results(Path(results))
    if tests != len(cases):
        raise BenchError(f"{toplevel}: {tests} of {len(cases)} cocotb tests ran")
    return failed


def sweep_corner(work, corner):
    """Cold start to lock at every target at one corner, in its own folder."""
    folder = work / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "logic_results.jsonl").unlink(missing_ok=True)
    say(f"{corner}: full sweep with {SWEEP_CASE_FILES[corner].relative_to(ROOT)}")
    failed = simulate(folder, "alcmash_logic", SOURCES, "logic_bench", ["full_lock_sweep"], "full_sweep",
                      SWEEP_CASE_FILES[corner])
    return 1 if failed else 0


def launch(work, corners, jobs):
    """Run each corner's sweep as a process of its own, at most `jobs` at once; returns the corners that failed."""
    waiting, running, failed = list(corners), {}, []
    while waiting or running:
        while waiting and len(running) < jobs:
            corner = waiting.pop(0)
            (work / corner).mkdir(parents=True, exist_ok=True)
            log = (work / corner / "run.log").open("w")
            command = [sys.executable, str(Path(__file__).resolve()), "--sweep-corner", corner, "--work", str(work)]
            say(f"{corner}: started, log {log.name}")
            running[corner] = (subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT), log)
        time.sleep(5)
        for corner, (process, log) in list(running.items()):
            if process.poll() is None:
                continue
            log.close()
            del running[corner]
            if process.returncode:
                failed.append(corner)
            say(f"{corner}: {'finished' if not process.returncode else f'FAILED (exit {process.returncode})'}")
    return failed


def sweep_targets(path):
    """The sweep's per-target figures and its failed checks from one corner's results file."""
    if not path.is_file():
        raise BenchError(f"{path} is missing: the sweep wrote no results")
    targets, misses = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError:
            raise BenchError(f"{path} line {number} is not JSON") from None
        if record.get("figure") == "full_sweep_target":
            targets.append(record["value"])
        elif record.get("passed") is False:
            misses.append(record["text"])
    if not targets:
        raise BenchError(f"{path} holds no sweep targets")
    return targets, misses


def record_text(corners):
    """The sweep's record: a comment naming its generator, then one row a target and corner."""
    lines = ["# Generated by benches/logic.py --full-sweep (make logic-sweep): every target from 3.2 to 4.8 GHz in "
             "10 MHz steps started from cold, the RTL under Icarus around the loop model, at each corner's case file "
             "(tests/cases/loop_typical.json, loop_slow.json and loop_fast.json, fitted to schematic block "
             "simulations). lock_tap is the model's lock point at the closing ratio in the kept band, in taps of the "
             "model's ladder (vpreset_v at tap 32 and vpreset_step_v a tap), lock_v the same in volts, "
             "ladder_lowest_v and ladder_highest_v the model's taps 0 and 63, tap_distance the kept tap less "
             "lock_tap, preset_cycles the preset search's reference cycles and cycles the reference cycles run.",
             ",".join(SWEEP_COLUMNS)]
    for corner, targets in corners.items():
        for target in targets:
            values = dict(target, corner=corner, target_hz=target["hz"])
            row = []
            for column in SWEEP_COLUMNS:
                value = values[column]
                if value is None:
                    row.append("")
                elif isinstance(value, bool):
                    row.append("true" if value else "false")
                elif isinstance(value, float):
                    row.append(f"{value:.6g}" if column != "target_hz" else f"{value:.0f}")
                else:
                    row.append(str(value))
            lines.append(",".join(row))
    return "\n".join(lines) + "\n"


def full_sweep(work, corners, jobs, record):
    """Cold start to lock at every target from 3.2 to 4.8 GHz in 10 MHz steps at each corner, around the model."""
    missing = [str(SWEEP_CASE_FILES[corner].relative_to(ROOT)) for corner in corners
               if not SWEEP_CASE_FILES[corner].is_file()]
    if missing:
        raise BenchError(f"{', '.join(missing)} missing; tools/loop_case.py --corner makes them")
    from logic_bench import SPARE_TAPS, band_choices, ladder_margins
    from model.loop import load_parameters

    failed = launch(work, corners, jobs)
    found, misses, short = {}, 0, 0
    for corner in corners:
        targets, missed = sweep_targets(work / corner / "logic_results.jsonl")
        found[corner] = targets

        # Place the lock points against the ladder's ends
        lock_taps = [target["lock_tap"] for target in targets]
        if None in lock_taps:
            say(f"{corner}: {lock_taps.count(None)} targets have no lock point in their kept band")
            short += lock_taps.count(None)
            lock_taps = [tap for tap in lock_taps if tap is not None]
        lowest, highest = ladder_margins(lock_taps)
        short += sum(not SPARE_TAPS <= tap <= 63 - SPARE_TAPS for tap in lock_taps)

        # Compare the kept bands with the emulated band search
        parameters = load_parameters(SWEEP_CASE_FILES[corner])
        strays = [target for target in targets
                  if target["band"] not in band_choices(parameters, target["n_integer"], target["word"])]
        say(f"{corner}: lock points {lowest:.2f} taps above tap 0 and {highest:.2f} taps below tap 63, "
            f"{SPARE_TAPS} asked; {len(strays)} kept bands outside the emulated band search's choices")
        for target in strays:
            say(f"  {corner} band {target['band']} at {target['hz'] / 1e9:.5f} GHz, emulated "
                f"{band_choices(parameters, target['n_integer'], target['word'])}")
        short += len(strays)
        print(f"full_sweep_spare_taps_{corner} = {min(lowest, highest):.3f}", flush=True)
        distances = [abs(target["tap_distance"]) for target in targets if target["tap_distance"] is not None]
        points = [target["lock_v"] for target in targets if target["lock_v"] is not None]
        off = [target for target in targets if target["lock_tap"] is None or not 0 <= target["lock_tap"] <= 63]
        say(f"{corner}: {len(targets)} targets, {sum(target['locked'] for target in targets)} locked, lock points "
            f"{min(points):.4f} to {max(points):.4f} V against the ladder's {targets[0]['ladder_lowest_v']:.4f} to "
            f"{targets[0]['ladder_highest_v']:.4f} V, {len(off)} off it, taps {min(t['tap'] for t in targets)} to "
            f"{max(t['tap'] for t in targets)}, the kept tap at most {max(distances, default=math.nan):.2f} taps from "
            f"the lock point, longest start {max(target['cycles'] for target in targets)} reference cycles")
        for text in missed:
            say(f"  {corner} missed: {text}")
        misses += sum(not target["locked"] or target["restarts"] or target["tap_distance"] is None
                      or abs(target["tap_distance"]) >= 1 for target in targets)
    record.write_text(record_text(found))
    say(f"wrote {record.relative_to(ROOT) if record.is_relative_to(ROOT) else record}")
    print(f"full_sweep_misses = {misses + len(failed)}", flush=True)
    print(f"full_sweep_ladder_misses = {short}", flush=True)
    return 0


def main():
    started = time.time()
    if not CASE_FILE.is_file():
        raise BenchError(f"{CASE_FILE.relative_to(ROOT)} is missing; tools/loop_case.py makes it")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full-sweep", action="store_true", help="start from cold at every target at each corner")
    parser.add_argument("--corners", default="tt,ss,ff", help="the full sweep's corners, separated by commas")
    parser.add_argument("--jobs", type=int, default=3, help="corners swept at once, 1 to 3")
    parser.add_argument("--record", default=str(SWEEP_RECORD), help="the full sweep's record")
    parser.add_argument("--sweep-corner", choices=sorted(SWEEP_CASE_FILES), help=argparse.SUPPRESS)
    parser.add_argument("--work", help=argparse.SUPPRESS)
    arguments = parser.parse_args()
    if arguments.sweep_corner:
        return sweep_corner(Path(arguments.work), arguments.sweep_corner)
    if arguments.full_sweep:
        work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_sweep").resolve()
    else:
        work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    if arguments.full_sweep:
        corners = [corner.strip() for corner in arguments.corners.split(",")]
        unknown = [corner for corner in corners if corner not in SWEEP_CASE_FILES]
        if unknown or not 1 <= arguments.jobs <= 3:
            raise BenchError(f"corners {corners} and jobs {arguments.jobs}: the corners are tt, ss and ff, jobs 1 to 3")
        say(f"full sweep in {work} at {', '.join(corners)}")
        status = full_sweep(work, corners, arguments.jobs, Path(arguments.record).resolve())
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        say(f"{time.time() - started:.0f} s wall, {(children.ru_utime + children.ru_stime) / 60:.1f} CPU-minutes")
        return status
    results_file = work / "logic_results.jsonl"
    results_file.unlink(missing_ok=True)
    say(f"working in {work}, model parameters from {CASE_FILE.relative_to(ROOT)}")

    unclean = lint()
    crashed = 0
    crashed += simulate(work, "alcmash_logic", SOURCES, "logic_reset", ["reset_leaves_no_unknown_output"], "reset")
    crashed += simulate(work, "band_search", [ROOT / "rtl" / "band_search.sv"], "logic_bench", ["search_sweep"],
                        "search")
    crashed += simulate(work, "alcmash_logic", SOURCES, "logic_bench", LOOP_CASES, "loop")

    # Gather the checks
    if not results_file.is_file():
        raise BenchError("the cocotb tests wrote no results")
    records = [json.loads(line) for line in results_file.read_text().splitlines() if line.strip()]
    checks = [record for record in records if "passed" in record]
    figures = [record for record in records if "figure" in record]
    missing = [case for case in RESULT_CASES if not any(record["case"] == case for record in checks)]
    if missing:
        raise BenchError(f"no checks from {', '.join(missing)}")
    say("results by case:")
    for case in RESULT_CASES:
        mine = [record for record in checks if record["case"] == case]
        failed = [record for record in mine if not record["passed"]]
        say(f"  {case}: {len(mine) - len(failed)} of {len(mine)} checks pass")
        for record in failed:
            say(f"    failed: {record['text']}")
    for record in figures:
        say(f"  {record['figure']} = {record['value']}")
    unknown = sum(record["value"] for record in figures if record["figure"] == "unknown_outputs")
    failures = sum(not record["passed"] for record in checks) + len(unclean) + crashed

    # Take the worst distance of a kept tap from its lock point, over the cold starts and the search sweep
    distances = [abs(record["value"]) for record in figures
                 if record["figure"].endswith("_tap_distance") or record["figure"] == "sweep_worst_tap_distance"]
    if not distances:
        raise BenchError("no case gave the kept tap's distance from its lock point")
    if crashed:
        say(f"{crashed} cocotb tests raised an error, each counted as a failure")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = children.ru_utime + children.ru_stime + time.process_time()
    say(f"{len(checks)} checks, {time.time() - started:.0f} s wall, {cpu:.0f} CPU s")
    print(f"failures = {failures}", flush=True)
    print(f"unknown_outputs = {unknown}", flush=True)
    print(f"preset_tap_distance = {max(distances):.3f}", flush=True)
    print(f"cpu_seconds = {cpu:.0f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, subprocess.SubprocessError, RuntimeError) as error:
        print(f"logic: cannot run: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
