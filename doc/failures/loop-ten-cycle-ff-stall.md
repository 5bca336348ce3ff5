# The ten-cycle run at ff stalled at 3 ps with the duty-coded clock buffers

In the clean-clone `.ci/run` of 44bc077 the loop bench's ten-cycle run at ff stalled at 23.4 ns with its 3 ps largest step, and the bench ran it again at 2 ps from a ring tuned at that step, 855 s against 682 s in the run of 7eff67d. The whole transistor deck then ran at 15.6 s a simulated ns. The run went through and its rows are met, but the loop bench at ff ended about 39 minutes into the run, so the faults began late and CI took 46 minutes, over its 45.

Cause: not studied. The clock buffers now carry a second inverter, two predrivers and the duty code's gate units, about three times the nodes of the buffers before, on the deck's fastest edges.

Fix: none yet. The run's step and length, and the loop's two runs as benches of their own, are the levers that CI's cost leaves, and `ci_budget` stands on `signoff/pending`.
