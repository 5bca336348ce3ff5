# Bias wait too short at the slow corner

The sequencer waited 32768 reference cycles (131 µs) after enabling the bias before the band search, sized for the ring converter's 20 µs filter at typical. `make bias-settle` enables the bias block, the filter at its preset and the converter on transistors, and reads the starving current through copies of one stage's starving devices. At the end of that wait the current was still 0.33% from its final value at tt and 1.97% at ss (0.009% at ff). At ss the filter's resistor and capacitor are both 20% high, so its time constant is about 29 µs, and the current came within one count in 256 only 177 µs after the enable and within one count in 2048 after 237 µs. The band search and the gain counts therefore ran on a ring still drifting by up to 2%, which moves the measured Kvco between the two gain counts (schematic).

The logic bench did not show it, because the model has no bias block and starts the ring at its final current.

Fix: the sequencer waits 65536 reference cycles (262 µs), 25 µs beyond the slow corner's settling within one count in 2048. Every start is 131 µs longer. `doc/startup.md` gives the run with the new wait.
