#!/usr/bin/env python3
"""Lock transient plot"""

import argparse
import glob
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(description="vctrl and the detector's time error of the settling run")
    parser.add_argument("--run", help="settling.npz of a loop bench run (default: the typical corner's last run)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "lock_transient.png"))
    args = parser.parse_args()

    # Find the typical corner's run
    found = [args.run] if args.run else sorted(glob.glob(str(ROOT / "build/signoff/alcmash*/spec/loop/tt*/settling.npz")))
    if not found or not all(Path(path).exists() for path in found):
        sys.exit("plot_lock: no settling.npz; run `make loop` first")
    newest = max(found, key=lambda path: Path(path).stat().st_mtime)
    print(f"plot_lock: reading {newest}", flush=True)
    data = np.load(newest)

    # Draw vctrl and the time error
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(data["time"] * 1e9, data["vctrl"], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    moments = data["reference"][:data["errors"].size] * 1e9
    lower.plot(moments, data["errors"] * 1e12, ".", markersize=3, label="each cycle")

    # Add the 16-cycle mean that the lock figure reads
    means = np.convolve(data["errors"], np.ones(16) / 16, mode="valid")
    lower.plot(moments[15:], means * 1e12, linewidth=1.2, label="16-cycle mean")
    lower.legend(fontsize=7, loc="upper right")
    lower.axhline(0, color="grey", linewidth=0.5)
    lower.set_ylabel("time error (ps)")
    lower.set_xlabel("time (ns)")
    upper.set_title("Settling run at typical, 4.000244 GHz (schematic with fitted oscillator and divider, loop bench)", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"plot_lock: wrote {args.out}", flush=True)


if __name__ == "__main__":
    main()
