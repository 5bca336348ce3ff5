# Detector bench found no DC point with en low at ss_cold

At ss_cold (ss, 0.665 V, −40 °C) the detector bench ran all eight offsets and then stopped in the run that holds en low. Dynamic gmin stepping, true gmin stepping and source stepping all failed, then "Transient op failed, timestep too small" and "trouble with node ref", with every node at nan. The peak measures of up and dn found no data and the deck quit, so the four detector rows printed nothing there.

The current tolerance is not the cause. With en low the reset holds both flops cleared, which leaves four more nodes between two off devices, the arm stacks and the evaluate feet, held only by leakage and the 100 GOhm shunt. Newton diverges to nan from the zero start, and whether gmin stepping recovers is a matter of chance. On a grid of op runs with en low over the three processes, five temperatures from −40 to 125 °C and four supplies from 0.63 to 0.735 V, the deck as it stood failed at 2 of 60 points, ss at −40 °C and 0.665 V and tt at 0 °C and 0.665 V. Without the nodeset of en it failed at 2 other points, one of them ff at −40 °C and 0.735 V, a signed-off corner, and nodesets on the reset nodes failed at 2 others again. At ss_cold abstol of 0.01 pA failed the same way, and 100 source steps failed at the same 2 points. With en high the op converged at all 60 points.

Fix: every run now starts enabled, so its DC point is the enabled one, and the disabled run takes en low between 0.1 and 0.115 ns, before the first ref edge at 0.3 ns. The nodeset of en is vdd in every run. The disabled run then finished at all 27 points of a grid over the three processes, −40, 25 and 125 °C and 0.63, 0.665 and 0.735 V (schematic, bench netlist at each point, op and transient).

At ss_cold the bench prints every figure and all four error counts are 0 (schematic, `signoff sim tools/crossings.toml pfd --corner ss_cold`), with a reset pulse of 52.7 ps, 58.5 ps from input to up, a worst skew of 3.24 ps and 2.43 µW. The peaks of up and dn with en low now take in the fall of en, and read 27 µV at ss_cold and 36 µV at tt against 9 µV at tt before, far under vdd/2. The enabled runs at tt, ss and ff give the same figures as the last clean run (schematic, `signoff sim signoff/alcmash.toml pfd` at each corner). The new source adds two breakpoints to the time steps, so bbpd's low level moves by under 0.001 µV, and at ff the up width at the 5 ps offset moves by 0.14 fs.
