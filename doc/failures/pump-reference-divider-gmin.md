# A faster reference divider broke the preset ladder's operating points

To let a bias copy on a 1 us supply ramp settle, the divider that makes the pump reference was first drawn at 400 kohm and 200 kohm. The pump bench then stopped at tt in its ladder run, where one of the 64 operating points gave "singular matrix: check nodes xbias.ncore" while gmin stepping found it, and the bench treats that warning after the first operating point as a failure. The same deck with 800 kohm and 400 kohm, 1 Mohm and 500 kohm, or 300 kohm and 150 kohm gave no warning at tt, ss or ff, so the warning followed the solver's path, not the circuit.

Fix: the divider keeps 800 kohm and 400 kohm, and its capacitor is 0.5 pF, which gives the same settling. The wire capacitor of icp_ref's source node sits at the end of the subcircuit with the other degeneration nodes, as the note on the pump bench's operating point lost at ff after the bias redesign asks.
