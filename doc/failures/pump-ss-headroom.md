# The redrawn pump lacks headroom at ss (down side mended, up side open)

At ss, vdd is 0.665 V and the loop locks 4.0 GHz at 0.380 V, which leaves the up side 0.285 V for the units' 0.1 V of degeneration, their drain and the steering device. At 125 °C a unit in weak inversion needs about 0.137 V of drain to saturate and the steering device about 0.08 V, 0.32 V in all. With the cascode bias leaving the units 0.125 V, the trim's bleed is 0.30% of Icp at ss against 0.27% at tt (pump_block at code 32), and the pump bench's trim steps at ss run to 17 ps a code, over the specification's 12.

At vcp = 0.15 V, the first of pump_block's vcp levels, the down side was as short. There the down stack sat in triode from the steering device to the units, the replica node's impedance fell and the balance loop held the replica 18 mV above vcp (0.168 against 0.150 V, schematic, pump_block at ss), which left the array's units 3.4 mV less drain than the replica's and the down current 3.3% under the up current. pump_matching was 3.27% at ss, where it had been 1.12% before the redraw.

Fix for the down side: the down units, the dnbias master and the replica's down units have 50 mV of degeneration in place of 0.1 V. dnbias is the balance loop's own node, so no other copy has to follow. pump_matching at ss is then 0.80%, with the down current 0.1% over the up current at vcp = 0.15 V (schematic, pump_block at ss). At tt and ff the row is 1.55% and 1.62%, against 1.13% and 1.01% before, with the down current over the up current at vcp = 0.15 V. The units' gm/ID rises from 7.9 to about 13, so a unit's draw moves its current 1.6 times as much, and Icp's sigma over 16 seeds went from 2.6 to 2.8% at ss.

The up side is not changed. Its units share icp_ref's gate with the bias block's diode and every other copy of icp_ref in the pump, so less degeneration there means the diode and every copy together.

With the ring drawn for matching, the logic's rules lock 4.0 GHz at ss at 0.288 V in place of 0.380 V (band 14, pump code 25, clean-clone `.ci/run` of 58faeb8, schematic). There the down side has about 0.29 V for its 50 mV of degeneration, the unit and the steering device, the down current spreads from 14.99 to 20.42 µA over the 16 seeds against the up current's 17.98 to 21.32 µA, and Icp's sigma is 3.542% against the own row's 3.5%. Not mended. Twice the copies a down unit made no difference, since the replica and the cascode bias hold the largest shares, and a larger replica met the sigma but broke pump_matching (see the note on the replica's systematic offset).
