# The balance loop: held off vcp near the rails, then ringing, then slow

Near the rails the units leave saturation, the replica node's impedance falls, and the balance loop's gain with it. With dnbias fed 8 uA the loop left the replica 10 to 14 mV off vcp at ss at vcp = vdd - 0.15 V, which put the down current 2.8% off the up current there (pump_matching, schematic, pump_block at ss and at tt). Giving dnbias only two units lets the loop's current move it further, and brought pump_matching to 1.99% at ss.

The same change made the loop ring in the pump bench: at ss the charge curve of the no-mismatch sweep no longer rose with the offset, and at tt a version with 75 mV of degeneration failed the same way. A capacitor on the replica node makes it the loop's dominant pole. At 0.5 pF it stopped the ringing, but the loop then followed the pump_block deck's first vcp step, 0.18 V down to 0.15 V, so slowly that the down current was 25% off at ss and 14% at tt. At 0.1 pF the sweeps at ss still rise with the offset and pump_block gives 1.13% at tt, but 3.27% at ss, where at vcp = 0.15 V the down units have only 0.15 V for their 0.1 V of degeneration, their drain and the steering, and even the operating point is 2.7% off. Less degeneration on the down units has since mended that row at ss (see the note on headroom at ss).

The balance amplifiers' pairs and loads were 8-fin single devices. One draw of 20 mV on them left the replica 27 mV off vcp for seed 2 at tt, and that seed's sweep doubled the down current on a down pulse. They are now 64 one-fin copies, and the same seed leaves the replica 4 mV off vcp.
