# Preset search misled by a short count

The first form of the preset search was a plain binary search over the six tap bits, bits 5 to 2 on 256-cycle counts and bits 1 and 0 on 2048-cycle counts, each trial kept when its count was at most the window. A 256-cycle count reads one cycle high for any tap up to 1/(256 κ) of vctrl above the lock point, 6.2 mV at ss, about two taps. A trial there is kept by mistake, and every later bit then searches only the taps above it, so the long counts can no longer reach the lock point. On the rules in `model/calibration.py`, with a random phase on every count and one tap moving a 2048-cycle count by 2 to 8 cycles, 310 of 6000 random lock points ended more than one tap away, the worst 3.3 taps (model).

Fix: the short counts settle bits 5 to 2 only. Their answer lies below the lock point or less than four taps above it, as long as one tap moves a 2048-cycle count by at least two, so the long counts then search the eight taps from four below that answer, held inside the ladder. On the same 6000 cases the kept tap lies within one tap of every lock point (`tests/test_calibration.py`), and the RTL keeps the rules' tap on random counts (`tests/test_logic_search.py`). The search takes three long counts in place of two, about 2100 reference cycles more.
