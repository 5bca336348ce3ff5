# Fifteen clock buffer copies put seeds' operating points on a false solution

With the ring's starving devices as 208 one-fin copies and the clock buffers' first stage as 15 one-fin copies, the quadrature bench at tt found the operating point of seeds 5, 7, 11 and 12 on a false solution, about 8.5e7 A from the supply, and each of their runs stopped at its first step with "Timestep too small; initial timepoint: trouble with node band0". The charge tolerance of the second try did not help, and KLU on the third try found the operating point, so every seed measured, but each of those seeds ran two stalled decks for its probe and two for its measured run. The bench took 5.1 CPU-minutes at tt against about 3 for the others. At ff seeds 11 and 16 failed the same way, and seed 8's measured run stalled at 0.77 ns. The same seed 5 deck with the first stage at 6 copies found its operating point on the first try, so the larger first stage brought the failure on.

Fix: the quadrature bench gives every node 1 TΩ to ground (`SHUNT` in `benches/quadrature.py`), as the oscillator bench does, not the block runs' 1 GΩ. Each of the stalled decks above, run again with that shunt alone, went through on ngspice's own solver. The bench keeps its tighter and KLU tries for any seed that still stalls.

With the 1 TΩ shunt the bench at tt and ss ran every seed on the first try, at tt in 2.9 CPU-minutes. At ff seven runs of seven seeds stalled partway, between 0.15 and 1.6 ns, and went through with the tighter charge tolerance, so the bench took 4.9 CPU-minutes there. A shunt of 100 GΩ did no better at ff: seven runs stalled over its first nine seeds, and that run was stopped. The tighter charge tolerance on every first try would take 3.5 times the CPU a run, so the bench keeps it for a stalled run. Over 64 seeds at tt (`tools/quadrature_sigma.py`), seeds 19 and 44 still found their operating points only with KLU.
