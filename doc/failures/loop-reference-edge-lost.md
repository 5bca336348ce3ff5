# The settling run at ss lost a reference edge

With the reference clock timed inside Icarus through d_cosim, the settling run at ss had no reference edge at 84.9 ns, and its time error jumped by a whole period. vctrl fell by 40 mV in that cycle, and the lock figure read 8065 ps. The modulator logged every divided edge, so Icarus ran through, and the edge went missing between Icarus and ngspice. A clock that times itself inside d_cosim is an output that no input event calls for, and ngspice can throw such an event away with a rejected time step.

You now drive the settling run's reference, the detector's enable and the preset from ngspice sources, placed from what the bench knows: the fitted ring's start phase and frequency, and the divider's delay from its own run. The ten-cycle run keeps the placing clock, since its transistor divider starts from a state that only the run gives. Every run now checks that its reference edges at the detector lie a whole period apart, and stops with the edges named where one is lost or added.
