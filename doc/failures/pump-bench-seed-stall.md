# A seed's sweep stalled at both charge tolerances

With the pump drawn as copies and before its last change, the sweep of seed 2 at tt stopped on "Timestep too small" 78 ps after a reference edge at 0.01 fC and again at 0.1 fC, the two tries the bench had, so the bench failed at that seed. The same deck also stalled with gear integration, with a 20 ps or 50 ps step, and with reltol, abstol or vntol relaxed. It went through at 0.001 fC with a 10 ps step, and with gear and a 10 ps step. With the offsets of either the input buffers or the detector left out, it went through at 0.01 fC.

Fix: the bench runs a sweep that stalls twice a third time at 0.001 fC with a 10 ps step, which took 57 s for that seed against about 20 s. On the version that was kept no sweep stalled at tt, ss or ff, and with the wiring doubled at ss (cwire 0.3 fF) the sweeps of seeds 6 and 13 stalled twice about 18.3 ns in and went through the third time.
