# The sweep waited for a result that had already come

The first run of the band search sweep never finished. Icarus ran on for 60 ms of simulated time on the first target, with the clock running and nothing else happening. The testbench answered each count by raising count_done for one cycle, then waited for the next count request or for done. After the neighbour count, band_search raised done on the rising edge just after count_done, which is before the testbench began to wait, so the testbench waited for an edge that had passed.

The testbench now reads done and fail before it waits, and the sweep runs through its 161 targets in about a minute of CPU time.
