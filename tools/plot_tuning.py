#!/usr/bin/env python3
"""Tuning curve plot"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = {"tt": "loop_typical.json", "ss": "loop_slow.json", "ff": "loop_fast.json"}
LOWEST_HZ = 3.2e9
HIGHEST_HZ = 4.8e9


def read_case(path):
    """Control voltages and each band's frequencies from a case file, refusing a garbled one."""
    data = json.loads(Path(path).read_text())
    voltages = [float(value) for value in data["oscillator_vctrl"]]
    bands = {int(band): [float(value) for value in row] for band, row in data["oscillator_hz"].items()}
    if sorted(bands) != list(range(16)):
        raise ValueError(f"{path}: bands {sorted(bands)}, not 0 to 15")
    if any(len(row) != len(voltages) for row in bands.values()):
        raise ValueError(f"{path}: a band has not one frequency a control voltage")
    return voltages, bands, data.get("source", "")


def main():
    parser = argparse.ArgumentParser(description="frequency against vctrl in every band at each corner")
    parser.add_argument("--out", default=str(ROOT / "doc" / "tuning_curves.png"))
    args = parser.parse_args()

    # Draw one panel a corner
    figure, axes = plt.subplots(1, 3, figsize=(9.0, 3.6), sharey=True)
    for axis, (corner, name) in zip(axes, CASES.items()):
        path = ROOT / "tests" / "cases" / name
        try:
            voltages, bands, source = read_case(path)
        except (OSError, KeyError, ValueError) as error:
            sys.exit(f"plot_tuning: cannot read {path}: {error}")
        print(f"plot_tuning: {corner} from {path.name} ({source})", flush=True)
        for band, row in sorted(bands.items()):
            axis.plot(voltages, [value / 1e9 for value in row], linewidth=0.8,
                      color=plt.cm.viridis(band / 15), label=f"{band}" if band % 5 == 0 or band == 15 else None)

        # Mark the specification's range
        for edge in (LOWEST_HZ, HIGHEST_HZ):
            axis.axhline(edge / 1e9, color="grey", linewidth=0.6, linestyle="--")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("ring frequency (GHz)", fontsize=8)
    axes[-1].legend(title="band", fontsize=6, title_fontsize=7, loc="upper left")
    figure.suptitle("Tuning curves of the 16 bands on the IP's own bias (schematic, tools/loop_case.py at each corner)",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)
    print(f"plot_tuning: wrote {args.out}", flush=True)


if __name__ == "__main__":
    main()
