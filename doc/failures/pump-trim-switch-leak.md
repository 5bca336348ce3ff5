# Trim bleed's source side leaked through its off switches at ss

The pump bench's no-mismatch sweep at ss (125 °C, vdd 0.665 V) gave trim steps from 2.4 to 15.0 ps of static error a code, against 6.7 to 9.8 ps on the sink side, so the trim was far from linear where it sources current into vcp. Operating points of the bias and pump alone at ss, code 34 and vcp at 0.366 V gave the bleed above code 0 (schematic):

| Code | 1 | 2 | 4 | 8 | 15 | −1 | −2 | −4 | −8 | −15 |
|---|---|---|---|---|---|---|---|---|---|---|
| before (nA) | 51.9 | 89.5 | 165.0 | 315.8 | 564.8 | −33.1 | −67.4 | −136.4 | −274.5 | −514.6 |
| after (nA) | 38.4 | 76.3 | 151.9 | 302.6 | 560.9 | −32.4 | −66.5 | −135.4 | −273.1 | −517.3 |

Code 1 gave 19 nA more than one unit, and every positive code carried the same excess. Each source unit stays biased when its switch is off, and the off lvt switches at 125 °C passed part of the units' current into source_sum, which only reaches vcp when the sign bit selects the source side. So the first positive code stepped by the whole leak at once. Sizing the switches with their units made it worse (code 1 at 109 nA), since more off fins leaked more.

The eight unit switches of both sides are now rvt. At ss the source side is within 1.5 nA of 37.8 nA a unit at every code. At tt (code 21, 0.314 V) and ff (code 16, 0.370 V) every code moved by less than 2 nA.

With the rvt switches, the operating point of `benches/pump.sp` failed at ff and −40 °C (nbias read 0 V), since an off unit's drain node then has almost no path at DC. The deck now gives every node 10 GΩ to ground (`.option rshunt=1e10`), as the block runs of `benches/blocks.py` give 1 GΩ. At 1 TΩ the plain deck went through but the deck with the `pump_mirror` fault did not.
