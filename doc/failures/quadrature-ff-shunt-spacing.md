# A seed's spacings at ff moved 2.1 ps with the node shunt

In the quadrature bench's duty runs at ff, seed 12's run at code 0 stalled at 1 GΩ from every node to ground and went through on the 1 TΩ try, while its run at the kept codes (+3, +4, 0, +3) went through at 1 GΩ. The two gave spacings of +0.718, -0.748, +0.991 and -0.961 ps and of -1.382, +1.235, -1.130 and +1.277 ps, and frequencies of 4.77407 and 4.76722 GHz (schematic, signoff sim of the quadrature bench at ff on e69eece). The kept-code deck run again with 1 TΩ gave +0.714, -0.743, +0.986 and -0.957 ps at 4.77408 GHz, so the duty codes moved the spacings by under 0.01 ps and the shunt by up to 2.1 ps. Seeds 4 and 9, whose code-0 runs also went through on the 1 TΩ try, moved by up to 1.2 and 1.4 ps between the two runs. An earlier run had seen 0.38 ps at ff from the same shunt (`doc/quadrature.md`, under Results).

Cause: not found. 1 GΩ on every node changes the operating point at ff and -40 °C, where the devices' leakage is smallest, enough to move one stage's delay against the others. Which node does it was not studied.

Fix: none yet. The spacings at ff hang on which try goes through, by up to about 2 ps for a seed, while `error_ps` at ff (3.02 ps, seed 14, on the first try in both runs) did not move. The bench still takes whichever try goes through first.
