# The ten-cycle run stalled at a 5 ps step

With a largest step of 5 ps the whole transistor deck stopped at 42 ns with "Timestep too small" and no cause named. Gear integration stopped earlier, at 3 ns, and a tighter charge tolerance made the run too slow to finish.

The ten-cycle run now runs at 3 ps first and again at 2 ps where it stalls. At 5 ps it still stalls at ff at 0.17 ns, and one pump charge at tt lay 0.08 fC from the 2 ps run's (`doc/loop_cost.md`). The fitted settling run holds no ring and has its own steps (`doc/failures/loop-charge-tolerance.md`).
