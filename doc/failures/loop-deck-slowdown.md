# The loop bench's transistor deck runs twice as slow on the redrawn pump and ring

In the clean-clone `.ci/run` of 58faeb8 the loop bench's whole transistor deck ran at 13.1, 10.9 and 19.7 s a simulated ns at tt, ss and ff, against 7.1, 6.7 and 7.2 s in the run of 5006c55 (schematic, every bench running at once on eight cores). Its ten-cycle runs took 601 to 1083 s and its settling runs 1290 to 1960 s, against 370 to 395 s and 620 to 765 s, and the whole `.ci/run` took 61 minutes and 287.8 CPU-minutes, over CI's 45 minutes and 200 CPU-minutes.

The change between the two runs is the pump drawn for matching (its trim split by switched resistors, a park follower and a 0.1 pF replica capacitor), the filter's impedance halved, and the ring's starving devices and the clock buffers' first stage drawn as one-fin copies. Which of these shortens the time step was not studied. Not mended: the listed cost stands on `signoff/pending` as `ci_budget`.
