# Fifteen clock buffer copies put seeds' operating points on a false solution

With the ring's starving devices as 208 one-fin copies and the clock buffers' first stage as 15 one-fin copies, the quadrature bench at tt found the operating point of seeds 5, 7, 11 and 12 on a false solution, about 8.5e7 A from the supply, and each of their runs stopped at its first step with "Timestep too small; initial timepoint: trouble with node band0". The charge tolerance of the second try did not help, and KLU on the third try found the operating point, so every seed measured, but each of those seeds ran two stalled decks for its probe and two for its measured run, and the bench took 5.1 CPU-minutes at tt. The same seed 5 deck with the first stage at 6 copies found its operating point on the first try, so the larger first stage brought the failure on.

First fix: 1 TΩ from every node to ground on every run of the bench, in place of the block runs' 1 GΩ. Each stalled deck went through with it on ngspice's own solver, and the bench ran every seed at tt and ss on the first try, in 2.9 and 3.0 CPU-minutes. But at ff one run each of seven seeds then stalled partway, between 0.15 and 1.6 ns, against three seeds at 1 GΩ, and the bench took 4.9 CPU-minutes there. At the slow-cold crossing (ss models, 0.665 V, −40 °C, `tools/crossings.toml`) the no-offset run failed its operating point at 1 TΩ on every try, KLU's with a singular matrix at `xoscillator.xstage1.top`, so the bench gave no figure, while the same deck at 1 GΩ, 10 GΩ or 100 GΩ went through. A shunt of 100 GΩ on every run did no better at ff, where seven runs stalled over its first nine seeds, and that run was stopped. The tighter charge tolerance on every first try takes 3.5 times the CPU a run, so it stays a later try.

Fix: the bench keeps 1 GΩ on its first try, and a run that stalls tries again with 1 TΩ (`TRIES` in `benches/quadrature.py`), then with the tighter charge tolerance, then with KLU. The bench then took 3.7, 3.2 and 4.4 CPU-minutes at tt, ss and ff and measured every seed (`signoff sim`, schematic). Over 64 seeds at tt (`tools/quadrature_sigma.py`, run with 1 TΩ on every try), seeds 19 and 44 still found their operating points only with KLU.
