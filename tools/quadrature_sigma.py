"""Quadrature spacing sigma over many seeds"""

import argparse
import json
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from benches import quadrature, quadrature_measure as measure  # noqa: E402
import loop_case  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# A seed held at another run's point runs somewhat off the target, since the expanded draws and their collapsed
# mean move the bias block's currents by different amounts
POINT_TOLERANCE = 0.05


def say(text):
    print(f"quadrature_sigma: {text}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(loop_case.CORNERS))
    parser.add_argument("--seeds", type=int, default=64, help="how many seeds, from --first on")
    parser.add_argument("--first", type=int, default=1)
    parser.add_argument("--expand", action="store_true", help="each of a device's m copies as an instance with its own draw")
    parser.add_argument("--points", help="a collapsed run's record: run each of its seeds once at its band and vctrl")
    parser.add_argument("--record", help="the record's file name in the folder (default FORM_CORNER.json)")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--folder", default=str(ROOT / "build" / "quadrature_sigma"))
    arguments = parser.parse_args()
    started = time.monotonic()
    form = "expanded" if arguments.expand else "collapsed"
    corner = loop_case.build_corner(Path(arguments.folder) / form, arguments.corner)
    band, vctrl, curve, counts = quadrature.calibrate(corner)
    tuning = quadrature.Tuning(corner, band, vctrl, curve, counts)
    seeds = list(range(arguments.first, arguments.first + arguments.seeds))
    points = {}
    if arguments.points:
        given = json.loads(Path(arguments.points).read_text())
        points = {int(seed): tuple(point) for seed, point in given["points"].items()}
        seeds = [seed for seed in seeds if seed in points]
        if not seeds:
            raise SystemExit(f"quadrature_sigma: {arguments.points} holds none of the seeds asked for")
    say(f"{arguments.corner}, {len(seeds)} seeds from {seeds[0]}, devices {form}, {arguments.workers} runs at a time")

    # Run the seeds side by side
    def one(seed):
        try:
            if seed in points:
                seed_band, seed_vctrl = points[seed]
                errors, period, seconds = quadrature.run_case(corner, seed_band, seed_vctrl, f"seed{seed}", seed=seed,
                                                              expand=arguments.expand, tolerance=POINT_TOLERANCE)
            else:
                errors, period, seed_band, seed_vctrl, seconds = quadrature.run_seed(tuning, seed, expand=arguments.expand)
            chosen[seed] = (seed_band, seed_vctrl)
        except quadrature.BenchError as error:
            say(f"seed {seed} failed: {error}")
            return None, str(error)
        say(f"seed {seed}: band {seed_band} at {seed_vctrl:.4f} V, {1e-9 / period:.5f} GHz, spacings "
            f"{quadrature.picoseconds(errors)} ps, {seconds:.1f} CPU-s")
        return errors, seconds

    chosen = {}
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        found = list(pool.map(one, seeds))
    # Keep the seeds that ran at the target, and name the rest
    failed = [(seed, cause) for seed, (errors, cause) in zip(seeds, found) if errors is None]
    ran = [seed for seed, (errors, _) in zip(seeds, found) if errors is not None]
    table = np.array([errors for errors, _ in found if errors is not None])
    if len(ran) < 2:
        raise SystemExit(f"quadrature_sigma: only {len(ran)} of {len(seeds)} seeds ran at the target")

    # Give the spread and the worst
    sigma = measure.spacing_sigma(table)
    worst, where = measure.worst(table)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + time.process_time()
    print(f"spacing_sigma_ps = {sigma * 1e12:.4f}")
    print(f"error_ps = {worst * 1e12:.4f}")
    print(f"worst_seed = {ran[where // len(measure.PHASES)]}")
    print(f"seeds_at_target = {len(ran)}")
    print(f"seeds_failed = {len(failed)}")
    for seed, cause in failed:
        print(f"failed seed {seed}: {cause}")
    print(f"spacing_means_ps = {quadrature.picoseconds(np.mean(table, axis=0))}")
    print(f"cpu_minutes = {cpu / 60:.1f}")
    say(f"took {(time.monotonic() - started) / 60:.1f} minutes")
    record = dict(corner=arguments.corner, form=form, seeds=ran, failed=dict(failed),
                  spacing_errors_ps=(table * 1e12).round(4).tolist(),
                  spacing_sigma_ps=sigma * 1e12, error_ps=worst * 1e12, cpu_minutes=cpu / 60,
                  points={seed: chosen[seed] for seed in ran})
    name = arguments.record or f"{form}_{arguments.corner}.json"
    (Path(arguments.folder) / name).write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
