# The logic bench read a tie between two bands as a wrong choice

After the loop case was made again from the block runs of the bias block drawn as copies, the logic bench failed one check at 4.8 GHz (N_int 19, A 205, RTL around the model at typical). The band search kept band 14 from its counts of 249 and 269 for bands 14 and 15 over 256 reference cycles, against a target of 258.70, and `model/calibration.py` gave the same band from the same counts. The bench's second check takes the choice from the model's own counts, floored, 248 and 268, which gives band 15. Unfloored, the model puts band 14 10.27 counts and band 15 10.21 counts from the target, so the two bands are 0.06 counts apart, and a count's quantisation of one cycle, which depends on where the window opens against the divided clock, decides between them. Either band locks at 4.800049 GHz with vctrl inside its range, 0.394 V in band 14 in the same run.

The check now accepts the other band only where the model's unfloored counts put the two bands within one count of each other's distance from the target, and it names the tie in its line. The check from the logic's own counts is unchanged and still requires the exact band.
