# Static phase error, trim and reference spur

The pump bench (`benches/pump.py`, bench `pump`) runs at every corner and measures every seed there. It finds the lock point of 4.0 GHz the way the logic calibrates the loop, and then measures the detector, pump and filter on transistors around that lock point: once with no mismatch and once for each of 16 seeds. From these runs it emulates the trim search of `rtl/cp_trim.sv` and gives the static phase error that is left after the trim, the trim's slope, the spread of Icp and the reference spur. Every figure on this page is from the schematic (transistor simulation, no layout).

## The pump

The pump steers a coded current between vcp and a dummy node that two 5T followers hold at vcp. Icp is 1 µA times the 6-bit code, about 21 µA at the code that calibration keeps at tt, and it follows icp_ref, which the bias block makes by forcing vdd/3 across a resistor of the filter's kind. Every device that sets Icp is drawn as one-fin copies (`nfin=1 m=M`), which the mismatch bench gives one draw of 20 mV over the root of M, with a source resistor that takes its effective gm/ID to about 8 (about 13 for the down units, which have half the drop).

| Part | Drawn as | Why |
|---|---|---|
| reference amplifier (bias block) | pair and loads of 256 copies a side, 20 µA tail, vdd/3 over 14.58 kΩ | the pair's offset over vdd/3 moves Icp, 0.8% (sigma) |
| icp_ref diode (bias block) | 1024 copies at 15.6 nA a fin, 0.1 V across 6.25 kΩ | every copy of icp_ref in the pump repeats this density and drop, so ratios of copies and resistors set the currents |
| up units | 64 copies a unit, 0.1 V of degeneration, the code switch at the drain | a unit's draw over the degeneration moves Icp little, and the switch's drop does not move it at all |
| down units, their master and the replica's down units | 64 copies a unit, 50 mV of degeneration | at vcp = 0.15 V the down stack has 0.15 V for the degeneration, the unit's drain and the steering. With 0.1 V the balance loop held the replica 18 mV above vcp there at ss and the down current fell 3.3% under the up current |
| replica | two up and two down units, 128 copies a side | the balance loop copies the replica's up-down ratio onto the whole down array |
| balance loop and dummy followers | pairs, loads and mirrors of 32 to 64 copies | one draw on an 8-fin pair left the replica 27 mV off vcp |
| steering devices and cascodes | 128, 16 and 8 copies | one draw of 20 mV on a steering device moved the units' drain level and Icp by 4% |
| up steering gate driver | 16 fins | with 8, a 30 ps up pulse gave a third of a down pulse's charge at ss |
| off devices of the four steering gate drivers | 1 fin | the steering takes about 100 ps to turn off, which makes the charge curve 25% steeper near the lock point. 8 fins took that down but unbalanced the pulses at ss (see What is not met) |

dnbias, the down units' gate, is a diode of two units fed from icp_ref, and the balance loop adds or takes current there until the replica node sits at vcp. With only two units on it, the loop's current moves dnbias far enough to hold the replica near the rails, where the units leave saturation. A 0.1 pF capacitor on the replica node is the loop's dominant pole.

### The trim

The trim is a signed bleed into vcp that flows all the time and bypasses the steering, ±15 steps (trim4 is the sign, trim3 to trim0 the magnitude). A step is 0.25% of the coded Icp, 10 ps of static error in the 4 ns reference period, whatever the pump code.

| Part | What it does |
|---|---|
| trim cells | one pmos and one nmos cell a magnitude bit, 1, 2, 4 and 8 µA, 128 one-fin copies a µA at 7.8 nA a fin with 0.1 V of degeneration, biased from icp_ref through trim_n and trim_p |
| routing | every cell always runs. Its bit sends it to a sum node or else to the park node, and the sign sends the pmos sum (trim4 high) or the nmos sum (trim4 low) to the split node and the other to the park node |
| split | the split node meets the park node through 2.95 kΩ and vcp through a conductance that the pump code switches in, code/1 MΩ, so vcp gets code/(code + 339) of the cells' current: a ratio of resistors that grows with the code as Icp does |
| park follower | a 5T follower with a 40 µA tail holds the park node at vcp, so the park node carries only the bleed and the pmos-nmos difference |

Since the cells are µA cells of many copies and the share is a resistor ratio, no cell runs in a single weak-inversion fin and no long series stack is needed. The bleed's step follows the pump code through the switched conductance and icp_ref through the cells. The pump has 145 transistors, against 130 before the redraw.

## What each run holds

| Run | Blocks on transistors | What it gives |
|---|---|---|
| ring runs of `benches/blocks.py` | bias, ring with its converter and bank, tap buffer load | band (band search at N = 16), pump code (gain counts), lock voltage and Kvco |
| `nodes` | bias, both input buffers, detector, pump, filter | node voltages at the lock point, as nodesets for the runs below |
| `sweep_nominal`, `sweep_s1` to `sweep_s16` | the same, with seeds 1 to 16 giving every transistor its own threshold offset | charge, sampler decision and trim bleed (below) |
| `sweep_nominal_c16`, `sweep_nominal_c34` | the same with no mismatch, at pump codes 16 and 34 (a code that the corner calibrates to reuses its own sweep) | the trim's steps at those codes |
| `ripple_nominal`, `ripple_sN` | the same, at the settled trim code and residual of the no-mismatch case and of the worst seed | vctrl's ripple at fref and the spur |

The lock point needs the ring, so the bench's cell list must hold the ring's cells (ring_stage, ring_vi, clkbuf, tapbuf, div23_tspc, div23, retime) as well as bias, inbuf, pfd, pump and filter, and the bench stops with a message naming any that are missing. Where 4.0 GHz lies between the two preset taps next to vpreset, the parabola through the ring's frequencies at vpreset and those two taps, which the band search and the gain counts run anyway, gives the lock voltage and Kvco. Elsewhere the band's five-point curve does, at the cost of four more ring runs. At all three corners the taps held 4.0 GHz.

The reference and the divided clock each come from a pulse source through 200 Ω into a 3-fin inverter, as in the loop bench, and then through their own input buffer (`inbuf`) into the detector. The divided clock is high for 1 ns, as the divider's output is at N = 16. vcp starts at the lock voltage, held through a conductance that ramps to nothing 0.5 ns into the run, so the filter starts where the loop sits.

Each seed's offsets come from `benches/mismatch.py`, 20 mV sigma a device, a device of m = M copies getting the mean of M draws. The clock drivers and the hold are not part of the design and get none.

## The sweep

One transient of nine reference cycles. In each cycle the divided edge lies a set offset from the reference edge at the buffer inputs (−40, −20, −12, −6, −2, 2, 6, 12 and 40 ps, in that order), and 2.2 ns after each reference edge the trim register changes to the next of the codes 0, 1, −1, 2, −2, 4, −4, 8 and −8.

| Reading | How |
|---|---|
| offset | rising edges of the two driver outputs at vdd/2 |
| pulse charge | the pump's current into the filter from 0.6 ns before to 1.6 ns after the reference edge, less the bleed that the quiet window before it read |
| bleed of a code | mean current from 2.9 to 3.7 ns after the edge, where no pulse flows |
| sampler decision | bbpd 1 ns after the reference edge, high when the divided edge was early |
| filter leak | the operating point before the transient: the hold's current less the pump's |

The bleed of any code from −15 to 15 is code 0's plus the steps of its bits, since each bit switches its own units into a common node. The loop locks at the offset where the pulse charge carries off what the bleed and the filter's leak bring in over a period, found on the measured charge curve (straight between measured offsets and along its last two points beyond them). The sampler's threshold lies midway between the last early and the first late offset. From code 0, the search steps down while the static error lies below the threshold and up while it lies above, and stops at the code where the sign turns, as `cp_trim` does. A search that reaches code 15 or −15 still wanting to go on stops there, since `cp_trim` holds its end code and flags the failure. The residual at the code where the search stops is that seed's static error.

A seed whose charge does not rise with the offset or whose sampler does not turn once from early to late gives no static error. The bench stops at the first such seed, names it and fails without printing `static_error_ps`, so the row reads as not measured. It stops there rather than running the rest to keep a failing corner's cost in CI down. A run whose step stalls at 0.01 fC runs again at 0.1 fC, which moved the charges of the no-mismatch sweep at tt by up to 0.015 fC and its residual by 0.9 ps, and a run that stalls again runs a third time at 0.001 fC with a 10 ps step. In a version of the redrawn pump before its last change, seed 2 at tt stalled 78 ps after a reference edge at 0.01 and 0.1 fC, also with gear integration, with a 20 ps step, or with relaxed reltol, abstol or vntol, and went through the third time. That stall needed the offsets of both the input buffers and the detector: with either block left without mismatch it went through at 0.01 fC. On this version seed 2's sweep at tt stalled at 0.01 and at 0.1 fC and went through the third time, and no other sweep stalled.

Icp is the mean of the pulse charge's slopes over the offsets of 10 ps and more on either side, the gain that the loop sees around lock.

## Figures it prints

| Figure | Meaning |
|---|---|
| `static_error_ps` | largest magnitude of the residual over the no-mismatch case and the 16 seeds |
| `seed_N_code`, `seed_N_residual_ps`, `seed_N_sampler_ps`, `seed_N_untrimmed_ps` | each seed's settled code, residual, sampler threshold and static error at code 0 |
| `trim_run_outs` | cases whose trim search ran to code 15 or −15 |
| `nominal_code`, `nominal_residual_ps`, `nominal_untrimmed_ps`, `nominal_sampler_ps` | the same for no mismatch, and its static error at code 0 |
| `untrimmed_worst_ps` | largest static error at code 0 over the seeds |
| `trim_slope_least_ps`, `trim_slope_most_ps` | smallest and largest change of static error between adjacent codes from −15 to 15, over all cases |
| `icp_mean_ua`, `icp_sigma_pct` | Icp over the seeds, and its standard deviation as a share of the mean |
| `trim_steps_code16_least_ps`, `trim_steps_code16_most_ps`, `trim_steps_code34_least_ps`, `trim_steps_code34_most_ps` | smallest and largest change of static error between adjacent trim codes with no mismatch at pump codes 16 and 34 (figures, not rows) |
| `ref_spur_nominal_dbc`, `ref_spur_worst_seed_dbc`, `ref_spur_dbc` | spur from the ripple of each case, and the larger |
| `lock_voltage_v`, `kvco_ghz_per_v`, `pump_code` | the lock point the runs use |

The spur is narrowband FM at fref: 20 log10(Kvco V1 / (2 fref)), where V1 is the amplitude of vctrl's component at fref over two whole cycles after five cycles of settling, fitted together with a straight line that takes out C1's slow drift.

## Results

The pump's own checks (matching over vcp, trim sign, bias start-up) are not in this bench. They run in the deck `benches/pump.sp` as bench `pump_block`. All figures below are from the schematic, from `signoff sim` of one bench at one corner. The pump_block runs and the pump bench runs at tt, ss and ff were made on the version that first gave the down units 50 mV, whose devices are those of this version (it differs only in comments and in the pages). The wire-load run and the planted fault's runs were made on this version.

| pump_block figure | tt | ss | ff |
|---|---|---|---|
| Icp at code 32 (µA) | 29.46 | 23.03 | 40.10 |
| pump_matching, largest up-down mismatch over vcp (%, at most 2) | 1.55 | 0.80 | 1.62 |
| trim step at code 32, mean and range (nA) | 80.4, 78.1 to 81.7 | 69.1, 66.4 to 75.5 | 105.9, 101.9 to 107.4 |
| trim step as a share of Icp (%) | 0.273 | 0.300 | 0.264 |
| pump_trim_sign, bias_start | 0, 0 | 0, 0 | 0, 0 |

At tt and ff the largest mismatch is now at vcp = 0.15 V, where the down current is 1.5% over the up current, and at ss it is at vcp = 0.42 V, with the down current 0.8% under.

The planted fault `tests/faults/pump_mirror.patch` draws the down array's largest group for 31 units in place of 32. Applied to a copy of the tree, pump_block gave pump_matching 4.56% at tt, 4.92% at ss and 4.11% at ff, against 2%, so it fails at every corner while the tree without it passes. A group one fin short no longer shows: with 64 degenerated copies a unit, one copy fewer on the same resistor moves the group's current under 1%, so the fault removes a whole unit, copies and resistor.

The pump bench gives, at each corner, with 16 seeds of 20 mV a device:

| Figure | tt | ss | ff |
|---|---|---|---|
| band, pump code | 11, 21 | 13, 27 | 7, 20 |
| lock voltage (V), Kvco (GHz/V) | 0.373, 3.67 | 0.380, 3.27 | 0.349, 3.82 |
| no mismatch: untrimmed static error, code, residual (ps) | 3.01, 1, −5.94 | 6.11, 1, −5.20 | 0.55, 1, −8.19 |
| seeds with no charge curve, trim searches that run out | none, none | none, none | none, none |
| untrimmed static error, worst seed (ps) | 9.92 | 12.70 | −8.18 |
| static_error_ps, worst residual after trim (ps, at most 20) | 9.08 | 12.28 | 9.04 |
| trim_slope_least_ps (at least 8) | 8.45 | 8.98 | 8.13 |
| trim_slope_most_ps (at most 12) | 12.87, missed | 17.16, missed | 13.85, missed |
| cases with a step under 8 ps, over 12 ps (of 17) | 0, 9 | 0, 17 | 0, 8 |
| no mismatch, pump code 16: trim steps (ps a code) | 8.66 to 11.42 | 9.92 to 13.63 | 8.57 to 11.27 |
| no mismatch, pump code 34: trim steps (ps a code) | 9.48 to 12.51 | 9.98 to 14.16 | 8.94 to 12.51 |
| Icp over the seeds, mean and sigma (icp_sigma, at most 3.5%) | 19.71 µA, 2.57% | 19.60 µA, 2.78% | 24.95 µA, 2.63% |
| spur, no mismatch and worst seed (dBc) | −99.5, −88.5 | −105.3, −92.3 | −83.0, −81.7 |

Every seed gives a charge curve and a sampler turn at every corner, no trim search runs out, and the static error after the trim is within 20 ps everywhere. Icp's sigma is 2.6 to 2.8%, against 2.0 to 2.6% with 0.1 V on the down units, since a down unit's draw now moves its current 1.6 times as much. No step is under 8 ps at any corner.

With the wiring doubled, `signoff sim signoff/alcmash.toml pump --corner ss --at cwire=3e-16` on this version locked in band 14 at pump code 25 and 0.288 V, measured every seed, and gave a static error of 12.34 ps, trim steps of 9.20 to 17.63 ps, a spur of −83.3 dBc and Icp's sigma 3.79%, over the specification's 3.5% (3.45% with 0.1 V on the down units). The wiring's share of that sigma is not yet separated from the down units' larger gm/ID, so this is a miss to close before the change lands with doubled wires as a make target. The sweeps of seeds 6 and 13 stalled about 18.3 ns in at 0.01 and at 0.1 fC and went through the third time, at 0.001 fC with a 10 ps step.

### In the clean-clone run with the redrawn ring

The clean-clone `.ci/run` of 58faeb8 ran the pump bench on this pump with the ring's starving devices drawn as one-fin copies and the clock buffers' first stage as 15 copies. That ring moves the lock point that the logic's rules find at ss from 0.380 V to 0.288 V (band 14, pump code 25), where the down side has less headroom, so Icp's sigma rises there (schematic, pump bench, 16 seeds).

| Figure | tt | ss | ff |
|---|---|---|---|
| pump code, lock voltage (V) | 21, 0.382 | 25, 0.288 | 19, 0.357 |
| untrimmed static error, worst seed (ps) | 10.67 | −27.06 | −7.49 |
| static_error_ps (at most 20) | 9.16 | 8.44 | 9.14 |
| trim_slope_least_ps (at least 8) | 8.38 | 8.50 | 8.00 |
| trim_slope_most_ps (at most 12) | 12.88, missed | 17.46, missed | 13.82, missed |
| icp_sigma_pct (at most 3.5), mean Icp (µA) | 2.65, 19.71 | 3.54, missed, 18.52 | 2.41, 23.83 |
| no mismatch, pump code 16: trim steps (ps a code) | 8.65 to 11.44 | 9.52 to 13.61 | 8.59 to 11.31 |
| no mismatch, pump code 34: trim steps (ps a code) | 9.38 to 12.71 | 9.88 to 14.10 | 8.86 to 12.51 |
| trim searches that run out | 0 | 0 | 0 |
| ref_spur_dbc | −83.6 | −98.1 | −83.1 |

pump_block gave the same figures as above (pump_matching 1.55%, 0.80% and 1.62%), since its deck holds no ring. At ss the down current spreads from 14.99 to 20.42 µA over the seeds against the up current's 17.98 to 21.32 µA, and Icp's sigma misses its row by 0.04%. Two attempts on it are under What is not met.

## What is not met

trim_slope_most is missed at every corner, and with the wiring doubled at ss Icp's sigma is 3.79%, over 3.5% (above). The steps have two spreads. Near the static error of code 0, between codes 0 and +1, a step is about 20% smaller than far from it, because the charge curve is about 25% steeper for offsets within ±6 ps than beyond ±12 ps (at tt with no mismatch, 0.024 against 0.019 to 0.020 fC/ps). The cause is the steering gate drivers' one-fin off devices: the steering takes about 100 ps to turn off and the dummy is still turning off 60 ps into a pulse, so a short pulse's charge grows faster than Icp with its width (see the failure note on the slow steering turn-off). Eight-fin off devices took that bump down to about 15%, between −2 and +2 ps only, but they also lowered the slope far from lock by about 5% and unbalanced the up and down pulses at ss, and the pump bench then gave larger steps and a larger sigma at every corner (attempts below), so this version keeps one fin. And at ss every step is about 25% larger, for two reasons: the bleed is 0.30% of Icp in place of 0.27% (pump_block, at code 32), and Icp measured from the charge curve is below the units' current. At ss the up side has 0.285 V between vdd and the lock voltage for the degeneration, the unit and the steering device, which needs about 0.32 V at 125 °C. The up units still have 0.1 V of degeneration, since they share icp_ref's gate with the bias block's diode and every other copy of icp_ref in the pump.

These attempts are on missed rows. Those before the down units' 50 mV were made on earlier versions of the redraw.

| Attempt | tt | ss | ff |
|---|---|---|---|
| units at 62.5 nA a fin, one-draw steering, replica of 32 copies (operating points, 16 seeds) | Icp sigma 3.56% | | |
| the same with the steering as copies and 15.6 nA a fin (operating points) | Icp sigma 2.27% | | |
| dnbias of eight units, no replica capacitor (pump bench, no mismatch) | steps 9.19 to 11.05 ps, pump_matching 2.79% | steps 6.83 to 14.53 ps | steps 8.32 to 10.31 ps |
| 75 mV of degeneration, dnbias of two units | no-mismatch sweep rang | | |
| dnbias of two units, 0.5 pF on the replica (pump bench, 16 seeds) | slopes 7.81 to 14.28 ps, sigma 2.38%, static error 10.16 ps | up and down slopes 24 and 17 µA | one step of 7.43 ps |
| the same with the up steering's gate driver at 16 fins and the balance amplifiers as copies (pump bench, 16 seeds) | slopes 7.86 to 12.85 ps; pump_matching 14.1% | slopes 8.89 to 18.19 ps; pump_matching 25.3% | slopes 7.39 to 12.82 ps |
| 0.1 pF on the replica, down units at 0.1 V | slopes 7.85 to 12.90 ps, sigma 2.35%; pump_matching 1.13% | slopes 8.92 to 16.55 ps, sigma 2.63%; pump_matching 3.27% | slopes 7.90 to 13.03 ps, sigma 2.03%; pump_matching 1.01% |
| down units, their master and the replica's down units at 50 mV (this version) | slopes 8.45 to 12.87 ps, sigma 2.57%; pump_matching 1.55% | slopes 8.98 to 17.16 ps, sigma 2.78%; pump_matching 0.80% | slopes 8.13 to 13.85 ps, sigma 2.63%; pump_matching 1.62% |
| the same with the steering gate drivers' off devices at 8 fins (no-mismatch sweep at tt alone, with 1, 4, 8 and 16 fins) | slopes near lock 0.018 to 0.022 fC/ps with 4 to 16 fins, against 0.024 with 1 | | |
| the same at 8 fins (pump bench, 16 seeds, and pump_block) | slopes 9.57 to 17.03 ps, sigma 3.26%, static error 16.97 ps; pump_matching 1.71% | slopes 8.39 to 20.07 ps, sigma 3.25%, static error 16.94 ps, no mismatch up and down slopes 20.7 and 17.5 µA; pump_matching 0.86% | slopes 8.97 to 15.50 ps, sigma 3.30%; pump_matching 1.57% |
| down units, their master and the replica's down units at 128 copies a unit, 7.8 nA a fin, with 50 mV across the same resistors (pump bench at ss, 16 seeds) | | Icp sigma 4.07%, slopes 8.16 to 17.77 ps, static error 9.71 ps, up 17.84 to 21.18 µA, down 14.62 to 19.48 µA | |
| the same with the replica at eight units a side (512 up and 1024 down copies, 32-copy cascodes, 0.4 pF) and the cascode bias devices at 64 copies and 8 µA (pump bench at ss, 16 seeds, and pump_block) | pump_matching 2.08%, missed | Icp sigma 2.03%, slopes 8.05 to 14.95 ps, static error 9.04 ps, up 18.98 to 21.05 µA, down 16.51 to 18.64 µA; pump_matching 2.21%, missed | pump_matching 3.50%, missed |

The attempt with 8-fin off devices also ran at ss with the wiring doubled: static error 20.19 ps, Icp's sigma 4.24% and steps to 26.3 ps, all over their limits. Its planted fault gave 4.35%, 4.83% and 3.91% at tt, ss and ff.

### Icp's spread at the slow corner's lower lock point

At ss the lock point is 0.288 V (band 14, pump code 25). Operating points of the bias block and the pump alone there, with vcp held at 0.288 V and the up or the down side steered into it, gave the down current a sigma of 4.2% and the up current 2.0% over the 16 seeds (schematic, one ngspice operating point a seed, down units at 128 copies). Giving the draws to one group of devices at a time and none to the others, the groups moved the down current by these sigmas.

| Group with draws | down current sigma (%) | up current sigma (%) |
|---|---|---|
| bias block | 1.58 | 1.51 |
| replica's up cascode (8 copies) | 1.73 | 0 |
| replica's down unit (two units) | 1.76 | 0 |
| replica's up unit (two units) | 0.82 | 0 |
| pcas diode (16 copies) | 1.04 | 0.83 |
| pcas and ncas feeds | 0.72 | 0.57 |
| mid and its feed | 0.56 | 0.46 |
| down units and their switches | 0.43 | 0 |
| up units and their switches | 0 | 0.25 |
| steering devices and dummies | 0.22 | 0.40 |
| dummy followers | 0.21 | 0.05 |
| balance amplifier, ncas diode | 0.04 or less | 0 |

The down units themselves are a small share, so twice the copies a unit (the first of the two attempts above) left the operating points' down sigma at 4.2%, and the pump bench's sigma at ss came out 4.07%, within the spread that 16 seeds give a sigma (about 18%) of the 3.54% before. In the pump bench the steering gate drivers, each one device of one draw, also move the up and down slopes by up to 2 µA in opposite ways (the transient sweeps with draws on the four drivers alone), but they leave Icp within 0.8% since the two move together.

The second attempt drew the replica as eight units a side and the pcas and ncas diodes as 64 copies at the same density. The operating points' down sigma fell to 2.3% and the pump bench's Icp sigma at ss to 2.03%, but pump_block's pump_matching, which has no mismatch, rose to 2.08%, 2.21% and 3.50% at tt, ss and ff, with the down current over the up current at every vcp level up to 0.57 V (at ff 41.75 against 40.34 µA at vcp = 0.15 V). The pump bench was not run at tt and ff with it. This version keeps neither change (see the failure note on the replica's systematic offset).

What would close them: less degeneration on the up units as well, which means the bias block's icp_ref diode and every copy of icp_ref in the pump together, and a steering turn-off that is fast without unbalancing the up and down pulses at ss, for example faster off devices on the up side alone or on the dummies alone, each checked with the no-mismatch sweep at all three corners before the 16 seeds.

## Cost

The seconds of each part, from the pump bench runs of the previous version, with two other pump benches and up to three other ngspice runs sharing the machine. On this version the 17 sweeps took 501, 406 and 540 s at tt, ss and ff, 19 to 75 s each, with two other pump benches and other ngspice runs sharing the machine.

| Part | tt | ss | ff |
|---|---|---|---|
| ring runs for the lock point (s) | 50 | 52 | 69 |
| 17 sweeps (s) | 445 | 398 | 525 |
| 2 sweeps at codes 16 and 34 (s) | 47 | 51 | 55 |
| 2 ripple runs (s) | 37 | 36 | 42 |
| bench CPU, ngspice wall time and the bench's own process (s) | 580 | 539 | 692 |

A sweep of the redrawn pump deck took 18 to 35 s (no mismatch at tt, 23 s, timed before the redraw was kept), against about 35 s before, so the bench with its two added sweeps costs about 9 to 12 CPU-minutes a corner, as before. A sweep that stalls twice costs about 57 s more.

## Limits of the method

| Limit | Effect |
|---|---|
| one cycle an offset, with the offset changing each cycle | the pump's slow nodes carry a little of the last cycle into the next |
| the sampler's threshold to within half the spacing of the offsets about it | 2 ps near zero, 3 to 4 ps beyond 2 ps |
| bits added to give each code's bleed | the pump_block deck's DC sweep of every code at code 32 gives steps within 3% of their mean at tt and ff and within 9% at ss, from the resistor-split trim with no mismatch |
| static errors beyond ±40 ps | along the line through the last two measured offsets |
