# Verification

The benches judge alcmash against every row of the specification and the project's own rows ("own") in `signoff/alcmash.toml`. `make check` runs the unit tests and then `signoff run signoff/alcmash.toml`, which runs each bench at the corners its rows are judged at and then plants the faults. This guide tells you what each bench judges, how it measures, what the runs behind the results found and what they cost. The results table of the [project overview](../README.md) and the Results of the [datasheet](datasheet.md) give every row's figure.

| Bench | What it judges | Rows |
|---|---|---|
| vco | The ring's range, band overlap and start | tuning_low, tuning_high, band_overlap, tuning_low_margin, tuning_high_margin, ring_start |
| quadrature | The four phases' spacing at 4.8 GHz over 16 seeds, and the duty-cycle corrector's step, span and duty after correction | quadrature_error, duty_error, rising_edge_shift, duty_step, duty_codes_at_end |
| dcc_sense | The duty senses' signs 10 mV either side of vdd/2 over 16 seeds | sense_sign_errors |
| pfd | The detector's dead zone, sampler, hold and enable | detector_dead_zone, detector_sampler, detector_hold, detector_enable |
| pump_block | The pump's matching and trim sign, and the bias start | pump_matching, pump_trim_sign, bias_start |
| pump | Static phase error after the trim, trim slope, Icp's spread and the reference spur over 16 seeds | static_phase_error, reference_spur, trim_slope_least, trim_slope_most, icp_sigma |
| divider | The divider's count at every ratio | divider_count |
| power | Supply power at 4.8 GHz | power |
| model | Bandwidth, peaking, jitter, spurs and the ring's temperature range | bandwidth, peaking, jitter_integer, jitter_fractional, fractional_spur, fractional_spur_stretch, ring_temperature_flat, the code, temperature and Icp rows, step_linear_agreement |
| loop | Lock, the ten transistor cycles, the model's agreement, the preset | lock_typical, lock_corners, lock_cycles_typical, lock_cycles_corners, step_agreement, preset_near_lock |
| logic | The logic around the model | logic_bench, logic_reset, preset_tap_distance |
| mash | The modulator RTL against `model/mash.py`, and its tones | mash_bit_exact, mash_tones_first, mash_tones_all, mash_period_sum, mash_swing, mash_spread |
| flow | The routed logic's timing, violations and power | flow_setup, flow_hold, flow_violations, flow_power_record |

Each figure here says where it comes from. Schematic is a transistor simulation of the netlists in `circuits/` with no layout. Model is the loop model of `model/` with its parameters measured on the schematic at the same corner. RTL is the logic under Icarus. Routed logic is the logic after the OpenROAD flow. The jitter is an estimate from simulated sensitivities and device noise. Every limit not marked "own" is the specification's. The logic, modulator and flow rows are judged once, at tt, since no corner bears on RTL and the flow bench times its own slow and fast corners.

## Figures with no row

The same clean-clone `.ci/run` of 58faeb8 that made the results table printed these.

| Figure | tt | ss | ff | Source, bench |
|---|---|---|---|---|
| band, pump code at 4.0 GHz | 11, 21 | 14, 25 | 7, 19 | schematic, model and loop |
| preset tap kept at 4.0 GHz, and its vpreset (V) | 41, 0.3821 | 18, 0.2868 | 29, 0.3564 | schematic, loop |
| lock point at 4.0 GHz (V) | 0.3820 | 0.2882 | 0.3582 | schematic, loop |
| Kvco/f at the lock point (per volt) | 0.933 | 0.858 | 0.971 | schematic, model |
| least Kvco/f over the bands (per volt) | 0.779 | 0.720 | 0.771 | schematic, vco |
| Icp at the calibrated code (µA) | 19.85 | 18.67 | 24.06 | schematic, model |
| fractional spur offset (MHz) | 1.14 | 1.14 | 44.1 | model |
| ten-cycle start, ring at the last voltage measured before the run (ppm from the target) | 2 | 7 | −78 | schematic, loop |
| ten-cycle run, model against transistors (ps) | 6.5 | 16.7 | 11.0 | model and schematic, loop |
| whole transistor deck, seconds per simulated ns at 3 ps | 13.1 | 10.9 | 19.7 | schematic, loop |
| quadrature spacing sigma over 16 seeds (ps) | 1.270 | 1.240 | 1.165 | schematic, quadrature |
| Icp's sigma over 16 seeds (%) | 2.65 | 3.54 | 2.41 | schematic, pump |
| ring, clock buffers, divider, pump with detector and bias, at 4.8 GHz (mW) | 2.60, 0.26, 0.05, 0.54 | | | schematic, power |
| Icp at code 32 (µA) | 29.46 | 23.03 | 40.10 | schematic, pump_block |
| trim step at code 32 (nA), as a share of Icp (%) | 80.4, 0.273 | 69.1, 0.300 | 105.9, 0.264 | schematic, pump_block |
| vpreset at tap 32 (V), and one tap's step (mV) | 0.350, 3.54 | 0.333, 3.21 | 0.368, 3.75 | schematic, pump_block |
| detector reset pulse (ps) | 44.6 | 60.7 | 33.9 | schematic, pfd |
| divider input to output (ps) | 17.1 | 22.5 | 13.2 | schematic, divider |
| bias and pump power (µW) | 541 | 522 | 618 | schematic, pump_block |

## Mismatch in the seeded benches

The kit has no mismatch models, so the seeded benches draw their own. `benches/mismatch.py` gives every transistor below a bench's instances its own threshold offset through `delvtrand`, an instance parameter of the kit's BSIM-CMG devices, drawn from 20 mV sigma by a seed and the device's path, so a device keeps its draw whatever the order of the netlist. A device written with m = M stands for M copies and takes one draw of 20 mV over the root of M, the mean of the M draws that it takes when it is expanded into M instances. Expanded and collapsed gave one quadrature spacing's sigma within 6.1% of each other over the same seeds (`make quadrature-expanded`, [Quadrature bench](quadrature.md)). Matched devices are therefore drawn as copies of one or a few fins, as they would be laid out.

| Bench or tool | Seeds | What it gives | Guide |
|---|---|---|---|
| `quadrature` | 1 to 16 | Quadrature spacing error at 4.8 GHz | [Quadrature bench](quadrature.md) |
| `pump` | none, then 1 to 16 | Static phase error after the trim, trim slope, Icp's spread, reference spur | [Static phase error, trim and reference spur](pump.md) |
| `make quadrature-sigma` | 1 to 64 | Sigma of one quadrature spacing | [Quadrature bench](quadrature.md) |
| `make frequency-spread` | 1 to 64 | Spread of the ring's starving currents and the pump reference | [Ring starving current spread](frequency_spread.md) |

Every seed of 20 mV a device now measures at every corner in the quadrature and pump benches. Both benches stop at the first seed that gives no oscillation at the target or no charge curve, name it and exit with an error, so the rows they feed read as not measured.

With 20 mV a device, the first design fell far short. The bias block's single devices moved the ring's current by 58% sigma, so 7 of 16 quadrature seeds could not reach 4.8 GHz in any band. Drawn as one-fin copies with a stronger core, the bias block and converter now move it by 5.7% at tt ([Ring starving current spread](frequency_spread.md)), and every seed reaches the target.

## vco bench

The oscillator deck (`benches/vco.sp`) runs the ring on the IP's bias block with the clocks loaded as in the tree and the tap loaded with the route and the divider input. It sweeps every band at both ends of vctrl for the ring's range and the overlap of neighbouring bands, and starts the ring latched as one loop of eight inverters at both control limits of bands 0 and 15, counting runs that stay latched (ring_start). The own margin rows hold the range 5% inside the specification's 3.2 and 4.8 GHz, to leave room for the clock buffers' load and the crossings.

## quadrature bench

The quadrature bench (`benches/quadrature.py`) runs the oscillator on its own bias block with each clock into 20 fF and the tap into the divider's clock gates. It finds the band and control voltage for 4.80005 GHz (N_int = 19, A = 205) as the band search does, tunes each seed to the target as the band search and the loop would, and measures each quarter-period spacing at the clocks' vdd/2 crossings over 6 cycles. [Quadrature bench](quadrature.md) gives the design, the method and every seed.

The quadrature error is met at every corner with the ring's starving devices as 208 one-fin copies each and the clock buffers' first stage as 15, which took one spacing's sigma from 2.83 ps to 1.27 ps at tt.

The same bench runs the duty-cycle corrector's checks. The code-0 run of every seed also gives each phase's duty at vdd/2 and its mean voltage, which is the duty before correction. Seed 1 runs once with every code at −15 and once at +15, which gives the code's step on the falling edge and the rising edges' move over the whole code, each timed from the divider tap, which no duty code moves. One ramp run a seed reads each sense's trip point, the difference between its filtered mean and its half where its decision turns. The logic's search is then emulated with `model.calibration.duty_search`, from each phase's mean at code 0, the step's move of the mean and the sense's trip point, and one more run of each seed at its kept codes gives the duty after correction. `quadrature_error` stays the spacing at code 0, before any correction. [Quadrature bench](quadrature.md) gives the method and every corner's figures, and `make duty-3g2` runs the same at 3.2 GHz outside CI.

## dcc_sense bench

The sense bench (`benches/dcc_sense.py`, bench `dcc_sense`) runs the four duty senses of each of 16 seeds with the reference clocked at 250 MHz through an input buffer, and holds each sense's filtered mean at vdd/2 − 10 mV, then vdd/2 + 10 mV, then vdd/2 − 10 mV again, so each level is read after the other. It counts the signs read wrong once each level has settled (`sign_errors`, own row `sense_sign_errors`, 0), and a sign that is neither high nor low fails the bench. The planted fault `tests/faults/dcc_sign.patch` swaps the comparator's inputs in a copy of `circuits/dcc_sense.sp`, and the bench then reads every sign wrong. The emulated search in the quadrature bench would not see that fault, since it would converge from a trip point that has not moved, so the sign check is a bench of its own, which the fault's rerun at every corner keeps cheap.

## pfd bench

The detector deck (`benches/pfd.sp`) sweeps the divided edge against the reference through both input buffers, with the pump's switch gates as load. It counts offsets from −100 to +100 ps whose up-minus-down width misses the offset by over 3 ps or has the wrong sign, offsets of 5 ps or more where the early-late sampler gives the wrong sign, a divided edge 1.5 ns early with the divider output high for its shortest 0.8 ns (the down flop must hold its state), and pulses with the detector disabled. The sweep runs at a largest step of 2 ps, which gave the same widths within 0.1 ps of 1 ps at all three corners in about half the time.

## pump_block bench

The pump's own checks run in the deck `benches/pump.sp` as bench `pump_block`: the largest up-down mismatch over vcp from 0.15 V to vdd − 0.15 V at code 32, the sign of the bleed at every trim code from −15 to +15, and the bias block's start from all nodes at 0 V over supply ramps of 1 ns and 1 µs. The planted fault `tests/faults/pump_mirror.patch` (the down array's largest group drawn one unit short) fails pump_matching. A single fin short no longer shows, since each unit is 64 degenerated copies and one copy fewer moves the group's current by under 1%.

## pump bench

The pump bench (`benches/pump.py`) finds the 4.0 GHz lock point as the logic calibrates the loop, and sweeps the detector, pump and filter with both input buffers and the bias on transistors, the offset between reference and divided edge and the trim code stepped each cycle. From each seed's charge, sampler and bleed curves it emulates the search of `cp_trim` and gives the static error where the search stops. The reference spur is from the schematic ripple with the fitted oscillator gain. [Static phase error, trim and reference spur](pump.md) gives the pump's design, the method, the results and every attempt.

The pump is drawn with every device that sets Icp as degenerated one-fin copies, from the pump reference's amplifier to the unit sources and the balance loop's replica, and its trim is a fixed share of the coded Icp, split from µA cells by a ratio of resistors. With it the static phase error after the trim is met at every corner.

Two seeded rows stand unmet on `signoff/pending` with their best figures and attempts. The trim's largest step (trim_slope_most) is 12.88 to 17.46 ps a code against 12, because the steering turns off slowly and the up units lack headroom at ss. Icp's sigma at ss (icp_sigma) is 3.542% against 3.5%, because the redrawn ring's lock point at ss, 0.288 V, leaves the down units little headroom.

## divider bench

The divider deck (`benches/divider.sp`) steps the ratio through 16 13 20 9 24 12 19 17 10 11 14 15 18 21 22 23, one an output period, 100 ps after each output edge, and counts the output periods whose input count differs from the ratio in force, at 5.1 GHz. It also measures the delay from input edge to output. The sweep runs at a largest step of 2 ps, which gave the same counts and delays within 0.1 ps of 1 ps at all three corners in about half the time. [Logic flow](flow.md) gives the same deck's sweep of the ratio's delay, which sets the ratio's timing window.

## power bench

The power bench (`benches/power.py`, bench `power`) runs every analog block as transistors at 4.8 GHz, in the band and at the lock voltage that the band search and the oscillator curve give for N_int = 19 and A = 205. The loop is opened at the filter: the filter stays on vcp, and a source through 10 kΩ holds the ring's vctrl at the lock voltage. The divider is held at 19, and the 250 MHz reference drives the IP through a clock driver. Each group of blocks has its own supply source at the same level, so that the bench reads each share. It averages the supply power over one whole reference cycle from 1 ns, checks that the cycle's two halves agree within 1%, and checks that ck0 runs within 0.5% of 4.80005 GHz.

`total_mw` is the analog blocks' power from the schematic plus the routed logic's power (`logic_mw`), which the power bench reads from `flow/logic_power.json`, 0.6146 mW, vectorless. `make flow-record` writes that file from the flow bench's routed layout at the kit's typical Liberty, with both clocks at 250 MHz and every input toggling 0.1 times a reference cycle (OpenSTA's vectorless estimate), and the flow bench's row `flow_power_record` holds each run within 10% of it. The routed logic's power takes the place of the plan's 1 mW budget for the logic.

In the clean-clone run of 58faeb8 at tt (schematic, and the routed logic's recorded power) the ring ran at 4.804 GHz in band 14 at pump code 21 and vctrl 0.3435 V, and the analog blocks drew 3.45 mW. The datasheet's Power gives each share against the plan's budget.

In the run of 5006c55 the logic's 0.41 mW was the record made before the preset search grew the logic, and in the run of a320fcf it was the record made again, 0.61 mW. In the run of 5006c55 the flow bench gave 0.6146 mW for the routed logic (die 1638.1 µm², cell area 582.0 µm², setup slack 0.1118 ns, hold slack 0.0252 ns, no violations), 50.12% above the old record, so `flow_power_record` failed there. `make flow-record` then gave the same figures and wrote them to the record, and the power row of the run of a320fcf is 3.97 mW, far inside 20 mW.

## model bench

`benches/blocks.py` holds the block measurements that the model and loop benches share: the ring at a band and control voltage on the IP's own bias, the band search and pump code by the logic's rules (`model/calibration.py`), vpreset, the pump, the detector's reset pulse, the divider's delay and a fit of the filter's values, each a short ngspice run of 6 to 45 s. The loop model and the parameters it takes from these runs are in [The packaged model](model.md), under Inside the loop model.

The model bench (`benches/model.py`, bench `model`) makes these measurements at each corner and prints bandwidth and peaking at N = 16, 4.0 GHz, the same with the pump code one step either side, the edge model's agreement with the linear one on a 10 ps step, and the largest fractional spur for the word 0101000001 at N_int = 16 (4.078 GHz) from one modulator period of settling and four measured periods. The spur comes from the ring's excess phase sampled at each reference edge, so lines above fref/2 fold below it. It also calibrates at one end of the temperature range and runs at the other, both ways, and runs bandwidth and peaking with Icp three sigma either side ([The packaged model](model.md), under Icp cases of the model bench). The model's bandwidth and peaking hold at Icp three sigma either side, calibrated and crossed in temperature, at every corner. At typical it adds the jitter estimate below.

`tools/loop_case.py --corner tt` makes `tests/cases/loop_typical.json` for the logic bench from these block runs at typical, and `--corner ss` and `--corner ff` make `loop_slow.json` and `loop_fast.json` for the start-up timing and the packaged model (5.5 and 11.9 minutes on two cores). Run it again after a change to any analog block, then `make startup-timing` and `make model-data`.

`make benchmark-model` times 1 ms of loop (250,000 reference cycles) on one core. In one run here it took 1.48 CPU-seconds with numba, and the same inner loop with numba's compiler turned off took 2.57 s for 2,000 cycles, about 321 s scaled to 1 ms, so numba is about 218 times faster.

### Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter is an estimate from simulated sensitivities and device noise. `benches/noise.py` makes it for the model bench at typical, in integer mode at 4.0 GHz. Charge kicks of 2 fC in one transient of the transistor ring give the sensitivity of each kind of node over one cycle, and `.noise` at 16 bias points of that cycle gives each device's noise, flicker included. White noise goes through the rms and flicker through the mean of each device's sensitivity. The converter's and bias block's noise reaches the ring through the measured frequency gains of nstarve and pstarve. R1 and R3 give 4kTR, the pump its noise during its on-time share, and each buffer inverter its noise at the switching point over its slew. The linear model carries each source to the output, and the jitter is integrated from 100 kHz to 100 MHz. The datasheet's Jitter gives each source's share.

At typical the estimate meets the 4 ps row. The figures of the model bench at tt in the clean-clone run of 58faeb8 (an estimate from schematic sensitivities and device noise, through the model) are with the pump's unit current doubled and the filter's resistors halved, which took R1 and R3 together from 1.86 to 1.37 ps. The pump's share rose from 1.13 to 1.33 ps, since the down units now have half the degeneration. The converter and bias on the starving rails gave 2.07 ps, against 4.48 ps in the clean-clone run of 80b0ebb. The converter's fixed share is now a degenerated copy of the bias block's temperature-flat nbias diode, as attempt 9 in `doc/failures/noise-jitter.md` gives it. Such a converter moved the lock point tens of millivolts from the fixed vpreset of earlier versions, and it came into the tree with the preset search over the 64-tap ladder, which closes the loop within one tap of the lock point (`doc/failures/loop-preset-offset.md`).

`tools/plot_noise.py` draws the phase noise plot from the spectra that the estimate saves in the model bench's run folder, here those of the clean-clone run of 58faeb8.

## loop bench

`benches/loop.py` is a command bench that signoff runs at each corner. It reads the corner's models and the cells from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and works in `$SIGNOFF_DIR`. At each corner it:

1. Measures the blocks with `benches/blocks.py`, as the model bench does: the band search and pump code by the logic's own rules, the oscillator curve of the chosen band, and the pump, detector, divider and filter figures.
2. Runs two ngspice runs side by side. The ten-cycle run has every block as transistors, N_int = 16 and A = 0000000001, and starts in lock: vcp at the lock voltage, the modulator loaded with the state that the model reaches after 1000 cycles, and the divided edge 20 ps late. No probe run comes first. The loop logic in d_cosim times the reference path with four early edges, predicts the next divided edge from two divided edges and the ratio in force, and places the reference against it (`benches/cosim/reference_clock.sv`). The run counts ring edges in each divider period against the ratio that the modulator set, and checks that the pump charge of each cycle has the sign of the detector's time error wherever that error is at least the specification's 20 ps of static phase error, since inside it a trimmed pump may pump either way and still restore lock (`doc/failures/loop-ten-cycle-sign-bound.md`). `cycle_errors` is the sum of both. The settling run has the oscillator and divider fitted at this corner (`benches/parts/`), the divider's delay from its own short run, and every other block as transistors. It starts from the preset band, pump code and vcp with the divided edge about 300 ps late, placed from the fitted ring's start phase and frequency. `lock_error_ps` is the largest magnitude of the 16-cycle mean of the detector's time error over the last 32 reference cycles.
3. Runs the loop model from the settling run's release, with the same band, pump code, preset voltages, ratios and first error and the parameters of step 1, and compares the two 16-cycle-mean time-error responses. `step_error_pct` is their largest difference as a share of the first error. The model also runs the ten transistor cycles from their start (`ten_cycle_model_difference_ps`, a figure with no row).

The settling run always has the oscillator and divider fitted at the corner, because the whole transistor deck would take over an hour for it (the seconds per ns under Figures with no row, times 700 ns). Its ten-cycle run has every block as transistors. [Cost of the transistor loop](loop_cost.md) gives the projection at each corner.

The settling run is 0.7 µs long, because the loop's slow pole must carry the few millivolts between the preset and the lock voltage onto C1. It caps the step at 20 ps with ngspice's charge tolerance at 0.03 fC, so that the step shortens at each detector and buffer edge, and uses the KLU solver where KLU finds the operating point and ngspice's own solver where it does not. With the default tolerance of 10 fC, a hundred times the charge on a femtofarad node, the step never shortened and the run stalled. Where a run stalls, the bench keeps its log as `settling_stalled_*.log` and runs again at 0.01 fC, then at 10 ps, then at 5 ps with 0.001 fC. The ten-cycle run caps the step at 3 ps, and at 2 ps where that stalls, and starts where the transistor ring runs at the target at the same step. Every run checks that its reference edges lie a whole period apart and that its waveform reaches the stop time. [Cost of the transistor loop](loop_cost.md) gives what each run costs and how the step settings compare.

The modulator runs in ngspice through d_cosim on Icarus. The bench prints which settling form it used (`settling_fitted`), how many distinct ratios the modulator set, and the measured cost. It stops with a message naming the cause and a non-zero exit when ngspice fails or aborts, or when a measurement finds nothing. Its measurements are in `benches/loop_measure.py`, with tests in `tests/test_loop_measure.py` and `tests/test_loop_step.py`.

The lock figures are of the settling run with the oscillator and divider fitted at each corner, and the ten-cycle rows of every block on transistors. The loop closes from the kept tap, and the bench prints that tap (`preset_tap`), its voltage (`preset_v`) and the lock point's distance from it (`lock_from_preset_mv`): −0.10, 1.35 and 1.87 mV at tt, ss and ff in the clean-clone run of 58faeb8. Each lock figure is the slow tail of the loop's settling from a phase error of 217 to 414 ps, not a static offset, and C1 charges through R1 with a time constant of 335 ns at tt.

The seconds per ns of that run were measured with every bench running at once on eight cores, so an idle machine runs faster. They are about twice those of the run of 5006c55, on the redrawn pump and ring. `doc/failures/loop-deck-slowdown.md` gives what was found later: the redrawn pump adds about 30% of Newton iterations to the ten-cycle run and 9% to the settling run, and most of the rest came from the machine's speed during that run.

`tools/plot_lock.py` draws the lock transient from the typical corner's settling run, and `tools/plot_step.py` draws that run's 16-cycle-mean time error against the model's from the same start, both from the clean-clone run of 58faeb8 (the datasheet's Plots).

## logic bench

`benches/logic.py` (bench `logic`) lints every module with Verilator, runs the reset test, sweeps the band search alone over 161 targets from 3.2 to 4.8 GHz in 10 MHz steps with counts from the model, and closes the loop around `model.loop.EdgeModel`, edge by edge, for these cases: cold starts at 3.2, 4.0 and 4.8 GHz in integer and fractional modes, the overrides, a ratio the divider cannot hold, a target above the highest band, a ring that does not run, a ring that drifts until vctrl rails 0.3% off, and a stopped divided clock. It prints `failures` and `unknown_outputs`. Its model parameters are `tests/cases/loop_typical.json`. `tests/test_regs.py` checks the frequency of every speed bin against exact arithmetic.

`make logic-sweep` starts the whole loop from cold at all 161 targets at each corner and places every lock point against the ladder's ends. `tools/lock_points.py` places the same lock points from the model alone, without the RTL. Their recorded runs are in [Start-up sequence](startup.md), under The lock sweep at each corner.

## mash bench

The modulator bench `benches/mash.py` lints the RTL with `verilator --lint-only -Wall`, where any warning fails the bench. It then runs the RTL under cocotb on Icarus for ten odd words, each with and without dither, from reset at N_int = 16. It counts cycles where RTL and the Python modulator `model/mash.py` differ, runs whose ratio over a period of 2^14 cycles is not N_int·2^14 + 16·A, cycles outside −3..+4, and runs with fewer than three ratios. For the word 0101000001 it takes the RTL's output over whole periods and counts spectral lines within 200 dB of the largest that lie off n·fref/2^11 with the first stage dithered, and off n·fref/2^14 with all three, as "11 GHz CMOS sigma-delta frequency synthesiser" (Electronics Letters 42(21), 2006) shows in its Experimental results. The tone counter is `benches/tones.py`.

The planted fault `tests/faults/dither_bits.patch` ties stage 2's dither bits low. mash_bit_exact catches it, while the tone counts stay at zero, because the period stays 2^14.

## flow bench

`benches/flow.py` (bench `flow`) takes `alcmash_logic` through the kit's stock OpenROAD flow for the asap7 platform and times the routed layout at the slow and fast corners with a 5% derate. [Logic flow](flow.md) gives the steps, the constraints, the ratio's window, the crossings between the clocks, the latest results, the trials of cheaper routing and the planted fault.

| Figure | Limit | Routed logic |
|---|---|---|
| worst setup slack over the slow and fast corners, 5% derate (ns) | at least 0 | 0.1118, at the slow corner |
| worst hold slack over the slow and fast corners, 5% derate (ns) | at least 0 | 0.0252, at the fast corner |
| router and antenna violations | 0 | 0 |
| die area, cell area (µm²) | | 1638.1, 582.0 |
| power at the typical corner, vectorless (mW) | | 0.6146 |
| cost | | 27.3 CPU-minutes in 18.0 minutes, of which routing 23.5 CPU-minutes in 12.9 minutes on two threads |

These are from the flow bench in the clean-clone `.ci/run` of 5006c55 (routed logic). The preset search grew the logic, so its power rose from the 0.4094 mW recorded in `flow/logic_power.json` before it, and the record was made again with `make flow-record`. In an earlier version the band search came to take its two products a multiplier bit a cycle, which cut the logic from 4391 to 3768 cells with no saving in routing.

The hold margin of 40 ps is what holds the hold row. `tests/faults/hold_margin.patch` drops it, and in the release check of 80b0ebb the flow bench then gave −0.0135 ns of hold slack at the slow corner (−0.0118 ns at the fast one), so `fault_hold_margin` failed `flow_hold`. The release check of bdb9f38, before M2 and M3 were kept spare, gave −0.0087 ns. A signoff sim of the flow bench on a patched copy of e68c324, with M2 and M3 kept spare in global routing, gave −10.6 ps ([Logic flow](flow.md), under The planted fault). Every CI run now plants this fault, so it runs the flow twice. signoff runs the faults after the benches, so the second flow adds its wall time, 6.4 minutes in that run, to CI's critical path.

## Planted faults

Every `signoff run` plants four faults, and each must fail the row it names: `tests/faults/half_r1.patch` (R1 at half value) on bandwidth_typical, `tests/faults/dither_bits.patch` (stage 2's dither bits tied low) on mash_bit_exact, `tests/faults/pump_mirror.patch` (the down array's largest group drawn one unit short) on pump_matching, and `tests/faults/hold_margin.patch` (the flow's hold margin dropped) on flow_hold. A fault reruns only the rows that it names, at their corners, so the half-R1 fault is aimed at bandwidth_typical, the model's bandwidth at tt alone, and costs one model run in place of three. The hold fault needs a second run of the flow. The release check of bdb9f38 caught all four (under The release check).

## Cost of a CI run

The clean-clone `.ci/run` of 44bc077, with an empty HOME and nothing else running on the machine, passed with SIGNOFF OPEN, 62 of 64 spec items and 5 of 5 faults, but took 46 minutes on eight cores and 241.5 CPU-minutes, as `.ci/run` printed them, over CI's 45 minutes and 200 CPU-minutes (`ci_budget` on `signoff/pending`). Its unit tests (491) took 74 s, signoff's spec check 2254 s and its five faults 450 s. The duty runs brought the quadrature bench to 8.9, 8.7 and 12.0 CPU-minutes at tt, ss and ff and added the sense bench, 1.5, 1.4 and 1.7 CPU-minutes, which the planted sign fault runs again. The spec check's wall time was set by the loop bench at ff, whose ten-cycle run stalled at its 3 ps step and ran again at 2 ps, so the faults began about 39 minutes into the run. The cost was not cut in this version. The figures below are from the earlier run of 7eff67d.

The clean-clone `.ci/run` of 7eff67d, with an empty HOME and nothing else running on the machine, passed in 31 minutes on eight cores and 154.5 CPU-minutes, as `.ci/run` printed them, inside CI's 45 minutes and 200 CPU-minutes. It planted all four faults, `fault_hold_margin` among them, with no release flag.

| Part of the run of 7eff67d | Cost |
|---|---|
| unit tests, four workers | 459 tests in 91 s |
| signoff's spec check, twelve jobs on eight cores | 1408 s |
| signoff's four faults, which rerun the flow, the model bench at tt, the modulator bench and the pump_block deck | 358 s |
| flow bench | 12.7 CPU-minutes, routing on three threads |
| loop bench at each corner | ten-cycle run 522, 439 and 682 s beside the settling run 719, 836 and 1073 s at tt, ss and ff, with the corner's block runs before them |
| model bench | 5.7, 5.5 and 5.9 CPU-minutes at tt, ss and ff, 2.4, 2.3 and 2.6 of them in the jitter estimate |
| quadrature bench | 2.3, 1.9 and 2.9 CPU-minutes at tt, ss and ff |
| pump bench | 11.4, 9.1 and 12.1 CPU-minutes at tt, ss and ff, every seed measured |
| logic bench | 2.5 CPU-minutes with the 262 µs bias wait |

Three changes brought the run inside the budget after the 61 minutes and 287.8 CPU-minutes of the clean-clone run of 58faeb8. The flow keeps M2 and M3 spare in global routing and routes on three threads ([Logic flow](flow.md)), so each of its two runs costs about 12 CPU-minutes and the fault's run about 6 minutes after the benches. `make check` runs signoff with half again as many jobs as cores, because signoff starts its bench runs in the order of the specification's rows and the loop's three corners, the longest runs, would otherwise wait for the oscillator, quadrature, pump, power and model runs. The half-R1 fault is aimed at bandwidth_typical, the model's bandwidth at tt, so that its rerun is one model run in place of three. The loop bench at ff was the last bench to end in this run. The machine's speed moves the loop's runs by up to 1.6 times between runs (`doc/failures/loop-deck-slowdown.md`), so a slower machine or one with two cores takes longer, which this run does not show.

These targets run outside CI. Their costs are those the project records for them.

| Target | Cost |
|---|---|
| `make logic-sweep` | 44 CPU-minutes in its recorded run, 15 minutes on three cores |
| `make startup-timing` | about 10 CPU-minutes |
| `make bias-settle` | about 2 CPU-minutes |
| `make model-data` | about 16 CPU-minutes |
| `make crossings` | about 100 CPU-minutes |
| `make wire-load-study` | about 200 CPU-minutes |

`make plots` draws from the last typical runs of the loop and model benches, and the tuning curves from the case files. `make wire-load-study` compares against the last `make check`.

## Studies outside CI

The signed-off corners pair slow devices with low supply, hot and high passives, and fast devices with high supply, cold and low passives. `make crossings` runs each block's shortest bench once at four other pairings that the specification's ranges allow (`tools/crossings.toml`), and `tools/crossings.py` writes the results into [Corner crossings](crossings.md). On ASAP7 nothing analog is drawn, so the layout step is a study: `make wire-load-study` runs every analog bench at every corner with 0.3 fF on every local net in place of 0.15 fF, which also refits the loop model, and `tools/wire_loads.py` writes each row's value and margin at both loads into [Doubled wire loads](wire_loads.md). Both are recorded runs outside CI.

The crossings were not run whole again on this version, so [Corner crossings](crossings.md) still gives the earlier ring's figures. The quadrature bench alone ran again at the crossings on the ring with one-fin starving copies (`signoff sim` of `tools/crossings.toml`, schematic), with 3.35 ps at ss_cold and 3.36 ps at ff_hot_low, and missed at ff_passives_high, 4.46 ps against 4 (`crossing_quadrature`). In the crossings' run, at ff with resistors and capacitors at 1.2 (ff_passives_high), the ring at 125 °C ran 1.126 times as fast as at −40 °C, against the own row's 1.10. The ring's own rise at a fixed current grows as the resistors take its current down, and a steeper fixed share now gives 1.078 there in the model bench, with every model row met (Corner crossings, Ring temperature at the crossings).

[Doubled wire loads](wire_loads.md) gives the study's run on the circuits of 58faeb8, with every seed measured. One row met at 0.15 fF missed at 0.3 fF in that run, lock_cycles_corners at ss, on a cycle inside the static phase error that the bench now leaves unjudged (the study's page gives the run again). The study's earlier run, on the circuits of 80b0ebb, found every row met at 0.15 fF still met with the wire loads doubled, the ring about 1% slower, and the loop's lock figure moved most, from 15.8 to 77.4 ps at ss, because the settling run then started from a fixed vpreset. Its two simulator stops were mended before the present run. A quadrature run that stalls now tries again with 1 TΩ from every node to ground, and the quadrature bench at tt with 0.3 fF then gave 3.34 ps with every seed measured (`signoff sim`, schematic, the present ring). A pump sweep that stalls twice runs a third time with a tighter charge tolerance and a 10 ps step, and the pump bench at ss with 0.3 fF then measured every seed, with 12.34 ps of static error and Icp's sigma at 3.79% (`signoff sim`, schematic, the redrawn pump before the ring's redraw went in).

## The release check

A release run fails on every row that stands open, unless the row names the records of three attempts that show it out of reach (a row's `out_of_reach`). The own rows trim_slope_most and icp_sigma name theirs in `doc/attempts/`, one short record an attempt with its figures and run, added after the release check below. The release check, `signoff run signoff/alcmash.toml --release -v -j 4`, ran once on bdb9f38 in a clean clone of that commit, beside other work on the machine. Its last lines were these.

```
PASS  lock         2 of 2 items passed, 0 s
FAIL  spec         57 of 59 items passed, 2277 s
PASS  faults       4 of 4 items passed, 482 s
SIGNOFF FAIL alcmash (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

The spec check failed on the two rows that stand on `signoff/pending`, trim_slope_most (17.46 ps a code at ss) and icp_sigma (3.542% at ss), with the same figures as the clean-clone runs before. Every other spec item was met. The four planted faults were caught.

| Fault | Caught by |
|---|---|
| `fault_dither_bits` | mash_bit_exact, 153035 mismatches at tt |
| `fault_pump_mirror` | pump_matching, 4.92% at ss (4.11 to 4.92% over the corners) |
| `fault_half_r1` | bandwidth_typical, 2.59 MHz at tt |
| `fault_hold_margin` | flow_hold, −0.0087 ns at tt |

The run took 2790 s and 151 CPU-minutes on four jobs, set-up included. An earlier release check, on 80b0ebb before the preset search and the temperature-flat ring, failed on the nine rows open then and caught the four faults. The check has not been run on the commits after bdb9f38, which route the logic with M2 and M3 kept spare, measure the ladder's case files again and judge the ten-cycle signs beyond the static phase error.

