# The loop had not settled in 0.35 us

The first fitted settling run at typical started 305 ps off and ended with a lock figure of 147 ps against 100. The band search leaves the preset voltage 7.6 mV from the lock voltage (24 MHz of ring frequency in band 12), and that charge must reach C1 through the detector's time error. With the loop designed for a damping of about 1.3 (zero at fc/7, R1·C1 = 335 ns), the slow pole has a time constant of about 280 ns, so the error fell only from 380 ps to about 100 ps in the run.

The specification asks for the run to go on until the error has settled, so the settling run is now 0.7 us. No loop value was changed. A preset nearer the lock voltage, or a faster acquisition mode in the sequencer, would shorten it, and the loop model will show which is worth having.
