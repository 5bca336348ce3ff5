# The sense deck stalled and found no operating point

The first sense deck held en high from the start, fed en through 1 kΩ and each sense's clock input through 100 Ω and 20 fF, and drove the reference driver's gate through 200 Ω. With the duty sense of `circuits/dcc_sense.sp` it stopped on "Timestep too small" 0.1 to 0.2 ns into the run, before the first reference edge, at tt (schematic, one seed). The operating point had left each sense's hold latch balanced, with the sign near 0.33 V, and the step stalled as the latch fell to one side. A run that held the latch with `.ic` went through, and so did one with en low at the operating point. The default charge tolerance stalled the step at the reference driver's first edge, as in the pump bench. With a largest step of 200 ps or more the step then stalled at a reference edge, with en or a clock input named as the trouble node: these nodes had time constants of 0.15 and 2 ps against steps a thousand times longer.

Fix: en is low at the operating point and rises 1 ns before the first reference edge, as the logic enables the senses. en and the clock inputs come straight from sources and the reference driver's gate from the pulse source, the charge tolerance is 0.01 fC, and the largest step is 100 ps, which gave the offsets of a 20 ps step within 1 µV.

With every seed's senses in one deck, ngspice found no operating point at tt ("Transient op failed", and with KLU a singular matrix at a sense's half node), where each seed alone found it. So each seed's four senses run in a deck of their own (`benches/duty.py`).
