# Pump bench operating point lost at ff after the bias redesign

The pump bench at ff found no operating point for its third bias point (psel1 and psel0 high) with the redesigned bias block: dynamic gmin stepping, true gmin stepping and source stepping failed, and the transient operating point stopped with "Timestep too small; trouble with node en". At tt and ss the same block passed. The bench was the committed one, with the committed pump.

The block in that run gave the icp_ref amplifier a 40 uA tail with 32 copies in each device. A copy of the bench deck that stops after the four bias points, with the corner's parameters, reproduced the failure. In the same copy, the block with a 10 uA tail and 8 copies passed while it was written with parameters, failed once it was written out with the five new wire capacitors beside their resistors, and passed again with those capacitors at the end of the subcircuit. The capacitors carry no current at DC, but they change the order of the solver's matrix, and with it the path of gmin stepping.

You fix it by keeping the 10 uA amplifier tail with 8 copies and by placing the wire capacitors of the degeneration nodes at the end of the subcircuit. Like `doc/failures/bias-ctat-operating-point.md`, this cure was found by trying, and another change to the bias block may bring the failure back, so run the pump bench at all three corners after any change to it.
