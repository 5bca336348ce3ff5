"""Logic bench"""

import json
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
MODULES = ("synchroniser", "divided_counter", "lock_detect", "band_search", "cp_trim", "regs", "sequencer", "mash111",
           "alcmash_logic")
SOURCES = [ROOT / "rtl" / f"{module}.sv" for module in MODULES]
DEPENDS = {"divided_counter": ("synchroniser",), "lock_detect": ("synchroniser", "divided_counter"),
           "cp_trim": ("synchroniser",), "alcmash_logic": MODULES[:-1]}
LOOP_CASES = ("cold_start_3200_fractional", "cold_start_4000_integer", "cold_start_4000_fractional",
              "cold_start_4800_fractional", "overrides", "ratio_refused", "target_out_of_range", "ring_does_not_run", "drift_off_lock",
              "divided_clock_stops")
RESULT_CASES = ("cold_3200_fractional", "cold_4000_integer", "cold_4000_fractional", "cold_4800_fractional",
                "overrides", "ratio_refused", "out_of_range", "ring_stopped", "drift", "stopped", "sweep", "reset")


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


def simulate(work, toplevel, sources, module, cases, name):
    """Build one top level in Icarus and run the named cocotb tests on it."""
    build = work / f"build_{name}"
    runner = get_runner("icarus")
    say(f"building {toplevel} in Icarus")
    runner.build(sources=sources, hdl_toplevel=toplevel, build_dir=build, timescale=("1ps", "1ps"), always=True)
    environment = {
                   "LOGIC_RESULTS": str(work / "logic_results.jsonl"), "LOGIC_CASE": str(CASE_FILE)}
    say(f"running {', '.join(cases)} on {toplevel}")
    results = runner.test(hdl_toplevel=toplevel, test_module=module, testcase=list(cases), build_dir=build,
                          test_dir=build, seed=1, extra_env=environment, results_xml=str(build / "results.xml"))
    tests, failed = get_results(Path(results))
    if tests != len(cases):
        raise BenchError(f"{toplevel}: {tests} of {len(cases)} cocotb tests ran")
    return failed


def full_sweep(work):
    """Cold start to lock at every target from 3.2 to 4.8 GHz in 10 MHz steps, around the model."""
    failed = simulate(work, "alcmash_logic", SOURCES, "logic_bench", ["full_lock_sweep"], "full_sweep")
    records = [json.loads(line) for line in (work / "logic_results.jsonl").read_text().splitlines() if line.strip()]
    targets = [record["value"] for record in records if record.get("figure") == "full_sweep_target"]
    if not targets:
        raise BenchError("the full sweep wrote no targets")
    misses = [record["text"] for record in records if record.get("passed") is False]
    lowest = min(target["vctrl"] for target in targets)
    highest = max(target["vctrl"] for target in targets)
    say(f"{len(targets)} targets, vctrl at lock {lowest:.3f} to {highest:.3f} V, "
        f"longest start {max(target['cycles'] for target in targets)} reference cycles")
    for text in misses:
        say(f"  missed: {text}")
    print(f"full_sweep_misses = {sum(not t['locked'] or t['restarts'] for t in targets) + failed}", flush=True)
    print(f"vctrl_lowest = {lowest:.4f}", flush=True)
    print(f"vctrl_highest = {highest:.4f}", flush=True)
    return 0


def main():
    started = time.time()
    if not CASE_FILE.is_file():
        raise BenchError(f"{CASE_FILE.relative_to(ROOT)} is missing; tools/loop_case.py makes it")
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    work.mkdir(parents=True, exist_ok=True)
    results_file = work / "logic_results.jsonl"
    results_file.unlink(missing_ok=True)
    say(f"working in {work}, model parameters from {CASE_FILE.relative_to(ROOT)}")
    if sys.argv[1:] == ["--full-sweep"]:
        return full_sweep(work)
    if sys.argv[1:]:
        raise BenchError(f"unknown arguments {sys.argv[1:]}; the only one is --full-sweep")

    unclean = lint()
    crashed = 0
    crashed += simulate(work, "alcmash_logic", SOURCES, "logic_reset", ["reset_leaves_no_unknown_output"], "reset")
    crashed += simulate(work, "band_search", [ROOT / "rtl" / "band_search.sv"], "logic_bench", ["band_sweep"],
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
    if crashed:
        say(f"{crashed} cocotb tests raised an error, each counted as a failure")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = children.ru_utime + children.ru_stime + time.process_time()
    say(f"{len(checks)} checks, {time.time() - started:.0f} s wall, {cpu:.0f} CPU s")
    print(f"failures = {failures}", flush=True)
    print(f"unknown_outputs = {unknown}", flush=True)
    print(f"cpu_seconds = {cpu:.0f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, subprocess.SubprocessError, RuntimeError) as error:
        print(f"logic: cannot run: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
