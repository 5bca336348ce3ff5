# One Icarus simulation a deck

The fitted divider first kept its edge count in its own d_cosim instance beside the modulator's. ngspice loads Icarus once, and the second instance stopped with "This VVP simulation has already run and can not be reused" before the run crashed. A Verilator build of the count beside the Icarus modulator crashed too.

You now build the modulator, the fitted divider's count and the reference clock as one Icarus simulation (benches/cosim/loop_logic.sv). The count reaches the fitted divider on global nets, since the divider's ports are the transistor divider's.
