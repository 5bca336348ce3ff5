# A ring run at ss found no operating point with ngspice's own solver

With the temperature-flat fixed share and the quieter converter in the tree, `tools/loop_case.py --corner ss` stopped on the ring run of band 3 at vctrl 0.15 V and 125 °C. At each of the three tries of `RING_TRIES` (a 5 ps step, a 4 ps step, and a 4 ps step with a charge tolerance of 1e-17) ngspice ended its operating point with 1.9e19 A in the supply and stopped at the first step with "Timestep too small; initial timepoint: trouble with node band0". The model bench at ss had not needed that band.

Run by hand on the same deck, the operating point was found with KLU, with no nodesets on the bias block, or with the shunt resistors at 10 GΩ in place of 1 GΩ, and the ring then ran through.

Fix: `RING_TRIES` in `benches/blocks.py` has a fourth try, the third with KLU. With it the ss case file was made, its ring runs at 125 °C going through on the fourth try from band 3 on.
