# Buffer sweep stops at ff

The jitter estimate finds each clock buffer stage's switching point from a DC sweep of its chain's drive. At ff (−40 °C, 0.735 V) the sweep of the divider buffer stopped at 0.5685 V on "Timestep too small" at node in_refbuf, after gmin and source stepping failed, in both runs of `make model-data`. So the packaged model had no jitter figure at ff. A finer sweep step (0.25 mV) moved the stop to the clock buffer's sweep at 0.664 V, and raising the iteration limits or the DC point's gmin did not help either.

The held chains carry only leakage at −40 °C, far below ngspice's default current tolerance of 1 pA, and the solver failed at points that moved with the sweep step.

Fix: the buffer deck sets abstol to 0.01 pA. All four sweeps then run through at ff, and the estimate gives 4.98 ps at 4.0 GHz (schematic, `tools/model_data.py --steps noise --corners ff`). At tt the estimate is unchanged at 5.222 ps, with the buffers' share at 0.046 ps.
