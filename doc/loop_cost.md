# Cost of the transistor loop

The specification allows a closed-loop settling run with the oscillator and divider fitted at the corner only where the whole transistor deck would take over 30 minutes a corner. The loop bench decides this at each corner from its own ten-cycle run, which simulates 54.9 ns of the whole deck (every block as transistors, one ngspice thread).

| Corner | Seconds per simulated ns at 2 ps | Projected 0.7 us settling run |
|---|---|---|
| tt | 15.4 | 180 minutes |
| ss | 15.3 | 179 minutes |
| ff | 15.7 | 183 minutes |

These come from the clean-clone `.ci/run` of this version, in which every bench ran at once on eight cores. A run of the loop bench alone gave 8.8 to 10.8 s per ns at tt, so the figure moves with the machine's load, and the projection is well past 30 minutes either way.

The settling run therefore uses the fitted oscillator and divider at every corner, and the bench prints `settling_fitted = 1` with the projection.

## What a corner costs

The bench measures the blocks first with `benches/blocks.py` (band search, oscillator curve, pump code, pump, detector, divider and filter figures, one short ngspice run each). It then runs the ten-cycle run and the fitted settling run side by side, two ngspice runs at once. The CPU time below is that of `signoff sim signoff/alcmash.toml loop --corner CORNER` with its children, and each run's time is the wall time of its ngspice process. Every figure comes from the shared eight-core machine while other work ran on it, at a load of about eight, so a run on an idle machine takes less.

| Corner | Ten-cycle run (wall) | Settling run (wall) | Settling step |
|---|---|---|---|
| tt | 848 s at 2 ps | 1595 s | 20 ps, 0.01 fC |
| ss | 840 s at 2 ps | 1441 s | 20 ps, 0.01 fC |
| ff | 861 s at 2 ps | 1935 s | 10 ps, 0.01 fC, after a stall at 0.064 ns with 20 ps |

These are from the same clean-clone run. A run of the loop bench alone at tt, with the machine less loaded, took 25.6 CPU-minutes and 17.8 minutes of wall time. At ff the 20 ps run stalls at its start, so ff pays for the 10 ps run and is the slowest bench of the whole check.

Before this change a corner cost about 35 CPU-minutes: a 13 ns probe run and the ten-cycle run at a 2 ps step one after the other (about 12 minutes), then the settling run at a 10 ps step and 0.01 fC (22 minutes at ss and 30 minutes at ff). Device evaluation is 88% of a settling run (43.9 s of 50.1 s in a 29 ns run at tt), and 277 transistors are evaluated at every time point, so what is left is the number of time points.

## The settling run

The fitted settling run runs with a largest step of 20 ps, a charge tolerance of 0.01 fC and the KLU solver. The pairs below compared the settings edge for edge while they were chosen. Each pair of runs below is one deck run twice, compared edge for edge at the detector's two inputs over the whole run. The ss and ff pairs used the deck of the bench before this change, with its pulse-source reference. The tt pair used this bench's deck with the reference placed at the same time in both runs.

| Corner | 10 ps, 0.01 fC, ngspice's solver | New settings | Largest difference, reference edges | Largest difference, divided edges |
|---|---|---|---|---|
| tt | 1660 s CPU | 20 ps, 0.1 fC, KLU: 1020 s wall | 0.075 ps | 0.319 ps |
| ss | 1342 s wall | 20 ps, 0.1 fC, KLU: 684 s CPU | 0.113 ps | 0.241 ps |
| ff | 1806 s wall | 20 ps, 0.01 fC, KLU: 1490 s CPU | 0.039 ps | 0.025 ps |

At tt one divided edge of 177 lay 0.319 ps from the 10 ps run at 0.1 fC, and the next largest 0.266 ps, which misses the 0.3 ps aimed at, and at ff the run at 0.1 fC stalled at 45.9 ns. The bench therefore starts at 20 ps and 0.01 fC, the setting that gave 0.04 ps at ff, and tries 10 ps at 0.01 fC and 5 ps at 0.001 fC in turn when a run stalls. The 20 ps, 0.01 fC setting was not compared edge for edge at tt and ss.

These were tried on the first 29 ns at tt and not kept:

| Setting | Result |
|---|---|
| largest step 30, 40 or 50 ps at 0.1 fC | stalls at the first divided edge |
| 50 ps with the adc bridges 60 ps late, or with the fitted divider's edge half as steep | stalls at the first divided edge |
| 20 ps at 1 fC | stalls at the first reference edge |
| the fitted divider's count ramping over 500 ps, 20 or 50 ps at 0.1 fC | stalls at the first reference edge |

In that 29 ns run the KLU solver took 51 s against 65 s for ngspice's own, with every edge within 0.01 ps. KLU calls the matrix singular at a few nodes while gmin stepping finds the operating point, and the bench passes those warnings there only. The print step of `.tran` is now the largest step instead of 1 ps, and the deck saves only the seven vectors that the bench reads. Time points gather at the edges: a reference period at tt holds about 400 points with the new settings, 245 of them within 100 ps of the reference edges, the divided edge with the detector's reset, and the fitted divider's count change.

## The ten-cycle run

The ten cycles on transistors run at a largest step of 2 ps with KLU. A run at 5 ps was tried at tt against the same deck at 2 ps with ngspice's own solver (740 s CPU, against 511 s wall at 5 ps), and at ff the 5 ps run stalled at 0.17 ns.

| Cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| time error at 2 ps (ps) | 21.3 | 513.5 | 2.2 | 234.9 | 465.9 | -53.9 | 420.0 | -101.1 | 124.3 | 352.3 |
| time error at 5 ps (ps) | 20.1 | 515.3 | 6.2 | 241.5 | 475.4 | -41.9 | 433.4 | -86.4 | 140.9 | 371.1 |
| pump charge at 2 ps (fC) | 0.512 | 5.879 | 0.247 | 2.896 | 5.378 | -0.597 | 4.884 | -1.201 | 1.699 | 4.159 |
| pump charge at 5 ps (fC) | 0.503 | 5.910 | 0.311 | 2.981 | 5.484 | -0.410 | 5.034 | -1.015 | 1.901 | 4.363 |

Counts (18, 14, 17, 17, 14, 18, 14, 17, 17, 14) and signs are the same in both runs. The charges are not, so the bench stays at 2 ps: they agree within 0.09 fC over the first five cycles and drift apart by up to 0.20 fC by the tenth, because the ring simulated at 5 ps runs 0.065% slower (249.716 ps against 249.555 ps a period), so the time error grows by about 2.5 ps a cycle more. The ratio of charge to time error is the same in both runs (11.7 and 11.9 fC per ns in cycle 8). The 2 ps run at ss and ff was not made.

## No probe run

In the ten-cycle run the reference clock comes from the loop logic in d_cosim (`benches/cosim/reference_clock.sv`). Four early reference edges, with the detector off, time the reference path to the detector, and the shortest is kept, because an adc_bridge reports an edge at the first time point after it. Two divided edges give the ring period, and the ratio that the modulator has set gives the next divided edge. The reference is placed 20 ps ahead of it, and the detector opens halfway between the last divided edge and the first placed reference edge. The log records the placement (`reference placed: ...`), and the first error was 20.1 ps at tt and 20.7 ps at ss.

In the settling run a pulse source drives the reference, because a clock that times itself inside d_cosim lost an edge in a long run (`doc/failures/loop-reference-edge-lost.md`). The first divided edge is placed from the fitted ring's start phase and frequency and the fitted divider's delay, with the reference's path less the divider buffer's delay taken as 20 ps. The first error was 301.7 ps at tt and 300.3 ps at ss. The fitted divider takes its delay from the divider's own short run, tap to detector input, and the transistor divider buffer in the settling deck adds its own delay after it. That moves every divided edge by the same constant, which the placement absorbs.

Every run checks that its reference edges at the detector lie a whole period apart within 2 ps.

## Step agreement

The bench runs the loop model from the settling run's release with the same band, pump code, preset voltages, ratios and first error, and with the parameters that its block runs measured. `tools/plot_step.py` draws both responses at tt into `doc/step_response.png`. In the clean-clone run the largest difference of the two 16-cycle-mean responses was 15.35% of the first error at tt, 5.64% at ss and 3.57% at ff (`step_error_pct`). At tt the model settles more slowly than the schematic: its lock figure was 87.0 ps against 61.0 ps.

Over the ten transistor cycles the model, started from the same first error in lock, differs from the transistors by up to 9.4 ps at tt, 5.8 ps at ss and 11.5 ps at ff (`ten_cycle_model_difference_ps`). Before the ten-cycle run's start voltage was found at its own step, the ring in that run ran up to 0.26% fast and the difference reached 42 to 62 ps.
