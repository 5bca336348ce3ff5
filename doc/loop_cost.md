# Cost of the transistor loop

The specification allows a closed-loop settling run with the oscillator and divider fitted at the corner only where the whole transistor deck would take over 30 minutes a corner. The loop bench decides this at each corner from its own ten-cycle run, which simulates about 49 ns of the whole deck (every block as transistors, 2 ps largest step, one ngspice thread).

| Corner | Seconds per simulated ns | Projected 0.7 us settling run |
|---|---|---|
| tt | 10.9 | 127 minutes |
| ss | 11.2 | 130 minutes |
| ff | 11.4 | 133 minutes |

These come from a clean-clone `.ci/run`, whose `signoff run signoff/alcmash.toml` runs every bench at once on the eight cores. The figure moves with the machine's load: an earlier run with one more ngspice run beside it gave 13.7, 13.7 and 14.5 s per ns, so the projection is well past 30 minutes either way. The settling run therefore uses the fitted oscillator and divider at every corner, and the bench prints `settling_fitted = 1` with the projection.

In that run the fitted settling run took 20 to 25 minutes a corner, with a 10 ps largest step and a charge tolerance of 0.01 fC. With ngspice's default tolerance it took about 15 minutes at a 5 ps step but stalled at ff, and a rerun at 3 ps took about 35 minutes there (`doc/failures/loop-charge-tolerance.md`).
