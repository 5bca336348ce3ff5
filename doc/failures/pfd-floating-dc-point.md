# Detector DC point had no solution

The first detector netlist failed its DC operating point at tt, and at ff the transient could not start at all. The output node of the early-late sampler floats while ref is low, and at -40 C the stacked nodes of the NAND gates and the TSPC feet carry almost no leakage. The kit's OSDI devices add no conductance of their own there, so the matrix is singular.

You fix the sampler by holding its output with a weak stacked keeper of 42 nm devices, which also keeps bbpd static through the low half of ref. The bench adds a 100 Gohm shunt on every node (the ngspice option rshunt=1e11), which moves a dynamic node by under 50 mV in a half period. A 1 Tohm shunt was not enough at ff.

With en low at ff the DC point stayed fragile. A stacked reset device in each flop's latch first left a node between two off devices, and the latch now has a single 42 nm pull-down that a three-fin clear device overpowers. Even so, small changes anywhere in the netlist made Newton diverge to NaN. The bench therefore also sets itl1=1000 and a nodeset of en at its driven level, and a deck that holds the detector with en low at ff needs the same three settings.
