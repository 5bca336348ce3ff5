# The pump bench's bias copies kept the old select ports

When the bias block's two select inputs gave way to the six-bit tap code, the pump block deck's main bias instance took the new ports, but its two start-up copies, which ramp from 0 V, still named two select nodes. ngspice stopped at once with "Too few parameters for subcircuit type bias" for both copies, so the deck gave none of its figures (pump_matching, pump_trim_sign, bias_start).

Fix: each copy holds tap 32 like the main instance, with pcode5 on the copy's own ramping supply and the other five bits at 0 V. The deck also reads the ladder's step as one tap's step now, from tap 63 and tap 0.
