# The ten-cycle run started off lock at ff

With the block measurements shared with the model bench, the ten-cycle run started with vcp at the lock voltage of the band's fitted curve. At ff one cycle then had a time error of −13.7 ps with a pump charge of +0.13 fC, so `cycle_errors` read 1. The ring in that run was running 0.26% fast: the curve comes from ring runs at a 5 ps step, whose ring runs about 0.1% slow against a 2 ps step, and from a cubic through five points 0.1 V apart. At 0.26% the divided edge drifts by about 10 ps a cycle, so the run was no longer in lock, and the error crossed the detector's untrimmed offset of about 25 ps, where the pump still pushes up.

Fix: the loop bench now finds the ten-cycle run's start voltage on the transistor ring at the ten-cycle run's own 2 ps step, with two secant corrections from the fitted lock voltage. In a check run the ring then came within 33 ppm of the target at ff and 20 ppm at tt after the first correction (`vctrl_ten_cycle_v`). The detector's offset itself is left to the trim and to the static-phase-error work.
