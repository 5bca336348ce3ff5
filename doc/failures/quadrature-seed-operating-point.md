# A seed's operating point failed at ss with ngspice's own solver

In the clean-clone run of 5006c55 the quadrature bench at ss stopped at seed 16, so quadrature_error gave no value there. The seed's first run stalled at its first step, and the run with the charge tolerance at 1e-17 stopped with "Timestep too small; initial timepoint: trouble with node xbias.side_a", the bias block's preset buffer. The same deck with KLU found the operating point and ran through in 7 s.

Fix: `TRIES` in `benches/quadrature.py` has a third try, the second with KLU, as the block runs' `RING_TRIES` has. The bench at ss then gave a worst spacing error of 5.14 ps over the 16 seeds (`signoff sim signoff/alcmash.toml quadrature --corner ss`, schematic), still above the 4 ps row.
