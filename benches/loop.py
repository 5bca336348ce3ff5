"""Closed-loop bench"""

import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import blocks  # noqa: E402
from benches import loop_measure as measure  # noqa: E402
from benches.blocks import StalledStep, codes, includes, logic_level, ring_start  # noqa: E402
from model import loop as model  # noqa: E402
from model import mash  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = blocks.REFERENCE_HZ
PERIOD = 1 / REFERENCE_HZ
N_INTEGER = 16
WORD = 0b0000000001
TARGET_HZ = (N_INTEGER + WORD / 1024) * REFERENCE_HZ
SETTLING_SECONDS = 0.7e-6
TEN_CYCLES = 10
STARTING_ERROR = 300e-12
LOCKED_OFFSET = 20e-12
LIMIT_MINUTES = 30
# The fitted divider's first count. The count reads zero until the logic's first output, so the starting phase
# must lie below zero count as well as below this one: a phase above zero gave a falling edge within a
# femtosecond as the count arrived, and ngspice stalled there at ff with a 20 ps step.
FIRST_COUNT = 8
RESET_RELEASE = 0.92e-9
# The reference's path from its source to the detector less the divider buffer's delay after the fitted
# divider: 20 ps at ss and 18 ps at ff in the probe runs that placed the reference before. The bench
# measures and prints the first error that this gives.
PATH_DIFFERENCE = 20e-12
# Reference edges at the detector further than this from a whole period apart mean a lost edge
PERIOD_TOLERANCE = 2e-12
# Divided edges before this are not used to time the ring, which starts from a set state
RING_SETTLE = 0.5e-9
# The fitted run's largest step and charge tolerance, tried in turn until one runs through.
# ngspice's default charge tolerance, 10 fC, is a hundred times the charge on a femtofarad node, so the
# step never shortened at an edge: at ff the run stalled at 5 ps after a detector edge overshot the supply.
# At 20 ps and 0.03 fC every detector edge lay within 0.13 ps of the runs at 0.01 fC (20 ps at tt and ss,
# 10 ps at ff), with the lock figure within 0.05 ps, on 17 to 37% fewer time points. At 0.1 fC one edge at tt
# lay 0.32 ps off, and ngspice ended a run at ff early without an error. At 30 ps the run took 5% less time
# than at 20 ps, and at 50 ps ngspice ended it early.
FITTED_TRIALS = ((20e-12, 3e-17), (20e-12, 1e-17), (10e-12, 1e-17), (5e-12, 1e-18))
# The ten transistor cycles run at 3 ps, and at 2 ps where that stalls. Started at the control voltage where
# the ring runs at the target at the run's own step, the 3 ps runs at tt, ss and ff gave the 2 ps runs' counts
# and signs, with every pump charge within 0.04 fC. At 5 ps one charge lay 0.08 fC off and the run stalled at ff.
TEN_CYCLE_STEPS = (3e-12, 2e-12)
PRELOAD_CYCLES = 1000
# The modulator's ratio register, clock to output and wire, in place of d_cosim's default of 1 ns
LOGIC_DELAY = 50e-12
# The ring's control input, 2.1 to 3.6 fF by an AC run of ring_vi over 0.15 to 0.55 V at typical
RING_CONTROL_CAPACITANCE = 3e-15
# Judge a cycle's sign only beyond the specification's 20 ps of static phase error
# The trimmed pump's charge crosses zero up to the static error away from a zero time error, so a cycle inside
# it may pump either way and still restore lock. At ss with 0.3 fF of wire the charge crossed zero at -14 ps,
# and a cycle 3.1 ps early pumped +0.21 fC, which a 2 ps bound counted as a wrong sign.
SIGN_LEAST = 20e-12
RING_LOAD = blocks.RING_LOAD
STEP_WINDOW = 16
STEP_MARKS = (50, 100, 150)

BenchError = blocks.BlockError


def say(text):
    print(f"loop: {text}", flush=True)


def simulate(folder, name, deck):
    """Run one deck as the block runs are run, and pass KLU's warnings while the operating point is found.

    KLU calls the matrix singular at nodes that only gmin holds, then gmin stepping finds the operating
    point. Any other sign of failure, or such a warning once the run has started, still stops the bench.
    A stall is told apart even where such a warning came first in the log.
    """
    started = time.monotonic()
    try:
        return blocks.simulate(folder, name, deck)
    except StalledStep:
        raise
    except BenchError:
        log = (Path(folder) / f"{name}.log").read_text()
        stalls = [line.strip() for line in log.splitlines() if "Timestep too small" in line]
        if stalls:
            moment = re.search(r"time = ([-+0-9.eE]+)", stalls[0])
            raise StalledStep(f"ngspice failed on {name}: {stalls[0][:200]} (log {Path(folder) / name}.log)",
                              float(moment.group(1)) if moment else float("nan")) from None
        if not measure.warnings_only_at_operating_point(log, blocks.TROUBLE):
            raise
        return log, time.monotonic() - started


def compile_logic(folder):
    """Build the loop logic for d_cosim: from a state reached in lock, from reset with the fitted divider's count,
    and from reset placing the reference for a settling run on transistors."""
    sources = [str(ROOT / "rtl" / "mash111.sv")] + [str(ROOT / "benches" / "cosim" / name)
                                                    for name in ("modulator.sv", "reference_clock.sv", "loop_logic.sv")]
    common = [f"-Ploop_logic.N_INTEGER={N_INTEGER}", f"-Ploop_logic.WORD={WORD}", f"-Ploop_logic.SETTLE={RING_SETTLE * 1e12:.1f}"]
    offsets, state = mash.run(WORD, PRELOAD_CYCLES)
    carries = state["carry2_last"] << 2 | state["carry3_last"] << 1 | state["carry3_before"]
    locked = ["-Ploop_logic.PRELOAD=1", f"-Ploop_logic.START1={state['state1']}", f"-Ploop_logic.START2={state['state2']}",
              f"-Ploop_logic.START3={state['state3']}", f"-Ploop_logic.START_CARRIES={carries}",
              f"-Ploop_logic.START_RATIO={N_INTEGER + offsets[-1]}", f"-Ploop_logic.LEAD={LOCKED_OFFSET * 1e12:.3f}"]
    settling = ["-Ploop_logic.CLOCK=0", f"-Ploop_logic.FIRST={FIRST_COUNT}"]
    transistor = ["-Ploop_logic.PRESET=1", f"-Ploop_logic.LEAD={STARTING_ERROR * 1e12:.3f}"]
    for name, settings in (("locked", locked), ("settling", settling), ("transistor_settling", transistor)):
        command = ["iverilog", "-g2012", "-o", str(folder / f"{name}.vvp"), "-s", "loop_logic", *common, *settings, *sources]
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            raise BenchError(f"iverilog failed: {done.stderr.strip()[:300]}")


def filter_start(vlock):
    """Charge every capacitor of the filter to one voltage."""
    text = (ROOT / "circuits" / "filter.sp").read_text()
    nodes = {node for line in re.findall(r"(?im)^c\w*\s+(\S+)\s+(\S+)", text) for node in line}
    nodes -= {"vss", "0", "gnd", "vdd"}
    inside = [node for node in sorted(nodes) if node not in ("vcp", "vctrl")]
    conditions = [f"v(vcp)={vlock:.6f}", f"v(vctrl)={vlock:.6f}"]
    conditions += [f"v(xalcmash.xfilter.{node})={vlock:.6f}" for node in inside]
    return ".ic " + " ".join(conditions)


def logic_lines(vdd, program, fitted, clocked):
    """The loop logic in d_cosim: the modulator, the fitted divider's count and, where clocked, the reference."""
    bridge = f".model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)"
    ratio = "ratio4 ratio3 ratio2 ratio1 ratio0"
    count = " ".join(f"count{bit}" for bit in range(12, -1, -1))
    level = " ".join(f"fitted_level{bit}" for bit in range(12, -1, -1))
    late = "fitted_late" if fitted else "vss"
    detector = "xalcmash.divbuf_out xalcmash.refbuf_out" if clocked else "vss vss"
    lines = [f"Ainputs [divout reset_driver {late} {detector}] "
             "[divided_digital reset_digital late_digital divided_detector reference_detector] to_digital", bridge,
             f"Alogic [divided_digital reset_digital late_digital divided_detector reference_detector] "
             f"[{ratio} {count} reference_digital enable_digital preset_digital] logic",
             f'.model logic d_cosim simulation="ivlng" sim_args=["./{program}.vvp"] delay={LOGIC_DELAY}']
    if clocked:
        lines += ["Areference [reference_digital] [reference_drive] to_reference",
                  f".model to_reference dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)",
                  "Acontrols [enable_digital preset_digital] [detector_enable_driver preset_driver] to_analog"]
    if fitted:
        lines += [f"Acount [{count}] [{level}] to_level", ".model to_level dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)"]
    return "\n".join(lines)


def analog_reference(vdd, reference_edge, preset_until):
    """The reference, the detector's enable and the preset from sources, with the detector opening as the preset ends."""
    return f"""Vreference_source reference_drive vss pulse({vdd} 0 {reference_edge} 30p 30p {PERIOD / 2} {PERIOD})
Vdetector_enable_driver detector_enable_driver vss pwl(0 0 {preset_until} 0 {preset_until + 20e-12} {vdd})
Vpreset_driver preset_driver vss pwl(0 {vdd} {preset_until} {vdd} {preset_until + 20e-12} 0)"""


WAVES = ["reference", "divided", "tap", "divout", "vctrl", "pump", "vpreset"]
VECTORS = "v(xalcmash.refbuf_out) v(xalcmash.divbuf_out) v(xalcmash.tap) v(divout) v(vctrl) i(v.xalcmash.vpump_current) v(xalcmash.vpreset)"
TRANSISTOR_PARTS = ["circuits/oscillator.sp", "circuits/divider.sp"]
FITTED_PARTS = ["benches/parts/oscillator_fit.sp", "benches/parts/divider_fit.sp"]


def loop_deck(title, data, corner, parts, band, code, tap, program, stop, starts, preset, extra="", fitted=False, step=2e-12,
              sources=None, solver="klu", shunt=1e9):
    """The whole loop around the top level, with the loop logic in d_cosim and register codes held."""
    vdd = corner.vdd
    return f"""* {title}
{includes(corner, None, parts + ["circuits/alcmash.sp"], shunt)}
{extra}
{".option klu" if solver == "klu" else ""}
Vsupply vdd 0 {vdd}
Vground vss 0 0

* Hold the register codes
{codes("band", band, 4, vdd)}
{codes("icp", code, 6, vdd)}
{codes("trim", 0, 5, vdd)}
{blocks.tap_lines(tap, vdd)}
{blocks.duty_codes(vdd)}
{logic_level("bias_enable", vdd)}
{logic_level("dcc_enable", 0)}

* Release the preset and enable the detector
{sources or ""}
Rdetector_enable detector_enable_driver detector_enable 1k
.nodeset v(detector_enable)=0
Rpreset preset_driver preset 1k
.nodeset v(preset)={vdd if preset else 0}

* Drive the reference through a clock driver
Rreference_source reference_drive reference_source 200
Nreference_n ref reference_source vss vss nmos_rvt l=21n nfin=3
Nreference_p ref reference_source vdd vdd pmos_rvt l=21n nfin=3
Cwire_ref ref vss {{cwire}}

* Place the loop
xalcmash ref ck0 ck90 ck180 ck270 divout r4 r3 r2 r1 r0 band3 band2 band1 band0
+ icp5 icp4 icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0 bias_enable detector_enable pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 preset
+ {blocks.DUTY_PORTS} dcc_enable sign0 sign90 sign180 sign270 vcp vctrl vdd vss alcmash
Cload0 ck0 vss {RING_LOAD}
Cload90 ck90 vss {RING_LOAD}
Cload180 ck180 vss {RING_LOAD}
Cload270 ck270 vss {RING_LOAD}

* Run the loop logic on the divided clock
* The modulator resets on a falling edge, which d_cosim does not give at time zero
Vreset_driver reset_driver vss pwl(0 0 0.3n 0 0.32n {vdd} 0.6n {vdd} 0.62n 0 {RESET_RELEASE - 20e-12} 0 {RESET_RELEASE} {vdd})
{logic_lines(vdd, program, fitted, clocked=sources is None)}
Aratio [ratio4 ratio3 ratio2 ratio1 ratio0] [ratio_driver4 ratio_driver3 ratio_driver2 ratio_driver1 ratio_driver0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
Rratio4 ratio_driver4 r4 1k
Rratio3 ratio_driver3 r3 1k
Rratio2 ratio_driver2 r2 1k
Rratio1 ratio_driver1 r1 1k
Rratio0 ratio_driver0 r0 1k
{starts}

* Keep only the vectors that the bench reads
.save {VECTORS}
.tran {step} {stop} 0 {step}
.control
run
wrdata {data} {VECTORS}
.endc
.end
"""


def run_loop(folder, name, corner, released=None, **settings):
    deck = loop_deck(f"alcmash {name}", f"{name}.data", corner, **settings)
    try:
        log, seconds = simulate(folder, name, deck)
    except StalledStep as stall:
        # KLU misses some operating points of this deck that ngspice's own solver finds: at ff the same deck
        # failed or passed with the ring's starting phase moved by a few cycles, which touches no transistor.
        log = (folder / f"{name}.log").read_text()
        if not np.isnan(stall.moment) or "initial timepoint" not in log:
            raise
        kept = folder / f"{name}_klu_operating_point.log"
        (folder / f"{name}.log").replace(kept)
        say(f"{name}: KLU found no operating point, log kept as {kept.name}; running again with ngspice's own solver")
        deck = loop_deck(f"alcmash {name}", f"{name}.data", corner, **settings, solver="sparse")
        log, seconds = simulate(folder, name, deck)
    time_points, waves = measure.read_columns(folder / f"{name}.data", WAVES)
    measure.reached(time_points, settings["stop"])
    edges = {wave: measure.rising_edges(time_points, waves[wave], corner.vdd / 2) for wave in ("reference", "divided", "divout")}
    if settings.get("sources") is None:
        placement = measure.reference_placement(log)
    else:
        placement = dict(enable=released)
    edges["reference"] = edges["reference"][edges["reference"] > placement["enable"]]
    measure.periodic(edges["reference"], PERIOD, PERIOD_TOLERANCE)
    return log, seconds, time_points, waves, edges, placement


def ten_cycle_run(folder, corner, band, code, tap, vlock, kappa):
    """Every block as transistors, started in lock with the divided edge 20 ps late."""
    # Stop ten cycles after the latest that the reference can be placed
    stop = RING_SETTLE + 3 * PERIOD + (TEN_CYCLES + 0.6) * PERIOD
    for step in TEN_CYCLE_STEPS:
        voltage = ten_cycle_voltage(corner, band, vlock, kappa, step)
        starts = ring_start("xalcmash.xoscillator") + "\n" + filter_start(voltage)
        say(f"ten-cycle run: {TEN_CYCLES} cycles on transistors, {step * 1e12:.0f} ps largest step, from {voltage:.5f} V")
        try:
            log, seconds, time_points, waves, edges, placement = run_loop(
                folder, "ten_cycle", corner, parts=TRANSISTOR_PARTS, band=band, code=code, tap=tap, program="locked",
                stop=stop, starts=starts, preset=False, step=step)
            break
        except StalledStep as stall:
            kept = folder / f"ten_cycle_stalled_{step * 1e12:.0f}ps.log"
            (folder / "ten_cycle.log").replace(kept)
            say(f"ten-cycle run: ngspice stalled at {stall.moment * 1e9:.4f} ns with a {step * 1e12:.0f} ps step, "
                f"log kept as {kept.name}; running again")
    else:
        raise BenchError(f"the ten-cycle run stalls at every step in {TEN_CYCLE_STEPS}")
    say(f"ten-cycle run: reference placed at {placement['reference'] * 1e9:.4f} ns, "
        f"path {placement['path'] * 1e12:.1f} ps, ring period {placement['ring'] * 1e12:.3f} ps")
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
    ring = measure.rising_edges(time_points, waves["tap"], corner.vdd / 2)
    counts = measure.counts_between(divout, ring)
    ratios = expected_ratios(measure.modulator_ratios(log), edges["divout"], range(opening, opening + TEN_CYCLES))
    sequence = modulator_sequence(log, edges["divout"], opening, preload=True)
    wrong_count = measure.wrong_counts(counts, ratios)
    wrong_sign, judged = measure.wrong_signs(charge, errors, SIGN_LEAST)
    say(f"ten-cycle run: time errors {np.round(errors * 1e12, 1).tolist()} ps")
    say(f"ten-cycle run: counts {counts.tolist()} against ratios {ratios.tolist()}")
    say(f"ten-cycle run: pump charge {np.round(charge * 1e15, 3).tolist()} fC")
    say(f"ten-cycle run: {seconds:.0f} s")
    np.savez(folder / "ten_cycle.npz", errors=errors, charge=charge, counts=counts, ratios=ratios, reference=reference)
    return dict(voltage=voltage, cycle_errors=wrong_count + wrong_sign, wrong_counts=wrong_count, wrong_signs=wrong_sign, judged=judged,
                seconds=seconds, simulated=stop, step=step, errors=errors, sequence=sequence, first_error=float(errors[0]))


def expected_ratios(logged, divout, openings, latency=0):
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


def fitted_settling_run(folder, corner, band, code, tap, preset_v, coefficients, delay):
    """Oscillator and divider fitted at this corner, every other block as transistors, from the preset at the kept tap.

    The settling runs shunt each node with the ladder run's 10 GOhm, so the preset lies where the ladder run
    measured the tap: with the block runs' 1 GOhm, vpreset at tap 33 at tt read 1.2 mV low in this deck.
    """
    preset_until = 2e-9
    reference_edge = 2.5e-9
    start_hz = coefficients[0]
    delay_cycles = delay * TARGET_HZ
    wanted = reference_edge + PATH_DIFFERENCE + STARTING_ERROR
    phase = FIRST_COUNT + delay_cycles - start_hz * wanted
    if phase - delay_cycles > -1:
        raise BenchError(f"the starting phase, {phase:.2f} cycles, lies above the count of zero that the fitted divider "
                         f"reads before the logic's first output")
    stop = SETTLING_SECONDS
    extra = "\n".join([
        ".param " + " ".join(f"fit_f{k}={value:.9e}" for k, value in enumerate(coefficients)),
        f".param fit_v0={corner.vdd / 2} fit_cin={RING_CONTROL_CAPACITANCE} fit_vdd={corner.vdd} fit_delay_cycles={delay_cycles:.6f}"])
    starts = f".ic v(xalcmash.tap)={phase:.6f}\n" + filter_start(preset_v)
    say(f"settling run: fitted oscillator and divider, {SETTLING_SECONDS * 1e6:.2f} us from preset at tap {tap}, {preset_v:.4f} V")
    for step, tolerance in FITTED_TRIALS:
        try:
            found = run_loop(folder, "settling", corner, parts=FITTED_PARTS, band=band, code=code, tap=tap, program="settling",
                             stop=stop, starts=starts, preset=True, extra=extra + f"\n.option chgtol={tolerance}",
                             fitted=True, step=step, sources=analog_reference(corner.vdd, reference_edge, preset_until),
                             released=preset_until, shunt=blocks.LADDER_SHUNT)
            break
        except StalledStep as stall:
            # Keep ngspice's own words out of this output, where sign-off would take them for the final run's
            kept = folder / f"settling_stalled_{step * 1e12:.0f}ps_{tolerance:g}.log"
            (folder / "settling.log").replace(kept)
            say(f"settling run: ngspice stalled at {stall.moment * 1e9:.4f} ns with a {step * 1e12:.0f} ps step, "
                f"log kept as {kept.name}; running again")
    else:
        raise BenchError(f"the settling run stalls at every step and charge tolerance in {FITTED_TRIALS}")
    say(f"settling run: largest step {step * 1e12:.0f} ps, charge tolerance {tolerance:g} C")
    return (*found, step)


def transistor_settling_run(folder, corner, band, code, tap, preset_v):
    """Every block as transistors, from preset at the kept tap with the reference 300 ps ahead."""
    starts = ring_start("xalcmash.xoscillator") + "\n" + filter_start(preset_v)
    stop = RING_SETTLE + 3 * PERIOD - STARTING_ERROR + SETTLING_SECONDS
    say(f"settling run: every block as transistors, {SETTLING_SECONDS * 1e6:.2f} us from preset")
    return run_loop(folder, "settling", corner, parts=TRANSISTOR_PARTS, band=band, code=code, tap=tap, program="transistor_settling",
                    stop=stop, starts=starts, preset=True, step=2e-12, shunt=blocks.LADDER_SHUNT)


def modulator_sequence(log, divout, opening, preload):
    """The ratios from the period that divider edge `opening` opens, as the modulator sets them.

    The modulator's own sequence goes on past the run's end, and must equal every record in the log.
    """
    logged = [(moment, ratio) for moment, ratio in measure.modulator_ratios(log) if moment > RESET_RELEASE]
    start = mash.run(WORD, PRELOAD_CYCLES)[1] if preload else None
    offsets = mash.run(WORD, len(logged) + 64, start=start)[0]
    sequence = np.clip(N_INTEGER + offsets, model.LOWEST_RATIO, model.HIGHEST_RATIO)
    found = np.array([ratio for _, ratio in logged])
    if found.size == 0 or not np.array_equal(sequence[:found.size], found):
        raise BenchError(f"the modulator's records {found[:8].tolist()} do not follow its sequence {sequence[:8].tolist()}")
    moments = np.array([moment for moment, _ in logged])
    nearest = int(np.argmin(np.abs(moments - divout[opening])))
    if abs(moments[nearest] - divout[opening]) > 50e-12:
        raise BenchError(f"no modulator record at the divider edge at {divout[opening] * 1e9:.4f} ns")
    return sequence[nearest:].astype(int)


def model_step(parameters, band, code, tap, log, time_points, waves, edges, errors, released):
    """The model from the settling run's release: same codes, preset tap, voltages, ratios and first error.

    vcp and the zero node start at the run's own vpreset at the kept tap, and vctrl at the run's vctrl.
    """
    opening = int(np.argmin(np.abs(edges["divout"] - (edges["reference"][0] + errors[0]))))
    ratios = modulator_sequence(log, edges["divout"], opening, preload=False)
    vctrl = float(np.interp(released, time_points, waves["vctrl"]))
    vpreset = float(np.interp(released, time_points, waves["vpreset"]))
    say(f"model: starts at tap {tap}, {vpreset:.4f} V in the settling run, {model.vpreset(parameters, tap):.4f} V "
        f"on the model's even ladder")
    found = model.run(parameters, errors.size, band, code, ratios, start_error_s=float(errors[0]),
                      vcp=vpreset, zero=vpreset, vctrl=vctrl, tap=tap)
    return np.asarray(found.error_s)[:errors.size]


def model_ten_cycles(parameters, band, code, vlock, ten):
    """The model from the ten-cycle run's first edge, in lock, with the ratios that the modulator set."""
    found = model.run(parameters, TEN_CYCLES, band, code, ten["sequence"], start_error_s=ten["first_error"],
                      vcp=vlock, zero=vlock, vctrl=vlock)
    return np.asarray(found.error_s)[:TEN_CYCLES]


def ten_cycle_voltage(corner, band, vlock, kappa, step, corrections=3):
    """The control voltage at which the transistor ring runs at the target at the ten-cycle run's step."""
    voltage = vlock
    for _ in range(corrections):
        found = blocks.oscillator_frequency(corner, band, voltage, step=step)
        say(f"ring at {voltage:.5f} V and a {step * 1e12:.0f} ps step: {found / 1e9:.6f} GHz, "
            f"{(found / TARGET_HZ - 1) * 1e6:.0f} ppm from the target")
        voltage += (TARGET_HZ - found) / (kappa * TARGET_HZ)
    if not 0 < voltage < corner.vdd:
        raise BenchError(f"the ten-cycle run's lock voltage {voltage:.4f} V leaves the supply")
    return voltage


def main():
    corner = blocks.corner_from_environment()
    folder = corner.folder
    say(f"corner {corner.name} at {corner.vdd} V, target {TARGET_HZ / 1e9:.6f} GHz (N = {N_INTEGER}, A = {WORD:010b})")
    compile_logic(folder)

    # Measure the blocks at this corner
    parameters, details = blocks.parameters_at_corner(corner, N_INTEGER, WORD)
    band, code, vlock, kappa = details["band"], details["pump_code"], details["lock_voltage_v"], details["kappa_per_volt"]
    tap, preset_v = details["preset_tap"], details["preset_v"]
    coefficients = model.fit_coefficients(parameters, band)[0][::-1]
    delay = parameters.divider_delay_s
    say(f"band {band}, lock at {vlock:.4f} V, kappa {kappa:.3f} per volt, pump code {code}, divider delay {delay * 1e12:.2f} ps")
    say(f"preset tap {tap} at {preset_v:.4f} V, with the lock point {(vlock - preset_v) * 1e3:+.2f} mV from it")

    # Run ten cycles on transistors and the fitted settling run side by side
    # The ten-cycle run starts where the transistor ring runs at the target at the run's step. The fitted curve
    # comes from runs at a 5 ps step, whose ring runs about 0.1% slow, and from a cubic through five points.
    # Started there, the ten-cycle run's ring ran up to 0.3% fast, so its error drifted by several ps a cycle
    # and no longer started in lock.
    with ThreadPoolExecutor(max_workers=2) as pool:
        ten_future = pool.submit(ten_cycle_run, folder, corner, band, code, tap, vlock, kappa)
        settling_future = pool.submit(fitted_settling_run, folder, corner, band, code, tap, preset_v, coefficients, delay)
        ten = ten_future.result()
        per_ns = ten["seconds"] / (ten["simulated"] * 1e9)
        projected = per_ns * SETTLING_SECONDS * 1e9 / 60
        say(f"whole transistor deck: {per_ns:.2f} s per simulated ns at a {ten['step'] * 1e12:.0f} ps step, "
            f"so {projected:.1f} minutes for the settling run")
        fitted_found = settling_future.result()

    # Settle on transistors alone where the cost allows
    if projected > LIMIT_MINUTES:
        log, seconds, time_points, waves, edges, placement, settling_step = fitted_found
        form = 1
        say("settling run form: oscillator and dividers behavioural, fitted at this corner; every other block as transistors")
    else:
        log, seconds, time_points, waves, edges, placement = transistor_settling_run(folder, corner, band, code, tap, preset_v)
        settling_step = 2e-12
        form = 0
        say("settling run form: every block as transistors")
    errors = measure.paired_errors(edges["reference"], edges["divided"], PERIOD)
    released = placement["enable"]
    say(f"settling run: {errors.size} reference cycles, first error {errors[0] * 1e12:.1f} ps, last {errors[-1] * 1e12:.1f} ps")
    offset = np.interp(released, time_points, waves["vctrl"] - waves["vpreset"])
    say(f"settling run: vctrl is {offset * 1e3:.2f} mV from vpreset when the preset switch opens")
    ratios = {ratio for _, ratio in measure.modulator_ratios(log)}
    say(f"settling run: {seconds:.0f} s, ratios set by the modulator {sorted(ratios)}")
    np.savez(folder / "settling.npz", time=time_points, vctrl=waves["vctrl"], reference=edges["reference"], errors=errors)

    # Compare the model with both runs
    modelled = model_step(parameters, band, code, tap, log, time_points, waves, edges, errors, released)
    step = measure.step_error(errors, modelled, STEP_WINDOW)
    bench_figures = measure.response_figures(errors, STEP_WINDOW, STEP_MARKS)
    model_figures = measure.response_figures(modelled, STEP_WINDOW, STEP_MARKS)
    for name, figures in (("settling run", bench_figures), ("model", model_figures)):
        say(f"{name}: " + ", ".join(f"{key} {value * 1e12:.1f} ps" for key, value in figures.items()))
    np.savez(folder / "step.npz", reference=edges["reference"][:errors.size] - edges["reference"][0], bench=errors, model=modelled,
             corner=corner.name, band=band, code=code, tap=tap)
    ten_modelled = model_ten_cycles(parameters, band, code, vlock, ten)
    ten_difference = measure.largest_difference(ten["errors"], ten_modelled)
    say(f"ten-cycle model: time errors {np.round(ten_modelled * 1e12, 1).tolist()} ps")

    # Print the figures
    print(f"band = {band}")
    print(f"pump_code = {code}")
    print(f"preset_tap = {tap}")
    print(f"preset_at_end = {int(details['tap_at_end'])}")
    print(f"kappa_per_volt = {kappa:.4f}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"preset_v = {preset_v:.4f}")
    print(f"lock_from_preset_mv = {(vlock - preset_v) * 1e3:.3f}")
    print(f"vctrl_ten_cycle_v = {ten['voltage']:.5f}")
    print(f"divider_delay_ps = {delay * 1e12:.2f}")
    print(f"transistor_seconds_per_ns = {per_ns:.3f}")
    print(f"projected_transistor_minutes = {projected:.2f}")
    print(f"ten_cycle_seconds = {ten['seconds']:.0f}")
    print(f"ten_cycle_step_ps = {ten['step'] * 1e12:.0f}")
    print(f"settling_seconds = {seconds:.0f}")
    print(f"settling_step_ps = {settling_step * 1e12:.0f}")
    print(f"settling_fitted = {form}")
    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"preset_offset_mv = {offset * 1e3:.3f}")
    print(f"distinct_ratios = {len(ratios)}")
    print(f"lock_error_ps = {measure.lock_error(errors) * 1e12:.3f}")
    for source, figures in (("bench", bench_figures), ("model", model_figures)):
        for key, value in figures.items():
            print(f"step_{source}_{key}_ps = {value * 1e12:.2f}")
    print(f"step_error_pct = {step * 100:.2f}")
    print(f"ten_cycle_first_error_ps = {ten['first_error'] * 1e12:.2f}")
    print(f"ten_cycle_model_difference_ps = {ten_difference * 1e12:.2f}")
    print(f"wrong_counts = {ten['wrong_counts']}")
    print(f"wrong_signs = {ten['wrong_signs']}")
    print(f"judged_sign_cycles = {ten['judged']}")
    print(f"cycle_errors = {ten['cycle_errors']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, model.ParameterError, subprocess.TimeoutExpired, OSError) as error:
        print(f"loop: the bench cannot give its figures: {error}", file=sys.stderr)
        sys.exit(1)
