"""Jitter estimate"""

import json
import math
import operator
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import blocks  # noqa: E402
from model import linear  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
BAND = (100e3, 100e6)
PLOT_BAND = (10e3, 100e6)
SPECTRUM_POINTS = 200
RING_LOAD = "20f"

# Kicks: an equal number on each kind of node, one every few cycles, so the ring settles between them
KICK_NODES = ("output", "top", "bottom")
KICKS_PER_NODE = 20
KICK_SPACING = 2
KICK_CHARGE = 2e-15
KICK_HALF_WIDTH = 1e-12
RING_SETTLE_CYCLES = 8
# A 2 ps step, 125 a cycle: the ring costs about 4 s a simulated ns at this step, twice that at 1 ps
RING_STEP = 2e-12
# Edges closer to a kick than this many cycles still carry the ring's recovery, so they are left out
RECOVERY_CYCLES = 1.0
# Shifts of the starving rails for their frequency gain, each held this many cycles, the last ones measured
RAIL_SHIFT = 2e-3
RAIL_CYCLES = 6
RAIL_MEASURED = 4

# Bias points over one cycle for .noise, and the frequencies of each run
SNAPSHOTS = 16
NOISE_FREQUENCIES = (1e3, 1e10, 1)
# White level and flicker coefficient come from the densities at these two frequencies, which lie below every
# node pole of the buffers and span the devices' flicker corners
FLICKER_HZ = 1e4
WHITE_HZ = 1e8


class NoiseError(RuntimeError):
    """The estimate failed, with its cause."""


def say(text):
    print(f"noise: {text}", flush=True)


def field(record, name):
    """An item of the corner record, as an attribute or a key."""
    value = record.get(name) if isinstance(record, dict) else getattr(record, name, None)
    if value is None:
        raise NoiseError(f"the corner record has no {name}")
    return value


# Measurements

def edge_shifts(reference, kicked, period):
    """Time shift of each kicked edge against the same edge of the unkicked run."""
    reference, kicked = np.asarray(reference, dtype=float), np.asarray(kicked, dtype=float)
    if reference.ndim != 1 or kicked.ndim != 1 or reference.size < 2:
        raise NoiseError("edge trains must be one-dimensional with two edges or more")
    if reference.size != kicked.size:
        raise NoiseError(f"the kicked run has {kicked.size} edges and the unkicked run {reference.size}")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(kicked))):
        raise NoiseError("an edge time is not a number")
    shifts = kicked - reference
    if np.max(np.abs(shifts)) > period / 4:
        raise NoiseError(f"a kicked edge moved {np.max(np.abs(shifts)) * 1e12:.2f} ps, over a quarter period, so edges cannot be paired")
    return shifts


def kick_responses(reference_trains, kicked_trains, kick_times, period, recovery=RECOVERY_CYCLES):
    """Delay that each kick adds to the edge trains (s, positive when the edges come later).

    Each kick's delay is the mean shift of the edges between it and the next kick, less the mean shift before it,
    leaving out the edges within the recovery time after each kick.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.ndim != 1 or kick_times.size < 1 or np.any(np.diff(kick_times) <= 0):
        raise NoiseError("kick times must be one-dimensional and rising")
    if len(reference_trains) != len(kicked_trains) or not reference_trains:
        raise NoiseError("each kicked edge train needs its unkicked train")
    edges, shifts = [], []
    for reference, kicked in zip(reference_trains, kicked_trains):
        edges.append(np.asarray(reference, dtype=float))
        shifts.append(edge_shifts(reference, kicked, period))
    edges, shifts = np.concatenate(edges), np.concatenate(shifts)
    bounds = np.append(kick_times, kick_times[-1] + (kick_times[-1] - kick_times[0]) / max(kick_times.size - 1, 1)
                       if kick_times.size > 1 else kick_times[-1] + 3 * period)

    # Mean shift in each quiet window
    levels = []
    for start, stop in [(kick_times[0] - 2 * period, kick_times[0])] + list(zip(bounds[:-1] + recovery * period, bounds[1:])):
        inside = (edges > start) & (edges < stop)
        if np.count_nonzero(inside) < 2:
            raise NoiseError(f"fewer than two edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns to measure a kick")
        levels.append(np.mean(shifts[inside]))
    return np.diff(levels)


def kick_phases(kick_times, reference_edges):
    """Phase of each kick in its cycle (0..1), from the last rising reference edge before it."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    phases = []
    for moment in np.asarray(kick_times, dtype=float):
        k = np.searchsorted(reference_edges, moment) - 1
        if k < 0 or k + 1 >= reference_edges.size:
            raise NoiseError(f"no reference cycle around the kick at {moment * 1e9:.3f} ns")
        phases.append((moment - reference_edges[k]) / (reference_edges[k + 1] - reference_edges[k]))
    return np.array(phases)


def periodic_resample(phases, values, grid):
    """Values at the grid's phases, linear between samples and periodic over one cycle."""
    phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    if phases.shape[0] != values.shape[0] or phases.size < 2:
        raise NoiseError("resampling needs two samples or more, one phase a sample")
    if np.any((phases < 0) | (phases >= 1)):
        raise NoiseError("phases must lie in 0..1")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    extended = np.concatenate([phases[-1:] - 1, phases, phases[:1] + 1])
    padded = np.concatenate([values[-1:], values, values[:1]], axis=0)
    if padded.ndim == 1:
        return np.interp(grid, extended, padded)
    return np.stack([np.interp(grid, extended, padded[:, k]) for k in range(padded.shape[1])], axis=1)


def white_flicker(frequencies, density):
    """White level (A^2/Hz) and flicker coefficient (A^2) of a current noise density (A/rtHz)."""
    frequencies, power = np.asarray(frequencies, dtype=float), np.asarray(density, dtype=float) ** 2
    if frequencies.ndim != 1 or frequencies.shape != power.shape or not np.all(np.isfinite(power)):
        raise NoiseError("a noise density needs one finite value a frequency")
    if frequencies.size < 2 or frequencies[0] > FLICKER_HZ or frequencies[-1] < WHITE_HZ or np.any(np.diff(frequencies) <= 0):
        raise NoiseError(f"a noise density must rise in frequency and span {FLICKER_HZ:g} to {WHITE_HZ:g} Hz")
    low = float(np.exp(np.interp(np.log(FLICKER_HZ), np.log(frequencies), np.log(np.maximum(power, 1e-300)))))
    high = float(np.exp(np.interp(np.log(WHITE_HZ), np.log(frequencies), np.log(np.maximum(power, 1e-300)))))

    # Solve S = W + K/f at both frequencies
    flicker = max((low - high) / (1 / FLICKER_HZ - 1 / WHITE_HZ), 0.0)
    return max(high - flicker / WHITE_HZ, 0.0), flicker


def ring_phase_noise(offsets, carrier_hz, sensitivities, whites, flickers):
    """Free-running phase noise S_phi (rad^2/Hz, one-sided) from cyclostationary current sources.

    sensitivities: delay per injected charge (s/C) of each source over a grid of phases in one cycle, one row a
    source; whites and flickers: the source's white level (A^2/Hz) and flicker coefficient (A^2) at the same phases.
    The white part goes through the rms of the effective sensitivity, the flicker part through its mean.
    """
    sensitivities = np.atleast_2d(np.asarray(sensitivities, dtype=float))
    whites, flickers = np.atleast_2d(np.asarray(whites, dtype=float)), np.atleast_2d(np.asarray(flickers, dtype=float))
    if not (sensitivities.shape == whites.shape == flickers.shape):
        raise NoiseError("sensitivities, white levels and flicker coefficients need one value each per source and phase")
    if np.any(whites < 0) or np.any(flickers < 0):
        raise NoiseError("a noise level is negative")
    offsets = np.asarray(offsets, dtype=float)
    if np.any(offsets <= 0):
        raise NoiseError("offsets must be positive")
    white = np.sum(np.mean(sensitivities ** 2 * whites, axis=1))
    flicker = np.sum(np.mean(sensitivities * np.sqrt(flickers), axis=1) ** 2)

    # Excess delay is the integral of its rate, then phase at the carrier
    rate = white + flicker / offsets
    return (2 * np.pi * carrier_hz) ** 2 * rate / (2 * np.pi * offsets) ** 2


def integrated_jitter(offsets, phase_noise, carrier_hz, band=BAND):
    """rms jitter (s) of a one-sided phase noise S_phi (rad^2/Hz) over the band, integrated in log frequency."""
    offsets, phase_noise = np.asarray(offsets, dtype=float), np.asarray(phase_noise, dtype=float)
    if offsets.ndim != 1 or offsets.shape != phase_noise.shape or offsets.size < 2:
        raise NoiseError("a spectrum needs equal, one-dimensional offset and density arrays of two points or more")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(phase_noise))) or np.any(phase_noise < 0):
        raise NoiseError("a spectrum holds a negative value or one that is not a number")
    if np.any(np.diff(offsets) <= 0):
        raise NoiseError("spectrum offsets must rise")
    if offsets[0] > band[0] * (1 + 1e-9) or offsets[-1] < band[1] * (1 - 1e-9):
        raise NoiseError(f"the spectrum spans {offsets[0]:.3g} to {offsets[-1]:.3g} Hz and misses the band")
    grid = np.logspace(np.log10(band[0]), np.log10(band[1]), 2001)
    density = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(np.maximum(phase_noise, 1e-300))))
    variance = np.trapezoid(density * grid, np.log(grid))
    return math.sqrt(variance) / (2 * np.pi * carrier_hz)


# Deck pieces

def subcircuit(text, name):
    """The lines of one subcircuit, from .subckt to .ends."""
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise NoiseError(f"no subcircuit {name} in the netlist")
    return found.group(0)


def probe_stage(netlist):
    """The corner's ring stage with its starved rails brought out as ports, so they can be kicked and held."""
    text = subcircuit(Path(netlist).read_text(), "ring_stage")
    body = text.split("\n", 1)[1]
    for node in ("top", "bottom"):
        if not re.search(rf"(?im)^N\w+\s+(\S+\s+){{0,3}}{node}\s", body):
            raise NoiseError(f"the ring stage has no node {node}")
    head = re.match(r"(?i)\.subckt\s+ring_stage\s+([^\n]*)", text).group(1).strip()
    return f".subckt ring_stage_probe {head} top bottom\n{body}"


def flat_oscillator():
    """The oscillator's body at the top level: each stage's rails as s1_top..s4_bottom, and a shift source
    between the converter and each starving rail."""
    text = (ROOT / "circuits" / "oscillator.sp").read_text()
    found = re.search(r"(?ims)^\.subckt\s+oscillator\s[^\n]*\n(.*?)^\.ends", text)
    if not found:
        raise NoiseError("circuits/oscillator.sp holds no oscillator subcircuit")
    lines, stages, converters = [], [], 0
    for line in found.group(1).splitlines():
        words = line.split()
        if words and words[-1].lower() == "ring_stage":
            stages.append(words[3:5])
            index = len(stages)
            line = " ".join(words[:-1] + [f"s{index}_top", f"s{index}_bottom", "ring_stage_probe"])
        elif words and words[-1].lower() == "ring_vi":
            converters += 1
            if words[3:5] != ["nstarve", "pstarve"]:
                raise NoiseError("the converter does not drive nodes nstarve and pstarve")
            line = " ".join(words[:3] + ["nstarve_source", "pstarve_source"] + words[5:])
        lines.append(line)
    if len(stages) != 4 or converters != 1:
        raise NoiseError(f"circuits/oscillator.sp holds {len(stages)} ring stages and {converters} converters, not 4 and 1")
    if stages[0] != ["ring1p", "ring1n"]:
        raise NoiseError("the first ring stage does not drive ring1p and ring1n")
    return "\n".join(lines), stages


def ring_nodes(stages):
    """Every node the ring's state lives on: stage outputs, then each stage's rails."""
    outputs = [node for pair in stages for node in pair]
    rails = [f"s{k}_{side}" for k in range(1, len(stages) + 1) for side in ("top", "bottom")]
    return outputs + rails


def ring_start(stages):
    conditions = []
    for index, (outp, outn) in enumerate(stages):
        high, low = ("{vdd}", "0") if index % 2 == 0 else ("0", "{vdd}")
        conditions += [f"v({outp})={high}", f"v({outn})={low}"]
    return ".ic " + " ".join(conditions)


def triangle_train(times, charges, half_width=KICK_HALF_WIDTH):
    """A PWL current of triangles, each carrying its charge."""
    points = ["0 0"]
    for moment, charge in zip(times, charges):
        peak = charge / half_width
        points += [f"{moment - half_width:.6e} 0", f"{moment:.6e} {peak:.6e}", f"{moment + half_width:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def steps_train(changes, ramp=5e-12):
    """A PWL voltage that steps to each (time, level) in turn."""
    points, level = ["0 0"], 0.0
    for moment, new in changes:
        points += [f"{moment:.6e} {level:.6e}", f"{moment + ramp:.6e} {new:.6e}"]
        level = new
    return "pwl(" + " ".join(points) + ")"


def oscillator_bench(corner, band, vctrl, parameters, extra):
    """The oscillator at the lock point on its own bias, its clocks into the tree and its tap into the divider's input."""
    vdd = field(corner, "vdd")
    body, stages = flat_oscillator()
    return f"""{blocks.includes(corner, None)}
{probe_stage(field(corner, "netlist"))}
Vsupply vdd 0 {vdd}
Vground vss 0 0
{blocks.codes("band", band, 4, vdd)}
{blocks.duty_codes(vdd)}
{blocks.logic_level("en", vdd)}
{blocks.tap_lines(blocks.MIDDLE_TAP, vdd)}
xbias vdd vss en pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 nbias pbias icp_ref vpreset bias

* Hold vctrl at the lock voltage through the filter's output branch
Vcontrol control vss dc {vctrl} ac 1
Rcontrol control vctrl {parameters.r3_ohm}
Ccontrol vctrl vss {parameters.c3_f}

* Place the oscillator
{body}
Cload0 ck0 vss {RING_LOAD}
Cload90 ck90 vss {RING_LOAD}
Cload180 ck180 vss {RING_LOAD}
Cload270 ck270 vss {RING_LOAD}

* Load the tap with the route and the divider's input
* The divider itself would double the cost of each ring run, and only its input loads the tap.
Croute tap vss {{2f*cap_scale}}
Ndivider_down divider_load tap vss vss nmos_rvt l=21n nfin=4 $ the divider's clock input
Ndivider_up divider_load tap vdd vdd pmos_rvt l=21n nfin=4 $ the divider's clock input
Cdivider divider_load vss {{1f*cap_scale}}
Cwire_tap tap vss {{cwire}}
{extra}
""", stages


def read_table(path, names):
    """Columns that wrdata wrote with one time column and a header of names."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"{path} cannot be read: {error}") from None
    head, _, rest = text.partition("\n")
    if len(head.split()) != len(names) + 1:
        raise NoiseError(f"{path} has {len(head.split())} columns, not {len(names) + 1}")
    try:
        values = np.array(rest.split(), dtype=float)
    except ValueError:
        raise NoiseError(f"{path} holds a value that is not a number") from None
    if values.size < 2 * (len(names) + 1) or values.size % (len(names) + 1):
        raise NoiseError(f"{path} holds {values.size} numbers, not whole rows of {len(names) + 1}")
    rows = values.reshape(-1, len(names) + 1)
    return rows[:, 0], {name: rows[:, k + 1] for k, name in enumerate(names)}


# A held ring can leave an inverter without a DC path for a moment, and ngspice warns of a singular matrix or a
# failed gmin stepping before source stepping solves it, so only a failed last resort counts as trouble here.
# A run that fails in any other way leaves a file missing, which the readers refuse.
TROUBLE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|aborted|Timestep too small|[Ss]ource stepping failed|failed!|iteration limit")


def simulate(folder, name, deck):
    """Run one deck in ngspice and return its log. Any sign of failure in the log raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    trouble = [line for line in log.splitlines() if TROUBLE.search(line)]
    if done.returncode != 0 or trouble:
        cause = trouble[0].strip() if trouble else f"exit code {done.returncode}"
        raise NoiseError(f"ngspice failed on {name}: {cause[:200]} (log {folder / name}.log)")
    return log


def run_all(folder, decks):
    """Run decks two at a time."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(simulate, folder, name, deck) for name, deck in decks]
        return [job.result() for job in jobs]


# The ring

CLOCKS = ("ck0", "ck90", "ck180", "ck270")


def kick_plan(period):
    """Time and node kind of each kick, spread over one cycle for each kind."""
    start = RING_SETTLE_CYCLES * period
    plan = []
    for j in range(len(KICK_NODES) * KICKS_PER_NODE):
        step = j // len(KICK_NODES)
        plan.append((start + (j * KICK_SPACING + step / KICKS_PER_NODE) * period, KICK_NODES[j % len(KICK_NODES)]))
    return plan


def ring_decks(corner, band, vctrl, parameters, period):
    """The kicked run and the unkicked run, which goes on to shift each starving rail up and down."""
    plan = kick_plan(period)
    kicks_end = plan[-1][0] + KICK_SPACING * period
    rail_changes = [kicks_end + k * RAIL_CYCLES * period for k in range(5)]
    targets = {"output": "ring1p", "top": "s1_top", "bottom": "s1_bottom"}
    decks, names = {}, {}
    for run, charge in (("kicked", KICK_CHARGE), ("unkicked", 0.0)):
        kicks = []
        for kind in KICK_NODES:
            times = [moment for moment, node in plan if node == kind]
            kicks.append(f"Ikick_{kind} vss {targets[kind]} {triangle_train(times, [charge] * len(times))}")
        shifts = [f"Vshift_n nstarve nstarve_source {steps_train([(rail_changes[0], RAIL_SHIFT), (rail_changes[1], -RAIL_SHIFT), (rail_changes[2], 0)])}",
                  f"Vshift_p pstarve pstarve_source {steps_train([(rail_changes[2], RAIL_SHIFT), (rail_changes[3], -RAIL_SHIFT), (rail_changes[4], 0)])}"]
        deck, stages = oscillator_bench(corner, band, vctrl, parameters, "")
        nodes = ring_nodes(stages)
        saved = list(CLOCKS) + (nodes + ["nstarve", "pstarve"] if run == "unkicked" else ["ring1p"])
        stop = rail_changes[4] if run == "unkicked" else kicks_end
        name = f"ring_{run}"
        decks[name] = f"""* alcmash ring kicks {run}
{deck}
* Kick the first stage's nodes
{chr(10).join(kicks)}

* Shift the starving rails after the kicks
{chr(10).join(shifts)}
{ring_start(stages)}
.save {" ".join(f"v({node})" for node in saved)}
.tran 0.1p {stop:.6e} 0 {RING_STEP}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.data {" ".join(f"v({node})" for node in saved)}
.endc
.end
"""
        names[name] = saved
    return decks, names, plan, kicks_end, rail_changes


def rising(time_points, wave, level):
    return blocks.crossings(time_points, wave, level, rising=True)


def ring_sensitivity(corner, band, vctrl, parameters, period, folder):
    """Delay per injected charge (s/C) at each kind of node over one cycle, the starving rails' frequency gains
    (Hz/V), and the node voltages at the bias points for .noise."""
    vdd = field(corner, "vdd")
    decks, names, plan, kicks_end, rail_changes = ring_decks(corner, band, vctrl, parameters, period)
    run_all(folder, list(decks.items()))
    runs = {}
    for name, saved in names.items():
        runs[name] = read_table(folder / f"{name}.data", [f"v({node})" for node in saved])

    # Compare the clock edges before the rails move
    # Cut both runs at the unkicked run's edge count, since a kick can push the last edge past a cut in time.
    trains = {"ring_unkicked": [], "ring_kicked": []}
    for clock in CLOCKS:
        for direction in (True, False):
            found = {}
            for name in trains:
                time_points, waves = runs[name]
                found[name] = blocks.crossings(time_points, waves[f"v({clock})"], vdd / 2, rising=direction)
            kept = int(np.count_nonzero(found["ring_unkicked"] < kicks_end - period / 2))
            if found["ring_kicked"].size < kept:
                raise NoiseError(f"the kicked run has {found['ring_kicked'].size} {clock} edges, fewer than the {kept} compared")
            for name in trains:
                trains[name].append(found[name][:kept])
    kick_times = np.array([moment for moment, _ in plan])
    delays = kick_responses(trains["ring_unkicked"], trains["ring_kicked"], kick_times, period)

    # Phase each kick on the unkicked ring1p
    time_points, waves = runs["ring_unkicked"]
    reference = rising(time_points, waves["v(ring1p)"], vdd / 2)
    phases = kick_phases(kick_times, reference)
    kinds = np.array([kind for _, kind in plan])
    sensitivity = {kind: (phases[kinds == kind], delays[kinds == kind] / KICK_CHARGE) for kind in KICK_NODES}

    # Gain of the starving rails, from the clock frequencies with each rail shifted up and down
    rates = []
    for k in range(4):
        start, stop = rail_changes[k] + (RAIL_CYCLES - RAIL_MEASURED) * period, rail_changes[k + 1]
        frequencies = []
        for clock in CLOCKS:
            edges = rising(time_points, waves[f"v({clock})"], vdd / 2)
            edges = edges[(edges > start) & (edges < stop)]
            if edges.size < 3:
                raise NoiseError(f"{edges.size} edges of {clock} while the rails were shifted, too few for a frequency")
            frequencies.append((edges.size - 1) / (edges[-1] - edges[0]))
        rates.append(np.mean(frequencies))
    gains = {"nstarve": (rates[0] - rates[1]) / (2 * RAIL_SHIFT), "pstarve": (rates[2] - rates[3]) / (2 * RAIL_SHIFT)}

    # Take the bias points in the cycle before the first kick
    k = np.searchsorted(reference, kick_times[0]) - 1
    if k < 1:
        raise NoiseError("no whole cycle of ring1p before the first kick")
    first, cycle = reference[k - 1], reference[k] - reference[k - 1]
    snapshot_phases = np.arange(SNAPSHOTS) / SNAPSHOTS
    nodes = [name for name in names["ring_unkicked"] if name not in CLOCKS and name not in ("nstarve", "pstarve")]
    snapshots = {node: np.interp(first + snapshot_phases * cycle, time_points, waves[f"v({node})"]) for node in nodes}
    frequency = 1 / cycle
    return dict(sensitivity=sensitivity, gains=gains, snapshot_phases=snapshot_phases, snapshots=snapshots,
                frequency_hz=frequency, kick_phases=phases, kick_delays=delays, ring_wave=(time_points, waves["v(ring1p)"]))


# Device noise

def read_raw(path):
    """Vectors of an ASCII rawfile, by lower-case name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"{path} cannot be read: {error}") from None
    head, marker, values = text.partition("Values:\n")
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t", head.split("Variables:\n", 1)[-1])
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", head)
    if not marker or not names or not points:
        raise NoiseError(f"{path} is not an ASCII rawfile")
    numbers = values.split()
    count = int(points.group(1))
    if len(numbers) != count * (len(names) + 1):
        raise NoiseError(f"{path} holds {len(numbers)} values, not {count} points of {len(names)} vectors")
    try:
        table = np.array(numbers, dtype=float).reshape(count, len(names) + 1)[:, 1:]
    except ValueError:
        raise NoiseError(f"{path} holds a value that is not a number") from None
    return {name.lower(): table[:, k] for k, name in enumerate(names)}


def stage_devices(netlist):
    """Drain and source of each device of the ring stage, by lower-case instance name."""
    text = subcircuit(Path(netlist).read_text(), "ring_stage")
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Nn" and len(words) >= 6:
            devices[words[0].lower()] = (words[1].lower(), words[3].lower())
    return devices


STAGE_PORTS = {"outp": "ring1p", "outn": "ring1n", "top": "s1_top", "bottom": "s1_bottom"}
# Each holder's current enters the read-out with its own weight, so that one run gives every device's current:
# a device between two held nodes appears as the difference of their weights
SENSE_WEIGHTS = {"outp": 1.0, "outn": 2.0, "top": 4.0, "bottom": 8.0}
SUPPLIES = ("vdd", "vss")


def snapshot_deck(corner, band, vctrl, parameters, snapshots, gains):
    """.noise of the first stage's node currents with every ring node held at each bias point, then the rails'
    frequency noise from the converter and bias at the first bias point."""
    start, stop, per_decade = NOISE_FREQUENCIES
    nodes = list(snapshots)
    holders = [f"Vhold_{node} {node} vss dc {snapshots[node][0]:.6f}" for node in nodes]
    senses, below = [], "vss"
    for k, (port, node) in enumerate(STAGE_PORTS.items()):
        above = "sense" if k == len(STAGE_PORTS) - 1 else f"sense{k}"
        senses.append(f"Hsense_{port} {above} {below} Vhold_{node} {SENSE_WEIGHTS[port]}")
        below = above
    extra = "\n".join([
        "* Join each rail to its converter output",
        "Vshift_n nstarve nstarve_source 0",
        "Vshift_p pstarve pstarve_source 0",
        "",
        "* Hold every ring node at the bias point",
        *holders,
        "",
        "* Read the first stage's node currents, weighted, as one voltage",
        *senses,
        "",
        "* Weigh the rails by their frequency gains",
        f"Erail_n rail_middle vss nstarve vss {gains['nstarve']:.6e}",
        f"Erail_p rail_frequency rail_middle pstarve vss {gains['pstarve']:.6e}"])
    deck, _ = oscillator_bench(corner, band, vctrl, parameters, extra)
    steps = []
    for s in range(len(snapshots[nodes[0]])):
        steps += [f"alter vhold_{node} dc = {snapshots[node][s]:.6f}" for node in nodes]
        steps += [f"noise v(sense) vcontrol dec {per_decade} {start:g} {stop:g} 1", "setplot noise1",
                  f"write snapshot{s}.raw", "destroy all"]
    steps += [f"alter vhold_{node} dc = {snapshots[node][0]:.6f}" for node in nodes]
    steps += [f"noise v(rail_frequency) vcontrol dec {per_decade} {start:g} {stop:g} 1", "setplot noise1",
              "write rails.raw", "destroy all"]
    return f"""* alcmash ring noise at bias points
{deck}
.control
set filetype=ascii
{chr(10).join(steps)}
.endc
.end
"""


# Sub-contributions that ngspice lists after each device's total
PART_SUFFIXES = ("id", "1overf", "corl", "igb", "igbd", "igbs", "igd", "igs", "rd", "rg", "rs", "thermal", "flicker", "shot")


def device_totals(vectors, within):
    """Output noise density (V/rtHz) of each device whose instance path holds one of the given subcircuits."""
    names = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    found = {}
    for name in names:
        stem, _, suffix = name.rpartition("_")
        if suffix in PART_SUFFIXES and stem in names:
            continue
        device = name[len("onoise_"):]
        if any(f".{instance}." in f".{device}" for instance in within):
            found[device] = vectors[name]
    if not found:
        raise NoiseError(f"no device of {', '.join(within)} in the noise run")
    return found


def coupled_port(netlist, node):
    """The held port that a node reaches through a capacitor of the stage, if any."""
    text = subcircuit(Path(netlist).read_text(), "ring_stage")
    for line in text.splitlines():
        words = line.lower().split()
        if node not in SUPPLIES and len(words) >= 4 and words[0].startswith("c") and node in words[1:3]:
            other = words[2] if words[1] == node else words[1]
            if other in STAGE_PORTS:
                return other
    return None


def ring_sources(netlist, sensitivity, snapshot_phases, folder, grid):
    """Effective sensitivity (s/C), white level (A^2/Hz) and flicker coefficient (A^2) of each device of the first
    stage over the grid of phases, as rows (device, sensitivity, white, flicker)."""
    devices = stage_devices(netlist)

    # Kick responses of each node, the complementary output half a cycle on
    # The stage is symmetric, so outn sees what outp sees half a cycle later, and only outp is kicked.
    responses = {}
    for kind, local in (("output", "outp"), ("top", "top"), ("bottom", "bottom")):
        phases, values = sensitivity[kind]
        responses[local] = periodic_resample(phases, values, grid)
    phases, values = sensitivity["output"]
    responses["outn"] = periodic_resample(np.mod(phases + 0.5, 1.0), values, grid)

    # Undo each device's read-out weight
    runs = []
    for s in range(len(snapshot_phases)):
        vectors = read_raw(folder / f"snapshot{s}.raw")
        runs.append((vectors["frequency"], device_totals(vectors, ["xstage1"])))
    rows = []
    for device, (drain, source) in sorted(devices.items()):
        weights = {node: SENSE_WEIGHTS.get(node, 0.0) for node in (drain, source)}
        if drain in STAGE_PORTS or source in STAGE_PORTS:
            if any(node not in STAGE_PORTS and node not in SUPPLIES for node in (drain, source)):
                raise NoiseError(f"device {device} joins a ring node to {drain if drain not in STAGE_PORTS else source}, which is not held")
            effective = responses.get(source, 0.0) - responses.get(drain, 0.0)
            weight = abs(weights[drain] - weights[source])
        else:
            port = next((coupled_port(netlist, node) for node in (drain, source) if coupled_port(netlist, node)), None)
            if port is None:
                continue
            effective = responses[port]
            weight = SENSE_WEIGHTS[port]
        if weight == 0:
            raise NoiseError(f"device {device} cannot be told apart in the weighted read-out")
        levels = []
        for frequencies, totals in runs:
            if f"n.xstage1.{device}" not in totals:
                raise NoiseError(f"the noise runs lack device xstage1.{device}")
            levels.append(white_flicker(frequencies, totals[f"n.xstage1.{device}"] / weight))
        levels = np.array(levels)
        rows.append((device, np.broadcast_to(effective, grid.shape),
                     periodic_resample(snapshot_phases, levels[:, 0], grid),
                     periodic_resample(snapshot_phases, levels[:, 1], grid)))
    return rows


# The pump

def pump_deck(corner, vcp, pump_code):
    """.noise of the pump's current into vcp, held at the lock voltage, idle, with up on, down on, and both on."""
    vdd = field(corner, "vdd")
    start, stop, per_decade = NOISE_FREQUENCIES
    steps = []
    for label, up, down in PUMP_STATES:
        levels = {"vup": up, "vupb": 1 - up, "vdn": down, "vdnb": 1 - down}
        steps += [f"alter {source} dc = {level * vdd}" for source, level in levels.items()]
        steps += [f"noise v(sense) vinput dec {per_decade} {start:g} {stop:g} 1", "setplot noise1", f"write pump_{label}.raw",
                  "destroy all"]
    code_sources = "\n".join(f"Vicp{bit} icp{bit} vss {vdd if pump_code >> bit & 1 else 0}" for bit in range(6))
    trim_sources = "\n".join(f"Vtrim{bit} trim{bit} vss 0" for bit in range(5))
    return f"""* alcmash pump noise
{blocks.includes(corner, None)}
Vsupply vdd 0 {vdd}
Vground vss 0 0
{blocks.logic_level("en", vdd)}
{blocks.tap_lines(blocks.MIDDLE_TAP, vdd)}
xbias vdd vss en pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 nbias pbias icp_ref vpreset bias
Cwire_icp_ref icp_ref vss {{cwire}}

* Hold the switch levels and codes
Vup up vss 0
Vupb upb vss {vdd}
Vdn dn vss 0
Vdnb dnb vss {vdd}
{code_sources}
{trim_sources}

* Hold vcp at the lock voltage and read the pump's current into it
Vinput input vss dc 0 ac 1
Rinput input vss 1
Vhold vcp vss {vcp}
Hsense sense vss Vhold 1
xpump up upb dn dnb vcp icp5 icp4 icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0 icp_ref vdd vss pump
.control
set filetype=ascii
{chr(10).join(steps)}
.endc
.end
"""


PUMP_STATES = (("idle", 0, 0), ("up", 1, 0), ("down", 0, 1), ("both", 1, 1))


def pump_shares(parameters, pump_code):
    """Share of the reference period with both sources on (the reset pulse) and with one on (the static offset)."""
    period = 1 / parameters.reference_hz
    icp = pump_code * parameters.pump_unit_a
    offset = abs(parameters.pump_mismatch) * parameters.reset_pulse_s + abs(parameters.leakage_a) / icp * period
    both, one = parameters.reset_pulse_s / period, offset / period
    if not (0 <= both and 0 <= one and both + one < 1):
        raise NoiseError(f"the pump's on-time shares {both:.3g} and {one:.3g} do not fit in one period")
    return both, one


def pump_noise(levels, both, one):
    """Mean current noise into vcp as white level (A^2/Hz) and flicker coefficient (A^2).

    A source on for a share d of each period passes d of its white noise and d^2 of its flicker noise, since slow
    noise is gated into pulses whose mean is d times it."""
    single = max(("up", "down"), key=lambda label: levels[label][0])
    shares = {"idle": 1 - both - one, "both": both, single: one}
    white = sum(shares[label] * levels[label][0] for label in shares)
    flicker = sum(shares[label] ** 2 * levels[label][1] for label in shares)
    return white, flicker


# Buffers

# Gate stages on the timing path through the detector's flops (four on each of up and down) and the retiming
# flop (three), each taken as a stage like the input buffer's last. The divider's output edge is retimed on the
# tap edge, so only the retiming flop's clock-to-output path times it.
FLOP_STAGES = {"detector": 8, "retime": 3}
LOGIC_RISE = 15e-12
# The clock buffer's output pull-up and pull-down have predrivers of their own, so each edge has its own path.
# The clock's noise is that of the noisier path, taken for its white and its flicker part apart.
CLOCK_BRANCHES = {"clkbuf_rise": "up", "clkbuf_fall": "down"}
FINE_MARGIN = 3e-3
FINE_STEP = 20e-6


def chain_stages(netlist, cell, branch=None):
    """The output node of each inverter of a cell, from its input to its output, and the devices driving it.

    Where a node drives two predrivers, one for the output's pull-up and one for its pull-down, branch
    ("up" or "down") follows one of them to the gate of that output device. A stage's devices are every device
    whose drain is its output, or reaches it through a resistor.
    """
    text = subcircuit(Path(netlist).read_text(), cell)
    ports = re.match(r"(?i)\.subckt\s+\S+\s+(\S+)\s+(\S+)", text)
    node, output, stages = ports.group(1).lower(), ports.group(2).lower(), []
    # Skip gate capacitors, whose drain and source are one node
    devices = [line.split() for line in text.splitlines() if line[:1] in "Nn" and len(line.split()) >= 6]
    devices = [words for words in devices if words[1].lower() != words[3].lower()]
    resistors = [[word.lower() for word in line.split()[1:3]] for line in text.splitlines() if line[:1].lower() == "r"]
    while node != output:
        driven = [words for words in devices if words[2].lower() == node]
        outputs = {words[1].lower() for words in driven}
        if len(outputs) > 1 and branch in ("up", "down"):
            kind = "pmos" if branch == "up" else "nmos"
            gates = {words[2].lower() for words in devices if words[1].lower() == output and words[5].lower().startswith(kind)}
            near = outputs | {b for a, b in resistors if a in outputs} | {a for a, b in resistors if b in outputs}
            if len(gates) != 1 or not gates <= near:
                raise NoiseError(f"{cell} has no single predriver of its output's {branch} device at node {node}")
            outputs = gates
        if len(outputs) != 1 or len(stages) > 8:
            raise NoiseError(f"{cell} is not a chain of inverters at node {node}")
        node = outputs.pop()
        reached = {node} | {b for a, b in resistors if a == node} | {a for a, b in resistors if b == node}
        stages.append((node, [words[0].lower() for words in devices if words[1].lower() in reached and words[2].lower() != node]))
    return stages


def buffer_deck(corner, ring_rise):
    """A DC sweep, one rising edge and .noise at each inverter's switching point, for every buffer chain."""
    vdd = field(corner, "vdd")
    netlist = field(corner, "netlist")
    chains = {name: (cell, rise, None) for name, cell, rise in
              (("refbuf", "inbuf", LOGIC_RISE), ("divbuf", "inbuf", LOGIC_RISE), ("tapbuf", "tapbuf", ring_rise))}
    chains.update({name: ("clkbuf", ring_rise, branch) for name, branch in CLOCK_BRANCHES.items()})
    lines = [blocks.codes("duty", 0, 5, vdd)]
    for name, (cell, rise, branch) in chains.items():
        # Time the output's rising edge from a falling input
        first, second = (vdd, 0) if branch == "up" else (0, vdd)
        codes = " duty4 duty3 duty2 duty1 duty0" if cell == "clkbuf" else ""
        lines += [f"Vdrive_{name} drive_{name} vss dc 0 pulse({first} {second} 50p {rise:.4g} {rise:.4g} 1n 2n)",
                  f"Rdrive_{name} drive_{name} in_{name} 100",
                  f"x{name} in_{name} out_{name}{codes} vdd vss {cell}",
                  f"Cwire_in_{name} in_{name} vss {{cwire}}"]
    # At ff and -40 C the DC sweeps stopped on "Timestep too small", at points that moved with the sweep step,
    # with ngspice's default current tolerance of 1 pA, and ran through at 0.01 pA.
    deck = f"""* alcmash buffer noise
{blocks.includes(corner, None)}
Vsupply vdd 0 {vdd}
Vground vss 0 0

* Drive each chain through a source impedance
{chr(10).join(lines)}

* Load each chain with its next stage
* The detector's clock input is about 11 fins of gates, given here as one inverter, because the detector's own
* DC point fails while its inputs sweep through mid-supply.
Ndetector_ref_down load_refbuf out_refbuf vss vss nmos_rvt l=21n nfin=5 $ the detector's clock gates
Ndetector_ref_up load_refbuf out_refbuf vdd vdd pmos_rvt l=21n nfin=6 $ the detector's clock gates
Ndetector_div_down load_divbuf out_divbuf vss vss nmos_rvt l=21n nfin=5 $ the detector's clock gates
Ndetector_div_up load_divbuf out_divbuf vdd vdd pmos_rvt l=21n nfin=6 $ the detector's clock gates
Cload_refbuf load_refbuf vss 1f
Cload_divbuf load_divbuf vss 1f
Cwire_refbuf out_refbuf vss {{cwire}}
Cwire_divbuf out_divbuf vss {{cwire}}
Ndivider_down divider_load out_tapbuf vss vss nmos_rvt l=21n nfin=4 $ the divider's clock input
Ndivider_up divider_load out_tapbuf vdd vdd pmos_rvt l=21n nfin=4 $ the divider's clock input
Cdivider divider_load vss {{1f*cap_scale}}
Croute out_tapbuf vss {{2f*cap_scale}}
{chr(10).join(f"Cload_{name} out_{name} vss {RING_LOAD}" for name in CLOCK_BRANCHES)}
.options rshunt=1e11 itl1=1000 abstol=1e-14 chgtol=1e-17
"""
    return deck, chains


def grounded(deck):
    """The deck with vss tied to ground itself in place of its 0 V source."""
    if len(re.findall(r"(?m)^Vground vss 0 0$", deck)) != 1:
        raise NoiseError("the deck holds no single 0 V source from vss to ground")
    return re.sub(r"(?<=\s)vss(?=\s)", "0", deck.replace("Vground vss 0 0\n", ""))


def switching_level(levels, wave, vdd):
    """The swept input level at which a node crosses mid-supply."""
    levels, wave = np.asarray(levels, dtype=float), np.asarray(wave, dtype=float)
    above = wave >= vdd / 2
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size != 1:
        raise NoiseError(f"a swept buffer node crosses mid-supply {changes.size} times, not once")
    k = changes[0]
    return float(levels[k] + (vdd / 2 - wave[k]) / (wave[k + 1] - wave[k]) * (levels[k + 1] - levels[k]))


def slope_at(time_points, wave, level, rising):
    """dV/dt at the first crossing of a level."""
    edges = blocks.crossings(time_points, wave, level, rising=rising)
    if edges.size < 1:
        raise NoiseError("a buffer node never crosses mid-supply in its edge run")
    k = np.searchsorted(time_points, edges[0])
    span = slice(max(k - 2, 0), min(k + 2, time_points.size))
    return abs(np.polyfit(time_points[span], wave[span], 1)[0])


def buffer_jitter(corner, ring_rise, folder):
    """Per-edge white jitter (s^2) and flicker timing coefficient (s^2) of each chain, summed over its stages.

    Each inverter's output noise at its switching point is referred to its input through its gain, averaged over
    its own transition time for the white part, and turned into time by its input slew."""
    vdd = field(corner, "vdd")
    netlist = field(corner, "netlist")
    base, chains = buffer_deck(corner, ring_rise)
    stages = {name: chain_stages(netlist, cell, branch) for name, (cell, _, branch) in chains.items()}
    nodes = {name: [f"in_{name}"] + [f"x{name}.{node}" for node, _ in stages[name][:-1]] + [f"out_{name}"] for name in chains}
    every = [node for name in chains for node in nodes[name]]
    saved = " ".join(f"v({node})" for node in every)
    sweeps = []
    # Sweep in 1 mV steps
    # At ff the 0.5 mV sweeps lost their operating point near the top of the supply.
    for name in chains:
        sweeps += [f"dc vdrive_{name} 0 {vdd} 1m", f"wrdata sweep_{name}.data {saved}", "destroy all"]
    simulate(folder, "buffer_sweeps", base + f"""
.control
set wr_singlescale
set wr_vecnames
{chr(10).join(sweeps)}
.endc
.end
""")

    # Sweep the clock buffer's paths again in fine steps about their switching points
    # Its four stages gain so much that 1 mV at the input jumps the output across most of the supply.
    fine = []
    for name in CLOCK_BRANCHES:
        levels, sweep = read_table(folder / f"sweep_{name}.data", [f"v({node})" for node in every])
        crossings = [switching_level(levels, sweep[f"v({node})"], vdd) for node in nodes[name][1:]]
        low, high = min(crossings) - FINE_MARGIN, max(crossings) + FINE_MARGIN
        fine += [f"dc vdrive_{name} {low:.6f} {high:.6f} {FINE_STEP:g}", f"wrdata sweep_{name}_fine.data {saved}", "destroy all"]
    simulate(folder, "buffer_fine_sweeps", base + f"""
.control
set wr_singlescale
set wr_vecnames
{chr(10).join(fine)}
.endc
.end
""")

    # Run the edges with vss tied to ground itself
    # Through the 0 V source, which carries only leakage at ff and -40 C, the edge run stalled on its current
    # at 167 to 300 ps for ring edges of 65 to 80 ps, and tied directly it ran through at every one. The sweeps
    # keep the source, since tied directly they lost their operating point at ff.
    simulate(folder, "buffer_edges", grounded(base) + f"""
.control
set wr_singlescale
set wr_vecnames
tran 0.2p 300p 0 0.5p
wrdata buffer_edges.data {saved}
.endc
.end
""")
    time_points, waves = read_table(folder / "buffer_edges.data", [f"v({node})" for node in every])

    # Find each stage's switching point, gain and slews
    points = []
    for name in chains:
        swept = f"sweep_{name}_fine.data" if name in CLOCK_BRANCHES else f"sweep_{name}.data"
        levels, sweep = read_table(folder / swept, [f"v({node})" for node in every])
        for k, (output, devices) in enumerate(stages[name]):
            before, after = sweep[f"v({nodes[name][k]})"], sweep[f"v({nodes[name][k + 1]})"]
            falling = after[0] > after[-1]
            order = np.argsort(after)
            drive = float(np.interp(vdd / 2, after[order], levels[order]))
            gain = abs(np.gradient(after, before))[np.argmin(np.abs(levels - drive))]
            rising_in = k == 0 or sweep[f"v({nodes[name][k]})"][0] < sweep[f"v({nodes[name][k]})"][-1]
            flipped = chains[name][2] == "up"
            slew_in = slope_at(time_points, waves[f"v({nodes[name][k]})"], vdd / 2, rising_in != flipped)
            slew_out = slope_at(time_points, waves[f"v({nodes[name][k + 1]})"], vdd / 2, falling == flipped)
            points.append((name, k, nodes[name][k + 1], devices, drive, gain, slew_in, vdd / slew_out))

    # Read each stage's own devices at its switching point
    start, stop, per_decade = NOISE_FREQUENCIES
    steps = []
    for name, k, node, _, drive, *_ in points:
        steps += [f"alter vdrive_{name} dc = {drive:.6f}", f"noise v({node}) vdrive_{name} dec {per_decade} {start:g} {stop:g} 1",
                  "setplot noise1", f"write buffer_{name}_{k}.raw", "destroy all", f"alter vdrive_{name} dc = 0"]
    simulate(folder, "buffer_noise", base.replace("dc 0 pulse", "dc 0 ac 1 pulse") + f"""
.control
set filetype=ascii
{chr(10).join(steps)}
.endc
.end
""")
    results = {}
    for name, k, node, devices, drive, gain, slew_in, transition in points:
        vectors = read_raw(folder / f"buffer_{name}_{k}.raw")
        totals = device_totals(vectors, [f"x{name}"])
        own = [totals[path] for path in totals if path.split(".")[-1] in devices]
        if len(own) != len(devices):
            raise NoiseError(f"the noise run of {name} lacks some of {', '.join(devices)}")
        white, flicker = white_flicker(vectors["frequency"], np.sqrt(sum(density ** 2 for density in own)))
        if not (gain > 1 and slew_in > 0 and transition > 0):
            raise NoiseError(f"stage {k} of {name} has gain {gain:.3g}, input slew {slew_in:.3g} V/s and transition {transition:.3g} s")
        white_in, flicker_in = white / gain ** 2, flicker / gain ** 2
        variance = white_in / (2 * transition) / slew_in ** 2
        coefficient = flicker_in / slew_in ** 2
        total = results.setdefault(name, [0.0, 0.0, []])
        total[0] += variance
        total[1] += coefficient
        total[2].append(dict(stage=k, node=node, gain=float(gain), slew_v_per_ps=slew_in * 1e-12, transition_ps=transition * 1e12,
                             jitter_fs=math.sqrt(variance) * 1e15))

    # Keep the noisier of the clock buffer's two paths
    paths = [results.pop(name) for name in CLOCK_BRANCHES]
    results["clkbuf"] = [max(path[0] for path in paths), max(path[1] for path in paths),
                         [dict(stage, path=name) for name, path in zip(CLOCK_BRANCHES, paths) for stage in path[2]]]
    return results


# The estimate

def thermal(temperature_c, ohms):
    """One-sided thermal noise of a resistor (V^2/Hz)."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) * ohms


def estimate(corner, band, vctrl, parameters, pump_code, ratio=16):
    """Integrated jitter over 100 kHz to 100 MHz by source, an estimate from simulated sensitivities and device noise.

    Returns jitter figures in ps, the phase noise of each source at the output (rad^2/Hz over 'offsets_hz') and the
    CPU seconds spent. The spectra are also saved in the run folder as noise_spectra.json."""
    started = cpu_seconds()
    folder = Path(field(corner, "folder")) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    temperature = float(field(corner, "temp"))
    try:
        band, pump_code, ratio = operator.index(band), operator.index(pump_code), operator.index(ratio)
    except TypeError:
        raise NoiseError(f"band {band!r}, pump code {pump_code!r} and ratio {ratio!r} must be integers") from None
    if not math.isfinite(float(vctrl)) or not 0 < float(vctrl) < vdd_of(corner):
        raise NoiseError(f"vctrl {vctrl!r} is not a voltage between the rails")
    carrier = ratio * parameters.reference_hz
    period = 1 / carrier
    offsets = np.logspace(np.log10(PLOT_BAND[0]), np.log10(PLOT_BAND[1]), SPECTRUM_POINTS)
    transfers = linear.noise_to_output(parameters, band, pump_code, ratio, offsets)
    gain = {name: np.abs(value) ** 2 for name, value in transfers.items()}

    # Kick the ring and snapshot its bias points
    say(f"kicking the ring at band {band}, vctrl {vctrl:.4f} V")
    ring = ring_sensitivity(corner, band, vctrl, parameters, period, folder)
    say(f"ring at {ring['frequency_hz'] / 1e9:.4f} GHz, rail gains {ring['gains']['nstarve'] / 1e9:.2f} and "
        f"{ring['gains']['pstarve'] / 1e9:.2f} GHz/V")
    if abs(ring["frequency_hz"] / carrier - 1) > 0.05:
        raise NoiseError(f"the ring runs at {ring['frequency_hz'] / 1e9:.4f} GHz at {vctrl:.4f} V, not near {carrier / 1e9:.4f} GHz")
    simulate(folder, "ring_noise", snapshot_deck(corner, band, vctrl, parameters, ring["snapshots"], ring["gains"]))

    # Combine sensitivity and device noise, four equal stages
    # Every stage sees the first stage's sensitivity and noise shifted in phase, and a shift changes neither the
    # rms nor the mean over a cycle, so the first stage's sources count once for each stage.
    grid = np.arange(4 * SNAPSHOTS) / (4 * SNAPSHOTS)
    rows = ring_sources(field(corner, "netlist"), ring["sensitivity"], ring["snapshot_phases"], folder, grid)
    stages = len(flat_oscillator()[1])
    sensitivities, whites, flickers = (np.array([row[k] for row in rows]) for k in (1, 2, 3))
    ring_free = stages * ring_phase_noise(offsets, carrier, sensitivities, whites, flickers)

    # Refer the rails' frequency noise to phase
    vectors = read_raw(folder / "rails.raw")
    rails = sum(density ** 2 for density in device_totals(vectors, ["xconverter", "xbias"]).values())
    rails_free = np.exp(np.interp(np.log(offsets), np.log(vectors["frequency"]), np.log(rails))) / offsets ** 2

    # Read the pump in each state
    say(f"pump noise at code {pump_code}")
    simulate(folder, "pump_noise", pump_deck(corner, vctrl, pump_code))
    levels = {}
    for label, *_ in PUMP_STATES:
        vectors = read_raw(folder / f"pump_{label}.raw")
        total = np.sqrt(sum(density ** 2 for density in device_totals(vectors, ["xpump", "xbias"]).values()))
        levels[label] = white_flicker(vectors["frequency"], total)
    both, one = pump_shares(parameters, pump_code)
    pump_white, pump_flicker = pump_noise(levels, both, one)

    # Time the buffers
    say("buffer noise at each switching point")
    time_points, waves = ring["ring_wave"]
    ring_rise = vdd_of(corner) / slope_at(time_points, waves, vdd_of(corner) / 2, True)
    chains = buffer_jitter(corner, ring_rise, folder)
    per_stage = chains["refbuf"][2][-1]["jitter_fs"] * 1e-15
    stage_flicker = chains["refbuf"][1] / len(chains["refbuf"][2])
    detector_white = sum(chains[name][0] for name in ("refbuf", "divbuf", "tapbuf")) + sum(FLOP_STAGES.values()) * per_stage ** 2
    detector_flicker = sum(chains[name][1] for name in ("refbuf", "divbuf", "tapbuf")) + sum(FLOP_STAGES.values()) * stage_flicker
    detector_time = 2 * detector_white / parameters.reference_hz + detector_flicker / offsets
    clock_time = 2 * chains["clkbuf"][0] / carrier + chains["clkbuf"][1] / offsets

    # Close the loop on every source
    spectra = {
        "ring": ring_free * gain["oscillator"],
        "rails": rails_free * gain["oscillator"],
        "r1": thermal(temperature, parameters.r1_ohm) * gain["r1"],
        "r3": thermal(temperature, parameters.r3_ohm) * gain["r3"],
        "pump": (pump_white + pump_flicker / offsets) * gain["pump"],
        "detector": detector_time * gain["detector"],
        "clkbuf": (2 * np.pi * carrier) ** 2 * clock_time,
    }
    jitter = {name: integrated_jitter(offsets, spectrum, carrier) * 1e12 for name, spectrum in spectra.items()}
    result = {
        "jitter_ring_devices_ps": jitter["ring"],
        "jitter_rails_ps": jitter["rails"],
        "jitter_ring_ps": math.hypot(jitter["ring"], jitter["rails"]),
        "jitter_r1_ps": jitter["r1"],
        "jitter_r3_ps": jitter["r3"],
        "jitter_filter_ps": math.hypot(jitter["r1"], jitter["r3"]),
        "jitter_pump_ps": jitter["pump"],
        "jitter_buffers_ps": math.hypot(jitter["detector"], jitter["clkbuf"]),
        "jitter_detector_ps": jitter["detector"],
        "jitter_clkbuf_ps": jitter["clkbuf"],
    }
    result["jitter_ps"] = math.sqrt(sum(value ** 2 for value in jitter.values()))
    result["offsets_hz"] = offsets
    result["spectra"] = spectra
    result["free_running"] = ring_free + rails_free
    result["cpu_seconds"] = cpu_seconds() - started
    result["details"] = dict(carrier_hz=carrier, ring_hz=ring["frequency_hz"], rail_gains_hz_per_v=ring["gains"],
                             pump_levels=levels, pump_shares=(both, one), buffers={name: chains[name][2] for name in chains},
                             kick_phases=ring["kick_phases"].tolist(), kick_delays_s=ring["kick_delays"].tolist())
    save_spectra(folder / "noise_spectra.json", result, corner, band, vctrl, pump_code, ratio)
    say(f"integrated jitter {result['jitter_ps']:.3f} ps from 100 kHz to 100 MHz, an estimate from simulated "
        f"sensitivities and device noise: ring {result['jitter_ring_ps']:.3f}, filter {result['jitter_filter_ps']:.3f}, "
        f"pump {result['jitter_pump_ps']:.3f}, buffers {result['jitter_buffers_ps']:.3f} ps, "
        f"{result['cpu_seconds']:.0f} CPU seconds")
    return result


def vdd_of(corner):
    return float(field(corner, "vdd"))


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def save_spectra(path, result, corner, band, vctrl, pump_code, ratio):
    """The phase noise of each source at the output as L (dBc/Hz), for the plot."""
    record = {
        "note": "generated by benches/noise.py: an estimate from simulated sensitivities and device noise (schematic), "
                "not a periodic noise analysis",
        "corner": str(field(corner, "name")), "band": band, "vctrl_v": vctrl, "pump_code": pump_code, "ratio": ratio,
        "offsets_hz": [float(value) for value in result["offsets_hz"]],
        "free_running_dbc": [float(10 * np.log10(value / 2)) for value in result["free_running"]],
        "sources_dbc": {name: [float(10 * np.log10(max(value, 1e-300) / 2)) for value in spectrum]
                        for name, spectrum in result["spectra"].items()},
        "jitter_ps": {name: float(value) for name, value in result.items() if name.startswith("jitter_")},
    }
    Path(path).write_text(json.dumps(record, indent=1) + "\n")
