"""Start-up timing diagram"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STEPS = ("reset", "settle", "search", "preset", "gain", "close", "trim", "return", "duty")
LANES = (*STEPS, "settling", "locked")
BINS = ("6.4 Gb/s", "7.2 Gb/s", "8.0 Gb/s integer", "8.0 Gb/s fractional", "9.2 Gb/s", "9.6 Gb/s")
SPLIT_US = 128.0
LOCKED_SHOWN_US = 6.0


def say(text):
    print(f"plot_startup: {text}", flush=True)


def spans(entry, reference_hz):
    """Start and end of each lane in µs, from an entry's steps in reference cycles."""
    period_us = 1e6 / reference_hz
    moment, found = 0, {}
    for name in STEPS:
        cycles = entry["steps"][name]
        if cycles is None:
            continue
        found[name] = (moment * period_us, (moment + cycles) * period_us)
        moment += cycles

    # Show vctrl's settling from the return to within 1 mV
    if "return" in found and entry.get("return_tail_cycles") is not None:
        start = found["return"][0]
        found["settling"] = (start, start + entry["return_tail_cycles"] * period_us)
    if entry["locked"]:
        found["locked"] = (entry["locked_cycles"] * period_us, entry["locked_cycles"] * period_us + LOCKED_SHOWN_US)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default=str(ROOT / "model" / "data" / "startup_timing.json"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "startup_timing.png"))
    arguments = parser.parse_args()

    # Read the record
    say(f"reading {arguments.record}")
    try:
        record = json.loads(Path(arguments.record).read_text())
        reference_hz = float(record["reference_hz"])
        corners = record["corners"]
        typical = {entry["name"]: entry for entry in corners["tt"]["targets"]}
        entries = [(corner, entry) for corner, data in corners.items() for entry in data["targets"]]
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        sys.exit(f"plot_startup: cannot read {arguments.record}: {error!r}; run tools/startup_timing.py first")
    missing = [name for name in BINS if name not in typical]
    if missing:
        sys.exit(f"plot_startup: the typical corner has no {', '.join(missing)}")
    unlocked = [f"{corner} {entry['name']}" for corner, entry in entries if not entry["locked"]]
    if unlocked:
        say(f"not locked, drawn as far as they went: {', '.join(unlocked)}")

    # Find the latest end of each lane over every corner and target
    latest = {}
    for corner, entry in entries:
        for lane, (start, end) in spans(entry, reference_hz).items():
            end = start if lane == "locked" else end
            if lane not in latest or end > latest[lane][0]:
                latest[lane] = (end, corner, entry["name"])
    longest = max(((entry["locked_us"], corner, entry["name"]) for corner, entry in entries if entry["locked"]),
                  default=None)

    # Draw the lanes on a split time axis
    figure, (early, late) = plt.subplots(1, 2, figsize=(9, 5), sharey=True, gridspec_kw=dict(width_ratios=(1, 3)))
    colours = plt.get_cmap("tab10").colors
    height = 0.8 / len(BINS)
    end_us = max(end for end, _, _ in latest.values()) + 2
    for axes in (early, late):
        for k, name in enumerate(BINS):
            for lane, (start, end) in spans(typical[name], reference_hz).items():
                row = LANES.index(lane) - 0.4 + (k + 0.5) * height
                axes.barh(row, end - start, left=start, height=height * 0.9, color=colours[k],
                          label=name if lane == "settle" else None)
        for lane, (end, corner, name) in latest.items():
            axes.plot([end], [LANES.index(lane)], marker="|", markersize=18, markeredgewidth=2, color="black",
                      label="latest end over tt, ss and ff" if lane == "settle" else None)
        if longest is not None:
            axes.axvline(longest[0], color="black", linestyle="--", linewidth=0.8)
        axes.grid(axis="x", linewidth=0.3)
    early.set_xlim(0, SPLIT_US)
    late.set_xlim(SPLIT_US, end_us)
    early.spines["right"].set_visible(False)
    late.spines["left"].set_visible(False)
    late.tick_params(left=False)
    early.set_yticks(range(len(LANES)), LANES)
    early.invert_yaxis()
    figure.supxlabel("time from reset release (µs), the axis split at 128 µs", fontsize=9, y=0.045)
    handles, labels = late.get_legend_handles_labels()
    early.legend(handles, labels, fontsize=7, loc="lower left")
    if longest is not None:
        late.annotate(f"longest start {longest[0]:.1f} µs\n({longest[1]}, {longest[2]})", (longest[0], 0.5),
                      xytext=(-4, 0), textcoords="offset points", ha="right", fontsize=7)
    figure.suptitle("Start-up sequence of the six speed bins at tt, RTL around the model", fontsize=10)
    figure.text(0.01, 0.01, "RTL under Icarus around the loop model fitted to schematic block simulations at each "
                "corner; make startup-timing, model/data/startup_timing.json", fontsize=6, color="dimgrey")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.subplots_adjust(wspace=0.04)
    figure.savefig(arguments.out, dpi=100)
    say(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
