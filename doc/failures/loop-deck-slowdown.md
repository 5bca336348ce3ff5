# The loop bench's transistor deck ran twice as slow in one clean-clone run

In the clean-clone `.ci/run` of 58faeb8 the loop bench's whole transistor deck ran at 13.1, 10.9 and 19.7 s a simulated ns at tt, ss and ff, against 7.1, 6.7 and 7.2 s in the run of 5006c55 (schematic, every bench running at once on eight cores). Its ten-cycle runs took 601 to 1083 s and its settling runs 1290 to 1960 s, against 370 to 395 s and 620 to 765 s, and the whole `.ci/run` took 61 minutes and 287.8 CPU-minutes, over CI's 45 minutes and 200 CPU-minutes.

## What the design adds

The tt decks of that run were run again by hand, alone with four to six other ngspice runs on the machine, once as they were and once with the pump, bias, filter, ring stage and clock buffer of 5006c55 put back (ngspice's `rusage all` at the end of each run).

| Deck at tt | This version | 5006c55's blocks | In the clean-clone run of 58faeb8 |
|---|---|---|---|
| ten-cycle run, 54.9 ns at 3 ps | 403 s, 86,835 iterations | 320 s, 67,279 iterations | 719 s |
| settling run, 0.7 us at 20 ps | 789 s, 342,633 iterations | 714 s, 315,538 iterations | 1290 s |

Both decks take the same number of time points with either set of blocks (18,491 against 18,551, and 84,306 against 83,818). The redrawn pump takes about 30% more Newton iterations a time point in the whole deck and 9% more in the settling run, and device evaluation is 88% of each run, so the design accounts for a quarter of the ten-cycle run and a tenth of the settling run. On the first 15 ns, putting back the old pump and bias alone took the iterations back to the old count, and putting back the old ring stage and clock buffer alone did not.

## What the machine adds

Twelve copies of a 5 ns cut of the ten-cycle deck run at once on the eight cores took 40.7 to 44.7 CPU-seconds each, against 45.1 s for one copy run alone, so running more jobs than cores does not raise a run's CPU time here. The rest of the difference, the same deck taking 1.6 times the CPU time in that clean-clone run, came from the machine's speed while that run went, which the project cannot set.

## Fix

Not a design fault, so no circuit changed. The loop's cost is held down where the project sets it: the logic flow's CPU time (`doc/flow.md`), and `.ci/run` prints its CPU time at the end so that each run shows it. `ci_budget` stays on `signoff/pending` while a clean-clone run misses the budget.
