# Ring runs that stalled at ff and failed to start at ss

Two failures of the short ring runs in `benches/blocks.py`, both at the temperature ends of a corner.

At ff and −40 °C every run at a 5 ps step stopped within 0.7 ns with "Timestep too small" on a band bit's node, which sits at a few microvolts. A 1 fF capacitor on the band bits did not help. A 4 ps step and a 5 ps step with a charge tolerance of 0.01 fC both ran through, at 15 s and 22 s a run against 10 s. A run that stalls now keeps its log as `NAME_stalled.log` and runs again at 4 ps, then at 4 ps with 0.01 fC, and the later runs at that corner and temperature start at the level that went through.

At ss and 125 °C, after the control converter in `circuits/ring_vi.sp` was scaled up four times, the operating point of the ring deck failed with every node at nan, with the divider on the tap. Nodesets from an operating point of the bias block and converter alone rescued some runs but not all (band 12 at 0.424 V still failed). `.option rshunt=1e8` also converged, but a 100 MΩ shunt on the converter's filtered gate node, which hangs on 1 MΩ, lowers that gate by 1%. Even the usual 1 GΩ shunt lowers the ring's frequency by 0.21% at tt through that node, and every deck that includes the shunt carries this.

The ring runs now load the tap with the divider's clock input alone, as the gates of an inverter with the fins of every device whose gate is the clock in the first stage and the retiming flop (14 nmos and 7 pmos fins), counted from the cell files. At tt in band 12 at vpreset it gives 3.960139 GHz against 3.960140 GHz with the divider itself, its operating point converges, and a run costs about 6 s against 9 s. The nodesets stay, at 0.3 s a run. The divider's own delay still comes from a run of the divider itself.
