# Routing cost of the logic

The flow bench took 38 to 42 CPU-minutes, 32 to 36 of them in routing, and with it CI took 222.6 and then 232.9 CPU-minutes against its 200 (routed logic, clean-clone `.ci/run` of 8de16b9 and 80b0ebb). The detailed router makes two full passes over every net before it repairs the last violations, and on asap7 each full pass of this logic costs about 10 CPU-minutes.

Five trials of cheaper settings saved at most 6% (`doc/flow.md`, Cost). Taking the band search's two products a multiplier bit a cycle cut the logic from 4391 to 3768 cells, but detailed routing on two threads then took 27.7 CPU-minutes, against 27.5 for the larger logic on two threads, so the router's cost does not follow the cell count here.

Fix so far: routing runs on two threads, which gave the same DEF and SPEF and cut the bench's wall time from 45.8 to 25.7 minutes. The CPU overrun is not mended and stands on `signoff/pending` as ci_budget, and the flow's planted fault runs only in the release check.
