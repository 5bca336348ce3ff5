"""Speed-bin figures of the loop model"""

import argparse
import math
import sys
from pathlib import Path

from . import jitter, loop, recorded, spur

REFERENCE_HZ = 250e6
WORD_STEPS = 1024
MODES = ("integer", "fractional")
# Data rate (Gb/s): output frequency, N_int in integer mode (None where no whole ratio gives it), (N_int, A) in
# fractional mode
BINS = {
    "6.4": (3.2e9, None, (12, 819)),
    "7.2": (3.6e9, None, (14, 409)),
    "8.0": (4.0e9, 16, (16, 1)),
    "9.2": (4.6e9, None, (18, 409)),
    "9.6": (4.8e9, None, (19, 205)),
}
NAME = "alcmash-model"


class CommandError(RuntimeError):
    """A figure cannot be given, with its cause."""


def target_name(rate, mode):
    """The recorded start-up target's name for a bin and mode."""
    return f"{rate} Gb/s {mode}" if BINS[rate][1] is not None else f"{rate} Gb/s"


def setting(rate, mode):
    """(N_int, A, mean ratio) of a bin in a mode; A is None in integer mode."""
    if mode == "integer":
        n_integer = BINS[rate][1]
        if n_integer is None:
            raise CommandError(f"the {rate} Gb/s bin ({BINS[rate][0] / 1e9:.1f} GHz) has no integer ratio of "
                               f"{REFERENCE_HZ / 1e6:.0f} MHz, so it runs in fractional mode only")
        return n_integer, None, float(n_integer)
    n_integer, word = BINS[rate][2]
    return n_integer, word, n_integer + word / WORD_STEPS


def source(corner):
    return f"model, parameters from block simulations (schematic) at {corner}"


def listing():
    lines = [f"{'bin (Gb/s)':<11}{'output (GHz)':<14}{'integer mode':<16}fractional mode"]
    for rate, (output, n_integer, (fraction_integer, word)) in BINS.items():
        integer = f"N_int {n_integer}" if n_integer is not None else "none"
        fractional = f"N_int {fraction_integer}, A {word}"
        lines.append(f"{rate:<11}{output / 1e9:<14.1f}{integer:<16}{fractional}")
    lines.append(f"modes: {', '.join(MODES)}")
    lines.append(f"corners: {', '.join(recorded.CORNERS)}")
    return "\n".join(lines)


# Figures

def lock_lines(target, corner, period):
    """The lock time from the write of run and the tail after it, or why there is none."""
    where = f"RTL sequencer around the {source(corner)}, model/data/startup_timing.json"
    if not target["locked"]:
        raise CommandError(f"the recorded start did not lock ({target['restarts']} restarts); {where}")
    cycles = recorded.run_to_locked(target)
    lines = [f"lock time: {cycles * period * 1e6:.3f} us from the write of run to locked ({cycles} reference cycles); "
             f"{where}"]
    tail = target["tail_cycles"]
    if tail is None:
        lines.append(f"settling tail after locked: not measured; {where}")
    elif tail == 0:
        lines.append(f"settling tail after locked: none, vctrl's 16-cycle mean holds within 1 mV of its final value "
                     f"from locked on; {where}")
    else:
        lines.append(f"settling tail after locked: {tail * period * 1e6:.2f} us ({tail} reference cycles) until "
                     f"vctrl's 16-cycle mean holds within 1 mV of its final value; {where}")
    return lines


def jitter_line(record, parameters, target, ratio, corner):
    """The random jitter at the bin, from the corner's recorded spectra."""
    if "error" in record:
        raise CommandError(f"not available at {corner}, the jitter estimate failed there: {record['error']}")
    found = jitter.bin_jitter(record, parameters, target["band"], target["pump_code"], ratio)
    calibration = record["calibration"]
    return (f"jitter: {found['total']:.2f} ps rms from 100 kHz to 100 MHz, an estimate from simulated sensitivities "
            f"and device noise (schematic at {corner}, integer mode at {calibration['carrier_hz'] / 1e9:.1f} GHz, "
            f"band {calibration['band']}, pump code {calibration['pump_code']}) through the {source(corner)}, "
            f"at band {target['band']} and pump code {target['pump_code']}"), found["total"]


def reference_line(parameters, target, ratio, corner):
    """The reference spur from the static current that the pump cancels each cycle."""
    current = spur.static_current(parameters, target["trim"])
    level, gain, impedance = spur.reference_spur(parameters, target["band"], ratio * parameters.reference_hz, current)
    what = (f"the reference spur from {abs(current) * 1e9:.2f} nA of leakage and trim bleed (trim {target['trim']:+d}) "
            f"through |Z| {impedance:.1f} ohm and Kvco {gain / 1e9:.3f} GHz/V, for a narrow pump pulse; {source(corner)}")
    if level == -math.inf:
        return f"no reference spur: the trim bleed cancels the leakage; {source(corner)}", level
    return f"{level:.1f} dBc at {parameters.reference_hz / 1e6:.0f} MHz, {what}", level


def fractional_lines(parameters, target, n_integer, word, corner):
    """The largest fractional spur and the quantisation jitter from a model run with the modulator."""
    lines, _ = spur.fractional_run(parameters, target["band"], target["pump_code"], n_integer, word, target["trim"])
    level, where = spur.largest_line(lines, parameters.reference_hz)
    carrier = (n_integer + word / WORD_STEPS) * parameters.reference_hz
    quantisation = spur.band_jitter(lines, parameters.reference_hz, carrier) * 1e12
    run = (f"{source(corner)}, N_int {n_integer}, A {word} with dither, band {target['band']}, pump code "
           f"{target['pump_code']}, trim {target['trim']:+d}, the ring's excess phase at each reference edge over "
           f"{spur.MEASURED_PERIODS} modulator periods after {spur.SETTLE_PERIODS} of settling")
    text = f"{level:.1f} dBc at {where / 1e6:.2f} MHz, the modulator's largest fractional line; {run}"
    return text, level, quantisation, run


def report(rate, mode, corner, folder=recorded.DATA):
    """The lines of the command's output and its exit status."""
    n_integer, word, ratio = setting(rate, mode)
    parameters = recorded.parameters(corner, folder)
    timing = recorded.startup_timing(folder)
    target = recorded.target(timing, corner, target_name(rate, mode))
    if target["mode"] != mode or target["n_integer"] != n_integer or (word is not None and target["word"] != word):
        raise recorded.RecordError(f"the recorded target {target['name']!r} at {corner} is {target['mode']} "
                                   f"N_int {target['n_integer']}, A {target['word']}, not this bin's setting")
    period = 1 / timing["reference_hz"]
    setting_text = f"N_int {n_integer}" + (f", A {word}" if word is not None else "")
    lines = [f"{NAME}: {rate} Gb/s, {mode} mode, {setting_text}, {ratio * parameters.reference_hz / 1e9:.6f} GHz, "
             f"corner {corner}",
             f"calibration: band {target['band']}, preset tap {target['tap']}, pump code {target['pump_code']}, trim "
             f"{target['trim']:+d}, from the RTL sequencer around the {source(corner)}"]
    refused = []

    # Give the lock time
    try:
        lines += lock_lines(target, corner, period)
    except CommandError as error:
        lines.append(f"lock time: none, {error}")
        refused.append("lock time")
    locked = target["locked"]

    # Give the jitter
    random_ps = None
    try:
        if not locked:
            raise CommandError("the recorded start did not lock, so no calibration holds")
        text, random_ps = jitter_line(recorded.noise(corner, folder), parameters, target, ratio, corner)
        lines.append(text)
        lines.append(f"jitter treatment: {jitter.SCALING}")
    except (CommandError, jitter.JitterError, loop.ParameterError) as error:
        lines.append(f"jitter: not given, {error}")
        refused.append("jitter")

    # Give the spurs, the larger first
    try:
        if not locked:
            raise CommandError("the recorded start did not lock, so no calibration holds")
        reference_text, reference_level = reference_line(parameters, target, ratio, corner)
        if mode == "integer":
            lines.append(f"largest spur: {reference_text}")
        else:
            fractional_text, fractional_level, quantisation, run = fractional_lines(parameters, target, n_integer, word,
                                                                                    corner)
            if fractional_level >= reference_level:
                lines += [f"largest spur: {fractional_text}", f"reference spur: {reference_text}"]
            else:
                lines += [f"largest spur: {reference_text}", f"fractional spur: {fractional_text}"]
            if random_ps is not None:
                lines.append(f"jitter with the modulator's quantisation: {math.hypot(random_ps, quantisation):.2f} ps rms, "
                             f"the estimate above with {quantisation:.2f} ps of quantisation lines in the band from the "
                             f"{run}")
    except (CommandError, spur.SpurError, loop.ParameterError) as error:
        lines.append(f"largest spur: not given, {error}")
        refused.append("spur")
    return lines, 1 if refused else 0


class Parser(argparse.ArgumentParser):
    """Refuses an argument in one line, without the usage."""

    def error(self, message):
        self.exit(2, f"{NAME}: {message}\n")


def parser():
    options = Parser(prog=NAME, description="Lock time, jitter and largest spur of the alcmash PLL "
                                      "for one speed bin, mode and corner, from the loop model and recorded data.")
    options.add_argument("--bin", choices=list(BINS), help="the data rate in Gb/s")
    options.add_argument("--mode", choices=MODES, help="the divider's mode")
    options.add_argument("--corner", choices=recorded.CORNERS, help="the process, supply and temperature corner")
    options.add_argument("--list", action="store_true", help="list the bins, modes and corners")
    options.add_argument("--data", type=Path, default=recorded.DATA, help="the folder of recorded data")
    return options


def main(arguments=None):
    options = parser()
    chosen = options.parse_args(arguments)
    if chosen.list:
        print(listing())
        return 0
    missing = [name for name in ("bin", "mode", "corner") if getattr(chosen, name) is None]
    if missing:
        options.error(f"give --{', --'.join(missing)}, or --list for the choices")
    try:
        setting(chosen.bin, chosen.mode)
    except CommandError as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        return 2
    try:
        lines, status = report(chosen.bin, chosen.mode, chosen.corner, chosen.data)
    except (recorded.RecordError, loop.ParameterError) as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines), flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
