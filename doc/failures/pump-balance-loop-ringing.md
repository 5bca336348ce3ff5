# Two units of dnbias let the balance loop ring

Near the rails the units leave saturation, the replica node's impedance falls, and the balance loop's gain with it. With dnbias fed 8 uA the loop then left the replica 10 to 14 mV off vcp at ss at vcp = vdd - 0.15 V, which put the down current 2.8% off the up current there (pump_matching, schematic, pump_block at ss). Giving dnbias only two units let the loop's current move it further and brought pump_matching to 1.99% at ss.

The same change made the loop ring in the pump bench: at ss the charge curve of the no-mismatch sweep no longer rose with the offset, and at tt a version with 75 mV of degeneration failed the same way. With the units' degeneration at 0.1 V and dnbias at eight units the no-mismatch sweeps rise at every corner again. A capacitor on the replica node as the loop's dominant pole also stopped the ringing, but the down slope of the charge curve then fell 20% below the up slope at tt, and that was not understood before the redraw was kept, so it is not in the design.
