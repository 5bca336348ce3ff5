# alcmash

alcmash is the clock PLL of a wide stacked-memory PHY on ASAP7. It multiplies a 250 MHz reference to any frequency from 3.2 to 4.8 GHz and delivers four quadrature phases, each buffered into 20 fF of clock tree, so one PHY serves every speed bin from 6.4 to 9.6 Gb/s per pin. The loop is a charge-pump fractional-N PLL around a four-stage pseudo-differential ring. Its divider is steered by a MASH 1-1-1 modulator that carries a constant DC dither in every stage: the first accumulator's LSB is held high, and the second and third accumulators are widened by two bits held at 1, so the residual tones fall at multiples of fref/2^14.

The design is pre-layout, on the kit's predictive FinFET models at 0.7 V ±5% from −40 to 125 °C, with ideal resistors and capacitors that spread ±20% over corners and 0.15 fF on every local net.

```
 ref ──► refbuf ──► pfd ──up/dn──► pump ──vcp──► filter ──vctrl──► ring (4 stages, 4-bit bank) ──► clkbuf x4 ──► ck0 ck90 ck180 ck270
                     ▲                ▲ trim, icp                 │ ▲ band                          (20 fF each)
                     │                │                           ▼ │
                  divbuf ◄──────── divider 9..24 ◄──────────── tapbuf (dummies on the other phases)
                                      ▲ ratio
  bias (beta multiplier) ──► ring, pump, vpreset            logic: mash111 (clocked by the divided clock)
```

## Results

The figures below come from `signoff run signoff/alcmash.toml` (the run that `make check` and CI make), in the clean-clone `.ci/run` of commit 58faeb8 with an empty HOME, on the pump and ring drawn for matching. RUN_SUMMARY A figure from the schematic is a transistor simulation of the netlists in `circuits/` with no layout. A figure from the model is the loop model of `model/` with its parameters measured on the schematic at the same corner, and jitter is an estimate from simulated sensitivities and device noise. A figure from RTL is the logic under Icarus. A row marked "own" is the project's own row in `signoff/alcmash.toml`, and every other limit is the specification's. The logic, modulator and flow rows are judged once, at tt, since no corner bears on RTL and the flow bench times its own slow and fast corners.

<!-- results: begin -->
<!-- results: end -->

Every seed of 20 mV a device now measures at every corner in the quadrature and pump benches. The quadrature error is met at every corner with the ring's starving devices as 208 one-fin copies and the clock buffers' first stage as 15 (`doc/quadrature.md`). The static phase error after the trim is met at every corner with the pump redrawn for matching, and its trim a fixed share of the coded Icp (`doc/pump.md`). Two seeded rows stand unmet on `signoff/pending` with their best figures and attempts: the trim's largest step (trim_slope_most), because the steering turns off slowly and the up units lack headroom at ss, and Icp's sigma at ss (icp_sigma), 3.542% against 3.5%, because the redrawn ring's lock point at ss, 0.288 V, leaves the down units little headroom. The model's bandwidth and peaking hold at Icp three sigma either side, calibrated and crossed in temperature, at every corner.

The power row adds the routed logic's power as recorded in `flow/logic_power.json` (0.6146 mW, vectorless) to the analog blocks from the schematic. The lock figures are of the settling run with the oscillator and divider fitted at each corner, and the ten-cycle rows of every block on transistors (under The loop bench).

The three planted faults of every CI run are caught in it: `tests/faults/half_r1.patch` (R1 at half value) on bandwidth, `tests/faults/dither_bits.patch` (stage 2's dither bits tied low) on mash_bit_exact, and `tests/faults/pump_mirror.patch` (the down array's largest group drawn one unit short) on pump_matching. The fourth, `tests/faults/hold_margin.patch` (the flow's hold margin dropped), is planted only in the release check, since it needs a second run of the flow (under Open items).

Other figures of the same run:

| Figure | tt | ss | ff | Source, bench |
|---|---|---|---|---|
| band, pump code at 4.0 GHz | 11, 21 | 14, 25 | 7, 19 | schematic, model and loop |
| preset tap kept at 4.0 GHz, and its vpreset (V) | 38, 0.3715 | 46, 0.3788 | 27, 0.3489 | schematic, loop |
| lock point at 4.0 GHz (V) | 0.3734 | 0.3802 | 0.3503 | schematic, loop |
| Kvco/f at the lock point (per volt) | 0.933 | 0.858 | 0.971 | schematic, model |
| least Kvco/f over the bands (per volt) | 0.779 | 0.720 | 0.771 | schematic, vco |
| Icp at the calibrated code (µA) | 19.85 | 18.67 | 24.06 | schematic, model |
| fractional spur offset (MHz) | 1.14 | 1.14 | 44.1 | model |
| ten-cycle start, ring at the last voltage measured before the run (ppm from the target) | 3 | 14 | −14 | schematic, loop |
| ten-cycle run, model against transistors (ps) | 1.4 | 11.8 | 5.6 | model and schematic, loop |
| whole transistor deck, seconds per simulated ns at 3 ps | 7.1 | 6.7 | 7.2 | schematic, loop |
| quadrature spacing sigma over 16 seeds (ps) | 1.270 | 1.240 | 1.165 | schematic, quadrature |
| Icp's sigma over 16 seeds (%) | 2.65 | 3.54 | 2.41 | schematic, pump |
| ring, clock buffers, divider, pump with detector and bias, at 4.8 GHz (mW) | 2.60, 0.26, 0.05, 0.54 | | | schematic, power |
| Icp at code 32 (µA) | 29.46 | 23.03 | 40.10 | schematic, pump_block |
| trim step at code 32 (nA), as a share of Icp (%) | 80.4, 0.273 | 69.1, 0.300 | 105.9, 0.264 | schematic, pump_block |
| vpreset at tap 32 (V), and one tap's step (mV) | 0.350, 3.54 | 0.333, 3.21 | 0.368, 3.75 | schematic, pump_block |
| detector reset pulse (ps) | 44.6 | 60.7 | 33.9 | schematic, pfd |
| divider input to output (ps) | 17.1 | 22.5 | 13.2 | schematic, divider |
| bias and pump power (µW) | 541 | 522 | 618 | schematic, pump_block |

The lock figures are of the settling run with the oscillator and divider fitted at each corner. The loop closes from the kept tap, and the loop bench prints that tap (`preset_tap`), its voltage (`preset_v`) and the lock point's distance from it (`lock_from_preset_mv`): 1.87, 1.33 and 1.40 mV at tt, ss and ff. Each lock figure is the slow tail of the loop's settling from a phase error of 192 to 354 ps, not a static offset, and C1 charges through R1 with a time constant of 335 ns at tt. The seconds per ns were measured with every bench running at once on eight cores, so an idle machine runs faster.

The loop bench always settles with the oscillator and divider fitted at the corner, because the whole transistor deck would take over an hour for the settling run (seconds per ns above, times 700 ns). Its ten-cycle run has every block as transistors.

![Lock transient at typical](doc/lock_transient.png)

The plot is drawn by `tools/plot_lock.py` from the typical corner's settling run of the loop bench in the clean-clone run of 58faeb8.

![Step response, model against schematic, at typical](doc/step_response.png)

`tools/plot_step.py` draws the settling run's 16-cycle-mean time error against the model's from the same start, from the same run.

## What you need

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. `make check` runs `signoff run` on each configuration in `signoff/`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`. |
| ngspice 45 with OSDI and XSPICE d_cosim | Every bench |
| The ASAP7 kit under `$PDK_ROOT` | Device models (`models/ngspice`, `models/osdi/bsimcmg.osdi`) |
| Icarus Verilog, Verilator | The modulator in the loop (d_cosim), the logic and modulator benches under cocotb, lint |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with OpenROAD and Yosys | The logic's flow on the asap7 platform |
| Python 3 with numpy, scipy, numba, cocotb, matplotlib, pytest | Installed into `build/venv` by `make` |

## Building and testing

From a fresh clone, two commands do all the set-up:

```
make          # venv, sizing tables, logic, then the closed loop at typical with its lock figures
make check    # unit tests, then signoff run on each configuration in signoff/
```

`.ci/run` installs what it needs, calls `make check`, prints `signoff/pending` and its own wall and CPU time, and fails on SIGNOFF FAIL or ERROR.

| Target | What it does |
|---|---|
| `make tables` | gm/ID and delay tables into `build/tables/` |
| `make loop-corners` | The loop bench at every corner |
| `make logic-sweep` | The whole loop from cold at every target from 3.2 to 4.8 GHz in 10 MHz steps, in the logic bench around the model (over an hour) |
| `make benchmark-model` | Times 1 ms of loop in the model on one core |
| `make plots` | The lock transient, the step response and the phase noise into `doc/`, from the last typical runs of the loop and model benches, and the tuning curves from the case files |
| `make flow` | The logic's OpenROAD flow alone, as the flow bench runs it |
| `make flow-record` | The same, also writing the routed logic's power into `flow/logic_power.json` for the power bench |
| `make startup-timing` | A cold start at each speed bin and at the worst preset at tt, ss and ff, in the logic bench around the model, into `model/data/startup_timing.json` and `doc/startup_timing.png` (about 10 CPU-minutes) |
| `make bias-settle` | The bias block, the filter at its preset and the ring's converter from the enable at every corner, with the starving current's settling against the sequencer's wait (about 2 CPU-minutes) |
| `make model-data` | The packaged model's data: parameters and jitter spectra at each corner and the behavioural model's start-up table (about 16 CPU-minutes) |
| `make crossings` | Each block's shortest bench at the four corner crossings, into `doc/crossings.md` (about 100 CPU-minutes) |
| `make wire-load-study` | Every analog bench at every corner with 0.3 fF of wire, against the last `make check`, into `doc/wire_loads.md` (about 200 CPU-minutes) |
| `make quadrature-sigma` | The quadrature spacing's sigma over 64 seeds at tt |
| `make quadrature-sensitivity` | ps per mV of each ring and buffer device at tt |
| `make quadrature-expanded` | Expanded fingers against collapsed ones over the same seeds |
| `make frequency-spread` | The ring's starving currents and the pump reference over 64 seeds at each corner |

The clean-clone `.ci/run` that gave the results above (commit 5006c55, with nothing else running on the machine) took 34 minutes on eight cores and 151.9 CPU-minutes in all, as `.ci/run` printed them, inside CI's limits of 45 minutes and 200 CPU-minutes. The unit tests took 3.4 minutes (417 tests in 202 s), signoff's benches 23.9 minutes (1433 s) and its three faults 6.7 (404 s), which rerun the model bench at every corner, the modulator bench and the pump_block deck. The flow bench took 27.3 CPU-minutes and 18.0 minutes, routing on two threads 23.5 CPU-minutes of it in 12.9 minutes. The loop bench is the largest cost after it: at each corner its ten-cycle run (370 to 395 s) runs beside its settling run (620 to 765 s), with the corner's block runs before them. The model bench took 7.0 CPU-minutes at tt, 3.2 of them in the jitter estimate, and 3.4 and 3.6 at ss and ff. The quadrature bench took 2.2 CPU-minutes at tt and 4.2 at ff, where more seeds need a tighter second run, the pump bench 5.7 at ss, where every seed measures, and the logic bench 3.6 with the 262 µs bias wait. The flow's fault, `fault_hold_margin`, stays planted only in the release check: signoff runs the faults after the benches, so a second flow there would take CI to about 52 minutes. The clean-clone run of 80b0ebb took 48 minutes and 232.9 CPU-minutes, with ten-cycle runs of 590 to 648 s, settling runs of 1083 to 1299 s and a flow of 39.9 CPU-minutes. The divider and detector benches run their sweeps at a largest step of 2 ps, which gave the same counts and widths within 0.1 ps of 1 ps at all three corners in about half the time.

While you work, run one bench at one corner, for example `signoff sim signoff/alcmash.toml vco --corner tt`.

## Datasheet and models

`doc/datasheet.md` is the datasheet for a PHY team: pins, register map, modes, the frequency of every speed bin, the start-up timing, the results at every corner and the power by block.

The loop model installs from a clone as the Python package `alcmash_model`, with the data recorded at each corner, and its command prints the lock time, integrated jitter and largest spur of a speed bin, mode and corner:

```
python3 -m venv alcmash-env
alcmash-env/bin/pip install .
alcmash-env/bin/alcmash-model --bin 9.6 --mode fractional --corner tt
```

`model/alcmash_behavioural.sv` is a behavioural model of the whole IP for digital simulations, with the reference in, the four phases out, and the logic's register port, `locked` and `cal_fail`. `doc/model.md` describes both. `tests/test_install.py` installs the package into a fresh virtual environment and runs the command, and `tests/test_behavioural.py` checks the behavioural model's frequency and lock time against the Python model's for the six speed bins under cocotb on Icarus.

## Blocks

Each block is one hand-written ngspice subcircuit in `circuits/`, sized from the tables that `tools/sizing_tables.py` generates. `circuits/alcmash.sp` wires them, and `circuits/oscillator.sp` and `circuits/divider.sp` group the ring and the divider chain. Those three are levels above the cells and are included by the benches.

| Cell | Ports | Function |
|---|---|---|
| bias | vdd vss en pcode5..pcode0 nbias pbias icp_ref vpreset | Beta multiplier with start-up, its matched devices drawn as one-fin copies, a 32 to 1 core pair and degenerated mirrors, so that threshold mismatch moves its currents little. The ring's fixed share on nbias is temperature-flat, a CTAT current less a share of the core's PTAT current. The pump reference is vdd/3 across a resistor of the filter's kind. vpreset comes through one buffer from a 64-tap R-2R ladder over the middle third of vdd, vdd/192 a tap (3.6 mV at 0.7 V) with tap 32 at vdd/2, as pcode selects. |
| inbuf | in out vdd vss | Two inverters. One instance buffers the reference and one the divider output, so both detector paths match. |
| pfd | ref div en up upb dn dnb bbpd vdd vss | Tri-state detector on TSPC flops with a latch, reset of about 45 ps, and an early-late sampler (bbpd high when the divider edge is early). |
| pump | up upb dn dnb vcp icp5..icp0 trim4..trim0 icp_ref vdd vss | Current steering, 1 µA a code step from degenerated one-fin copies, replica-held dummy node, up-down balance loop, and a signed trim bleed that always flows, 0.25% of the coded Icp a step, split from µA cells by a ratio of resistors. |
| filter | vcp vctrl preset vpreset vdd vss | C1 78 pF with R1 4.3 kΩ, C2 2 pF, R3 4.3 kΩ with C3 0.92 pF, and preset switches on vcp and on the zero node. |
| ring_vi | vctrl nbias nstarve pstarve vdd vss | A fixed current from nbias, filtered at 8 kHz, plus a degenerated transconductance from vctrl, summed and mirrored to the starving rails, the up rail through its own degenerated mirror from the sum, so Kvco/f stays nearly equal in every band. |
| ring_stage | inp inn outp outn band3..band0 nstarve pstarve vdd vss | Pseudo-differential starved stage with cross-coupled inverters and a binary bank on each output. Its starving devices are 208 one-fin copies each, so that mismatch moves the quadrature less. |
| clkbuf, tapbuf | in out vdd vss | Inverter chains. clkbuf drives 20 fF, its first stage 15 one-fin copies so that mismatch moves the quadrature less. One tapbuf drives the divider, three drive dummy loads. |
| div23_tspc, div23 | fin fout modin modout p (extend) vdd vss | Extended-range 2/3 cells, all TSPC. r4 low makes stage 3 end the chain, for ratios 8 to 15. |
| retime | clock data q vdd vss | Retimes the chain on the ring edge, so the output delay does not depend on the ratio. |

The top level adds `bias_enable` (the bias) and `detector_enable` (the detector's en) as separate ports, because the band search runs the ring with the detector held in reset. Register codes are binary: band 0 is the lowest frequency, and the divider ratio is the value of r4..r0. The trim code is sign and magnitude: trim4 high bleeds current into vcp.

The ring converter's fixed share settles with a time constant of 20 µs at typical and about 29 µs at ss after the bias starts, because its gate is filtered to keep the bias block's noise off the starving rails. The sequencer therefore waits 262 µs before the band search, which `make bias-settle` checks on transistors at every corner.

`benches/blocks.py` holds the block measurements that the model and loop benches share: the ring at a band and control voltage on the IP's own bias, the band search and pump code by the logic's rules (`model/calibration.py`), vpreset, the pump, the detector's reset pulse, the divider's delay and a fit of the filter's values, each a short ngspice run of 6 to 45 s. `tools/loop_case.py --corner tt` makes `tests/cases/loop_typical.json` for the logic bench from these runs at typical, and `--corner ss` and `--corner ff` make `loop_slow.json` and `loop_fast.json` for the start-up timing and the packaged model (5.5 and 11.9 minutes on two cores). Run it again after a change to any analog block, then `make startup-timing` and `make model-data`.

## The logic

The logic is synthesisable SystemVerilog in `rtl/`, one module a file, with `alcmash_logic` as its top level. Everything runs on the reference clock except the modulator and the counting side of the divided-clock counter, which run on the divided clock. Every flop has an asynchronous reset to a known value.

| Module | Function |
|---|---|
| alcmash_logic | Top level. Holds the modules below, and carries the ratio's mode (search, trim integer, final) to the divided clock through two synchronisers that must agree for two cycles. |
| regs | Register port and map, the pump table, and the flag for a ratio the divider cannot hold. |
| sequencer | Bias settle, band search, preset search, gain, close, trim, return to the programmed ratio, locked, failed. Each step has a limit in reference cycles that ends in cal_fail. |
| band_search | Binary search over four band bits with one more count at the neighbouring band, then the preset search over the ladder's 64 taps at the closing ratio, then two gain counts 14 taps either side of the kept tap and the pump code, by the rules of `model/calibration.py`. |
| cp_trim | Averages the early-late sign over 64 reference cycles after 192 cycles of settling, and steps the trim code by one until the sign turns. |
| lock_detect | Lock windows of 1024 reference cycles, the slip detector, and the divided-clock counter that the band search also uses. |
| divided_counter | Counts divided-clock cycles over a window of reference cycles and returns the count through two-flop synchronisers. A count that does not return within 16 reference cycles of the window's end reads as a stopped clock. |
| synchroniser | Two-flop synchroniser. |
| mash111 | The modulator (below). |

| Port | Direction | Width | Function |
|---|---|---|---|
| reference_clock, divided_clock, reset_n | in | 1 each | Clocks and asynchronous reset |
| up, dn, bbpd | in | 1 each | Detector outputs for the slip sampler and the trim; bbpd high means the divided edge is early |
| address, write_data, write_enable | in | 5, 16, 1 | Register port, written on the rising reference edge |
| read_data | out | 16 | Register read |
| band, icp, trim | out | 4, 6, 5 | To the bank, the pump code and the trim bleed |
| bias_enable, detector_enable, preset | out | 1 each | To the bias, the detector and the filter's preset |
| pcode | out | 6 | vpreset's tap on the ladder |
| ratio | out | 5 | r4..r0 to the divider |
| locked, cal_fail | out | 1 each | Status |

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0x00 | control | 0 run, 1 fractional, 2 dither, 3 use the pump table (no gain measurement), 4 band override, 5 pump override, 6 trim override, 7 preset override | 0x0004 |
| 0x01 | integer | 4:0 N_int | 16 |
| 0x02 | fraction | 9:1 A[9:1], bit 0 reads 1 | 0x0001 |
| 0x03 | band | 3:0 band override | 8 |
| 0x04 | pump | 5:0 pump code override | 32 |
| 0x05 | trim | 4 sign, 3:0 magnitude (override) | 0 |
| 0x06 | gain | 7:0 gain target in units of 1/128 | 125 |
| 0x07 | status (read only) | 0 locked, 1 cal_fail, 2 ratio out of range, 3 preset at the ladder's end, 7:4 state, 11:8 state that failed, 15:12 restarts | |
| 0x08 | result (read only) | 3:0 band, 9:4 pump code, 14:10 trim | |
| 0x09 | preset | 6:0 preset tap override, 0 to 63 | 32 |
| 0x0A | preset result (read only) | 5:0 preset tap, 6 preset at the ladder's end, 7 preset override off the ladder | |
| 0x10 to 0x1F | pump table | 5:0 code for band (address − 0x10) | 32 |

States are 0 idle, 1 settle, 2 search, 3 preset, 4 gain, 5 close, 6 trim, 7 return, 8 locked and 9 failed. A preset override above 63 is refused as a ratio out of range is, with cal_fail and idle as the state that failed. The ratio flag is set for N_int outside 12..20 in fractional mode, or outside 9..24 in integer mode, and the sequencer then fails at once with the bias off.

You write the ratio and the mode with run low, then set run. The sequencer enables the bias and waits 65536 reference cycles (262 µs) for the ring converter's filtered bias, which at ss comes within one count in 2048 of its final current 237 µs after the enable (`make bias-settle`, schematic, `doc/startup.md`). It then searches the band with vcp preset at the middle tap and the detector off, with the divider at N_int in integer mode. The preset search then keeps the tap just below the lock point at the closing ratio, the integer nearest the programmed ratio (N_int, or N_int + 1 when A ≥ 512), with four counts of 256 cycles and three of 2048, and the pump code comes from two counts 14 taps either side of that tap: code = gain × (count_high + count_low) / (128 × (count_high − count_low)). It closes the loop from the kept tap at the closing ratio, waits for four good lock windows, trims there in integer mode, returns to the programmed ratio, and asserts locked after four good windows in the final mode. Slips are ignored across both mode changes. Once locked, a window more than two counts from 1024, a slip, or a count that does not return restarts the search.

| Step | Limit (reference cycles) | Six speed bins at tt, ss and ff (RTL around the model) |
|---|---|---|
| bias settle | 65536 | 65536 |
| band search | 4096 | 1211 to 1814 |
| preset search | 16384 | 7457 or 7458 |
| gain | 8192 | 4193 or 4194 |
| close, four good windows | 16384 | 4118 to 5147 |
| trim | 8192 | 514 |
| return, four good windows | 16384 | 4629 to 4632 |
| whole start, from reset release to locked | | 87663 to 89298 (350.7 to 357.2 µs) |

The step durations come from the run of `make startup-timing` recorded in `model/data/startup_timing.json`: a cold start at each speed bin and at the worst preset, in the logic bench around the model fitted to schematic block runs at each corner (`doc/startup.md`). The band search takes about 1512 cycles, one count less (1211 and 1213 at ss) where it keeps band 15, which has no neighbour above, and one count more (1814 at ff for 6.4 Gb/s) where it keeps no trial band and counts band 0. The kept tap lay from 0.98 taps below to 0.11 taps above the model's lock point in every start of that run.

`benches/logic.py` (bench `logic`) lints every module with Verilator, runs the reset test, sweeps the band search alone over 161 targets from 3.2 to 4.8 GHz in 10 MHz steps with counts from the model, and closes the loop around `model.loop.EdgeModel`, edge by edge, for these cases: cold starts at 3.2, 4.0 and 4.8 GHz in integer and fractional modes, the overrides, a ratio the divider cannot hold, a target above the highest band, a ring that does not run, a ring that drifts until vctrl rails 0.3% off, and a stopped divided clock. It prints `failures` and `unknown_outputs`. Its model parameters are `tests/cases/loop_typical.json`. `tests/test_regs.py` checks the frequency of every speed bin against exact arithmetic.

| Bin | Output | Mode | N_int | A | Error |
|---|---|---|---|---|---|
| 6.4 Gb/s | 3.199951 GHz | fractional | 12 | 819 | −48.8 kHz |
| 7.2 Gb/s | 3.599854 GHz | fractional | 14 | 409 | −146.5 kHz |
| 8.0 Gb/s | 4.0 GHz | integer | 16 | | 0 |
| 8.0 Gb/s | 4.000244 GHz | fractional | 16 | 1 | +244.1 kHz |
| 9.2 Gb/s | 4.599854 GHz | fractional | 18 | 409 | −146.5 kHz |
| 9.6 Gb/s | 4.800049 GHz | fractional | 19 | 205 | +48.8 kHz |

`make logic-sweep` starts the whole loop from cold at all 161 targets at tt, ss and ff, the RTL around the model fitted to schematic block runs at each corner, and records each start's band, kept tap, the model's lock point and cycles in `doc/lock_sweep.csv`. The band search alone leaves the lock point up to tens of millivolts from the middle tap, and a loop closed there settles slowly through R1 (`doc/failures/loop-preset-offset.md`), so the preset search closes the loop from the tap just below the lock point at the closing ratio, within one tap of it. In the sweep's recorded run all 483 starts locked with no restart and no cal_fail, the kept tap lay from 0.98 taps below to 0.45 taps above the model's lock point, the preset search took 7457 or 7458 reference cycles and each start 87963 to 89001. At ss two lock points lay 1.4 mV below tap 0, and those two starts ended the search at tap 0 with the end flag set, closed 0.45 taps from the lock point and locked, while the highest lay 1.1 mV below tap 63. The sweep was not run again on the present case files, so these figures are from its run on the case files made before the ring's fixed share became temperature-flat and the converter quieter, at ss on an older `tests/cases/loop_slow.json` still (`doc/startup.md`). It took 112 CPU-minutes.

## The modulator

`rtl/mash111.sv` is the modulator: a 10-bit first accumulator on A with A[0] held at 1, second and third accumulators of 12 and 14 bits fed with the last stage's sum and two dither bits, the noise-cancelling network, and the ratio N_int + y held to 9..24. The dither input clears the extra bits for test, which leaves only the first stage dithered by A[0]. `model/mash.py` is the same modulator in Python.

The modulator bench `benches/mash.py` lints the RTL with `verilator --lint-only -Wall`, where any warning fails the bench. It then runs the RTL under cocotb on Icarus for ten odd words, each with and without dither, from reset at N_int = 16. It counts cycles where RTL and model differ, runs whose ratio over a period of 2^14 cycles is not N_int·2^14 + 16·A, cycles outside −3..+4, and runs with fewer than three ratios. For the word 0101000001 it takes the RTL's output over whole periods and counts spectral lines within 200 dB of the largest that lie off n·fref/2^11 with the first stage dithered, and off n·fref/2^14 with all three, as "11 GHz CMOS sigma-delta frequency synthesiser" (Electronics Letters 42(21), 2006) shows in its Experimental results. The tone counter is `benches/tones.py`. The planted fault `tests/faults/dither_bits.patch` ties stage 2's dither bits low. mash_bit_exact catches it, while the tone counts stay at zero, because the period stays 2^14.

## The logic's flow

`benches/flow.py` (bench `flow`) takes `alcmash_logic` through the kit's stock OpenROAD flow for the asap7 platform on one core, with routing on two threads, with the constraints of `flow/alcmash_logic.sdc` and the settings of `flow/config.mk`: synthesis at the slow corner, repair at the slow and fast corners together, hold repaired to a margin after the clock tree. It then times the routed layout in its own OpenROAD sessions, one Liberty corner at a time with every delay derated by 5% early and late, and prints the worst setup and hold slack over the slow and fast corners, the router's and the antenna check's violations, the logic's area and its power. The reference clock is timed at 250 MHz and the divided clock at 1875 ps, 4.8 GHz over the least ratio of 9. The ratio outputs are held to the window in which the divider bench shows that the chain takes a new ratio, and every crossing between the two clocks carries a bound of one divided cycle. `doc/flow.md` gives the constraints, the ratio's window and the results.

| Figure | Limit | Routed logic |
|---|---|---|
| worst setup slack over the slow and fast corners, 5% derate (ns) | at least 0 | 0.1118, at the slow corner |
| worst hold slack over the slow and fast corners, 5% derate (ns) | at least 0 | 0.0252, at the fast corner |
| router and antenna violations | 0 | 0 |
| die area, cell area (µm²) | | 1638.1, 582.0 |
| power at the typical corner, vectorless (mW) | | 0.6146 |
| cost | | 27.3 CPU-minutes in 18.0 minutes, of which routing 23.5 CPU-minutes in 12.9 minutes on two threads |

These are from the flow bench in the clean-clone `.ci/run` of 5006c55 named under Results (routed logic). The preset search grew the logic, so its power rose from the 0.4094 mW recorded in `flow/logic_power.json` before it, and the record is made again with `make flow-record`. In an earlier version the band search came to take its two products a multiplier bit a cycle, which cut the logic from 4391 to 3768 cells with no saving in routing. `doc/flow.md` gives the trials of cheaper routing, none of which saved more than 6%. The hold margin of 40 ps is what holds the hold row: `tests/faults/hold_margin.patch` drops it, and in the release check of 80b0ebb the flow bench then gave −0.0135 ns of hold slack at the slow corner (−0.0118 ns at the fast one), so `fault_hold_margin` failed `flow_hold`. That fault has not been planted on this version. CI runs the flow once and plants this fault only in the release check (`signoff run signoff/alcmash.toml --release`), because signoff runs the faults after the benches and a second flow there would take CI to about 52 minutes.

The power bench adds the routed logic's power from `flow/logic_power.json`, which `make flow-record` writes, in place of the plan's 1 mW budget, and the flow bench's own row `flow_power_record` fails when a run's power moves more than 10% from that record.

## The loop model

`model/loop.py` is the loop edge by edge. Reference edges come every T = 1/fref. The ring's phase is the integral of f(vctrl) over time, where f is a cubic fit of the band's measured frequencies against vctrl, held at its end values outside the measured range. A divided edge comes when the phase has advanced by the ratio in force, plus the divider's delay. The detector raises up at the reference edge and dn at the divided edge, and resets both a reset pulse after the later one. The pump drives code × unit up and code × unit × (1 + mismatch) down, with the leakage and the trim bleed always flowing, and stops within 100 mV of either rail. The filter is the linear network of R1 and C1 in parallel with C2 on vcp, and R3 to vctrl with C3. Between events it is advanced exactly from its eigenvalues, and each divided edge is found by Newton's method on the phase integral. `EdgeModel` steps the loop event by event for the logic bench, and `run` makes long runs in numba. Both share one kernel and agree edge for edge.

`model/linear.py` is the same loop linearised. The open-loop gain is G(s) = Icp/(2π) · Z(s) · 2π·Kvco/s / N · e^(−sT/2), where Z is the filter's transimpedance from vcp current to vctrl and the last term is half a reference period of sampling delay. Bandwidth and peaking are those of G/(1+G). The same module gives each noise source's transfer to the output phase.

| Parameter | Measured by (`benches/blocks.py`) |
|---|---|
| f(vctrl) of the band, five points from 0.15 V to vdd − 0.15 V | The transistor ring on the IP's bias, loaded as in the loop |
| band and pump code | The band search and gain counts, by the logic's rules, from the same ring |
| divider delay | A short run of tapbuf and the divider chain, tap to detector input |
| pump unit, mismatch, leakage, trim step | The pump on its bias at the lock voltage, pulsed for the currents and at DC for the leakage and trim |
| reset pulse | The detector with two aligned edges through the input buffers |
| R1, C1, C2, R3, C3 | An AC run of the filter and a fit of the five values |
| vpreset and its step | The bias block's operating point at each of the ladder's 64 taps |

The model bench (`benches/model.py`, bench `model`) makes these measurements at each corner and prints bandwidth and peaking at N = 16, 4.0 GHz, the same with the pump code one step either side, the edge model's agreement with the linear one on a 10 ps step, and the largest fractional spur for the word 0101000001 at N_int = 16 (4.078 GHz) from one modulator period of settling and four measured periods. The spur comes from the ring's excess phase sampled at each reference edge, so lines above fref/2 fold below it. It also calibrates at one end of the temperature range and runs at the other, both ways. At typical it adds the jitter estimate below.

`make benchmark-model` times 1 ms of loop (250,000 reference cycles) on one core. In one run here it took 1.48 CPU-seconds with numba, and the same inner loop with numba's compiler turned off took 2.57 s for 2,000 cycles, about 321 s scaled to 1 ms, so numba is about 218 times faster.

## Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter is an estimate from simulated sensitivities and device noise. `benches/noise.py` makes it for the model bench at typical, in integer mode at 4.0 GHz. Charge kicks of 2 fC in one transient of the transistor ring give the sensitivity of each kind of node over one cycle, and `.noise` at 16 bias points of that cycle gives each device's noise, flicker included. White noise goes through the rms and flicker through the mean of each device's sensitivity. The converter's and bias block's noise reaches the ring through the measured frequency gains of nstarve and pstarve. R1 and R3 give 4kTR, the pump its noise during its on-time share, and each buffer inverter its noise at the switching point over its slew. The linear model carries each source to the output, and the jitter is integrated from 100 kHz to 100 MHz.

At typical the estimate meets the 4 ps row. These figures are from the model bench at tt in the clean-clone run of 58faeb8 named under Results (an estimate from schematic sensitivities and device noise, through the model), with the pump's unit current doubled and the filter's resistors halved, which took R1 and R3 together from 1.86 to 1.37 ps. The pump's share rose from 1.13 to 1.33 ps, since the down units now have half the degeneration.

| Source | Jitter (ps rms) |
|---|---|
| ring, all | 2.57 |
| of which the converter and bias on the starving rails | 2.07 |
| of which the ring's own devices | 1.52 |
| R1 | 0.94 |
| R3 | 1.00 |
| R1 and R3 together | 1.37 |
| pump and bias | 1.33 |
| detector paths and clock buffers | 0.04 |
| total, `jitter_ps` | 3.20 |
| fractional mode with the modulator's quantisation, `frac_jitter_ps` | 3.40 |

The ring still gives the largest share, and the converter and bias on the starving rails give 2.07 ps of it, against 4.48 ps in the clean-clone run of 80b0ebb. The converter's fixed share is now a degenerated copy of the bias block's temperature-flat nbias diode, as attempt 9 in `doc/failures/noise-jitter.md` gives it. Such a converter moved the lock point tens of millivolts from the fixed vpreset of earlier versions, and it came into the tree with the preset search over the 64-tap ladder, which closes the loop within one tap of the lock point (`doc/failures/loop-preset-offset.md`).

![Phase noise by source at typical](doc/phase_noise.png)

`tools/plot_noise.py` draws the plot from the spectra that the estimate saves in the model bench's run folder, here those of the clean-clone run of 58faeb8.

## The loop bench

`benches/loop.py` is a command bench that signoff runs at each corner. It reads the corner's models and the cells from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and works in `$SIGNOFF_DIR`. At each corner it:

1. Measures the blocks with `benches/blocks.py`, as the model bench does: the band search and pump code by the logic's own rules, the oscillator curve of the chosen band, and the pump, detector, divider and filter figures.
2. Runs two ngspice runs side by side. The ten-cycle run has every block as transistors, N_int = 16 and A = 0000000001, and starts in lock: vcp at the lock voltage, the modulator loaded with the state that the model reaches after 1000 cycles, and the divided edge 20 ps late. No probe run comes first. The loop logic in d_cosim times the reference path with four early edges, predicts the next divided edge from two divided edges and the ratio in force, and places the reference against it (`benches/cosim/reference_clock.sv`). The run counts ring edges in each divider period against the ratio that the modulator set, and checks that the pump charge of each cycle has the sign of the detector's time error. `cycle_errors` is the sum of both. The settling run has the oscillator and divider fitted at this corner (`benches/parts/`), the divider's delay from its own short run, and every other block as transistors. It starts from the preset band, pump code and vcp with the divided edge about 300 ps late, placed from the fitted ring's start phase and frequency. `lock_error_ps` is the largest magnitude of the 16-cycle mean of the detector's time error over the last 32 reference cycles.
3. Runs the loop model from the settling run's release, with the same band, pump code, preset voltages, ratios and first error and the parameters of step 1, and compares the two 16-cycle-mean time-error responses. `step_error_pct` is their largest difference as a share of the first error. The model also runs the ten transistor cycles from their start (`ten_cycle_model_difference_ps`, a figure with no row).

The settling run is 0.7 µs long, because the loop's slow pole must carry the few millivolts between the preset and the lock voltage onto C1. It caps the step at 20 ps with ngspice's charge tolerance at 0.03 fC, so that the step shortens at each detector and buffer edge, and uses the KLU solver where KLU finds the operating point and ngspice's own solver where it does not. With the default tolerance of 10 fC, a hundred times the charge on a femtofarad node, the step never shortened and the run stalled. Where a run stalls, the bench keeps its log as `settling_stalled_*.log` and runs again at 0.01 fC, then at 10 ps, then at 5 ps with 0.001 fC. The ten-cycle run caps the step at 3 ps, and at 2 ps where that stalls, and starts where the transistor ring runs at the target at the same step. Every run checks that its reference edges lie a whole period apart and that its waveform reaches the stop time. `doc/loop_cost.md` gives what each run costs and how the step settings compare.

The modulator runs in ngspice through d_cosim on Icarus. The bench prints which settling form it used (`settling_fitted`), how many distinct ratios the modulator set, and the measured cost. It stops with a message naming the cause and a non-zero exit when ngspice fails or aborts, or when a measurement finds nothing. Its measurements are in `benches/loop_measure.py`, with tests in `tests/test_loop_measure.py` and `tests/test_loop_step.py`.

## Mismatch

The kit has no mismatch models, so the seeded benches draw their own. `benches/mismatch.py` gives every transistor below a bench's instances its own threshold offset through `delvtrand`, an instance parameter of the kit's BSIM-CMG devices, drawn from 20 mV sigma by a seed and the device's path, so a device keeps its draw whatever the order of the netlist. A device written with m = M stands for M copies and takes one draw of 20 mV over the root of M, the mean of the M draws that it takes when it is expanded into M instances. Expanded and collapsed gave one quadrature spacing's sigma within 6.1% of each other over the same seeds (`make quadrature-expanded`, `doc/quadrature.md`). Matched devices are therefore drawn as copies of one or a few fins, as they would be laid out.

| Bench or tool | Seeds | What it gives | Guide |
|---|---|---|---|
| `quadrature` | 1 to 16 | Quadrature spacing error at 4.8 GHz | `doc/quadrature.md` |
| `pump` | none, then 1 to 16 | Static phase error after the trim, trim slope, Icp's spread, reference spur | `doc/pump.md` |
| `make quadrature-sigma` | 1 to 64 | Sigma of one quadrature spacing | `doc/quadrature.md` |
| `make frequency-spread` | 1 to 64 | Spread of the ring's starving currents and the pump reference | `doc/frequency_spread.md` |

The quadrature bench (`benches/quadrature.py`) runs the oscillator on its own bias block with each clock into 20 fF and the tap into the divider's clock gates. It finds the band and control voltage for 4.80005 GHz (N_int = 19, A = 205) as the band search does, tunes each seed to the target as the band search and the loop would, and measures each quarter-period spacing at the clocks' vdd/2 crossings over 6 cycles. The pump bench (`benches/pump.py`) finds the 4.0 GHz lock point as the logic calibrates the loop, and sweeps the detector, pump and filter with both input buffers and the bias on transistors, the offset between reference and divided edge and the trim code stepped each cycle. From each seed's charge, sampler and bleed curves it emulates the search of `cp_trim` and gives the static error where the search stops. Both benches stop at the first seed that gives no oscillation at the target or no charge curve, name it and exit with an error, so the rows they feed read as not measured.

With 20 mV a device, the first design fell far short. The bias block's single devices moved the ring's current by 58% sigma, so 7 of 16 quadrature seeds could not reach 4.8 GHz in any band. Drawn as one-fin copies with a stronger core, the bias block and converter now move it by 5.7% at tt (`doc/frequency_spread.md`), and every seed reaches the target. The ring's starving devices are now 208 one-fin copies each and the clock buffers' first stage 15, which took one spacing's sigma from 2.83 ps to 1.27 ps at tt (`doc/quadrature.md`). The pump is drawn with every device that sets Icp as degenerated one-fin copies, from the pump reference's amplifier to the unit sources and the balance loop's replica, and its trim is a fixed share of the coded Icp, split from µA cells by a ratio of resistors (`doc/pump.md`). Every seed now measures at every corner in both benches. The figures are in the results table above.

The pump's own checks (matching over vcp, trim sign and bias start-up) run in the deck `benches/pump.sp` as bench `pump_block`, which the planted fault `tests/faults/pump_mirror.patch` (the down array's largest group drawn one unit short) fails on pump_matching. A single fin short no longer shows, since each unit is 64 degenerated copies and one copy fewer moves the group's current by under 1%.

## Power

The power bench (`benches/power.py`, bench `power`) runs every analog block as transistors at 4.8 GHz, in the band and at the lock voltage that the band search and the oscillator curve give for N_int = 19 and A = 205. The loop is opened at the filter: the filter stays on vcp, and a source through 10 kΩ holds the ring's vctrl at the lock voltage. The divider is held at 19, and the 250 MHz reference drives the IP through a clock driver. Each group of blocks has its own supply source at the same level, so that the bench reads each share. It averages the supply power over one whole reference cycle from 1 ns, checks that the cycle's two halves agree within 1%, and checks that ck0 runs within 0.5% of 4.80005 GHz.

`total_mw` is the analog blocks' power from the schematic plus the routed logic's power (`logic_mw`), which the power bench reads from `flow/logic_power.json`. `make flow-record` writes that file from the flow bench's routed layout at the kit's typical Liberty, with both clocks at 250 MHz and every input toggling 0.1 times a reference cycle (OpenSTA's vectorless estimate), and the flow bench's row `flow_power_record` holds each run within 10% of it.

| Share at 4.8 GHz, tt | Power (mW) | Plan's budget (mW) |
|---|---|---|
| ring and converter | 2.57 | 6 |
| clock buffers into 20 fF | 0.25 | 2 |
| divider, tap and dummy loads | 0.05 | 1.5 |
| pump, detector, input buffers and bias | 0.49 | 1 |
| logic, routed, vectorless, as recorded in `flow/logic_power.json` | 0.41 | 1 |
| `total_mw` | 3.77, and 3.97 in the run of a320fcf with the logic recorded again | 20 |

These are from the power bench at tt in the clean-clone run of 5006c55 named under Results (schematic, and the routed logic's recorded power), with the ring at 4.806 GHz in band 14 at pump code 21 and vctrl 0.3331 V. The analog blocks drew 3.36 mW. The ring and converter drew 2.57 mW, against 2.00 mW in the run of 80b0ebb, on the converter of attempt 9 in `doc/failures/noise-jitter.md`.

In the run of 5006c55 the logic's 0.41 mW was the record made before the preset search grew the logic, and in the run of a320fcf it was the record made again, 0.61 mW. In the run of 5006c55 the flow bench gave 0.6146 mW for the routed logic (die 1638.1 µm², cell area 582.0 µm², setup slack 0.1118 ns, hold slack 0.0252 ns, no violations), 50.12% above the old record, so `flow_power_record` failed there. `make flow-record` then gave the same figures and wrote them to the record, and the power row of the run of a320fcf is 3.97 mW, far inside 20 mW.

## Corner crossings and wire loads

The signed-off corners pair slow devices with low supply, hot and high passives, and fast devices with high supply, cold and low passives. `make crossings` runs each block's shortest bench once at four other pairings that the specification's ranges allow (`tools/crossings.toml`), and `tools/crossings.py` writes the results into `doc/crossings.md`. On ASAP7 nothing analog is drawn, so the layout step is a study: `make wire-load-study` runs every analog bench at every corner with 0.3 fF on every local net in place of 0.15 fF, which also refits the loop model, and `tools/wire_loads.py` writes each row's value and margin at both loads into `doc/wire_loads.md`. Both are recorded runs outside CI.

The crossings in `doc/crossings.md` ran on the circuits of this version: the temperature-flat fixed share, the quieter converter and the preset ladder (schematic, the model's rows from the loop model fitted to block runs at each crossing). The ring's range holds at every crossing, the 5% margin rows too, the closest being the top at ss and −40 °C, 5.253 GHz against 5.04. The oscillator deck and the detector bench now run through at ss and −40 °C. Bandwidth and peaking hold at every crossing, for the calibrated loop, the pump code one step either side, and the loop calibrated at one temperature end and run at the other. One new case fails: at ff with capacitors at 1.2 (ff_passives_high) the ring at 125 °C runs 1.126 times as fast as at −40 °C, against the own row's 1.10, though the crossed bandwidth and peaking rows hold there. It is listed on `signoff/pending` as `crossing_ring_temperature`, and its cause is not yet studied. The seeded rows fail at the crossings as at the signed-off corners, and the pump bench stops at seed 2 at ss and −40 °C and at ff_passives_high.

The wire-load study has not been run whole on this version. Its recorded run in `doc/wire_loads.md` is on the circuits of 80b0ebb and against that run's figures: with the wire loads doubled, every row met at 0.15 fF stayed met, the ring ran about 1% slower, and the loop's lock figure moved most, from 15.8 to 77.4 ps at ss, because the settling run then started from a fixed vpreset. Its two simulator stops are mended. A quadrature run that stalls now tries again with 1 TΩ from every node to ground, and the quadrature bench at tt with 0.3 fF gave 3.34 ps with every seed measured (`signoff sim`, schematic, this ring). A pump sweep that stalls twice runs a third time with a tighter charge tolerance and a 10 ps step, and the pump bench at ss with 0.3 fF measured every seed, with 12.34 ps of static error and Icp's sigma at 3.79% (`signoff sim`, schematic, the redrawn pump before the ring's redraw went in). The study was started on this version beside its CI run and stopped before its loop runs ended, so it stands on `signoff/pending` as `wire_load_study`.

## Open items

`signoff/pending` lists every row that is not met yet and every bench, logic block, fault and study that is not built, each with its reason. CI prints it. The design review of the plan and of the later cases is in `doc/design_review.rst`, and each design failure met on the way has a note in `doc/failures/`.

Every part of the specification is now built: the blocks, the benches, the logic with its flow, the model, the four faults, the crossings and wire-load studies, the datasheet, the start-up timing and the packaged model. What stands on `signoff/pending` falls in three groups.

| Keys | Why they stand |
|---|---|
| trim_slope_most, icp_sigma | Rows unmet under 20 mV a device, each with its best figure and its recorded attempts. The trim's largest step is 12.88 to 17.46 ps a code against 12, and Icp's sigma is 3.542% at ss against 3.5%. |
| crossing_quadrature, crossing_ring_temperature, wire_load_study, ladder_span | Failures or gaps of the recorded studies (`make crossings`, `make wire-load-study`, `make logic-sweep`) |
| ci_budget | The flow's fault is planted only in the release check, since a second flow among the faults would take CI past 45 minutes on eight cores. |

No row carries a record of three attempts that signoff can read (a row's `out_of_reach`), and the rows are the locked file's, so a release run fails on every row that stands open.

The release check, `signoff run signoff/alcmash.toml --release`, ran once on commit 80b0ebb in the clean clone of that commit's `.ci/run`, after that run, before the preset search and the temperature-flat ring went in, and ended as signoff's rules require while rows stand open. Its last lines were these.

```
PASS  lock         2 of 2 items passed, 0 s
FAIL  spec         39 of 48 items passed, 1959 s
N/A   goals        no [[goal]] has a bound
PASS  faults       4 of 4 items passed, 1300 s
SIGNOFF FAIL alcmash (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

The spec check failed on the nine rows that stand on `signoff/pending` (quadrature_error, static_phase_error, trim_slope_least, trim_slope_most, jitter_integer and the four crossed temperature rows), with the same figures as the `.ci/run`. All four planted faults were caught, `fault_hold_margin` among them: without the hold margin the flow inserted 3 hold buffers after the tree, where with it the flow inserts 141 and 2 more after global routing, and the bench gave −0.0135 ns of hold slack at the slow corner and −0.0118 ns at the fast one, so flow_hold failed. This version is not signed off. The release check has not been run again on the redrawn pump and ring.
