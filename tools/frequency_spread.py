"""Ring starving current spread"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import mismatch  # noqa: E402

CORNERS = {
    "tt": dict(model="7nm_TT.pm", vdd=0.7, temp=25, scale=1.0),
    "ss": dict(model="7nm_SS.pm", vdd=0.665, temp=125, scale=1.2),
    "ff": dict(model="7nm_FF.pm", vdd=0.735, temp=-40, scale=0.8),
}
CWIRE = 0.15e-15
OFFSET_V = 0.02
TEMPERATURES = (-40, 25, 125)
INSTANCES = ["xbias vdd 0 en vdd 0 0 0 0 0 nbias pbias icp_ref vpreset bias",
             "xconv vctrl nbias nstarve pstarve vdd 0 ring_vi"]
PREFIXES = (("bias", "xbias"), ("ring_vi", "xconv"))
FIGURES = ("i(vdown)", "i(vup)", "i(vicp)", "i(vdd)", "v(nbias)", "v(pbias)", "v(icp_ref)", "v(vpreset)")
# Some drawn decks stop silently after gmin stepping, and the later tries reach the same point another way.
TRIES = ("", ".option noopiter", ".option gminsteps=0")
TROUBLE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|aborted|singular matrix|failed!|Timestep too small", re.M)


class SpreadError(RuntimeError):
    """A run or a reading that gives no figure."""


def say(text):
    print(f"frequency spread: {text}", flush=True)


def values(output, names=FIGURES):
    """The printed figures of one run, by name, each a finite number."""
    found = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.M)
        if len(matches) != 1:
            raise SpreadError(f"the run printed {name} {len(matches)} times")
        try:
            number = float(matches[0])
        except ValueError:
            raise SpreadError(f"the run printed {name} = {matches[0]!r}, not a number") from None
        if not math.isfinite(number):
            raise SpreadError(f"the run printed {name} = {matches[0]}")
        found[name] = number
    return found


def change_pct(value, nominal):
    """The change from the nominal level in percent."""
    if not (math.isfinite(value) and math.isfinite(nominal)) or nominal == 0:
        raise SpreadError(f"no change from {nominal!r} to {value!r}")
    return 100.0 * (value / nominal - 1.0)


def spread(nominal, levels):
    """Sigma and worst change in percent over the seeds, with the worst one's index."""
    if len(levels) < 2:
        raise SpreadError(f"a spread needs two seeds or more, not {len(levels)}")
    changes = np.array([change_pct(level, nominal) for level in levels])
    worst = int(np.argmax(np.abs(changes)))
    return float(np.std(changes, ddof=1)), float(changes[worst]), worst


def stage_tails(text):
    """The stage's two starving device lines, without their names' own draws."""
    cells = mismatch.subcircuits(text)
    if "ring_stage" not in cells:
        raise SpreadError("the ring stage netlist holds no ring_stage")
    lines = {}
    for line in cells["ring_stage"]["body"]:
        words = line.split()
        if words[0].lower() in ("nstarve_down", "nstarve_up"):
            lines[words[0].lower()] = words
    if len(lines) != 2:
        raise SpreadError(f"the ring stage has {sorted(lines)} of its two starving devices")
    down, up = lines["nstarve_down"], lines["nstarve_up"]
    return (" ".join(["Ntail_down", "tail_down", "nstarve", "0", "0"] + down[5:]),
            " ".join(["Ntail_up", "tail_up", "pstarve", "vdd_copy", "vdd_copy"] + up[5:]))


def reference_copy(text):
    """A copy of the icp_ref diode, with its source resistor where it has one, that carries the pump's reference current out."""
    body = [line.split() for line in mismatch.subcircuits(text)["bias"]["body"]]
    for words in body:
        if words[0].lower() != "nicp_ref":
            continue
        source = words[3].lower()
        if source == "vdd":
            return " ".join(["Nicp_copy", "icp_copy", "icp_ref", "vdd_copy", "vdd_copy"] + words[5:])

        # Copy the degeneration, or the copy would carry more than the diode
        resistors = [other for other in body if other[0][0] in "Rr" and {other[1].lower(), other[2].lower()} == {"vdd", source}]
        if len(resistors) != 1:
            raise SpreadError(f"the icp_ref diode's source {source} has {len(resistors)} resistors to vdd, not one")
        device = " ".join(["Nicp_copy", "icp_copy", "icp_ref", "copy_source", "vdd_copy"] + words[5:])
        return device + "\n" + " ".join(["Rcopy_source", "vdd_copy", "copy_source"] + resistors[0][3:])
    raise SpreadError("the bias block has no icp_ref diode")


def devices(text):
    """Every transistor's path below the two instances, with its copies."""
    cells = mismatch.subcircuits(text)
    paths = {}
    for cell, prefix in PREFIXES:
        if cell not in cells:
            raise SpreadError(f"the netlists hold no {cell}")
        for line in cells[cell]["body"]:
            if line[0] in "Nn":
                copies, _ = mismatch.copies_of(line.split())
                paths[f"{prefix}.{line.split()[0]}".lower()] = copies
    return paths


def contribution(change, copies):
    """The sigma in percent that one device's copies give, from the change for one offset on all of them."""
    if copies < 1:
        raise SpreadError(f"a device has {copies} copies")
    return abs(change) / math.sqrt(copies)


class Runner:
    """Operating points of the bias block and converter with the stage's starving devices copied."""

    def __init__(self, corner, folder, circuits=ROOT / "circuits"):
        self.corner = CORNERS[corner]
        self.folder = Path(folder)
        self.kit = Path(os.environ["PDK_ROOT"]) / "asap7"
        if not (self.kit / "models" / "ngspice" / self.corner["model"]).exists():
            raise SpreadError(f"the kit has no {self.corner['model']}")
        circuits = Path(circuits)
        self.text = (circuits / "bias.sp").read_text() + (circuits / "ring_vi.sp").read_text()
        self.tails = stage_tails((circuits / "ring_stage.sp").read_text())
        self.copy = reference_copy(self.text)

    def deck(self, seed, sigma_v, extra, vctrl, temp, option):
        lines, definitions, _ = mismatch.mismatched(self.text, INSTANCES, seed, sigma_v=sigma_v, extra=extra)
        vdd, scale = self.corner["vdd"], self.corner["scale"]
        return "\n".join([
            "* Frequency spread operating point",
            f".include {self.kit}/models/ngspice/{self.corner['model']}",
            f".param vdd={vdd} res_scale={scale} cap_scale={scale} cwire={CWIRE}",
            f".temp {temp}",
            ".option rshunt=1e9", option,
            definitions, *lines,
            f"Vdd vdd 0 {vdd}", f"Vcopy vdd_copy 0 {vdd}", f"Ven en 0 {vdd}", f"Vctrl vctrl 0 {vctrl}",
            *self.tails, self.copy,
            f"Vdown tail_down 0 {vdd / 2}", f"Vup tail_up 0 {vdd / 2}", "Vicp icp_copy 0 0.35",
            ".control", "op", *[f"print {name}" for name in FIGURES], ".endc", ".end", ""])

    def run(self, name, seed=0, sigma_v=0.0, extra=None, vctrl=None, temp=None):
        vctrl = self.corner["vdd"] / 2 if vctrl is None else vctrl
        temp = self.corner["temp"] if temp is None else temp
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {self.kit}/models/osdi/bsimcmg.osdi\n")
        for attempt, option in enumerate(TRIES):
            (folder / f"run{attempt}.sp").write_text(self.deck(seed, sigma_v, extra, vctrl, temp, option))
            result = subprocess.run(["ngspice", "-b", f"run{attempt}.sp"], cwd=folder, capture_output=True, text=True)
            output = result.stdout + result.stderr
            (folder / f"run{attempt}.log").write_text(output)
            if result.returncode == 0 and not TROUBLE.search(output):
                try:
                    found = values(output)
                    break
                except SpreadError:
                    pass
        else:
            raise SpreadError(f"ngspice failed in {folder} on all {len(TRIES)} tries, see its logs")
        found["tries"] = attempt + 1
        found["down"] = -found.pop("i(vdown)")
        found["up"] = found.pop("i(vup)")
        found["icp"] = found.pop("i(vicp)")
        found["power"] = -found.pop("i(vdd)") * self.corner["vdd"]
        return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--seeds", type=int, default=64, help="seeds 1 to this many")
    parser.add_argument("--workers", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--folder", default=None, help="run folder, build/frequency_spread/CORNER by default")
    parser.add_argument("--record", default=None, help="JSON file for the results")
    parser.add_argument("--circuits", default=str(ROOT / "circuits"), help="folder of bias.sp, ring_vi.sp and ring_stage.sp")
    arguments = parser.parse_args()
    if arguments.seeds < 2 or not 1 <= arguments.workers <= 3:
        parser.error("give at least 2 seeds and 1 to 3 workers")

    # Run the nominal points
    folder = Path(arguments.folder or ROOT / "build" / "frequency_spread" / arguments.corner)
    runner = Runner(arguments.corner, folder, arguments.circuits)
    say(f"{arguments.corner}, runs in {folder}")
    nominal = runner.run("nominal")
    for key in ("v(nbias)", "v(pbias)", "v(icp_ref)", "v(vpreset)"):
        say(f"nominal {key} = {nominal[key]:.5f} V")
    say(f"nominal down = {nominal['down'] * 1e6:.3f} uA, up = {nominal['up'] * 1e6:.3f} uA, "
        f"icp reference = {nominal['icp'] * 1e6:.4f} uA, power = {nominal['power'] * 1e6:.1f} uW")

    # Read the fixed share over temperature
    fixed = {}
    with ThreadPoolExecutor(arguments.workers) as pool:
        points = list(pool.map(lambda t: runner.run(f"fixed_{t}", vctrl=0.0, temp=t), TEMPERATURES))
    for temp, point in zip(TEMPERATURES, points):
        fixed[temp] = point["down"]
        say(f"fixed share at vctrl 0 and {temp} C: down = {point['down'] * 1e6:.3f} uA")

    # Step each device by one offset
    paths = devices(runner.text)
    say(f"{len(paths)} devices, +{OFFSET_V * 1e3:.0f} mV each")
    with ThreadPoolExecutor(arguments.workers) as pool:
        stepped = list(pool.map(lambda item: runner.run(f"step_{item[0]}", extra={item[1][0]: OFFSET_V}),
                                enumerate(paths.items())))
    rows = []
    for path, point in zip(paths, stepped):
        rows.append(dict(device=path, copies=paths[path], down=change_pct(point["down"], nominal["down"]),
                         up=change_pct(point["up"], nominal["up"]),
                         icp=change_pct(point["icp"], nominal["icp"])))
    for row in rows:
        for key in ("down", "up", "icp"):
            row[f"{key}_sigma"] = contribution(row[key], row["copies"])
    rows.sort(key=lambda row: -(row["down_sigma"] + row["up_sigma"] + row["icp_sigma"]))
    for row in rows:
        say(f"{row['device']:32s} m {row['copies']:4d}  down {row['down']:+8.2f}% ({row['down_sigma']:5.2f})  "
            f"up {row['up']:+8.2f}% ({row['up_sigma']:5.2f})  icp {row['icp']:+8.2f}% ({row['icp_sigma']:5.2f})")
    for key in ("down", "up", "icp"):
        total = math.sqrt(sum(row[f"{key}_sigma"] ** 2 for row in rows))
        say(f"{key}: root sum of squares of the contributions {total:.2f}%")

    # Draw every device over the seeds
    seeds = list(range(1, arguments.seeds + 1))
    say(f"seeds 1 to {arguments.seeds}, {mismatch.SIGMA_V * 1e3:.0f} mV a copy")

    def draw(seed):
        try:
            return runner.run(f"seed_{seed}", seed=seed, sigma_v=mismatch.SIGMA_V)
        except SpreadError as error:
            say(f"seed {seed}: {error}")
            return None

    with ThreadPoolExecutor(arguments.workers) as pool:
        results = list(pool.map(draw, seeds))
    failed = [seed for seed, point in zip(seeds, results) if point is None]
    if len(failed) > len(seeds) - 2:
        raise SpreadError(f"only {len(seeds) - len(failed)} of {len(seeds)} seeds found an operating point")
    seeds, drawn = zip(*[(seed, point) for seed, point in zip(seeds, results) if point is not None])
    retried = [seed for seed, point in zip(seeds, drawn) if point["tries"] > 1]
    say(f"seeds that needed another solver try: {retried or 'none'}")
    say(f"seeds with no operating point: {failed or 'none'}")
    summary = {}
    for key in ("down", "up", "icp"):
        sigma, worst, index = spread(nominal[key], [point[key] for point in drawn])
        summary[key] = dict(sigma_pct=sigma, worst_pct=worst, worst_seed=seeds[index])
        print(f"{key}_sigma_pct = {sigma:.3f}", flush=True)
        print(f"{key}_worst_pct = {worst:.3f}", flush=True)
        say(f"{key}: worst at seed {seeds[index]}")

    # Record the results
    record = dict(corner=arguments.corner, nominal=nominal, fixed_share=fixed, sensitivity=rows, spread=summary,
                  failed_seeds=failed, seeds=[dict(seed=seed, **point) for seed, point in zip(seeds, drawn)])
    target = Path(arguments.record or folder / "spread.json")
    target.write_text(json.dumps(record, indent=1))
    say(f"wrote {target}")
    if failed:
        say(f"failed: {len(failed)} of {arguments.seeds} seeds found no operating point, so the spread leaves them out")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
