"""Closed-loop bench"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop_measure as measure  # noqa: E402
from model import mash  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
N_INTEGER = 16
WORD = 0b0000000001
TARGET_HZ = (N_INTEGER + WORD / 1024) * REFERENCE_HZ
KAPPA_DESIGN = 0.6
PUMP_CODE_DESIGN = 32
SETTLING_SECONDS = 0.7e-6
TEN_CYCLES = 10
STARTING_ERROR = 300e-12
LOCKED_OFFSET = 20e-12
LIMIT_MINUTES = 30
FIRST_COUNT = 64
# The fitted run's largest step and charge tolerance, tried in turn until one runs through.
# ngspice's default charge tolerance, 10 fC, is a hundred times the charge on a femtofarad node, so the
# step never shortened at an edge: at ff the run stalled at 5 ps after a detector edge overshot the supply.
# At 0.01 fC the error control shortens the step at each edge and the 10 ps step is seldom reached.
FITTED_TRIALS = ((10e-12, 1e-17), (5e-12, 1e-18), (2e-12, 1e-18))
# The divider takes a ratio that changes up to 500 ps after its output edge into the period that edge opens
DIVIDER_LATENCY = 0
PRELOAD_CYCLES = 1000
# The modulator's ratio register, clock to output and wire, in place of d_cosim's default of 1 ns
LOGIC_DELAY = 50e-12
# The ring's control input, 0.15 to 0.17 fF by an AC run of ring_vi over 0.15 to 0.55 V at typical
RING_CONTROL_CAPACITANCE = 0.17e-15
SIGN_LEAST = 2e-12
RING_LOAD = "20f"


class BenchError(RuntimeError):
    pass


class StalledStep(BenchError):
    """ngspice cut the time step to nothing."""

    def __init__(self, text, moment):
        super().__init__(text)
        self.moment = moment


def say(text):
    print(f"loop: {text}", flush=True)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"the bench runs under signoff, and {', '.join(missing)} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), folder, os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])


def compile_logic(folder):
    """Build the modulator for d_cosim three ways: from reset, from a state reached in lock, and with the fitted divider's count."""
    sources = [str(ROOT / "rtl" / "mash111.sv"), str(ROOT / "benches" / "cosim" / "modulator.sv")]
    words = [f"-Pmodulator.N_INTEGER={N_INTEGER}", f"-Pmodulator.WORD={WORD}"]
    offsets, state = mash.run(WORD, PRELOAD_CYCLES)
    carries = state["carry2_last"] << 2 | state["carry3_last"] << 1 | state["carry3_before"]
    preload = ["-Pmodulator.PRELOAD=1", f"-Pmodulator.START1={state['state1']}", f"-Pmodulator.START2={state['state2']}",
               f"-Pmodulator.START3={state['state3']}", f"-Pmodulator.START_CARRIES={carries}",
               f"-Pmodulator.START_RATIO={N_INTEGER + offsets[-1]}"]
    fitted = [f"-Pfitted_logic.N_INTEGER={N_INTEGER}", f"-Pfitted_logic.WORD={WORD}", f"-Pfitted_logic.FIRST={FIRST_COUNT}"]
    commands = [["iverilog", "-g2012", "-o", str(folder / "modulator.vvp"), "-s", "modulator", *words, *sources],
                ["iverilog", "-g2012", "-o", str(folder / "locked.vvp"), "-s", "modulator", *words, *preload, *sources],
                ["iverilog", "-g2012", "-o", str(folder / "fitted.vvp"), "-s", "fitted_logic", *fitted, *sources,
                 str(ROOT / "benches" / "cosim" / "fitted_logic.sv")]]
    for command in commands:
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            raise BenchError(f"iverilog failed: {done.stderr.strip()[:300]}")


def simulate(folder, name, deck):
    """Run one deck in ngspice. Any sign of failure in its log stops the bench."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=3 * 3600)
    seconds = time.monotonic() - started
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    trouble = [line for line in log.splitlines()
               if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|aborted|Timestep too small|singular matrix|failed!", line)]
    if done.returncode != 0 or trouble:
        cause = trouble[0].strip() if trouble else f"exit code {done.returncode}"
        text = f"ngspice failed on {name}: {cause[:200]} (log {folder / name}.log)"
        if "Timestep too small" in cause:
            moment = re.search(r"time = ([-+0-9.eE]+)", cause)
            raise StalledStep(text, float(moment.group(1)) if moment else float("nan"))
        raise BenchError(text)
    return log, seconds


def header_lines(header, netlist, parts):
    # Give the divider's dynamic nodes a DC path, or the operating point fails. At 1 GOhm the leak on vcp is below 1 nA.
    lines = [f".include {header}", f".include {netlist}", ".option rshunt=1e9"]
    lines += [f".include {ROOT / part}" for part in parts]
    return "\n".join(lines)


def codes(prefix, value, bits, vdd):
    """Register outputs, as logic levels through a driver's resistance.

    Each level is also given as a nodeset, because the operating point at ss fails without them.
    """
    lines = []
    for bit in range(bits):
        level = vdd if value >> bit & 1 else 0
        lines.append(f"V{prefix}{bit}_driver {prefix}{bit}_driver vss {level}")
        lines.append(f"R{prefix}{bit} {prefix}{bit}_driver {prefix}{bit} 1k")
        lines.append(f".nodeset v({prefix}{bit})={level}")
    return "\n".join(lines)


def logic_level(name, level):
    """One held logic input through a driver's resistance, with its nodeset."""
    return "\n".join([f"V{name}_driver {name}_driver vss {level}", f"R{name} {name}_driver {name} 1k", f".nodeset v({name})={level}"])


def ring_start(prefix):
    """A differential start for the ring: each stage's outputs opposite, and alternate stages opposite."""
    text = (ROOT / "circuits" / "oscillator.sp").read_text()
    stages = re.findall(r"(?im)^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s.*\bring_stage\s*$", text)
    if len(stages) != 4:
        raise BenchError(f"circuits/oscillator.sp holds {len(stages)} ring stages, not 4")
    conditions = []
    for index, (_, _, _, outp, outn) in enumerate(stages):
        high = "{vdd}" if index % 2 == 0 else "0"
        low = "0" if index % 2 == 0 else "{vdd}"
        conditions += [f"v({prefix}.{outp})={high}", f"v({prefix}.{outn})={low}"]
    return ".ic " + " ".join(conditions)


def frequency(folder, name, header, netlist, vdd, band, vctrl):
    """Ring frequency at one band and control voltage, from the transistor oscillator and bias."""
    deck = f"""* alcmash oscillator point {name}
{header_lines(header, netlist, ["circuits/oscillator.sp", "circuits/divider.sp"])}
Vsupply vdd 0 {vdd}
Vground vss 0 0
{codes("band", band, 4, vdd)}
{logic_level("en", vdd)}
{logic_level("psel1", 0)}
{logic_level("psel0", 0)}
xbias vdd vss en psel1 psel0 nbias pbias icp_ref vpreset bias
Vcontrol control vss {vctrl}
Rcontrol control vctrl 10k
xoscillator ck0 ck90 ck180 ck270 tap band3 band2 band1 band0 vctrl nbias pbias vdd vss oscillator
Cload0 ck0 vss {RING_LOAD}
Cload90 ck90 vss {RING_LOAD}
Cload180 ck180 vss {RING_LOAD}
Cload270 ck270 vss {RING_LOAD}
{tap_load(vdd)}
{ring_start("xoscillator")}
.tran 1p 4n 0 2p
.control
run
wrdata {name}.data v(tap)
.endc
.end
"""
    simulate(folder, name, deck)
    time_points, waves = measure.read_columns(folder / f"{name}.data", ["tap"])
    edges = measure.rising_edges(time_points, waves["tap"], vdd / 2)
    edges = edges[edges > 1.5e-9]
    if edges.size < 4:
        raise BenchError(f"{name}: the ring gave {edges.size} edges after 1.5 ns, so it does not oscillate")
    return (edges.size - 1) / (edges[-1] - edges[0])


def tap_load(vdd):
    """The divider on the ring's tap, as in the loop, at a fixed ratio."""
    return "\n".join([codes("r", N_INTEGER, 5, vdd),
                      "xdivider tap divout r4 r3 r2 r1 r0 vdd vss divider",
                      "Cdivout divout vss 1f"])


def choose_band(folder, header, netlist, vdd):
    """Binary search over the band bits at the preset voltage, then the nearer neighbour, as the band search does."""
    vctrl = vdd / 2
    measured = {}

    def at(band):
        if band not in measured:
            measured[band] = frequency(folder, f"band{band}", header, netlist, vdd, band, vctrl)
            say(f"band {band} runs at {measured[band] / 1e9:.4f} GHz at {vctrl:.3f} V")
        return measured[band]

    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | 1 << bit
        if at(trial) <= TARGET_HZ:
            band = trial
    neighbour = min(band + 1, 15)
    if abs(at(neighbour) - TARGET_HZ) < abs(at(band) - TARGET_HZ):
        band = neighbour
    return band, at(band)


def fit_oscillator(folder, header, netlist, vdd, band, middle):
    """Frequency against control voltage in the chosen band, as a cubic about vdd/2."""
    low, high = 0.15, vdd - 0.15
    voltages = np.linspace(low, high, 5)
    found = []
    for index, vctrl in enumerate(voltages):
        if abs(vctrl - vdd / 2) < 1e-9:
            found.append(middle)
            continue
        found.append(frequency(folder, f"fit{index}", header, netlist, vdd, band, vctrl))
        say(f"band {band} runs at {found[-1] / 1e9:.4f} GHz at {vctrl:.3f} V")
    found = np.array(found)
    if np.any(np.diff(found) <= 0):
        raise BenchError(f"the frequency of band {band} does not rise with the control voltage: {found}")
    coefficients = np.polyfit(voltages - vdd / 2, found, 3)[::-1]
    if not found[0] <= TARGET_HZ <= found[-1]:
        raise BenchError(f"band {band} spans {found[0] / 1e9:.3f} to {found[-1] / 1e9:.3f} GHz and misses the target")
    grid = np.linspace(low, high, 4001)
    curve = np.polyval(coefficients[::-1], grid - vdd / 2)
    lock = float(np.interp(TARGET_HZ, curve, grid))
    slope = float(np.polyval(np.polyder(coefficients[::-1]), lock - vdd / 2))
    return coefficients, lock, slope / TARGET_HZ


def filter_start(vlock):
    """Charge every capacitor of the filter to one voltage."""
    text = (ROOT / "circuits" / "filter.sp").read_text()
    nodes = {node for line in re.findall(r"(?im)^c\w*\s+(\S+)\s+(\S+)", text) for node in line}
    nodes -= {"vss", "0", "gnd", "vdd"}
    inside = [node for node in sorted(nodes) if node not in ("vcp", "vctrl")]
    conditions = [f"v(vcp)={vlock:.6f}", f"v(vctrl)={vlock:.6f}"]
    conditions += [f"v(xalcmash.xfilter.{node})={vlock:.6f}" for node in inside]
    return ".ic " + " ".join(conditions)


def logic_lines(fitted, vdd, locked=False):
    """The modulator in d_cosim, and for the fitted divider its count as well."""
    bridge = f".model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)"
    ratio = "ratio4 ratio3 ratio2 ratio1 ratio0"
    if not fitted:
        return "\n".join(["Adivided [divout reset_driver] [divided_digital reset_digital] to_digital", bridge,
                          f"Amodulator [divided_digital reset_digital] [{ratio}] modulator",
                          f'.model modulator d_cosim simulation="ivlng" sim_args=["./{"locked" if locked else "modulator"}.vvp"] delay={LOGIC_DELAY}'])
    count = " ".join(f"count{bit}" for bit in range(12, -1, -1))
    level = " ".join(f"fitted_level{bit}" for bit in range(12, -1, -1))
    return "\n".join(["Adivided [divout reset_driver fitted_late] [divided_digital reset_digital late_digital] to_digital", bridge,
                      f"Alogic [divided_digital reset_digital late_digital] [{ratio} {count}] logic",
                      f'.model logic d_cosim simulation="ivlng" sim_args=["./fitted.vvp"] delay={LOGIC_DELAY}',
                      f"Acount [{count}] [{level}] to_level",
                      ".model to_level dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)"])


def loop_deck(title, data, parts, vdd, band, code, reference_edge, enable_at, preset_until, stop, starts, extra="", fitted=False, locked=False, step=2e-12):
    """The whole loop around the top level, with the modulator in d_cosim and register codes held."""
    return f"""* {title}
{header_lines(header_path, netlist_path, parts + ["circuits/alcmash.sp"])}
{extra}
Vsupply vdd 0 {vdd}
Vground vss 0 0

* Hold the register codes
{codes("band", band, 4, vdd)}
{codes("icp", code, 6, vdd)}
{codes("trim", 0, 5, vdd)}
{logic_level("psel1", 0)}
{logic_level("psel0", 0)}

* Release the preset and enable the detector
{logic_level("bias_enable", vdd)}
Vdetector_enable_driver detector_enable_driver vss pwl(0 0 {enable_at} 0 {enable_at + 20e-12} {vdd})
Rdetector_enable detector_enable_driver detector_enable 1k
.nodeset v(detector_enable)=0
Vpreset_driver preset_driver vss pwl(0 {vdd if preset_until > 0 else 0} {max(preset_until, 1e-12)} {vdd if preset_until > 0 else 0} {max(preset_until, 1e-12) + 20e-12} 0)
Rpreset preset_driver preset 1k
.nodeset v(preset)={vdd if preset_until > 0 else 0}

* Drive the reference through a clock driver
Vreference_source reference_drive vss pulse({vdd} 0 {reference_edge} 30p 30p {PERIOD / 2} {PERIOD})
Rreference_source reference_drive reference_source 200
Nreference_n ref reference_source vss vss nmos_rvt l=21n nfin=3
Nreference_p ref reference_source vdd vdd pmos_rvt l=21n nfin=3
Cwire_ref ref vss {{cwire}}

* Place the loop
xalcmash ref ck0 ck90 ck180 ck270 divout r4 r3 r2 r1 r0 band3 band2 band1 band0
+ icp5 icp4 icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0 bias_enable detector_enable psel1 psel0 preset vcp vctrl vdd vss alcmash
Cload0 ck0 vss {RING_LOAD}
Cload90 ck90 vss {RING_LOAD}
Cload180 ck180 vss {RING_LOAD}
Cload270 ck270 vss {RING_LOAD}

* Run the modulator on the divided clock
* The modulator resets on a falling edge, which d_cosim does not give at time zero
Vreset_driver reset_driver vss pwl(0 0 0.3n 0 0.32n {vdd} 0.6n {vdd} 0.62n 0 0.9n 0 0.92n {vdd})
{logic_lines(fitted, vdd, locked)}
Aratio [ratio4 ratio3 ratio2 ratio1 ratio0] [ratio_driver4 ratio_driver3 ratio_driver2 ratio_driver1 ratio_driver0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
Rratio4 ratio_driver4 r4 1k
Rratio3 ratio_driver3 r3 1k
Rratio2 ratio_driver2 r2 1k
Rratio1 ratio_driver1 r1 1k
Rratio0 ratio_driver0 r0 1k
{starts}
.tran 1p {stop} 0 {step}
.control
run
wrdata {data} v(xalcmash.refbuf_out) v(xalcmash.divbuf_out) v(xalcmash.tap) v(divout) v(vctrl) i(v.xalcmash.vpump_current) v(xalcmash.vpreset)
.endc
.end
"""


WAVES = ["reference", "divided", "tap", "divout", "vctrl", "pump", "vpreset"]
TRANSISTOR_PARTS = ["circuits/oscillator.sp", "circuits/divider.sp"]
FITTED_PARTS = ["benches/parts/oscillator_fit.sp", "benches/parts/divider_fit.sp"]


def run_loop(folder, name, vdd, **settings):
    deck = loop_deck(f"alcmash {name}", f"{name}.data", vdd=vdd, **settings)
    log, seconds = simulate(folder, name, deck)
    time_points, waves = measure.read_columns(folder / f"{name}.data", WAVES)
    edges = {wave: measure.rising_edges(time_points, waves[wave], vdd / 2) for wave in ("reference", "divided", "divout")}
    return log, seconds, time_points, waves, edges


def aligned_reference(folder, name, vdd, band, code, parts, starts, error, preset_until, locked=False):
    """Find the divided edges with the detector held off, then place the reference edge `error` ahead of one."""
    stop = 13e-9
    _, _, _, _, edges = run_loop(folder, name, vdd, parts=parts, band=band, code=code, reference_edge=0.5e-9,
                                 enable_at=2 * stop, preset_until=preset_until, stop=stop, starts=starts, locked=locked)
    if edges["reference"].size < 1 or edges["divided"].size < 2:
        raise BenchError(f"{name}: {edges['reference'].size} reference and {edges['divided'].size} divided edges in {stop * 1e9:.0f} ns")
    path_delay = edges["reference"][0] - 0.5e-9
    buffer_delay = float(np.median([edge - edges["divout"][edges["divout"] < edge][-1]
                                    for edge in edges["divided"] if np.any(edges["divout"] < edge)]))
    later = edges["divided"][edges["divided"] > 5e-9]
    if later.size < 1:
        raise BenchError(f"{name}: no divided edge after 5 ns")
    target = later[0]
    before = edges["divided"][edges["divided"] < target]
    enable_at = (before[-1] + target) / 2 if before.size else target - 1e-9
    return target - error - path_delay, max(enable_at, preset_until), dict(path_delay=path_delay, buffer_delay=buffer_delay)


def ten_cycle_run(folder, vdd, band, code, vlock):
    """Every block as transistors, started in lock with the reference leading by 20 ps."""
    starts = ring_start("xalcmash.xoscillator") + "\n" + filter_start(vlock)
    settings = dict(band=band, code=code, parts=TRANSISTOR_PARTS, starts=starts, locked=True)
    say("ten-cycle run: finding the divided edges with the detector held off")
    reference_edge, enable_at, delays = aligned_reference(folder, "ten_cycle_probe", vdd, band, code, TRANSISTOR_PARTS, starts, LOCKED_OFFSET, 0, locked=True)
    stop = reference_edge + (TEN_CYCLES + 0.6) * PERIOD
    say(f"ten-cycle run: reference edge at {reference_edge * 1e9:.3f} ns, {TEN_CYCLES} cycles on transistors")
    log, seconds, time_points, waves, edges = run_loop(folder, "ten_cycle", vdd, reference_edge=reference_edge, enable_at=enable_at,
                                                       preset_until=0, stop=stop, **settings)
    reference = edges["reference"][:TEN_CYCLES]
    if reference.size < TEN_CYCLES:
        raise BenchError(f"ten-cycle run: {reference.size} reference edges, not {TEN_CYCLES}")
    errors = measure.paired_errors(reference, edges["divided"], PERIOD)[:TEN_CYCLES]
    charge = measure.charges(time_points, waves["pump"], reference, PERIOD)

    # Count ring cycles in each divided period against the ratio in force
    opening = int(np.argmin(np.abs(edges["divout"] - reference[0])))
    divout = edges["divout"][opening:opening + TEN_CYCLES + 1]
    if divout.size < TEN_CYCLES + 1:
        raise BenchError(f"ten-cycle run: {divout.size} divider edges, not {TEN_CYCLES + 1}")
    ring = measure.rising_edges(time_points, waves["tap"], vdd / 2)
    counts = measure.counts_between(divout, ring)
    ratios = expected_ratios(measure.modulator_ratios(log), edges["divout"], range(opening, opening + TEN_CYCLES), DIVIDER_LATENCY)
    wrong_count = measure.wrong_counts(counts, ratios)
    wrong_sign, judged = measure.wrong_signs(charge, errors, SIGN_LEAST)
    say(f"ten-cycle run: time errors {np.round(errors * 1e12, 1).tolist()} ps")
    say(f"ten-cycle run: counts {counts.tolist()} against ratios {ratios.tolist()}")
    say(f"ten-cycle run: pump charge {np.round(charge * 1e15, 3).tolist()} fC")

    # Fit the divider's delay from its input edge to its output edge
    divider_delays = [edge - ring[ring < edge][-1] for edge in edges["divout"] if np.any(ring < edge)]
    return dict(cycle_errors=wrong_count + wrong_sign, wrong_counts=wrong_count, wrong_signs=wrong_sign, judged=judged,
                seconds=seconds, simulated=stop, divider_delay=float(np.median(divider_delays)), first_error=float(errors[0]), **delays)


def expected_ratios(logged, divout, openings, latency):
    """The ratio in force in each divided period, by the index of the divider edge that opens it.

    The modulator logs the ratio that it sets at each divider edge. The ratio set at edge k rules
    the period that opens at edge k + latency.
    """
    set_at = {}
    for moment, ratio in logged:
        nearest = int(np.argmin(np.abs(divout - moment)))
        if abs(divout[nearest] - moment) < 50e-12:
            set_at[nearest] = ratio
    found = []
    for opening in openings:
        if opening - latency not in set_at:
            raise BenchError(f"no modulator ratio was logged at divider edge {opening - latency}")
        found.append(set_at[opening - latency])
    return np.array(found)


def settling_errors(time_points, edges, name):
    errors = measure.paired_errors(edges["reference"], edges["divided"], PERIOD)
    say(f"{name}: {errors.size} reference cycles, first error {errors[0] * 1e12:.1f} ps, last {errors[-1] * 1e12:.1f} ps")
    return errors


def fitted_settling_run(folder, vdd, band, code, coefficients, ten):
    """Oscillator and divider fitted at this corner, every other block as transistors."""
    preset_until = 2e-9
    reference_edge = 2.5e-9
    start_hz = coefficients[0]
    delay_cycles = ten["divider_delay"] * TARGET_HZ
    wanted = reference_edge + ten["path_delay"] + STARTING_ERROR - ten["buffer_delay"]
    phase = FIRST_COUNT + delay_cycles - start_hz * wanted
    if phase < 0:
        raise BenchError(f"the fitted divider's first count {FIRST_COUNT} comes before the starting phase")
    extra = "\n".join([
        ".param " + " ".join(f"fit_f{k}={value:.9e}" for k, value in enumerate(coefficients)),
        f".param fit_v0={vdd / 2} fit_cin={RING_CONTROL_CAPACITANCE} fit_vdd={vdd} fit_delay_cycles={delay_cycles:.6f}"])
    starts = f".ic v(xalcmash.tap)={phase:.6f}\n" + filter_start(vdd / 2)
    say(f"settling run: fitted oscillator and divider, {SETTLING_SECONDS * 1e6:.2f} us from preset")
    for step, tolerance in FITTED_TRIALS:
        try:
            found = run_loop(folder, "settling", vdd, parts=FITTED_PARTS, band=band, code=code, reference_edge=reference_edge,
                             enable_at=preset_until, preset_until=preset_until, stop=SETTLING_SECONDS, starts=starts,
                             extra=extra + f"\n.option chgtol={tolerance}", fitted=True, step=step)
            break
        except StalledStep as stall:
            # Keep ngspice's own words out of this output, where sign-off would take them for the final run's
            kept = folder / f"settling_stalled_{step * 1e12:.0f}ps.log"
            (folder / "settling.log").replace(kept)
            say(f"settling run: ngspice stalled at {stall.moment * 1e9:.4f} ns with a {step * 1e12:.0f} ps step, "
                f"log kept as {kept.name}; running again")
    else:
        raise BenchError(f"the settling run stalls at every step and charge tolerance in {FITTED_TRIALS}")
    say(f"settling run: largest step {step * 1e12:.0f} ps, charge tolerance {tolerance:g} C")
    return (*found, preset_until)


def transistor_settling_run(folder, vdd, band, code):
    """Every block as transistors, from preset with the reference 300 ps ahead."""
    starts = ring_start("xalcmash.xoscillator") + "\n" + filter_start(vdd / 2)
    reference_edge, enable_at, _ = aligned_reference(folder, "settling_probe", vdd, band, code, TRANSISTOR_PARTS, starts, STARTING_ERROR, 2e-9)
    say(f"settling run: every block as transistors, {SETTLING_SECONDS * 1e6:.2f} us from preset")
    found = run_loop(folder, "settling", vdd, parts=TRANSISTOR_PARTS, band=band, code=code, reference_edge=reference_edge,
                     enable_at=enable_at, preset_until=enable_at, stop=SETTLING_SECONDS, starts=starts)
    return (*found, enable_at)


def main():
    global header_path, netlist_path
    header_path, netlist_path, folder, corner, vdd = environment()
    say(f"corner {corner} at {vdd} V, target {TARGET_HZ / 1e9:.6f} GHz (N = {N_INTEGER}, A = {WORD:010b})")
    compile_logic(folder)

    # Fit the oscillator at this corner
    band, middle = choose_band(folder, header_path, netlist_path, vdd)
    coefficients, vlock, kappa = fit_oscillator(folder, header_path, netlist_path, vdd, band, middle)
    code = int(np.clip(round(PUMP_CODE_DESIGN * KAPPA_DESIGN / kappa), 1, 63))
    say(f"band {band}, lock at {vlock:.4f} V, kappa {kappa:.3f} per volt, pump code {code}")

    # Run ten cycles on transistors from lock
    ten = ten_cycle_run(folder, vdd, band, code, vlock)
    per_ns = ten["seconds"] / (ten["simulated"] * 1e9)
    projected = per_ns * SETTLING_SECONDS * 1e9 / 60
    say(f"whole transistor deck: {per_ns:.2f} s per simulated ns, so {projected:.1f} minutes for the settling run")

    # Settle from preset in the form that the cost allows
    if projected > LIMIT_MINUTES:
        log, seconds, time_points, waves, edges, released = fitted_settling_run(folder, vdd, band, code, coefficients, ten)
        form = 1
        say("settling run form: oscillator and dividers behavioural, fitted at this corner; every other block as transistors")
    else:
        log, seconds, time_points, waves, edges, released = transistor_settling_run(folder, vdd, band, code)
        form = 0
        say("settling run form: every block as transistors")
    errors = settling_errors(time_points, edges, "settling run")
    offset = np.interp(released, time_points, waves["vctrl"] - waves["vpreset"])
    say(f"settling run: vctrl is {offset * 1e3:.2f} mV from vpreset when the preset switch opens")
    ratios = {ratio for _, ratio in measure.modulator_ratios(log)}
    say(f"settling run: {seconds:.0f} s, ratios set by the modulator {sorted(ratios)}")
    np.savez(folder / "settling.npz", time=time_points, vctrl=waves["vctrl"], reference=edges["reference"], errors=errors)

    # Print the figures
    print(f"band = {band}")
    print(f"pump_code = {code}")
    print(f"kappa_per_volt = {kappa:.4f}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"transistor_seconds_per_ns = {per_ns:.3f}")
    print(f"projected_transistor_minutes = {projected:.2f}")
    print(f"settling_fitted = {form}")
    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"preset_offset_mv = {offset * 1e3:.3f}")
    print(f"distinct_ratios = {len(ratios)}")
    print(f"lock_error_ps = {measure.lock_error(errors) * 1e12:.3f}")
    print(f"ten_cycle_first_error_ps = {ten['first_error'] * 1e12:.2f}")
    print(f"wrong_counts = {ten['wrong_counts']}")
    print(f"wrong_signs = {ten['wrong_signs']}")
    print(f"judged_sign_cycles = {ten['judged']}")
    print(f"cycle_errors = {ten['cycle_errors']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, subprocess.TimeoutExpired, OSError) as error:
        print(f"loop: the bench cannot give its figures: {error}", file=sys.stderr)
        sys.exit(1)
