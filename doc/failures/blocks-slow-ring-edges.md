# Ring runs too short for the slowest bands

The block measurements time the ring over a short run from its start, counting edges from 0.5 ns to 2 ns, which costs about 6 s a run at typical instead of 31 s for the loop bench's old 4 ns run at a 2 ps step. In the first typical case run, band 0 at 0.15 V runs at 1.82 GHz and gave only three rising edges in its window, so the measurement stopped with "the ring does not oscillate".

You now get a second, longer run wherever the first finds two to four edges. Its length holds five edges at the period that the first run shows, and its deck and log carry the suffix `_long`. A run with fewer than two edges still fails, since that ring does not oscillate.
