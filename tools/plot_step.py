#!/usr/bin/env python3
"""Step response plot"""

import argparse
import glob
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WINDOW = 16


def main():
    parser = argparse.ArgumentParser(description="the settling run's time error against the model's, as 16-cycle means")
    parser.add_argument("--run", help="step.npz of a loop bench run (default: the typical corner's last run)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "step_response.png"))
    args = parser.parse_args()

    # Find the typical corner's run
    found = [args.run] if args.run else sorted(glob.glob(str(ROOT / "build/signoff/alcmash*/spec/loop/tt*/step.npz")))
    if not found or not all(Path(path).exists() for path in found):
        sys.exit("plot_step: no step.npz; run the loop bench at tt first")
    newest = max(found, key=lambda path: Path(path).stat().st_mtime)
    print(f"plot_step: reading {newest}", flush=True)
    data = np.load(newest)
    for name in ("reference", "bench", "model"):
        if name not in data or data[name].size != data["bench"].size or data[name].size < WINDOW:
            sys.exit(f"plot_step: {newest} has no {name} series as long as the bench's")

    # Draw both 16-cycle means
    moments = data["reference"][WINDOW - 1:] * 1e9
    figure, axes = plt.subplots(figsize=(5.0, 3.0))
    for name, label in (("bench", "schematic, fitted oscillator and divider"), ("model", "model")):
        means = np.convolve(data[name], np.ones(WINDOW) / WINDOW, mode="valid")
        axes.plot(moments, means * 1e12, linewidth=1.2, label=label)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("time from the first reference edge (ns)")
    axes.set_ylabel("16-cycle mean time error (ps)")
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(f"Settling from preset with a {data['bench'][0] * 1e12:.0f} ps phase error at {data['corner']} (loop bench)", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"plot_step: wrote {args.out}", flush=True)


if __name__ == "__main__":
    main()
