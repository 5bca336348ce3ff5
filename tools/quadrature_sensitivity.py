"""Quadrature sensitivity run"""

import argparse
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from benches import mismatch, quadrature, quadrature_measure as measure  # noqa: E402
import loop_case  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OFFSET_V = 0.02
# Stage 1 stands for the four stages, clock buffer 0 for the four buffers, and the divider's tap buffer for the dummies
PARTS = ("xoscillator.xstage1.", "xoscillator.xclock0.", "xoscillator.xtap0.")


def say(text):
    print(f"quadrature_sensitivity: {text}", flush=True)


def devices(corner):
    """The device paths of the parts, each with its number of copies (m)."""
    _, _, offsets = quadrature.instances(corner, 1)
    _, _, expanded = quadrature.instances(corner, 1, expand=True)
    names = sorted(path for path in offsets if path.startswith(PARTS))
    if not names:
        raise quadrature.BenchError("no device lies in the parts")
    return {name: sum(1 for key in expanded if key.rsplit("_", 1)[0] == name) for name in names}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(loop_case.CORNERS))
    parser.add_argument("--folder", default=str(ROOT / "build" / "quadrature_sensitivity"))
    parser.add_argument("--workers", type=int, default=3)
    arguments = parser.parse_args()
    started = time.monotonic()
    corner = loop_case.build_corner(arguments.folder, arguments.corner)
    band, vctrl, _, _ = quadrature.calibrate(corner)

    # Shift each device both ways
    names = devices(corner)
    say(f"{len(names)} devices, {2 * len(names)} runs, {arguments.workers} at a time")
    cases = [(name, sign) for name in names for sign in (1, -1)]

    def one(case):
        name, sign = case
        label = f"{name.replace('.', '_')}_{'up' if sign > 0 else 'down'}"
        errors, period, _ = quadrature.run_case(corner, band, vctrl, label, offsets={name: sign * OFFSET_V},
                                              tolerance=0.5)
        say(f"{name} {sign * OFFSET_V * 1e3:+.0f} mV: {1e-9 / period:.4f} GHz, spacings "
            f"{quadrature.picoseconds(errors)} ps")
        return errors, period

    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        found = dict(zip(cases, pool.map(one, cases)))
    nominal, period, _ = quadrature.run_case(corner, band, vctrl, "nominal")

    # Give ps per mV of each spacing, and the period's change
    # Each part stands for four alike, each of whose slopes on one spacing is one of the part's four, so a
    # device's share of one spacing's variance is its sigma squared times the sum of its four slopes squared.
    print("| Device | m | " + " | ".join(f"{phase} to next (ps/mV)" for phase in measure.PHASES)
          + " | period (ps/mV) | share of one spacing's sigma (ps) |")
    print("|---|---|" + "---|" * (len(measure.PHASES) + 2))
    variance = {part: 0.0 for part in PARTS}
    for name, copies in names.items():
        (up, up_period), (down, down_period) = found[(name, 1)], found[(name, -1)]
        slope = (up - down) / (2 * OFFSET_V * 1e3) * 1e12
        period_slope = (up_period - down_period) / (2 * OFFSET_V * 1e3) * 1e12
        share = (mismatch.SIGMA_V * 1e3) ** 2 / copies * float(np.sum(slope ** 2))
        variance[next(part for part in PARTS if name.startswith(part))] += share
        print(f"| {name} | {copies} | " + " | ".join(f"{value:+.4f}" for value in slope)
              + f" | {period_slope:+.4f} | {np.sqrt(share):.3f} |")
    for part, value in variance.items():
        print(f"sigma_{part.split('.')[1]}_ps = {np.sqrt(value):.3f}")
    print(f"sigma_predicted_ps = {np.sqrt(sum(variance.values())):.3f}")
    say(f"nominal spacings {quadrature.picoseconds(nominal)} ps at {1e-9 / period:.4f} GHz")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"took {time.monotonic() - started:.0f} s, {usage.ru_utime + usage.ru_stime:.0f} CPU-s in ngspice")


if __name__ == "__main__":
    main()
