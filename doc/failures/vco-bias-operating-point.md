# False operating point with the bias block in the oscillator bench

With the ring biased from the bias block in place of ideal 10 µA sources, the vco bench at ss and 125 °C lost 8 of its 32 sweep runs, all at the top of the control range. Each stopped at its first step with "Timestep too small; initial timepoint: trouble with node en". The operating point before it had converged to a false solution, with a dummy tap buffer's inner node at 5e15 V and 1e19 A from the supply. The node that the log names is not where the fault lies.

You now give every node of the bench 1 TOhm to ground (.option rshunt=1e12), and every run at every corner finds its true operating point. The 1 GOhm of the loop bench's decks also mends it, but it pulls the ring's fixed-share gate 0.4 mV down through the 1 MOhm filter and slows the ring by 0.3%. With 1 TOhm the typical figures equal those of the bench without a shunt. The bench also counts any run whose nbias starts below vdd/4, which would mean the bias block sat in its zero-current state, and then prints no figures.
