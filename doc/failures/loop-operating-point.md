# No operating point with the divider in the deck

The first oscillator runs of the loop bench stopped with "Transient op failed, timestep too small", and every node read nan. The divider's TSPC cells hold dynamic nodes that no device ties down at DC, so the matrix has no solution there.

You now give every node 1 GOhm to ground (.option rshunt=1e9) in each deck that holds the divider. The leak on vcp is under 1 nA, which moves the static phase error by less than 0.1 ps.
