# The duty code moved the rising edge

The code's capacitors load the predriver of the output's pull-down, and the rising edges must move by at most 0.3 ps over the whole code. In the first arrangement both predrivers hung on the first stage's node. With a fixed capacitor on the pull-up's gate to centre the duty, the rising edge moved 0.43 to 0.47 ps between codes −15 and +15 at tt, earlier at the higher code (schematic, a scratch oscillator deck at 4.8 GHz with no offsets, edges timed from the divider tap).

Two effects act on the rising edge. A larger load slows the pull-down's predriver as it falls, so less charge flows back through its devices' gate capacitance into the node that both predrivers share, and that node and the pull-up's path move earlier. A weaker pull-down in that predriver leaves the output's pull-down on into the rise instead, which moves it later. With no fixed load the two nearly cancelled (+0.14 ps with 30 copies), but the duty at code 0 was then 54.2%.

Fix: the predrivers hang on the second inverter's node, the fixed load's delay and the code's step come from resistors with switches far stronger than them, and the pull-down predriver's pull-down is 30 one-fin copies. The rising edge then moved 0.07, 0.03 and 0.04 ps over the code at tt, ss and ff with no offsets, and at most 0.08 ps with seed 1's offsets (same deck at a 1 ps largest step). With 48 copies it moved −0.15 ps at tt.

## A 5 ps step read a move at ff that is not there

The quadrature bench's slope run at ff read the rising edges moving 0.42 to 0.82 ps over the code (`signoff sim` of the quadrature bench at ff on e69eece, seed 1, schematic). The scratch deck with seed 1 at ff read −0.57 to +0.43 ps at the bench's 5 ps largest step, and 0.03 to 0.04 ps at 1 ps on the same circuit. The output's edges take about 13 ps at ff, so a 5 ps step leaves each crossing a fraction of a picosecond off, and the error differs from run to run. The same 5 ps step read the code's step at ff 0.153 ps against 0.176 ps at 1 ps, and at ss 0.463 against 0.471 ps, so at ss it reads the step low, against its limit.

Not fixed here, since the step is the quadrature bench's: its slope runs need a largest step of about 1 ps, at least at ff and ss.
