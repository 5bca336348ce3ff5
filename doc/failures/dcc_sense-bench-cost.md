# The sense runs cost far more than their budget

The first sense deck held the input 10 mV below vdd/2, above it and below again for five of the filter's 50 ns time constants each, and then ramped it over 400 ns, with the reference clocked at 250 MHz throughout: 1.2 µs a run. With the duty sense of `circuits/dcc_sense.sp` one seed's four senses took 177 CPU seconds at tt with a 20 ps largest step (schematic), so the 16 seeds would have taken about 47 CPU minutes against about one. Each reference edge costs about 150 time points, most of them within 100 ps of the edge, where the comparator fires and its input pair's 720 copies kick the filter, and a sense costs about 0.15 CPU seconds a reference cycle. Looser tolerances stalled the step, and a largest step of 200 ps or more stalled at a reference edge (`doc/failures/dcc_sense-bench-stall.md`).

Fix, in part: the deck no longer waits for the filter. Each change drives the input past the new level for 6 ns by the share that the filter misses over that time, so its output reaches the level within two reference cycles, and the bench checks that v(mean) - v(half) lies within 2 mV of the level at every decision that it judges, or fails. The ramp drives the input ahead of the wanted mean by the filter's time constant times its slope, and runs at 0.5 mV a cycle over ±8 mV. The filter's settled shift, which the comparator's kicks leave on v(mean) - v(half), comes from one sense with no offsets clocked for six time constants in a run of its own. The largest step is 100 ps, and each seed's four senses run in a deck of their own. The sense bench reads the held levels alone, about 13 reference cycles a seed, in about 1.5 CPU minutes a corner. The ramp runs in the quadrature bench alone, 36 cycles a seed from the operating point, in about 5 CPU minutes a corner, and it is the largest part of that bench's cost (`doc/quadrature.md`, under Duty runs).
