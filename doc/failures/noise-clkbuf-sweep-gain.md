# The buffer sweep could not resolve the duty-coded clock buffer

The jitter estimate refers each buffer stage's noise to its input through the stage's gain, read from a DC sweep of the chain's drive in 1 mV steps. The duty-coded clock buffer has a first stage, a second inverter, a predriver for each output device and the output, and its predrivers share one input, so the chain forks. With the fork followed to the output's pull-up, the sweep read the output stage's gain as 0.56 at tt, and `numpy.gradient` divided by zero where two sweep points gave the same predriver level, because 1 mV at the drive moved the output across most of the supply (schematic, the buffer deck of `benches/noise.py` run by hand on the first three-stage buffer).

Fix: each of the clock buffer's two paths, to the output's pull-up and to its pull-down, is a chain of its own with its own drive, the rising path driven by a falling edge. After the 1 mV sweeps, the two paths are swept again in 20 µV steps over their stages' switching points, 3 mV either side, and their gains come from that sweep. The clock's figure is the noisier path's, white and flicker parts taken apart. On the four-inversion buffer the output stage then read gains of 5.9 and 3.9 at tt and the paths' white jitter 34 fs an edge. Where both predrivers switch together, the output's gain against one predriver's node includes the other's pull, so it reads somewhat high and the stage's input-referred noise somewhat low, which is within the buffers' share of under 0.1 ps.
