# The kicked ring runs were too slow

The first kicked ring run had the whole divider on the tap, as the block benches have, and a largest step of 1 ps. It simulated 10 ns in 140 CPU seconds, so the kicked and unkicked runs alone would have taken about 15 CPU minutes against a budget of about 8 for the whole estimate.

You now load the tap with the divider's input inverter, its route and its first node (2 fF and 1 fF), as the oscillator bench does, because only the divider's input loads the ring. The largest step is 2 ps, 125 steps a cycle, and the kicks are two cycles apart, 20 on each kind of node. The two runs then take about 4 s a simulated ns, and the whole estimate about 5 CPU minutes on a loaded machine.
