# The duty code's span missed the ring's duty spread at ff

The code's ±15 steps must cover the largest duty error before correction at every corner, and a step must stay within 0.5 ps at every corner. The duty at code 0 spreads with the ring itself: over 12 seeds of the 20 mV threshold model and four phases it spread 0.78, 0.74 and 0.71% (sigma) at tt, ss and ff, with a worst of 2.27, 1.87 and 2.52% (schematic, a scratch oscillator deck at each corner's 4.8 GHz point with no offsets, the seeds run there without retuning, 4.55 to 4.87 GHz). The buffer before the duty code spread the same, 0.84% at tt on eight of those seeds, so the spread is the ring nodes' own and not the buffer's.

The step is a charge time, so it follows the corner. With the output pull-down's predriver charging the unit capacitors through its pull-up device alone, the step was 0.14, 0.31 and 0.56 ps at ff, tt and ss (no offsets, same deck). A resistor in series with a stronger pull-up brought it to 0.164, 0.286 and 0.444 ps with 0.54 kΩ (1 ps largest step), but the resistor and the capacitors carry the passives' spread, 0.8 at ff and 1.2 at ss each, so no step built from them can spread less than 2.25 times from ff to ss. With the step at most 0.5 ps at ss, the code spans at most ±3.3 ps at ff, 1.6% of the 4.8 GHz period, and that version spanned ±1.18% at ff, ±2.06% at tt and ±3.20% at ss. Of the 48 draws above, four at ff and one at tt lay beyond a span of that size, so the search would end at a code's end there and the duty would stay over 1% off.

The quadrature bench at tt gave the same picture on that version: a worst duty of 2.64% before correction (seed 13, ck0), a step of 0.289 ps, and five kept codes at an end (+15 for seed 13's ck0, ck90 and ck180, 1.7 to 2.6% low, and for seed 2's ck180, 1.4% low with its sense's offset, and -15 for seed 4's ck90, 2.1% high), so duty_codes_at_end missed, while the duty after correction stayed within 0.77% (`signoff sim` of the quadrature bench at tt on e4514cc, schematic). With 0.6 kΩ it had kept three codes at an end.

Fix: the unit capacitors are pmos gate copies on the predriver's node, whose other side each bit drives to a rail from the code (b852e68), so the units' capacitance follows the devices' corner as the pull-up's current does. On the scratch deck at a 1 ps largest step the step is then 0.427, 0.443 and 0.425 ps at tt, ss and ff with no offsets and at most 0.447, 0.467 and 0.443 ps with seed 1's offsets, a span of about ±3.1% at every corner, with code 0 at 50.5, 50.4 and 50.3% duty and the rising edges moving under 0.06 ps over the code (schematic, on 7129894).
