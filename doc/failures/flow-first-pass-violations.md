# The router's first pass over the logic

The detailed router's first pass over the logic left between 812 and 959 violations in every floorplan tried, and each pass cost 5.9 to 7.1 CPU-minutes (trials from the floorplan to the first pass, listed in the logic flow page under Cost). The as-built floorplan left 898.

Cause: most violations are end-of-line keep-out, spacing and shorts on M2 between signal wires at the cells' pins, and spacing on M3 to the power grid's via stacks between the M2 rails and the M5 straps. They are spread over the whole core, none in the margin where the ports are, so the die's size, the density, the padding and the top routing layer barely moved them. The router's first three passes reroute every net whatever the count, so the count does not set their cost either.

Fix so far: one site of padding on each side of every cell, which took each router's pin access from about 2.2 to 0.4 CPU-minutes, and the bench from 32.2 to 25.4 CPU-minutes (signoff sim of the flow bench on that version). The cost of the three full passes stands, and the bench is still above its 8 CPU-minute aim.
