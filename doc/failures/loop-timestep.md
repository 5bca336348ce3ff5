# The ten-cycle run stalled at a 5 ps step

With a largest step of 5 ps the whole transistor deck stopped at 42 ns with "Timestep too small" and no cause named. Gear integration stopped earlier, at 3 ns, and a tighter charge tolerance made the run too slow to finish.

You now run the ten-cycle run at 5 ps first and again at 2 ps where it stalls, as it does at ff at 0.17 ns. The fitted settling run holds no ring and has its own steps (`doc/failures/loop-charge-tolerance.md`).
