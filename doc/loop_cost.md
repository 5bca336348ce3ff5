# Cost of the transistor loop

The specification allows a closed-loop settling run with the oscillator and divider fitted at the corner only where the whole transistor deck would take over 30 minutes a corner. The loop bench decides this at each corner from its own ten-cycle run, which simulates 54.9 ns of the whole deck (every block as transistors, one ngspice thread, at a largest step of 3 ps).

| Corner | Seconds per simulated ns at 3 ps | Projected 0.7 us settling run |
|---|---|---|
| tt | 10.5 | 123 minutes |
| ss | 9.3 | 108 minutes |
| ff | 7.9 | 92 minutes |

These come from the clean-clone `.ci/run` of this version, in which every bench ran at once on eight cores. A run of the loop bench beside fewer other runs gave 7.2 s per ns at tt, so the figure moves with the machine's load, and the projection is well past 30 minutes either way.

## What a corner costs

The bench measures the blocks first with `benches/blocks.py` (band search, oscillator curve, pump code, pump, detector, divider and filter figures, one short ngspice run each). It then runs the ten-cycle run and the fitted settling run side by side, two ngspice runs at once. Each run's time below is the wall time of its ngspice process, from `signoff sim signoff/alcmash.toml loop --corner CORNER` runs of this version made while other work kept six to nine cores busy.

| Corner | Ten-cycle run | Settling run | Settling step |
|---|---|---|---|
| tt | 393 s at 3 ps | 804 s | 20 ps, 0.03 fC, KLU |
| ff | 448 s at 3 ps | 947 s | 20 ps, 0.03 fC, ngspice's own solver after KLU found no operating point |

In the clean-clone run of this version, with every bench running at once on eight cores, the ten-cycle runs took 577, 511 and 432 s and the settling runs 897, 773 and 806 s at tt, ss and ff. In the clean-clone run before the seeded benches were added they took 610, 595 and 608 s and 1227, 1090 and 1277 s, and at ff KLU found no operating point for the settling run. The ss corner was not run alone with these settings. In the clean-clone run before them, with the ten-cycle run at 2 ps and the settling run at 0.01 fC, a corner took 840 to 861 s for the ten-cycle run and 1441 to 1595 s for the settling run, and ff 1935 s, because its 20 ps run stalled at its start and ran again at 10 ps (`doc/failures/loop-fitted-start-edge.md`). Device evaluation is 88% of a settling run, and 277 transistors are evaluated at every time point, so what is left is the number of time points.

## The settling run

The fitted settling run runs with a largest step of 20 ps and a charge tolerance of 0.03 fC, with the KLU solver where KLU finds the operating point and ngspice's own solver where it does not. Where a run stalls, the bench runs it again at 20 ps and 0.01 fC, then 10 ps and 0.01 fC, then 5 ps and 0.001 fC.

Each row below compares one corner's deck run twice, edge for edge at the detector's two inputs over the whole 0.7 µs. The runs at 0.01 fC are those of the clean-clone run before this change. The runs at 0.03 fC used ngspice's own solver at every corner and the fitted divider's new start, whose first edge falls where the old one did.

| Corner | At 0.01 fC | At 0.03 fC, 20 ps | Reference edges | Divided edges | Lock figure |
|---|---|---|---|---|---|
| tt | 20 ps, 104,246 points | 85,123 points, 847 CPU-s | within 0.027 ps | within 0.129 ps | 61.005 and 60.959 ps |
| ss | 20 ps, 94,212 points | 78,026 points, 761 CPU-s | within 0.054 ps | within 0.100 ps | 35.452 and 35.482 ps |
| ff | 10 ps, 145,781 points | 91,980 points, 960 CPU-s | within 0.008 ps | within 0.044 ps | 46.895 and 46.909 ps |

These were tried on the first 40 ns at ff and not kept:

| Setting | Result |
|---|---|
| largest step 30 ps at 0.01 fC | every edge within 0.005 ps of 10 ps, and the whole 0.7 µs took 5% less time than at 20 ps |
| largest step 50 ps | ngspice ended the run at 23.1 ns with no error in its log |
| 20 ps at 0.1 fC | ngspice ended the run at 15.8 ns with no error in its log |

Earlier, at 0.1 fC and 20 ps, one divided edge at tt lay 0.319 ps from the 10 ps run. The bench now fails any run whose waveform stops before its stop time. KLU calls the matrix singular at a few nodes while gmin stepping finds the operating point, and the bench passes those warnings there only. The print step of `.tran` is the largest step, and the deck saves only the seven vectors that the bench reads. Time points gather at the edges: a reference period holds about 500 points, most of them within 100 ps of the reference's rising and falling edges and of the divided edge with the detector's reset.

## The ten-cycle run

The ten cycles on transistors run at a largest step of 3 ps with KLU, and at 2 ps where that stalls. Each starts at the control voltage that three corrections give from runs of the transistor ring alone at the same step, because the ring's frequency moves with the step (at tt, 4.00723 GHz at 2 ps and 4.00672 GHz at 3 ps at the same voltage). In the clean-clone run of this version the last voltage measured before the third correction was 1, −13 and 79 ppm from the target at tt, ss and ff. Runs of this deck at tt, each from its own start voltage:

| Step | Time points | Time errors (ps) | Pump charges (fC) |
|---|---|---|---|
| 2 ps | 27,616 | 20.9, 520.3, 14.6, 253.7, 490.8, −24.3, 455.3, −61.8, 167.9, 399.9 | 0.507, 5.953, 0.428, 3.097, 5.648, −0.138, 5.264, −0.702, 2.173, 4.670 |
| 3 ps | 18,526 | 20.2, 519.8, 14.5, 254.1, 491.5, −23.5, 456.5, −60.1, 170.0, 402.0 | 0.495, 5.949, 0.428, 3.099, 5.654, −0.126, 5.279, −0.682, 2.194, 4.696 |
| 5 ps | 12,523 | 20.0, 519.4, 13.4, 252.5, 489.1, −26.6, 453.0, −64.0, 165.3, 397.3 | 0.499, 5.944, 0.425, 3.092, 5.625, −0.215, 5.246, −0.716, 2.148, 4.646 |

Counts (18, 14, 17, 17, 14, 18, 14, 17, 17, 14) and signs are the same in all three. At 3 ps every charge lies within 0.03 fC of the 2 ps run's, and at 5 ps one lies 0.08 fC off, while the 5 ps run took as long as the 3 ps one. At ff the 5 ps run stalled at 0.17 ns, and the 3 ps run ran through with every charge within 0.04 fC of the earlier clean-clone run's at 2 ps. At ss the clean-clone run of this version, at 3 ps, gave the same counts and signs as that earlier run at 2 ps, with every charge within 0.04 fC (cycle 6, the smallest, −0.046 fC against −0.013 fC at a time error of −7.4 ps against −5.9 ps).

## No probe run

In the ten-cycle run the reference clock comes from the loop logic in d_cosim (`benches/cosim/reference_clock.sv`). Four early reference edges, with the detector off, time the reference path to the detector, and the shortest is kept, because an adc_bridge reports an edge at the first time point after it. Two divided edges give the ring period, and the ratio that the modulator has set gives the next divided edge. The reference is placed 20 ps ahead of it, and the detector opens halfway between the last divided edge and the first placed reference edge. The log records the placement (`reference placed: ...`), and the first error was 20.1 ps at tt and 20.7 ps at ss.

In the settling run a pulse source drives the reference, because a clock that times itself inside d_cosim lost an edge in a long run (`doc/failures/loop-reference-edge-lost.md`). The first divided edge is placed from the fitted ring's start phase and frequency and the fitted divider's delay, with the reference's path less the divider buffer's delay taken as 20 ps. The first error was 301.7 ps at tt and 300.3 ps at ss. The fitted divider takes its delay from the divider's own short run, tap to detector input, and the transistor divider buffer in the settling deck adds its own delay after it. That moves every divided edge by the same constant, which the placement absorbs.

Every run checks that its reference edges at the detector lie a whole period apart within 2 ps.

## Step agreement

The bench runs the loop model from the settling run's release with the same band, pump code, preset voltages, ratios and first error, and with the parameters that its block runs measured. `tools/plot_step.py` draws both responses at tt into `doc/step_response.png`. In the clean-clone run of this version the largest difference of the two 16-cycle-mean responses was 7.71% of the first error at tt, 4.46% at ss and 4.72% at ff (`step_error_pct`). At tt the model settles a little more slowly than the schematic: its lock figure was 41.6 ps against 38.0 ps.

Over the ten transistor cycles the model, started from the same first error in lock, differs from the transistors by up to 4.6 ps at tt, 12.8 ps at ss and 3.0 ps at ff in the clean-clone run of this version (`ten_cycle_model_difference_ps`). Before the ten-cycle run's start voltage was found at its own step, the ring in that run ran up to 0.26% fast and the difference reached 42 to 62 ps.
