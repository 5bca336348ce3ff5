# Operating point at ss and a stalled step at ff

At ss the oscillator deck of band 12 found no operating point ("Transient op failed"), and at ff the ten-cycle run stopped at 16 ns with "Timestep too small" on the reference source's branch. Both decks ran at typical.

You now give every held logic input a .nodeset at its level, which the operating point needs at ss, and drive the reference clock driver's gate through 200 ohms, a real source impedance, in place of an ideal source with a 30 ps corner on the gate.
