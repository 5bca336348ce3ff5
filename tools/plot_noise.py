"""Phase noise plot"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_SPECTRA = ROOT / "build" / "signoff" / "alcmash.sim.model" / "spec" / "model" / "tt" / "noise" / "noise_spectra.json"
LABELS = {"ring": "ring devices", "rails": "converter and bias", "r1": "R1", "r3": "R3", "pump": "pump and bias",
          "detector": "detector path buffers", "clkbuf": "clock buffer"}


def load(path):
    """The saved spectra, checked for the offsets and every source."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"plot_noise: {path} cannot be read: {error}")
    offsets = np.asarray(record.get("offsets_hz", []), dtype=float)
    sources = record.get("sources_dbc", {})
    if offsets.size < 2 or not sources or any(len(values) != offsets.size for values in sources.values()):
        raise SystemExit(f"plot_noise: {path} lacks offsets or a source spectrum of matching length")
    return record, offsets, sources


def main():
    parser = argparse.ArgumentParser(description="Draw the phase noise by source from the noise estimate's spectra")
    parser.add_argument("spectra", nargs="?", default=str(DEFAULT_SPECTRA))
    parser.add_argument("--out", default=str(ROOT / "doc" / "phase_noise.png"))
    arguments = parser.parse_args()
    record, offsets, sources = load(arguments.spectra)
    print(f"plot_noise: {len(sources)} sources from {arguments.spectra}")

    # Draw each source and the sum
    figure, axes = plt.subplots(figsize=(7.2, 4.0), dpi=90)
    total = np.zeros(offsets.size)
    for name, values in sources.items():
        values = np.asarray(values, dtype=float)
        total += 10 ** (values / 10)
        axes.semilogx(offsets, values, linewidth=1.2, label=LABELS.get(name, name))
    axes.semilogx(offsets, 10 * np.log10(total), color="black", linewidth=2, label="total")
    if "free_running_dbc" in record:
        axes.semilogx(offsets, record["free_running_dbc"], color="grey", linestyle="--", linewidth=1,
                      label="free-running ring and converter")

    # Label the plot
    jitter = record.get("jitter_ps", {}).get("jitter_ps")
    title = "Phase noise by source at typical, 4.0 GHz, N = 16 (schematic)\nan estimate from simulated sensitivities and device noise"
    if jitter is not None:
        title += f", {jitter:.2f} ps rms from 100 kHz to 100 MHz"
    axes.set_title(title, fontsize=8)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_xlim(1e4, 1e8)
    axes.set_ylim(-170, np.max(10 * np.log10(total)) + 10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    figure.savefig(arguments.out)
    size = Path(arguments.out).stat().st_size
    print(f"plot_noise: wrote {arguments.out}, {size / 1024:.0f} kB")
    if size > 100 * 1024:
        sys.exit(f"plot_noise: {arguments.out} is {size / 1024:.0f} kB, over 100 kB")


if __name__ == "__main__":
    main()
