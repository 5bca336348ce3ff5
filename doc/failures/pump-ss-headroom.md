# The redrawn pump lacks headroom at ss (open)

At ss, vdd is 0.665 V and the loop locks 4.0 GHz at 0.380 V, which leaves the up side 0.285 V for the units' 0.1 V of degeneration, their drain and the steering device. At 125 °C a unit in weak inversion needs about 0.137 V of drain to saturate and the steering device about 0.08 V, 0.32 V in all. With the cascode bias leaving the units 0.125 V, pump_block's Icp at code 32 is 9% under the units' design current at ss, the trim's bleed is 0.30% of Icp against 0.27% at tt, and the pump bench's trim steps at ss run to 16.6 ps a code, over the specification's 12. At vcp = 0.15 V the down side is as short, and pump_matching there is 3.27% at ss.

Less degeneration fits: 75 mV leaves about 35 mV over, and kept Icp's sigma near 2% in operating points of 16 seeds at tt. With two units on dnbias it made the balance loop ring in the pump bench at tt, and a capacitor on the replica large enough to stop that slowed the loop too much for pump_matching's vcp steps. Not fixed in this version.
