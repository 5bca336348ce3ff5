# The duty code's span misses the ring's duty spread at ff

The code's ±15 steps must cover the largest duty error before correction at every corner, and a step must stay within 0.5 ps at every corner. The duty at code 0 spreads with the ring itself: over 12 seeds of the 20 mV threshold model and four phases it spread 0.78, 0.74 and 0.71% (sigma) at tt, ss and ff, with a worst of 2.27, 1.87 and 2.52% (schematic, a scratch oscillator deck at each corner's 4.8 GHz point with no offsets, the seeds run there without retuning, 4.55 to 4.87 GHz). The buffer before the duty code spread the same, 0.84% at tt on eight of those seeds, so the spread is the ring nodes' own and not the buffer's.

The step is a charge time, so it follows the corner. With the output pull-down's predriver charging the unit capacitors through its pull-up device alone, the step was 0.14, 0.31 and 0.56 ps at ff, tt and ss (no offsets, same deck). A resistor in series with a stronger pull-up brings it to 0.164, 0.286 and 0.444 ps with the kept 0.54 kΩ (1 ps largest step), but the resistor and the capacitors carry the passives' spread, 0.8 at ff and 1.2 at ss each, so no step built from them can spread less than 2.25 times from ff to ss. With the step at most 0.5 ps at ss, the code spans at most ±3.3 ps at ff, 1.6% of the 4.8 GHz period, and the kept version spans ±1.18% at ff, ±2.06% at tt and ±3.20% at ss. Of the 48 draws above, four at ff and one at tt lay beyond a span of that size, so the search would end at a code's end there and the duty would stay over 1% off.

The quadrature bench at tt gave the same picture with 0.6 kΩ, before the step was trimmed for ss: a worst duty of 2.58% before correction (seed 13, ck0), steps of 0.278 to 0.310 ps with 0.6 kΩ, and three kept codes at an end, so duty_codes_at_end missed, while the duty after correction stayed within 0.73% (`signoff sim` of the quadrature bench at tt on b4e566b, schematic). It was not run at ss or ff.

Not fixed. A step that follows the period would need the output pull-down's predriver to take its current from a copy of the ring's starving current, which needs a bias port on `clkbuf`, or the code would need more range, which changes the duty code's width. Both change the corrector's fixed interfaces, so neither was made. A smaller duty spread from the ring would serve as well.
