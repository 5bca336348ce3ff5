"""Duty sense bench"""

import math
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import blocks, duty, mismatch, quadrature_measure as measure  # noqa: E402

SEEDS = tuple(range(1, 17))
# Below vdd/2, above it, and below again, so each sign is read after the other level
# The trip points and their sigma come from the quadrature bench's ramp, since a ramp here would cost about five
# CPU minutes a corner, and a planted fault reruns this bench at every corner.
LEVELS = (-1, 1, -1)


class BenchError(RuntimeError):
    """The bench cannot give a figure, with its cause."""


def say(text):
    print(f"dcc_sense: {text}", flush=True)


def figure(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}, not a number")
    print(f"{name} = {value:.6g}", flush=True)


def main():
    try:
        corner = blocks.corner_from_environment()
        say(f"corner {corner.name}, {corner.vdd} V, {corner.temp:g} C, {len(SEEDS)} seeds of four senses, mean held at "
            f"{' then '.join(f'{level * duty.STEP_V * 1e3:+.0f}' for level in LEVELS)} mV about vdd/2")
        started = time.process_time()

        # Run every seed's senses, each seed in a deck of its own
        _, senses, seconds = duty.sense_run(corner, SEEDS, "senses", LEVELS, corner.folder / "runs", ramp=False)
        for sense in senses:
            say(f"seed {sense.seed}: wrong readings {' '.join(str(count) for count in sense.wrong)}")
        say(f"senses: {seconds:.1f} s")
        figure("sign_errors", sum(sum(sense.wrong) for sense in senses))
        figure("sign_readings", len(SEEDS) * len(duty.LABELS) * len(LEVELS))
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        figure("cpu_s", children.ru_utime + children.ru_stime + time.process_time() - started)
    except (BenchError, blocks.BlockError, mismatch.MismatchError, measure.SpacingError, duty.SenseError) as error:
        print(f"dcc_sense: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
