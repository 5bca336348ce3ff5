# A recounted band replaced its first count

A sweep around development parameters reported a miss at 4.28 GHz, where the testbench could not name the band that model/calibration.py would keep. The testbench kept the logic's counts in a table indexed by band. When the neighbour of the kept band is a band that the binary search already tried, the logic counts it twice, and with the random phase of each window the two counts can differ by one. The second count replaced the first in the table, so the rules saw the neighbour's count for the trial, kept the trial, and asked for a band that the logic had rightly never counted.

The testbench now replays the logic's counts to the rules in the order they were taken, and checks that the rules ask for exactly those bands. The logic itself was right.
