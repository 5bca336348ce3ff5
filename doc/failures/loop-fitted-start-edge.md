# The fitted settling run stalled at its start at ff

At ff the fitted settling run stopped at 0.064 ns with a 20 ps largest step ("Timestep too small", trouble at a pump code input), and the bench ran it again at 10 ps, which cost about 8 minutes more than the other corners and set the wall time of the whole check.

Cause: the fitted divider compares the ring's phase with a count from the loop logic in d_cosim, and that count reads zero until the logic's first output, 50 ps after the start. The starting phase was 52.6 cycles, above zero, so the divider's output started high and fell as the count of 64 arrived, within a femtosecond, because the edge is a steep tanh of the phase difference. The same edge was why every largest step of 30 ps or more had stalled "at the first divided edge".

Fix: the first count is now 8, so the starting phase lies 3 cycles below zero and the output stays low until the first real edge, which falls where it did before. The bench refuses a start whose phase lies within a cycle of zero. A 40 ns run of the ff deck then ran through at 10, 20 and 30 ps, with every reference and divided edge within 0.005 ps of the 10 ps run.

Two more faults showed up in those runs. With KLU the operating point of the same deck was found or missed as the starting phase moved by a few cycles, which touches no transistor, while ngspice's own solver found it every time; a run whose operating point KLU misses now runs once more without KLU. And at 50 ps ngspice ended the run at 23.1 ns with no error in its log, so the bench now fails any run whose waveform stops before its stop time.
