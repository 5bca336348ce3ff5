#!/usr/bin/env python3
"""Bias settling at start-up"""

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import blocks  # noqa: E402
from tools import loop_case  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 250e6
ENABLE_S = 1e-6
STOP_S = 400e-6
# The band search resolves one count in 256 and the gain counts one in 2048
SEARCH_SHARE = 1 / 256
GAIN_SHARE = 1 / 2048


class SettleError(ValueError):
    pass


def bias_wait(path=ROOT / "rtl" / "sequencer.sv"):
    """The sequencer's bias wait in reference cycles, from its parameter."""
    found = re.findall(r"parameter\s+int\s+BIAS_CYCLES\s*=\s*(\d+)", Path(path).read_text())
    if len(found) != 1:
        raise SettleError(f"{path} sets BIAS_CYCLES {len(found)} times, not once")
    return int(found[0])


def settling(times, values, start, final_from):
    """How a waveform settles after `start`: its error against its mean from `final_from` on, as a share.

    Returns (the share at each time after start, the final value)."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 3:
        raise SettleError("settling needs one value at each of three or more times")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))) or np.any(np.diff(times) <= 0):
        raise SettleError("the times must rise and every value must be a number")
    if not times[0] <= start < final_from < times[-1]:
        raise SettleError(f"start {start:g} s and the final span from {final_from:g} s must lie inside the run")
    final = float(np.mean(values[times >= final_from]))
    if final == 0:
        raise SettleError("the final value is zero, so no share can be taken")
    after = times >= start
    return times[after], np.abs(values[after] / final - 1), final


def error_at(times, shares, moment):
    """The share at one moment, by linear interpolation."""
    if not times[0] <= moment <= times[-1]:
        raise SettleError(f"{moment:g} s lies outside the run")
    return float(np.interp(moment, times, shares))


def settled_after(times, shares, share):
    """The first time from which the share stays within `share`, or None if it never does."""
    outside = np.nonzero(shares > share)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 1:
        return None
    return float(times[outside[-1] + 1])


# Trapezoidal steps ring on the enable edge and stall the run, and a step above 20 ns lands across the edge
# and stalls it too, so the run takes gear at 20 ns. It measures a settling of microseconds.
def deck(corner):
    """The bias block, the filter held at its preset and the ring's converter, with sense copies of the
    stages' starving devices, idle at first and enabled at ENABLE_S."""
    vdd = corner.vdd
    instance, nstarve, pstarve = blocks.converter_instance()
    return f"""* alcmash bias settling at {corner.name}
{blocks.includes(corner, None)}
Vsupply vdd 0 {vdd}
Vground vss 0 0
Venable_driver en_driver vss pwl(0 0 {ENABLE_S:g} 0 {ENABLE_S + 10e-9:g} {vdd})
Renable en_driver en 1k
{blocks.tap_lines(blocks.MIDDLE_TAP, vdd)}
{blocks.logic_level("preset", vdd)}
xbias vdd vss en pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 nbias pbias icp_ref vpreset bias
xfilter vcp vctrl preset vpreset vdd vss filter
{instance} vctrl nbias {nstarve} {pstarve} vdd vss ring_vi
* Sense the starving current with one stage's devices, drains held at mid supply
Nsense_down sense_down {nstarve} vss vss nmos_lvt l=21n nfin=1 m=208
Vsense_down half sense_down 0
Nsense_up sense_up {pstarve} vdd vdd pmos_lvt l=21n nfin=1 m=208
Vsense_up sense_up half 0
Vhalf half 0 {vdd / 2}
.option chgtol=1e-18 trtol=5 method=gear
.control
tran 20n {STOP_S:g} 0 20n
wrdata settle.data i(vsense_down) i(vsense_up)
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--folder", default=str(ROOT / "build" / "bias_settle"))
    arguments = parser.parse_args()
    wait_end = ENABLE_S + bias_wait() / REFERENCE_HZ
    failed = []
    print("| Corner | Starving current at the wait's end, from final (%) | Within one count in 256 (µs after enable) | "
          "Within one count in 2048 (µs after enable) |")
    print("|---|---|---|---|")
    for name in arguments.corners.split(","):
        started = time.monotonic()
        try:
            corner = loop_case.build_corner(arguments.folder, name)
            vpreset = blocks.vpreset_levels(corner)["middle"]
            blocks.say(f"bias_settle: {name}, vpreset {vpreset:.4f} V, enable at {ENABLE_S * 1e6:g} us, "
                       f"wait ends at {wait_end * 1e6:.1f} us")
            blocks.simulate(corner.folder, "settle", deck(corner))
            times, columns = blocks.read_columns(corner.folder / "settle.data", ["i(vsense_down)", "i(vsense_up)"])
            worst = None
            for label, values in (("down", columns["i(vsense_down)"]), ("up", columns["i(vsense_up)"])):
                after, shares, final = settling(times, values, ENABLE_S, STOP_S - 50e-6)
                share = error_at(after, shares, wait_end)
                search = settled_after(after, shares, SEARCH_SHARE)
                gain = settled_after(after, shares, GAIN_SHARE)
                blocks.say(f"bias_settle: {name} {label} rail {abs(final) * 1e6:.1f} uA final, {share * 100:.3f}% off at "
                           f"the wait's end, within 1/256 from {fmt(search)} us, within 1/2048 from {fmt(gain)} us")
                row = (share, search, gain)
                worst = row if worst is None else (max(worst[0], share), later(worst[1], search), later(worst[2], gain))
            print(f"| {name} | {worst[0] * 100:.3f} | {fmt(worst[1])} | {fmt(worst[2])} |", flush=True)
        except (blocks.BlockError, SettleError, OSError) as error:
            print(f"bias_settle: {name}: {error}", file=sys.stderr, flush=True)
            failed.append(name)
        blocks.say(f"bias_settle: {name} took {time.monotonic() - started:.0f} s")
    if failed:
        sys.exit(f"bias_settle: no figure at {', '.join(failed)}")


def fmt(moment):
    return "never" if moment is None else f"{(moment - ENABLE_S) * 1e6:.1f}"


def later(first, second):
    if first is None or second is None:
        return None
    return max(first, second)


if __name__ == "__main__":
    main()
