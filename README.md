# alcmash

alcmash is the clock PLL of a wide stacked-memory PHY on ASAP7. It multiplies a 250 MHz reference to any frequency from 3.2 to 4.8 GHz and gives four quadrature phases, each buffered into 20 fF of clock tree, so one PHY serves every speed bin from 6.4 to 9.6 Gb/s per pin. The loop is a charge-pump fractional-N PLL around a four-stage pseudo-differential ring. A MASH 1-1-1 modulator steers the divider and carries a constant DC dither in every stage: the first accumulator's LSB is held high and the second and third accumulators are widened by two bits held at 1, so the residual tones fall at multiples of fref/2^14. A duty-cycle corrector sets each phase's duty to 50% at every start: a signed 5-bit code in each clock buffer moves its falling edge alone, and a sense on each phase compares the clock's mean with a divider's half on every reference edge.

The design is pre-layout, on the kit's predictive FinFET models at 0.7 V ±5% from −40 to 125 °C, with ideal resistors and capacitors that spread ±20% over corners and 0.15 fF on every local net.

```
 ref ──► refbuf ──► pfd ──up/dn──► pump ──vcp──► filter ──vctrl──► ring (4 stages, 4-bit bank) ──► clkbuf x4 ──► ck0 ck90 ck180 ck270
                     ▲                ▲ trim, icp                 │ ▲ band                          (20 fF each)
                     │                │                           ▼ │
                  divbuf ◄──────── divider 9..24 ◄──────────── tapbuf (dummies on the other phases)
                                      ▲ ratio
  bias (beta multiplier) ──► ring, pump, vpreset            logic: mash111 (clocked by the divided clock)
  each ck ──► dcc_sense ──sign──► dcc_trim ──duty code──► its clkbuf
```

## Results

The figures come from `signoff run signoff/alcmash.toml`, the run that `make check` and CI make, in the clean-clone `.ci/run` of 44bc077 with an empty HOME. Its 491 unit tests passed, and signoff ended SIGNOFF OPEN with 62 of 64 spec items and 5 of 5 faults caught, the two unmet rows standing on `signoff/pending` with three recorded attempts each. The run took 46 minutes on eight cores and 241.5 CPU-minutes, over CI's 45 minutes and 200 CPU-minutes (`ci_budget` on `signoff/pending`).

The last column gives each figure's source and bench. Schematic is a transistor simulation of the netlists in `circuits/` with no layout, model is the loop model of `model/` with its parameters measured on the schematic at the same corner, RTL is the logic under Icarus, and routed logic is the logic after its OpenROAD flow. The jitter rows are estimates from simulated sensitivities and device noise. A row marked "own" is the project's own row in `signoff/alcmash.toml`, and every other limit is the specification's. The logic, modulator and flow rows are judged once, at tt. Each row's worst margin is in the [datasheet](doc/datasheet.md), and what each bench does, the figures with no row and each row's history are in the [verification guide](doc/verification.md).

| Row | Limit | tt | ss | ff | From |
|---|---|---|---|---|---|
| tuning_low | at most 3.2 GHz | 1.943 | 1.502 | 2.732 | schematic, vco |
| tuning_high | at least 4.8 GHz | 6.163 | 5.132 | 7.558 | schematic, vco |
| band_overlap | at least 20 % | 76.34 | 69.28 | 82.21 | schematic, vco |
| quadrature_error | at most 4 ps | 3.613 | 3.63 | 3.126 | schematic, quadrature, 16 seeds |
| static_phase_error | at most 20 ps | 9.645 | 8.358 | 9.02 | schematic, pump |
| reference_spur | at most -35 dBc |  | −98.38 |  | schematic and fitted ring gain, pump |
| power | at most 20 mW | 4.797 |  |  | schematic and routed logic, power |
| bandwidth | 3.5 to 7 MHz | 5.006 | 5.097 | 5.022 | model |
| peaking | at most 2 dB | 1.106 | 0.9145 | 1.461 | model |
| jitter_integer | at most 4 ps | 3.194 |  |  | model, jitter estimate |
| fractional_spur | at most -35 dBc | −56.94 | −58.17 | −60.14 | model |
| jitter_fractional (stretch) | at most 15 ps | 3.394 |  |  | model, jitter estimate |
| fractional_spur_stretch (stretch) | at most -42 dBc | −56.94 | −58.17 | −60.14 | model |
| lock_typical | at most 100 ps | 10.89 |  |  | schematic, loop |
| lock_corners | at most 100 ps | 10.89 | 17.81 | 15.8 | schematic, loop |
| lock_cycles_typical | at most 0 | 0 |  |  | schematic, loop |
| lock_cycles_corners | at most 0 | 0 | 0 | 0 | schematic, loop |
| step_agreement | at most 20 % | 3.48 | 7.92 | 3.36 | model and schematic, loop |
| logic_bench | at most 0 | 0 |  |  | RTL around the model, logic |
| logic_reset | at most 0 | 0 |  |  | RTL around the model, logic |
| mash_bit_exact | at most 0 | 0 |  |  | RTL, mash |
| mash_tones_first | at most 0 | 0 |  |  | RTL, mash |
| mash_tones_all | at most 0 | 0 |  |  | RTL, mash |
| flow_setup | at least 0 ns | 0.0857 |  |  | routed logic, flow |
| flow_hold | at least 0 ns | 0.0229 |  |  | routed logic, flow |
| flow_violations | at most 0 | 0 |  |  | routed logic, flow |
| flow_power_record (own) | at most 10 % | 0 |  |  | routed logic, flow |
| tuning_low_margin (own) | at most 3.04 GHz | 1.943 | 1.502 | 2.732 | schematic, vco |
| tuning_high_margin (own) | at least 5.04 GHz | 6.163 | 5.132 | 7.558 | schematic, vco |
| ring_start (own) | at most 0 | 0 | 0 | 0 | schematic, vco |
| duty_error (own) | at most 1 % | 0.5665 | 0.772 | 0.6251 | schematic, quadrature, 16 seeds |
| rising_edge_shift (own) | at most 0.3 ps | 0.05542 | 0.04698 | 0.05386 | schematic, quadrature, 16 seeds |
| duty_step (own) | at most 0.5 ps | 0.4452 | 0.4654 | 0.4416 | schematic, quadrature, 16 seeds |
| duty_codes_at_end (own) | at most 0 | 0 | 0 | 0 | schematic, quadrature, 16 seeds |
| sense_sign_errors (own) | at most 0 | 0 | 0 | 0 | schematic, dcc_sense, 16 seeds |
| detector_dead_zone (own) | at most 0 | 0 | 0 | 0 | schematic, pfd |
| detector_sampler (own) | at most 0 | 0 | 0 | 0 | schematic, pfd |
| detector_hold (own) | at most 0 | 0 | 0 | 0 | schematic, pfd |
| detector_enable (own) | at most 0 | 0 | 0 | 0 | schematic, pfd |
| pump_matching (own) | at most 2 % | 1.372 | 0.799 | 1.373 | schematic, pump_block |
| pump_trim_sign (own) | at most 0 | 0 | 0 | 0 | schematic, pump_block |
| bias_start (own) | at most 0 | 0 | 0 | 0 | schematic, pump_block |
| trim_slope_least (own) | at least 8 ps | 8.629 | 8.505 | 8.145 | schematic, pump |
| trim_slope_most (own, unmet) | at most 12 ps | 12.91 | 17.47 | 14.04 | schematic, pump |
| icp_sigma (own, unmet) | at most 3.5 % | 2.601 | 3.574 | 2.712 | schematic, pump |
| divider_count (own) | at most 0 | 0 | 0 | 0 | schematic, divider |
| preset_near_lock (own) | -4 to 4 mV | 0.354 | 0.993 | −0.43 | schematic, loop |
| preset_tap_distance (own) | at most 1 taps | 0.943 |  |  | RTL around the model, logic |
| mash_period_sum (own) | at most 0 | 0 |  |  | RTL, mash |
| mash_swing (own) | at most 0 | 0 |  |  | RTL, mash |
| mash_spread (own) | at most 0 | 0 |  |  | RTL, mash |
| ring_temperature_flat (own) | at most 1.1 | 0.9991 | 0.9883 | 1.001 | model |
| bandwidth_code_low (own) | 3.5 to 7 MHz | 4.75 | 4.887 | 4.765 | model |
| peaking_code_low (own) | at most 2 dB | 1.137 | 0.9244 | 1.508 | model |
| bandwidth_code_high (own) | 3.5 to 7 MHz | 5.262 | 5.303 | 5.284 | model |
| peaking_code_high (own) | at most 2 dB | 1.078 | 0.9101 | 1.418 | model |
| bandwidth_cold_to_hot (own) | 3.5 to 7 MHz | 4.601 | 4.354 | 4.62 | model |
| peaking_cold_to_hot (own) | at most 2 dB | 1.157 | 0.9675 | 1.536 | model |
| bandwidth_hot_to_cold (own) | 3.5 to 7 MHz | 5.514 | 4.904 | 5.62 | model |
| peaking_hot_to_cold (own) | at most 2 dB | 1.053 | 0.9236 | 1.369 | model |
| bandwidth_icp_least (own) | at least 3.5 MHz | 4.062 | 3.857 | 4.115 | model |
| bandwidth_icp_most (own) | at most 7 MHz | 6.155 | 5.63 | 6.288 | model |
| peaking_icp_most (own) | at most 2 dB | 1.24 | 1.026 | 1.652 | model |
| step_linear_agreement (own) | at most 5 % | 1.603 | 3.259 | 2.525 | model |
| jitter_integer_corners (own) | at most 4 ps | 3.194 | 3.649 | 2.55 | model |
| bandwidth_typical (own) | 3.5 to 7 MHz | 5.006 |  |  | model |

## What you need

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. `make check` runs `signoff run` on each configuration in `signoff/`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`. |
| ngspice 45 with OSDI and XSPICE d_cosim | Every bench |
| The ASAP7 kit under `$PDK_ROOT` | Device models (`models/ngspice`, `models/osdi/bsimcmg.osdi`) |
| Icarus Verilog, Verilator | The modulator in the loop (d_cosim), the logic and modulator benches under cocotb, lint |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with OpenROAD and Yosys | The logic's flow on the asap7 platform |
| Python 3 with numpy, scipy, numba, cocotb, matplotlib, pytest, pytest-xdist | Installed into `build/venv` by `make` |

## Building and testing

From a fresh clone, two commands do all the set-up:

```
make          # venv, sizing tables, logic, then the closed loop at typical with its lock figures
make check    # unit tests, then signoff run on each configuration in signoff/
```

`make check` runs the unit tests, then `signoff run signoff/alcmash.toml`, and it is what CI runs. `.ci/run` installs what it uses, calls `make check`, prints `signoff/pending` and its own wall and CPU time, and fails on SIGNOFF FAIL or ERROR. While you work, run one bench at one corner, for example `signoff sim signoff/alcmash.toml vco --corner tt`.

These targets run single steps, long sweeps and studies outside `make check`. What each costs is in the [verification guide](doc/verification.md).

| Target | What it does |
|---|---|
| `make tables` | gm/ID and delay tables into `build/tables/` |
| `make loop-corners` | The loop bench at every corner |
| `make logic-sweep` | The whole loop from cold at every target from 3.2 to 4.8 GHz in 10 MHz steps at each corner, into `doc/lock_sweep.csv` |
| `make benchmark-model` | Times 1 ms of loop in the model on one core |
| `make plots` | The lock transient, step response, phase noise and tuning curves into `doc/` |
| `make flow` | The logic's OpenROAD flow alone, as the flow bench runs it |
| `make flow-record` | The same, also writing the routed logic's power into `flow/logic_power.json` |
| `make startup-timing` | A cold start at each speed bin and at the worst preset at each corner, into `model/data/startup_timing.json` and `doc/startup_timing.png` |
| `make bias-settle` | The bias, filter and ring converter from the enable at every corner, against the sequencer's wait |
| `make model-data` | The packaged model's parameters, jitter spectra and start-up table |
| `make crossings` | Each block's shortest bench at the four corner crossings, into `doc/crossings.md` |
| `make wire-load-study` | Every analog bench at every corner with 0.3 fF of wire, into `doc/wire_loads.md` |
| `make quadrature-sigma` | The quadrature spacing's sigma over 64 seeds at tt |
| `make quadrature-sensitivity` | ps per mV of each ring and buffer device at tt |
| `make quadrature-expanded` | Expanded fingers against collapsed ones over the same seeds |
| `make frequency-spread` | The ring's starving currents and the pump reference over 64 seeds at each corner |
| `make duty-3g2` | The quadrature bench's duty runs at 3.2 GHz at each corner, into `build/duty_3g2/` |

## Open items

`signoff/pending` lists every row not met yet and every check or study still open, each with its reason and its attempts, and CI prints it. Every part of the specification is built. This version is not signed off.

The release check, `signoff run signoff/alcmash.toml --release`, ran once on bdb9f38 in a clean clone. It ended with the line below, failing on the two rows that stand open (trim_slope_most and icp_sigma), with the other 57 spec items met and all four planted faults caught, `fault_hold_margin` among them. It has not been run again on the later commits, which changed the flow's routing, the ring's fixed share, the case files and the ten-cycle sign bound.

```
SIGNOFF FAIL alcmash (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

| Key | Open |
|---|---|
| icp_sigma | Icp's sigma at ss, 3.586% against 3.5% (best 3.542%), three attempts recorded |
| trim_slope_most | The trim's largest step, over 12 ps a code at every corner, three attempts recorded |
| crossing_quadrature | Quadrature error at ff_passives_high, 4.544 ps against 4, seed 14 alone |
| crossing_model_stop | The model bench stops at ss_cold in the jitter estimate's buffer sweeps |
| crossing_trim_slope | The trim's steps at three crossings |
| crossing_icp | Icp's sigma and the least Icp bandwidth at ss_passives_low |
| ci_budget | CI took 46 minutes and 241.5 CPU-minutes against 45 and 200 |

## Documents

| Page | What it holds |
|---|---|
| [doc/datasheet.md](doc/datasheet.md) | Pins, blocks, logic, register map, modes, frequency plan, start-up timing, results with margins, jitter and power |
| [doc/verification.md](doc/verification.md) | What each bench judges and how, the figures with no row, each run's history and cost, faults, release check |
| [doc/model.md](doc/model.md) | The loop model, the packaged Python model and its command, the behavioural SystemVerilog model, the Icp cases |
| [doc/startup.md](doc/startup.md) | The start-up sequence, the preset search, its timing at each corner, the lock sweep and the bias wait |
| [doc/pump.md](doc/pump.md) | The pump's design, the pump bench, static phase error, trim, Icp's spread and the attempts on the unmet rows |
| [doc/quadrature.md](doc/quadrature.md) | The quadrature bench, the ring's and buffers' copies, sensitivity and the 64-seed sigma |
| [doc/frequency_spread.md](doc/frequency_spread.md) | The spread of the ring's starving currents and the pump reference under mismatch |
| [doc/flow.md](doc/flow.md) | The logic's OpenROAD flow, its constraints, the ratio's window, crossings, results and cost |
| [doc/loop_cost.md](doc/loop_cost.md) | What the loop bench's transistor runs cost and how their step settings compare |
| [doc/crossings.md](doc/crossings.md) | The corner crossings study, generated in part by `tools/crossings.py` |
| [doc/wire_loads.md](doc/wire_loads.md) | The doubled wire-load study, generated in part by `tools/wire_loads.py` |
| [doc/design_review.rst](doc/design_review.rst) | The design review of the plan and of later cases, with the test or run for each |
| [doc/lock_sweep.csv](doc/lock_sweep.csv) | Every start of `make logic-sweep`, generated by `benches/logic.py --full-sweep` |
| [doc/lock_transient.png](doc/lock_transient.png) | The lock transient at tt, loop bench |
| [doc/step_response.png](doc/step_response.png) | The step response, model against schematic, at tt |
| [doc/phase_noise.png](doc/phase_noise.png) | The phase noise by source at tt, an estimate |
| [doc/tuning_curves.png](doc/tuning_curves.png) | The ring's frequency against vctrl in every band at each corner |
| [doc/startup_timing.png](doc/startup_timing.png) | The start-up timing diagram |
| [doc/failures/](doc/failures/) | One short note for each design failure met, with its cause and fix |
