"""Loop case for the logic bench"""

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import blocks  # noqa: E402
from model import calibration  # noqa: E402
from model import loop as model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "inbuf", "pfd", "pump", "filter", "ring_stage", "ring_vi", "clkbuf", "tapbuf", "div23_tspc", "div23", "retime"]
# The corners of the locked limits file, with the models that each process takes
CORNERS = {
    "tt": dict(models="7nm_TT.pm", vdd=0.7, temp=25.0, res_scale=1.0, cap_scale=1.0, cwire=0.15e-15),
    "ss": dict(models="7nm_SS.pm", vdd=0.665, temp=125.0, res_scale=1.2, cap_scale=1.2, cwire=0.15e-15),
    "ff": dict(models="7nm_FF.pm", vdd=0.735, temp=-40.0, res_scale=0.8, cap_scale=0.8, cwire=0.15e-15),
}
N_INTEGER = 16
WORD = 1
CASE_FILES = {"tt": ROOT / "tests" / "cases" / "loop_typical.json", "ss": ROOT / "tests" / "cases" / "loop_slow.json",
              "ff": ROOT / "tests" / "cases" / "loop_fast.json"}
CORNER_WORDS = {"tt": "typical", "ss": "slow", "ff": "fast"}
WORKERS = 2


def say(text):
    print(f"loop_case: {text}", flush=True)


def build_corner(folder, name):
    """A corner as signoff lays it out: a header with models, temperature and parameters, the cells, and a start-up file."""
    settings = CORNERS[name]
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise blocks.BlockError("PDK_ROOT is not set, so the kit's models cannot be found")
    models = Path(kit) / "asap7" / "models" / "ngspice" / settings["models"]
    osdi = Path(kit) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    for path in (models, osdi):
        if not path.is_file():
            raise blocks.BlockError(f"{path} is missing")
    # Name every file by its whole path, since ngspice runs in the blocks folder below
    folder = Path(folder).resolve() / name
    folder.mkdir(parents=True, exist_ok=True)

    # Write the header
    header = folder / "header.spice"
    header.write_text("\n".join([
        f"* {name}", f".include {models}", ".option seed=1 method=trap", f".temp {settings['temp']:g}",
        f".param vdd={settings['vdd']:g}", f".param res_scale={settings['res_scale']:g}",
        f".param cap_scale={settings['cap_scale']:g}", f".param cwire={settings['cwire']:g}", ""]))

    # Gather the cells
    netlist = folder / "cells.spice"
    netlist.write_text("* The cells of the loop case\n" + "".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS))

    # Load the device models at start-up
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi {osdi}\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return blocks.Corner(name, header, netlist, folder, settings["vdd"], settings["temp"])


def measure_bands(corner, voltages):
    """Every band at every control voltage, two ring runs at a time."""
    points = [(band, vctrl) for band in range(calibration.HIGHEST_BAND + 1) for vctrl in voltages]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = list(pool.map(lambda point: blocks.oscillator_frequency(corner, point[0], point[1]), points))
    table = {}
    for (band, vctrl), frequency_hz in zip(points, found):
        table.setdefault(band, []).append(frequency_hz)
    for band, row in table.items():
        say(f"band {band:2d}: " + " ".join(f"{value / 1e9:.4f}" for value in row) + " GHz")
    return {band: tuple(row) for band, row in table.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "loop_case"), help="where the runs go")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS), help="the corner to measure")
    parser.add_argument("--out", help="the case file to write (default tests/cases/loop_<corner>.json)")
    arguments = parser.parse_args()
    started = time.monotonic()
    name = arguments.corner
    out = arguments.out or str(CASE_FILES[name])
    word = CORNER_WORDS[name]
    settings = CORNERS[name]
    corner = build_corner(arguments.folder, name)
    target_hz = (N_INTEGER + WORD / calibration.WORD_STEPS) * blocks.REFERENCE_HZ
    say(f"{word} corner in {corner.folder}, target {target_hz / 1e9:.6f} GHz")

    # Measure the oscillator in every band
    levels = blocks.vpreset_levels(corner)
    say(f"vpreset {levels['middle']:.4f} V at tap {blocks.MIDDLE_TAP}, {levels['step'] * 1e3:.3f} mV a tap")
    voltages = blocks.curve_voltages(corner)
    table = measure_bands(corner, voltages)

    # Calibrate and measure the other blocks for the loop bench's target
    parameters, details = blocks.parameters_at_corner(corner, N_INTEGER, WORD)
    parameters = model.Parameters(**{**parameters.__dict__, "oscillator_hz": table,
                                     "source": f"block simulations at {word} (tools/loop_case.py --corner {name})"})

    # Write the case
    runs = sorted(path.name for path in (corner.folder / "blocks").glob("*.sp"))
    note = (f"Generated by tools/loop_case.py --corner {name} from block simulations at {word} ({name}, {corner.vdd} V, "
            f"{corner.temp:g} C, res and cap scale {settings['res_scale']:g}, cwire 0.15 fF): {len(runs)} ngspice runs, the ring in every band at five control "
            f"voltages (ring_b*) each started from the operating point of the bias and control converter "
            f"(converter_*), and the bias (vpreset_*), pump (pump_*), detector (reset_*), divider (divider_*) and "
            f"filter (filter_*) blocks; vpreset_v is vpreset at tap {blocks.MIDDLE_TAP} and vpreset_step_v one tap's step, "
            f"(tap {blocks.HIGHEST_TAP} - tap 0) / {blocks.HIGHEST_TAP}, from the ladder run, which gives every tap "
            f"(vpreset_taps_v); band {details['band']}, preset tap {details['preset_tap']} and pump code "
            f"{details['pump_code']} are the calibration for N = {N_INTEGER}, word {WORD}, by the rules of "
            f"model/calibration.py on the measured blocks.")
    model.save_parameters(parameters, out, note)
    data = json.loads(Path(out).read_text())
    data["calibration"] = {key: details[key] for key in ("band", "preset_tap", "pump_code", "kappa_per_volt", "lock_voltage_v",
                                                          "preset_v", "closing_ratio", "count_high", "count_low", "icp_a")}
    data["calibration"]["tap_at_end"] = details["tap_at_end"]
    data["calibration"]["gain_taps"] = list(details["gain_taps"])
    data["calibration"]["band_counts"] = {str(band): count for band, count in sorted(details["band_counts"].items())}
    data["calibration"]["tap_counts"] = [{"tap": tap, "window": window, "count": count}
                                         for (tap, window), count in details["tap_counts"].items()]
    data["calibration"]["n_integer"], data["calibration"]["word"] = N_INTEGER, WORD
    data["vpreset_taps_v"] = list(details["vpreset_taps_v"])
    data["runs"] = runs
    Path(out).write_text(json.dumps(data, indent=1) + "\n")
    model.load_parameters(out)
    say(f"wrote {out} in {(time.monotonic() - started) / 60:.1f} minutes, "
        f"{os.times().children_user + os.times().children_system:.0f} CPU-seconds of ngspice")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, model.ParameterError, OSError) as error:
        print(f"loop_case: {error}", file=sys.stderr)
        sys.exit(1)
