# The duty code moved the rising edge

The code's capacitors load the predriver of the output's pull-down, and the rising edges must move by at most 0.3 ps over the whole code. In the first arrangement both predrivers hung on the first stage's node. With a fixed capacitor on the pull-up's gate to centre the duty, the rising edge moved 0.43 to 0.47 ps between codes −15 and +15 at tt, earlier at the higher code (schematic, a scratch oscillator deck at 4.8 GHz with no offsets, edges timed from the divider tap).

Two effects act on the rising edge. A larger load slows the pull-down's predriver as it falls, so less charge flows back through its devices' gate capacitance into the node that both predrivers share, and that node and the pull-up's path move earlier. A weaker pull-down in that predriver leaves the output's pull-down on into the rise instead, which moves it later. With no fixed load the two nearly cancelled (+0.14 ps with 30 copies), but the duty at code 0 was then 54.2%.

Fix: the predrivers hang on the second inverter's node, the fixed load's delay and the code's step come from resistors with switches far stronger than them, and the pull-down predriver's pull-down is 30 one-fin copies. The rising edge then moved 0.03, 0.01 and 0.08 ps over the code at tt, ss and ff, with code 0 at 50.2%, 49.7% and 50.3% duty (same deck, no offsets). With 48 copies it moved −0.15 ps at tt.
