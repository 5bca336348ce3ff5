# Operating points that failed with the CTAT current

The bias block's CTAT current (`doc/failures/blocks-temperature-gain.md`) made bench operating points fail three times. In each, ngspice needed its convergence aids, as it does for this bias block with or without the CTAT current, and the failure came on the way through them, not from a wrong solution. `benches/blocks.py` takes any "singular matrix" warning as a failed run.

| Bias | Bench and operating point | What ngspice gave |
|---|---|---|
| Follower 4 fins, 56 kΩ, 4-fin sink | model at tt, the converter at vctrl 0.15 V and 25 °C | "Warning: singular matrix: check node n.xconverter.ncontrol#di" during gmin stepping |
| Follower 8 fins, 59 kΩ, 3-fin sink (attempt 3) | pump at ff and −40 °C, psel0 high | dynamic gmin, true gmin and source stepping all failed, and the run read a vpreset step of 342 mV |
| Follower 9 fins, 59 kΩ, 3-fin sink | model at ss, the pump's DC point at code 20, vcp 0.2535 V and 125 °C, in the crossed case | "Warning: singular matrix: check nodes n.xbias.nkick_n2#t and vground#branch" during gmin stepping |

The follower does not set the current, and a step of 1 kΩ in the resistor moves it by under 2%, yet in copies of the failing decks the outcome flipped with one fin or 1 kΩ either way. Whether these operating points converge depends on ngspice's path to them, which small changes move.

Fix: the follower has 7 fins. Before the benches ran, two copies checked it against the others: the pump bench's first five operating points at tt, ss and ff, and the 75 operating-point decks (converter, pump at DC and vpreset) that the model bench wrote at tt, ss and ff and at both temperature ends for attempt 3 and for the 9-fin follower. The 7-fin follower passed both, and so did 8 fins at 60 kΩ. 9 fins at 58 or 60 kΩ passed the second, and 7 fins at 60 kΩ failed one pump point at ff in it. The cure was found by trying sizes, so another change in this loop may bring a failure back. The loop bench, whose decks hold the whole circuit, then ran at every corner, where KLU missed the settling run's operating point at ff and ngspice's own solver found it. The CTAT current left the tree with attempt 3, for the reason in `blocks-temperature-gain.md`.
