# The oscillator bench stalled at ff with the buffer's predriver resistors at 0.54 kΩ

With the clock buffer's predriver resistors trimmed from 0.6 to 0.54 kΩ (e4514cc), the oscillator bench at ff stopped six of its runs on "Timestep too small" between 0.71 and 1.2 ns, with trouble at en, band3 or xbias.enb, so fmin_ghz and fmax_ghz read -1 and one latched start counted as stuck (`signoff sim` of the vco bench at ff, schematic). The same bench at 0.6 kΩ had run through at ff with no stall, and at tt and ss both ran through.

A run that stalls can go again at a charge tolerance of 0.01 fC inside the deck, and all six did, but the stall's message stays in the log and `signoff` counts the bench as not measured. The whole deck at 0.01 fC took 531 s at ff against 223 s, too much for CI. 1 fF on each node between a predriver's switch and its resistor, or resistors of 0.57 kΩ, each ran the deck at ff through with no stall, by hand.

Fix: none was kept of these. The buffer that landed next, with gate units for the code and 0.54 and 0.57 kΩ resistors (b852e68), ran the oscillator bench at ff through with no stall: 2.7325 and 7.5578 GHz, 82.21% overlap and no stuck start (`signoff sim` of the vco bench at ff on 7129894, schematic).
