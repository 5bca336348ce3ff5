# A larger replica cut Icp's spread but unbalanced the pump (open)

At ss the lock point is 0.288 V, and the draws of the replica's up cascode and down unit each moved the down current by 1.7% (sigma, operating points of the bias block and the pump over 16 seeds, vcp held at 0.288 V, schematic). Drawing each down unit as 128 copies in place of 64 made no difference there, since the units' own share was 0.4%.

Tried: the replica at eight units a side (512 up and 1024 down copies, 32-copy cascodes at 0.25 µA a fin, 0.4 pF on the replica node), with the pcas and ncas diodes as 64 copies at 8 µA, on top of the 128-copy down units. Icp's sigma at ss fell from 3.54% to 2.03% (signoff sim of the pump bench at ss), but pump_block's pump_matching went from 1.55%, 0.80% and 1.62% to 2.08%, 2.21% and 3.50% at tt, ss and ff, against 2%, with the down current 0.3% to 3.5% over the up current from vcp = 0.15 V to 0.57 V (signoff sim of pump_block at each corner).

Cause: not yet found. Both changes move systematic levels the balance loop relies on. The 128-copy units lower dnbias by about 15 mV, where the fold resistor of the balance amplifier was set to match its drain levels, and the larger replica changes the replica node's load and the loop's dynamics in the pulsed runs of pump_block. pump_block was not run with either change alone.

Fix: none kept. The pump stays at 64 copies a down unit and a two-unit replica. Next, run pump_block with the replica and cascode bias change alone, at 64 copies a down unit, and if it still misses, set the fold resistor for the new dnbias level.
