"""Quadrature figure against step, cycles and settling"""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from benches import quadrature, quadrature_measure as measure  # noqa: E402
import loop_case  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# Settling (ns), cycles and largest step (ps) of each run; the first is the bench's own
SETTINGS = ((0.8, 6, 5.0), (0.8, 6, 2.5), (0.8, 6, 1.0), (0.8, 12, 5.0), (1.6, 6, 5.0), (1.6, 24, 1.0))


def say(text):
    print(f"quadrature_step: {text}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(loop_case.CORNERS))
    parser.add_argument("--seeds", type=int, nargs="+", default=[0, 1], help="seeds, 0 for no offsets")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--folder", default=str(ROOT / "build" / "quadrature_step"))
    arguments = parser.parse_args()
    started = time.monotonic()
    corner = loop_case.build_corner(arguments.folder, arguments.corner)
    band, vctrl, curve, counts = quadrature.calibrate(corner)
    tuning = quadrature.Tuning(corner, band, vctrl, curve, counts)

    # Tune each seed at the bench's settings, then hold its point
    points = {0: (band, vctrl)}
    for seed in arguments.seeds:
        if seed:
            _, _, seed_band, seed_vctrl, _ = quadrature.run_seed(tuning, seed)
            points[seed] = (seed_band, seed_vctrl)
    cases = [(seed, setting) for seed in arguments.seeds for setting in SETTINGS]

    def one(case):
        seed, (settle, cycles, step) = case
        seed_band, seed_vctrl = points[seed]
        errors, period, seconds = quadrature.run_case(
            corner, seed_band, seed_vctrl, f"seed{seed}_s{settle:g}_c{cycles}_t{step:g}", seed=seed or None,
            step=step * 1e-12, cycles=cycles, settle=settle * 1e-9)
        return errors, period, seconds

    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        found = list(pool.map(one, cases))

    # Give each run's spacings and worst against the bench's settings
    print("| Seed | Settling (ns) | Cycles | Step (ps) | Spacings (ps) | Worst (ps) | Change of worst (ps) | CPU (s) |")
    print("|---|---|---|---|---|---|---|---|")
    for seed in arguments.seeds:
        rows = [(setting, result) for (case_seed, setting), result in zip(cases, found) if case_seed == seed]
        reference = measure.worst(rows[0][1][0])[0]
        for (settle, cycles, step), (errors, period, seconds) in rows:
            worst = measure.worst(errors)[0]
            print(f"| {seed} | {settle:g} | {cycles} | {step:g} | {quadrature.picoseconds(errors)} | "
                  f"{worst * 1e12:.3f} | {(worst - reference) * 1e12:+.3f} | {seconds:.1f} |")
    say(f"took {(time.monotonic() - started) / 60:.1f} minutes")


if __name__ == "__main__":
    main()
