# Static phase error, trim and reference spur

The pump bench (`benches/pump.py`, bench `pump`) runs at every corner. It finds the lock point of 4.0 GHz the way the logic calibrates the loop, and then measures the detector, pump and filter on transistors around that lock point: once with no mismatch and once for each of 16 seeds. From these runs it emulates the trim search of `rtl/cp_trim.sv` and gives the static phase error that is left after the trim, the trim's slope, the spread of Icp and the reference spur. Every figure on this page is from the schematic (transistor simulation, no layout).

## What each run holds

| Run | Blocks on transistors | What it gives |
|---|---|---|
| ring runs of `benches/blocks.py` | bias, ring with its converter and bank, tap buffer load | band (band search at N = 16), pump code (gain counts), lock voltage and Kvco |
| `nodes` | bias, both input buffers, detector, pump, filter | node voltages at the lock point, as nodesets for the runs below |
| `sweep_nominal`, `sweep_s1` to `sweep_s16` | the same, with seeds 1 to 16 giving every transistor its own threshold offset | charge, sampler decision and trim bleed (below) |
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

A seed whose charge does not rise with the offset or whose sampler does not turn once from early to late gives no static error. The bench stops at the first such seed, names it and fails without printing `static_error_ps`, so the row reads as not measured. It stops there rather than running the rest to keep a failing corner's cost in CI down. A run whose step stalls at 0.01 fC runs again at 0.1 fC, which moved the charges of the no-mismatch sweep at tt by up to 0.015 fC and its residual by 0.9 ps.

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
| `ref_spur_nominal_dbc`, `ref_spur_worst_seed_dbc`, `ref_spur_dbc` | spur from the ripple of each case, and the larger |
| `lock_voltage_v`, `kvco_ghz_per_v`, `pump_code` | the lock point the runs use |

The spur is narrowband FM at fref: 20 log10(Kvco V1 / (2 fref)), where V1 is the amplitude of vctrl's component at fref over two whole cycles after five cycles of settling, fitted together with a straight line that takes out C1's slow drift.

## Results

The pump's own checks (matching over vcp, trim sign, bias start-up) are not in this bench. They run in the deck `benches/pump.sp` as bench `pump_block`, which the planted fault `tests/faults/pump_mirror.patch` (the down mirror's largest unit group one fin short) fails on pump_matching: 3.03% at tt, 3.87% at ss and 2.98% at ff against 2% (schematic, `signoff sim` of the deck with the patch applied to a copy of the tree).

The figures below are from `signoff sim` of the pump bench, one corner at a time (schematic). The tt and ff columns are from runs made before a search that runs out was read at its end code and before the bias block was drawn as copies. In the clean-clone run, on the circuits of this version, the bench stops at tt and ff at seed 2, whose pump gives no charge curve, so it prints no static error there. The ss run is that of the clean-clone run named in the README's results, on the circuits of this version.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, pump code | 13, 21 | 12, 34 | 11, 16 |
| lock voltage (V), Kvco (GHz/V) | 0.314, 3.74 | 0.333, 2.52 | 0.374, 4.56 |
| no mismatch: untrimmed static error (ps) | −1.06 | 6.79 | −6.06 |
| no mismatch: residual after trim (ps) | 8.29 | −0.48 | 6.24 |
| no mismatch: trim steps (ps a code) | 8.67 to 13.87 | 6.72 to 11.24 | 10.89 to 17.03 |
| seeds with no charge curve | 14 | none | 2, 9, 12, 14 |
| seeds whose trim runs out | 5 | 2 and 5 | 5 |
| static error, worst of the seeds that give one (ps) | −46.6 | −43.85 (seed 2, trim run out) | −129.2 |
| trim steps over all cases (ps a code) | 0.32 to 222.5 | 0.013 to 95.0 | 0.15 to 299.9 |
| Icp over the seeds, mean and sigma | 16.9 µA, 44.3% | 16.7 µA, 48.3% | 19.4 µA, 53.1% |
| spur, no mismatch and worst seed (dBc) | −83.1, −66.4 | −92.2, −84.8 | −73.6, −61.7 |

The sampler turns within 0.1 ps of a zero offset in every case but seed 2 at ss (−4.0 ps), so its threshold is not what limits the trim. What does is the spread of the pump itself. The unit current sources are single fins near gm/ID 23, and the balance loop copies a single-fin replica's error onto the whole down array, so with 20 mV a device Icp spreads by 43 to 53%, a seed's up and down slopes differ by up to a factor of six, and the untrimmed static error reaches ±135 ps, near the ±150 ps that 15 codes of about 10 ps reach. The trim's units are single 40 nA fins in weak inversion, so its steps spread from under 1 ps to over 200 ps a code, and the code where the search stops can sit a whole large step from the threshold. The pump's mirrors need fewer, larger devices at a lower gm/ID, which is not done yet. The reference spur stays below −60 dBc in every case.

## Cost

The seconds of each part, from the same runs, with five to eight other ngspice runs (at ss, the rest of CI) sharing the eight cores (the same no-mismatch sweep at tt took 16.9 s in one run and 25.8 s in another).

| Part | tt | ss | ff |
|---|---|---|---|
| ring runs for the lock point (s) | 34 | 32 | 43 |
| 17 sweeps (s) | 656 | 600 | 602 |
| 2 ripple runs (s) | 52 | 84 | 64 |

Each sweep is nine cycles, the fewest that read all nine trim states, and its 1,900 or so time points cost 10 to 20 ms each, most of it in the devices' evaluation. A corner that stops at a seed with no charge curve costs less, since the seeds after it and the ripple runs do not run.

## Limits of the method

| Limit | Effect |
|---|---|
| one cycle an offset, with the offset changing each cycle | the pump's slow nodes carry a little of the last cycle into the next |
| the sampler's threshold to within half the spacing of the offsets about it | 2 ps near zero, 3 to 4 ps beyond 2 ps |
| bits added to give each code's bleed | at tt, seed 1, before the trim switches became rvt, a DC sweep of every code gave the same pump current within 9 nA at code −14 and within 6 nA at every other code, where a code is 30 to 60 nA |
| static errors beyond ±40 ps | along the line through the last two measured offsets |
