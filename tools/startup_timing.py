"""Start-up timing at every corner"""

import argparse
import json
import math
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from logic_bench import STARTUP_STEPS, ideal_count, plan, programmed_hz  # noqa: E402
from model import calibration, loop  # noqa: E402

CASE_FILES = {"tt": "tests/cases/loop_typical.json", "ss": "tests/cases/loop_slow.json",
              "ff": "tests/cases/loop_fast.json"}
BINS = (("6.4 Gb/s", 6.4, 12, 819, True), ("7.2 Gb/s", 7.2, 14, 409, True), ("8.0 Gb/s integer", 8.0, 16, 0, False),
        ("8.0 Gb/s fractional", 8.0, 16, 1, True), ("9.2 Gb/s", 9.2, 18, 409, True),
        ("9.6 Gb/s", 9.6, 19, 205, True))
WORST_PRESET = "worst preset"
LOWEST_HZ = 3.2e9
STEP_HZ = 10e6
STEPS = 161
REFERENCE_HZ = 250e6
RECORD = ROOT / "model" / "data" / "startup_timing.json"
FOLDER = ROOT / "build" / "startup_timing"
MODULES = ("synchroniser", "divided_counter", "lock_detect", "band_search", "cp_trim", "dcc_trim", "regs", "sequencer",
           "mash111", "alcmash_logic")


class TimingError(RuntimeError):
    """A run or a record that gives no figure; the message names the cause."""


def say(text):
    print(f"startup timing: {text}", flush=True)


def kept_band(parameters, n_integer, word):
    """The band that the band search keeps on the model's counts at the middle tap."""
    return calibration.choose_band(
        lambda band: math.floor(ideal_count(parameters, band, calibration.MIDDLE_TAP, calibration.BAND_WINDOW,
                                            n_integer)), n_integer, word)


def preset_offsets(parameters):
    """Each 10 MHz target's lock point at its closing ratio, in its kept band, against the middle tap's vpreset, as
    (target_hz, band, lock_v, offset_v)."""
    offsets = []
    for step in range(STEPS):
        target_hz = LOWEST_HZ + step * STEP_HZ
        n_integer, word, fractional = plan(round(target_hz))
        word = word if fractional else 0
        band = kept_band(parameters, n_integer, word)
        closing_hz = calibration.closing_ratio(n_integer, word) * parameters.reference_hz
        try:
            lock_v = loop.lock_voltage(parameters, band, closing_hz)
        except loop.ParameterError as error:
            raise TimingError(f"{target_hz / 1e9:.2f} GHz: band {band} has no lock point ({error})") from None
        offsets.append((target_hz, band, lock_v, lock_v - parameters.vpreset_v))
    return offsets


def worst_offset(offsets):
    """The entry whose lock point lies furthest from the middle tap, either side; the first of equals."""
    if not offsets:
        raise TimingError("no targets to choose the worst preset from")
    for entry in offsets:
        if not math.isfinite(entry[3]):
            raise TimingError(f"{entry[0] / 1e9:.2f} GHz has no finite offset from the middle tap")
    return max(offsets, key=lambda entry: abs(entry[3]))


def corner_targets(parameters):
    """The six bins and the worst preset, each as a record entry without its figures."""
    targets = [dict(name=name, rate_gbps=rate, output_hz=float(programmed_hz(n_integer, word, fractional)),
                    mode="fractional" if fractional else "integer", n_integer=n_integer, word=word)
               for name, rate, n_integer, word, fractional in BINS]
    target_hz, band, lock_v, offset_v = worst_offset(preset_offsets(parameters))
    n_integer, word, fractional = plan(round(target_hz))
    targets.append(dict(name=WORST_PRESET, rate_gbps=round(2 * target_hz / 1e9, 3),
                        output_hz=float(programmed_hz(n_integer, word, fractional)),
                        mode="fractional" if fractional else "integer", n_integer=n_integer,
                        word=word if fractional else 0))
    return targets, dict(target_hz=target_hz, band=band, lock_v=lock_v, offset_v=offset_v)


def target_text(target):
    if target["mode"] == "integer":
        return str(target["n_integer"])
    return f"{target['n_integer']}/{target['word']}"


def read_results(path):
    """The checks and start-up figures of one corner's results file."""
    if not path.is_file():
        raise TimingError(f"{path} is missing: the run wrote no results")
    checks, figures = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError:
            raise TimingError(f"{path} line {number} is not JSON") from None
        if "passed" in record:
            checks.append(record)
        elif record.get("figure") == "startup_target":
            figures.append(record["value"])
        else:
            raise TimingError(f"{path} line {number} is neither a check nor a start-up figure")
    if not figures:
        raise TimingError(f"{path} holds no start-up figures")
    return checks, figures


def entry_of(target, figure):
    """One record entry from a target and the figure of its run, checked against each other."""
    mode = "fractional" if figure["fractional"] else "integer"
    if (figure["n_integer"], figure["word"], mode) != (target["n_integer"], target["word"], target["mode"]):
        raise TimingError(f"{target['name']}: the run's figure is for N {figure['n_integer']}, A {figure['word']}, "
                          f"{mode}, not {target_text(target)} {target['mode']}")
    steps = figure["steps"]
    if set(steps) != set(STARTUP_STEPS):
        raise TimingError(f"{target['name']}: steps {sorted(steps)} are not {list(STARTUP_STEPS)}")
    locked_cycles = figure["locked_cycles"]
    locked = bool(figure["locked"]) and locked_cycles is not None
    return dict(target, steps={name: steps[name] for name in STARTUP_STEPS}, locked_cycles=locked_cycles,
                locked_us=None if locked_cycles is None else locked_cycles / REFERENCE_HZ * 1e6,
                tail_cycles=figure["tail_cycles"], return_tail_cycles=figure["return_tail_cycles"],
                return_move_mv=figure["return_move_mv"], band=figure["band"], tap=figure["tap"],
                tap_distance=figure["tap_distance"], pump_code=figure["pump_code"], trim=figure["trim"],
                vctrl_v=figure["vctrl_v"], locked=locked, restarts=figure["restarts"])


def worst_over_corners(corners):
    """For each target name, the corner with the longest start; a start that never locked counts as longest."""
    worst = {}
    for corner, data in corners.items():
        for entry in data["targets"]:
            cycles = entry["locked_cycles"] if entry["locked"] else math.inf
            if cycles is None:
                raise TimingError(f"{corner} {entry['name']}: locked with no locked_cycles")
            name = entry["name"]
            if name not in worst or cycles > worst[name][1]:
                worst[name] = (corner, cycles)
    return {name: corner for name, (corner, _) in worst.items()}


def run_corner(corner, targets, folder):
    """Build the logic in Icarus and run the startup_timing test for one corner, in its own process."""
    from cocotb_tools.runner import get_results, get_runner

    started = time.time()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "logic_results.jsonl"
    results.unlink(missing_ok=True)
    case_file = ROOT / CASE_FILES[corner]
    runner = get_runner("icarus")
    say(f"{corner}: building the logic in {folder / 'build'}")
    runner.build(sources=[ROOT / "rtl" / f"{module}.sv" for module in MODULES], hdl_toplevel="alcmash_logic",
                 build_dir=folder / "build", timescale=("1ps", "1ps"), always=True)
    say(f"{corner}: cold starts at {targets} with {CASE_FILES[corner]}")
    environment = {"LOGIC_RESULTS": str(results), "LOGIC_CASE": str(case_file), "STARTUP_TARGETS": targets}
    xml = runner.test(hdl_toplevel="alcmash_logic", test_module="logic_bench", testcase=["startup_timing"],
                      build_dir=folder / "build", test_dir=folder / "build", seed=1, extra_env=environment,
                      results_xml=str(folder / "build" / "results.xml"))
    tests, failed = get_results(Path(xml))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = children.ru_utime + children.ru_stime + time.process_time()
    say(f"{corner}: {tests} test, {failed} raised an error, {time.time() - started:.0f} s wall, {cpu:.0f} CPU s")
    if tests != 1 or failed:
        raise TimingError(f"{corner}: the startup_timing test did not finish")
    return 0


def launch(corners, targets, jobs):
    """Run each corner as a process of its own, at most `jobs` at once; returns the corners that failed."""
    waiting = list(corners)
    running = {}
    failed = []
    while waiting or running:
        while waiting and len(running) < jobs:
            corner = waiting.pop(0)
            folder = FOLDER / corner
            folder.mkdir(parents=True, exist_ok=True)
            log = (folder / "run.log").open("w")
            command = [sys.executable, str(Path(__file__).resolve()), "--worker", corner, "--targets",
                       ",".join(target_text(target) for target in targets[corner])]
            say(f"{corner}: started, log {log.name}")
            running[corner] = (subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT), log,
                               time.time())
        time.sleep(2)
        for corner, (process, log, started) in list(running.items()):
            if process.poll() is None:
                continue
            log.close()
            del running[corner]
            if process.returncode:
                failed.append(corner)
            say(f"{corner}: {'finished' if not process.returncode else f'FAILED (exit {process.returncode})'} "
                f"after {time.time() - started:.0f} s")
    return failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss,ff", help="corners to run, separated by commas")
    parser.add_argument("--jobs", type=int, default=3, help="corners run at once, at most 3")
    parser.add_argument("--record", default=str(RECORD), help="the record to write")
    parser.add_argument("--worker", choices=sorted(CASE_FILES), help=argparse.SUPPRESS)
    parser.add_argument("--targets", help=argparse.SUPPRESS)
    arguments = parser.parse_args()
    if arguments.worker:
        return run_corner(arguments.worker, arguments.targets, FOLDER / arguments.worker)
    corners = [corner.strip() for corner in arguments.corners.split(",")]
    unknown = [corner for corner in corners if corner not in CASE_FILES]
    if unknown:
        raise TimingError(f"unknown corners {unknown}; the corners are {sorted(CASE_FILES)}")
    if not 1 <= arguments.jobs <= 3:
        raise TimingError(f"--jobs {arguments.jobs} is outside 1 to 3")
    missing = [CASE_FILES[corner] for corner in corners if not (ROOT / CASE_FILES[corner]).is_file()]
    if missing:
        raise TimingError(f"{', '.join(missing)} missing; tools/loop_case.py --corner makes them")
    started = time.time()

    # Choose each corner's targets
    targets, worst = {}, {}
    for corner in corners:
        parameters = loop.load_parameters(ROOT / CASE_FILES[corner])
        targets[corner], worst[corner] = corner_targets(parameters)
        chosen = worst[corner]
        say(f"{corner}: worst preset {chosen['target_hz'] / 1e9:.2f} GHz, band {chosen['band']}, lock point at the "
            f"closing ratio {chosen['lock_v']:.4f} V, {1e3 * chosen['offset_v']:+.1f} mV from the middle tap's "
            f"{parameters.vpreset_v:.4f} V")

    # Run the corners
    failed = launch(corners, targets, arguments.jobs)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = children.ru_utime + children.ru_stime + time.process_time()
    if failed:
        raise TimingError(f"the runs of {', '.join(failed)} failed; see build/startup_timing/<corner>/run.log")

    # Gather the figures
    record = dict(note="", reference_hz=REFERENCE_HZ, corners={})
    misses = []
    for corner in corners:
        checks, figures = read_results(FOLDER / corner / "logic_results.jsonl")
        if len(figures) != len(targets[corner]):
            raise TimingError(f"{corner}: {len(figures)} start-up figures for {len(targets[corner])} targets")
        entries = [entry_of(target, figure) for target, figure in zip(targets[corner], figures)]
        record["corners"][corner] = dict(case_file=CASE_FILES[corner], targets=entries)
        for entry, figure in zip(entries, figures):
            distance, move = entry["tap_distance"], entry["return_move_mv"]
            say(f"{corner} {entry['name']}: {'locked' if entry['locked'] else 'NOT LOCKED'} at "
                f"{entry['locked_cycles']} cycles, steps {entry['steps']}, band {entry['band']}, tap {entry['tap']} "
                f"({'no lock point' if distance is None else f'{distance:+.2f} taps from the lock point'}), code "
                f"{entry['pump_code']}, trim {entry['trim']}, vctrl {entry['vctrl_v']:.4f} V, tail "
                f"{entry['tail_cycles']} after locked, {entry['return_tail_cycles']} after the return, which moved "
                f"vctrl by up to {'none' if move is None else f'{move:.1f}'} mV")
        misses += [f"{corner}: {check['text']}" for check in checks if not check["passed"]]
    worst_corners = worst_over_corners(record["corners"])
    for name, corner in worst_corners.items():
        say(f"longest start of {name}: {corner}")

    # Write the record
    record["note"] = (
        "Generated by tools/startup_timing.py (make startup-timing): the logic bench's startup_timing test, the RTL "
        "under Icarus around the loop model, one cold start at each target, run at "
        f"{', '.join(corners)} in build/startup_timing/<corner>. The model's parameters at each corner are the "
        "case file named there, fitted to schematic block simulations at that corner by tools/loop_case.py --corner. "
        "Steps are reference cycles from reset release, each from its state's entry to the next state's, and "
        "locked_cycles is the entry into locked; the locked output rises one reference cycle later. The bench clocks "
        "the reference alone through the bias wait, with the model stepped to the same edge. return_tail_cycles is "
        "the reference cycles from the return to the programmed ratio until the 16-cycle mean of the model's vctrl "
        "stays within 1 mV of its mean over the last 1024 of 4096 cycles after locked, tail_cycles the same from "
        "locked, and return_move_mv the largest distance of that mean from the final value after the return. "
        "The duty step's senses read every phase at 49.9% duty at code 0 and 0.2% a code, a stand-in for the "
        "clock buffers, so the duty search keeps code 0 on every phase; its length does not depend on the duty. "
        "tap_distance is the kept tap less the model's lock point at the closing ratio, in taps. The worst preset "
        "is the 10 MHz target from 3.2 to 4.8 GHz whose lock point at its closing ratio, in the band kept on the "
        "model's counts, lies furthest from the middle tap.")
    path = Path(arguments.record)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    say(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    for text in misses:
        say(f"  missed: {text}")
    say(f"{time.time() - started:.0f} s wall, {cpu / 60:.1f} CPU-minutes")
    print(f"misses = {len(misses)}", flush=True)
    print(f"cpu_seconds = {cpu:.0f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TimingError, OSError, subprocess.SubprocessError, RuntimeError, ValueError) as error:
        print(f"startup timing: cannot run: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
