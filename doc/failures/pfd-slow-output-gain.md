# Pump switch drive was too slow for short pulses

A one-fin pass gate first drove the up and dn outputs and their 1 fF switch gates directly, to match the inverter that made upb and dnb. That node took about 13 ps to reach mid-rail. The late pulse of each pair lasts only the reset time, so it fell from short of the rail, and the up-minus-dn width grew faster than the offset. The error was 3.3 ps at 100 ps offset at tt and 5.7 ps at ss, in the transistor simulation.

You fix it by putting the pass gate and the matching inverter in front of four-fin output inverters, so every output edge is sharp and both phases still see the same number of stages. The error at 100 ps offset fell to under 2 ps at every corner.
