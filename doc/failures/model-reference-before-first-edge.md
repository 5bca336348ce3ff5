# A reference edge with no divided partner drove the pump for a whole period

When the starting error was shorter than the divider's delay, `run` placed the first divided edge after the second reference edge, but the detector had already seen the first one. Up stayed on from that edge for a whole period, and a 10 ps step came out as an error of -230 ps.

`run` now starts the reference edges at the one that the first divided edge pairs with, so the detector sees the pair that the starting error describes.
