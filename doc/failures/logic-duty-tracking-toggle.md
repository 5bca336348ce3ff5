# Duty tracking toggled a settled code with two windows of agreement

The tracking mode first stepped a phase's duty code by one whenever two lock windows in a row gave the same sign, and at no other time. Run in the duty trim block's own test with the duty held still (`tests/test_logic_duty.py`, tracking case, the block built with `CEILING_WINDOWS` set to 0, which leaves that rule alone), every phase that was not at an end left its kept code within the 60 still windows: the test saw the kept codes (−5, 4, −1, +15) and the codes one above them (−4, 5, 0, +15).

Cause: the sense reads only the code in use, and in the model the sign is noiseless. The search keeps the highest code whose duty lies below the trip point, so that code always reads low. Two low windows step it up, to a code that reads high, and two high windows step it back. Waiting for two windows slows the alternation to two windows at each code, 16.4 µs a cycle, but does not stop it. No rule on the present code's sign alone can both hold still and follow a falling duty.

Fix: each phase also remembers that the code above it read high, after the search and after every step down, and does not step up for 64 windows (262 µs) after that. A rising duty is followed at once, one step every two windows. A falling duty is followed once those 64 windows have passed, and a still duty then visits the code above for two windows once every 68 windows or so, 3.7 kHz, below the jitter band that starts at 100 kHz. The logic bench's tracking case holds the duty still for 16 windows and sees no move, and the block's test sees none in 60.
