# The ten-cycle run stalled at a 5 ps step

With a largest step of 5 ps the whole transistor deck stopped at 42 ns with "Timestep too small" and no cause named. Gear integration stopped earlier, at 3 ns, and a tighter charge tolerance made the run too slow to finish.

You now cap the step at 2 ps in every run with the transistor ring. The fitted settling run keeps 5 ps, since it holds no ring.
