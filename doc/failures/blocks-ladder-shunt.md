# The block runs' shunt moved the preset ladder

The block runs shunt every node to ground with 1 GΩ, so that the divider's dynamic nodes have a DC path. The preset ladder's legs are 8 MΩ, and 1 GΩ on each of its nodes pulls the taps down. With that shunt, the ladder run at tt read tap 32 at 0.3479 V instead of 0.3502 V, and the step from tap 31 to tap 32 at 4.02 mV, over the plan's 4 mV, so the ladder check failed on a fault of the bench and not of the block. The loop bench's settling deck had the same shunt, and in a 4 ns start of that deck at tt (a probe run, not kept) vpreset at tap 33 read 1.2 mV below the ladder run's level. The preset would then have started that far from the tap that the emulated search kept.

Fix: the ladder run and the loop bench's two settling runs shunt every node with 10 GΩ. The ladder run then reads tap 32 within 0.3 mV of a run with no shunt, and its steps at tt run from 3.36 to 3.72 mV (schematic, `build/venv/bin/python tools/loop_case.py --corner tt`). The settling run's vpreset at the kept tap now reads as the ladder run gave it to the fourth decimal: 0.3538 V at tap 33 at tt and 0.3332 V at tap 32 at ss (schematic, `signoff sim signoff/alcmash.toml loop --corner tt`, then `--corner ss`). With no shunt at all ngspice reported a singular matrix in the bias block's operating point at ff and −40 °C, and with 100 GΩ at tt and −40 °C, so 10 GΩ is the value between. The other block runs and the ten-cycle run keep 1 GΩ, since the transistor divider needs it.
