# No operating point for the whole IP at ss

One run of the power bench at ss, with the whole IP on transistors in band 15, stopped with "Transient op failed, timestep too small": dynamic gmin stepping, true gmin stepping and source stepping all failed within ngspice's default limit of 100 DC iterations, and every node read nan. The same deck ran through at tt and ff, and at ss in band 14 with the clock buffer and the oscillator's dummy loads as they stood before other work resized them. With a later state of those circuits the deck found its operating point at ss at the default limit too, so whether it fails depends on the sizes as much as on the limit.

You now allow 1000 DC iterations (`.options itl1=1000`) in the power deck, as the detector's and divider's block runs do. With that the failing deck found its operating point by dynamic gmin stepping with ngspice's own solver. Where a run still finds no operating point, or its step stalls, the bench keeps the log and runs again with KLU, then at 2 ps with each solver. KLU found the same deck's operating point at ss with singular-matrix warnings during gmin stepping, which the bench passes only before the operating point is found.
