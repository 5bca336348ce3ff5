# Loop gain when the temperature moves after calibration

The model bench was to calibrate the loop at one end of the temperature range and run it at the other. The pump reference is vdd/6 across a resistor, so Icp does not follow temperature, while κ (Kvco/f at the lock point) falls by about half from −40 °C to 125 °C. A temperature slope in the pump reference was to cancel κ's slope if the loop gain moved by more than about 25%.

## What was measured

These are schematic figures from the block measurements in `benches/blocks.py`, each corner's process and supply at both temperature ends, for 4.0 GHz (N = 16, integer mode). At each temperature the band and pump code are the ones that the logic's rules choose there. The gain column is code × Icp unit × res_scale × κ in µA/V, which sets the loop gain with the filter. They were taken before the control converter in `circuits/ring_vi.sp` was scaled up four times at the same node voltages, and with the pump currents read at DC, which reads the Icp unit 2.5% low at ss. The conclusions below rest on neither.

| Corner | Temperature | Band | Code | Lock (V) | κ (1/V) | Icp unit (µA) | Gain | Band 15 top (GHz) | Band 0 bottom (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | −40 °C | 15 | 16 | 0.335 | 1.260 | 0.505 | 10.19 | 5.08 | 1.37 |
| tt | 25 °C | 12 | 21 | 0.361 | 0.932 | 0.509 | 9.96 | 5.82 | 1.81 |
| tt | 125 °C | 8 | 34 | 0.307 | 0.585 | 0.509 | 10.13 | 6.91 | 2.57 |
| ss | −40 °C | 15 | 15 | 0.514 | 0.943 | 0.394 | 6.70 | 4.01 | 0.95 |
| ss | 125 °C | 12 | 34 | 0.329 | 0.626 | 0.406 | 10.35 | 5.56 | 1.81 |
| ff | −40 °C | 11 | 16 | 0.351 | 1.168 | 0.668 | 9.99 | 6.43 | 2.04 |
| ff | 125 °C | 0 | 36 | 0.327 | 0.539 | 0.664 | 10.31 | 8.43 | 3.65 |

Calibrated where it runs, the loop gain holds within 4% at every corner and end but one. At ss and −40 °C even band 15 reaches 4.0 GHz only at 0.514 V, near the top of its range, where κ is 0.94 against the 1.34 that the counts at vpreset give, so the gain falls to 6.70.

Kept at the code of the other end, the gain would move by these factors (κ and Icp at the running end over those at the calibrating end).

| Corner | Calibrated at −40 °C, run at 125 °C | Calibrated at 125 °C, run at −40 °C |
|---|---|---|
| tt | 0.47 | 2.14 |
| ss | 0.68 | 1.47 |
| ff | 0.46 | 2.18 |

## Why no slope was put into the pump reference

The crossed case cannot happen in the circuit. The ring's frequency at a fixed control voltage rises by about 0.3% per °C (band 8 at vpreset at tt runs at 2.49 GHz at −40 °C, 3.10 GHz at 25 °C and 4.10 GHz at 125 °C). Band 15, which the search keeps at −40 °C at tt, spans 5.71 to 6.92 GHz at 125 °C, and at ss 4.63 to 5.57 GHz, so neither reaches 4.0 GHz. The loop loses lock long before the far end, and the logic then searches again and measures a new code.

Band 12, kept at 25 °C at tt, holds 4.0 GHz from −40 °C (vctrl 0.544 V) to 60 °C (0.232 V). At 90 °C its lowest frequency is 4.18 GHz. Over that span κ at the lock point is 0.899, 0.984, 0.932 and 0.731 at −40, 0, 25 and 60 °C, so the loop gain moves by −22% to +6% of its calibrated value while the band tracks. That is within the estimate of 25%.

A slope in the pump reference cannot help. The code is set from κ measured at the calibrating temperature, so the gain right after calibration is proportional to the Icp unit there. A unit that follows 1/κ(T) makes the crossed gain flat but moves the freshly calibrated gain by the same factor, at tt 0.74 times at −40 °C and 1.59 times at 125 °C, against the present 2%. Any share between the two only splits the error between them.

At that stage no change was made to `circuits/bias.sp`, and the crossed case was left to the logic, which searches again when it loses lock. The model bench's crossed rows then stood unmet, and the attempts below take the slope out of the ring itself, so that the band kept at one end still reaches 4.0 GHz at the other.

## Where the ring's slope came from

These are schematic figures at tt, band 12 and vctrl 0.35 V, from `oscillator_frequency` in `benches/blocks.py`, with the converter of the jitter note's attempt 4 and the bias block as they were. In scratch copies only, the fixed share was then replaced by an ideal current of its size at 25 °C (158.9 µA), and then the control share too (55.5 µA).

| Ring (GHz) | −40 °C | 25 °C | 125 °C | 125 °C over −40 °C |
|---|---|---|---|---|
| As it was | 3.207 | 3.962 | 5.170 | 1.61 |
| Fixed share temperature-flat | 3.669 | 3.970 | 4.552 | 1.24 |
| Both shares temperature-flat | 3.740 | 3.970 | 4.440 | 1.19 |

The fixed share, sixteen copies of nbias and so of the beta multiplier's PTAT current, carried 123, 159 and 219 µA at the three temperatures, and the control share 49.7, 55.5 and 65.3 µA. The fixed share gave most of the rise and the control share a small part, and the ring itself still ran 19% faster at 125 °C than at −40 °C on the same current. The frequency moved by about 0.6% for each 1% of current, so a flat ring needed a fixed share of about 1.16 and 0.69 times its 25 °C size at −40 and 125 °C. A gate-source voltage across a resistor falls by only about 0.12%/K (1.07 and 0.88 times), and a sum of it and the PTAT current falls more slowly still. nbias is therefore three parts of a CTAT current less a share of the core's PTAT current, which falls faster than either part.

## Attempts

Each attempt keeps the beta multiplier's core, the pump reference, the preset ladder and its buffer as they were. It adds a CTAT current in `circuits/bias.sp`, the gate-source voltage of an 8-fin nmos_lvt at 0.3 µA/fin forced across an ideal resistor by a follower, and takes nbias from three times that current less a copy of the core's current. Every figure is from the schematic. The model figures are from `signoff sim signoff/alcmash.toml model` at each corner, and the frequencies at band 12 and 0.35 V from `oscillator_frequency`. The jitter is the model bench's estimate from simulated sensitivities and device noise. The lock point is that of 4.000244 GHz (N 16, word 0000000001) on the model bench's curve of band 12, against the middle vpreset, which is 0.3495 V at tt.

| Attempt | Change | tt ring at band 12, 0.35 V, −40/25/125 °C (GHz) | tt lock point from vpreset | Jitter at tt (ps) | Kept |
|---|---|---|---|---|---|
| 1 | CTAT over 56 kΩ, the sink one core copy (4 fins), the converter of the jitter note's attempt 4 | 3.934, 4.001, 4.228 | +1.0 mV | 6.40 | no, replaced by 2 |
| 2 | Bias of 1, with the converter of the jitter note's attempt 6 and its fixed share's resistor at 222 Ω (was 235 Ω) | 3.942, 4.013, 4.211 | −2.3 mV | 3.44 | no, ss fmax only 0.7% over its row |
| 3 | As 2, with the sink at three quarters of a core copy (3 fins), the CTAT resistor at 59 kΩ and the follower at 7 fins | 3.918, 4.017, 4.267 | −3.4 mV | 3.43 | no, the ss lock point lies 21.8 mV above vpreset (below) |

Attempt 3 first ran with the follower at 8 fins. Its pump bench then lost an operating point at ff, and a 9-fin follower lost one in the model bench at ss (`doc/failures/bias-ctat-operating-point.md`), so it has 7 fins. The follower does not set the current, and nbias moved by under 0.1%. The model, oscillator and pump figures of attempt 3 below are from the 7-fin runs, and its ring and side figures from `oscillator_frequency` with 8 fins. The 8-fin model and oscillator figures differed from them by at most 0.02 MHz, 0.01 dB, 0.3 mV and 0.02 GHz.

The crossed rows and their neighbours from the model bench, in MHz and dB (band and pump code of the crossed cases in brackets):

| Attempt, corner | bandwidth, peaking | code −1, code +1 | cold to hot | hot to cold | CPU minutes |
|---|---|---|---|---|---|
| 1, tt | 5.54, 1.05 | 5.26/1.08, 5.82/1.03 | 5.26/1.08 (12, 21) | 5.90/1.02 (11, 24) | 8.8 |
| 1, ss | 5.80, 0.93 | 5.57/0.92, 6.02/0.97 | 5.05/0.92 (15, 22) | 5.98/0.96 (14, 25) | 3.7 |
| 1, ff | 5.27, 1.42 | 5.00/1.47, 5.55/1.38 | 5.14/1.44 (7, 21) | 5.61/1.37 (5, 24) | 4.4 |
| 2, tt | 5.38, 1.07 | 5.08/1.10, 5.68/1.04 | 4.97/1.11 (12, 19) | 5.86/1.02 (11, 23) | 8.1 |
| 2, ss | 5.74, 0.93 | 5.50/0.91, 5.96/0.96 | 4.95/0.92 (15, 20) | 6.00/0.96 (14, 24) | 3.9 |
| 2, ff | 5.44, 1.39 | 5.14/1.44, 5.74/1.35 | 5.05/1.46 (7, 20) | 5.48/1.39 (5, 23) | 6.4 |
| 3, tt | 5.37, 1.07 | 5.07/1.10, 5.67/1.04 | 4.81/1.13 (12, 19) | 6.10/1.00 (11, 24) | 9.5 |
| 3, ss | 5.72, 0.93 | 5.49/0.91, 5.95/0.96 | 4.80/0.93 (15, 20) | 5.98/0.96 (14, 24) | 4.0 |
| 3, ff | 5.17, 1.44 | 4.88/1.49, 5.47/1.39 | 4.67/1.53 (7, 19) | 5.70/1.36 (5, 24) | 7.5 |

The oscillator bench (`signoff sim signoff/alcmash.toml vco`), fmin, fmax and overlap, with no latched start in any run:

| Attempt | tt | ss | ff |
|---|---|---|---|
| Before | 1.817 GHz, 5.829 GHz, 77.7% | 1.813 GHz, 5.573 GHz, 60.0% | 2.043 GHz, 6.436 GHz, 87.1% |
| 1 | not run | 1.418 GHz, 4.872 GHz, 71.3% | not run |
| 2 | 1.829 GHz, 5.865 GHz, 78.3% | 1.405 GHz, 4.834 GHz, 72.0% | 2.541 GHz, 7.206 GHz, 83.7% |
| 3 | 1.831 GHz, 5.869 GHz, 78.2% | 1.427 GHz, 4.875 GHz, 71.4% | 2.522 GHz, 7.179 GHz, 83.9% |

The ring no longer gains speed from heat, so at ss, which runs at 125 °C, its top fell from 5.57 to about 4.87 GHz. Attempt 2 left 0.7% above the 4.8 GHz row there. Attempt 3 subtracts less of the PTAT current, which gives the hot end back some current: the ss top rose to 4.875 GHz for a tt slope of −2.5% to +6.2% against −1.8% to +4.9%, and every crossed row kept at least 0.9 MHz and 0.47 dB of margin.

Two side figures, outside the signed-off corners, from `oscillator_frequency`:

| Attempt | Top of band 15 at ss, −40 °C, vctrl 0.515 V | Bottom of band 0 at ff, 125 °C, vctrl 0.15 V |
|---|---|---|
| Before | 4.004 GHz | 3.65 GHz |
| 1 | 4.755 GHz | 2.779 GHz |
| 2 | 4.773 GHz | 2.766 GHz |
| 3 | 4.747 GHz | 2.819 GHz |

The bottom of band 0 at ff and 125 °C now meets 3.2 GHz. The top of band 15 at ss and −40 °C still misses 4.8 GHz by about 1%.

## Attempt 3

At band 12 and 0.35 V the ring moves from −40 to 125 °C by −2.4% to +6.9% of its 25 °C frequency at ss, −2.5% to +6.2% at tt and −2.2% to +5.4% at ff, against −19.9% to +32.6%, −19.1% to +30.5% and −17.5% to +27.1% before. nbias gives 11.2, 10.1 and 8.2 µA at −40, 25 and 125 °C at tt. The fixed share's filter is 1 MΩ and 20 pF as before, so it still settles with a time constant of 20 µs after the bias starts.

The pump bench (`signoff sim signoff/alcmash.toml pump`) gives the same pump reference and vpreset as before, and every row of it passes with each bias block that was tried to the end.

| Bias | Mismatch tt, ss, ff | Trim sign errors | Failed bias starts | Bias and pump power tt, ss, ff |
|---|---|---|---|---|
| Before | 1.24%, 1.85%, 1.78% | 0 | 0 | 363, 375, 394 µW |
| Attempts 1 and 2 | 1.24%, 1.85%, 1.71% | 0 | 0 | 370, 378, 405 µW |
| Attempt 3 | 1.24%, 1.83%, 1.85% | 0 | 0 | 369, 377, 404 µW |

With the converter of the jitter note's attempt 6, the jitter estimate at tt was 3.43 ps: the converter and bias on the starving rails 2.04 ps, the ring's own devices 1.61 ps, R1 1.32 ps, R3 1.42 ps, the pump 1.13 ps and the buffers 0.05 ps. Its fixed share's resistor went from 235 to 222 Ω, so that with the new nbias the typical lock point at 4.000244 GHz sat 3.4 mV below vpreset (0.3461 V), where that converter first put it 25.6 mV above.

## Why attempt 3 is not in the tree

The loop bench (`signoff sim signoff/alcmash.toml loop --corner X`, schematic with the fitted oscillator and divider) ran on attempt 3 at every corner. The ten transistor cycles were clean at every corner, and the lock figure of the 0.7 µs settling run was 44.3 ps at tt and 12.5 ps at ff, but 226.0 ps at ss, against 100 ps, which fails lock_corners. At ss the band search keeps band 14, whose lock point at 4.000244 GHz lies at 0.3544 V, 21.8 mV above vpreset (0.3326 V), and C1 must charge by that offset through R1 with a time constant of R1·C1 = 482 ns at ss's passive scale. At ff the lock point lies 13 mV above vpreset, but there R1·C1 is 214 ns. The model, run on attempt 3's ss parameters from vpreset, gave 250 ps. Before attempt 3 the ss lock point lay 3 mV below vpreset.

The model says how far from vpreset the preset may start: with the lock figure near 7.6 ps a millivolt at tt and 11.4 ps a millivolt at ss, the lock point must lie within about 13 mV of the preset at tt and 9 mV at ss. The band search leaves the lock point anywhere within half a band step of vpreset, which at typical reaches 45 mV over the targets from 3.2 to 4.8 GHz (`make logic-sweep`, model), so no shift of the ring's frequency puts every corner's lock point for this one target inside those windows, and other targets would miss anyway. The fix is the preset itself: the logic must preset the filter near the lock voltage that its gain counts already give (`loop-preset-offset.md`), which needs preset taps finer than the present 50 mV.

So the bias block and converter went back to those before the attempts, and the four crossed rows and the jitter row stay unmet until the preset is fixed. Attempt 3's netlists are in the project's history, in the commit that adds the CTAT current to `circuits/bias.sp`.


## Attempts on the one-fin-copy drawing

The preset search over the 64-tap ladder now closes the loop within one tap of its lock point wherever the band search leaves it, so the reason attempt 3 left the tree is gone. The bias block and the converter had meanwhile been drawn as one-fin copies with a core at 16 times its current (the note "Bias and converter offsets that moved the ring's current by tens of percent"). Attempt 3's CTAT current and the quieter converter were therefore merged with that drawing, not pasted over it.

The merged bias block works as attempt 3 at eight times its current. A copy of the core's p mirror biases a sense device of 64 one-fin copies of nmos_lvt at 0.31 µA/fin, and a follower forces its gate-source voltage, about 0.24 V, across 7.375 kΩ, which gives 32 µA at tt. A degenerated copy of the core's p mirror supplies 5 µA of the core's PTAT current into the pmos diode that carries the CTAT current, so the diode carries the difference, and a mirror of 1.5 into a degenerated diode of 64 one-fin copies of nmos_slvt gives nbias 46, 42 and 35 µA at −40, 25 and 125 °C at tt. Attempt 3 subtracted the PTAT share at nbias through an nmos copy of the core's diode instead. Drawn as copies, that sink would run at gm/ID 28 with no degeneration, and by a hand estimate it alone would spread nbias by about 3% (one sigma) under 20 mV a device, against about 1% for the degenerated p copy. Every mirror of the new current is degenerated: 90 mV in the pmos mirror and 0.13 V in the nbias diode.

The converter is attempt 9 of the note "Integer-mode jitter far above its row". Its fixed share is a copy of the nbias diode, 912 one-fin copies at its density with its 0.13 V drop, so the bias block's diode is the matched reference that attempt 8 of that note drew inside the converter.

The ring figures below are from the schematic, from `oscillator_frequency` in `benches/blocks.py` called from a scratch script outside the project, at each corner's process, supply and passives. The ratio is the ring's frequency in band 12 at 0.35 V at 125 °C over that at −40 °C, which the model bench also prints as ring_temperature_ratio. The top is band 15 at vdd − 0.15 V and the bottom band 0 at 0.15 V, the oscillator bench's two ends.

| Attempt | Change | Ratio at tt, ss, ff | Top at ss (GHz) | Bottom at ff (GHz) | Kept |
|---|---|---|---|---|---|
| 4 | The merged bias block and converter, with the stage's fixed capacitors at 10 fF as before | 1.049, 1.042, 1.047 | 4.981 | 2.574 | no, the top at ss lies 1.2% below 5.04 GHz |
| 5 | 4 with the fixed share 5% larger (958 copies over 213.8 Ω) | not run, 1.033, 1.039 | 5.060 | 2.668 | no, 0.4% of margin, and the bottom rises with the top |
| 6 | 4 with the control share 20% larger (132 copies over 576 Ω) | not run, 1.049, 1.052 | 5.190 | 2.578 | no, κ and with it the filter's share of the jitter rise, where attempt 7 leaves κ alone |
| 7 | 4 with the stage's fixed capacitors at 8 fF | not run | 5.170 | 2.603 | yes, in 8 |
| 8 | 7 with the CTAT mirror at 0.25 µA/fin in 108 and 162 copies over 90 mV (was 0.5 µA/fin in 54 and 81 copies over 60 mV) | 1.049, 1.041, 1.047 | 5.169 | 2.597 | yes |

The 5% margin of the range rows is 3.04 GHz at the bottom and 5.04 GHz at the top. The fixed share alone moves both ends together, so it buys little margin at one end for what it costs at the other. The fixed capacitor is the larger part of band 15's load and a small part of band 0's, so taking it from 10 to 8 fF lifted the top at ss by 3.8% and the bottom at ff by 1.1%. Attempt 8's mirror took the two mirror devices' share of the down starving current's sigma from 1.63% and 1.41% to 0.94% and 0.80% at tt, and the root sum of every device's share from 4.03% to 3.63% (the sensitivity step of the spread tool below), and moved no frequency by more than 0.1%.

Attempt 8 first had a follower of 56 fins. The pump bench and then the model bench stopped on singular-matrix warnings in gmin stepping, with 56 and with 64 fins, and the follower now has 72 fins (the note "Bench operating points stopped by singular-matrix warnings with the CTAT current"). It sets no current, and the figures below are from runs with 72 fins.

## Attempt 8 in the tree

The model bench (`signoff sim signoff/alcmash.toml model --corner X`, model on schematic block simulations) meets every row that it is judged on at each corner. The preset search's rules chose the band, pump code and tap. Bandwidth in MHz and peaking in dB, with the band and pump code of the crossed cases in brackets:

| Corner | bandwidth, peaking | code −1 | code +1 | cold to hot | hot to cold | ring_temperature_ratio | CPU minutes |
|---|---|---|---|---|---|---|---|
| tt | 5.41, 1.06 | 5.12, 1.09 | 5.70, 1.04 | 5.07, 1.10 (11, 20) | 6.19, 1.00 (11, 23) | 1.049 | 11.0 |
| ss | 6.00, 0.96 | 5.79, 0.93 | 6.21, 1.01 | 5.21, 0.91 (14, 22) | 6.36, 1.05 (13, 27) | 1.041 | 5.4 |
| ff | 5.43, 1.40 | 5.13, 1.44 | 5.73, 1.35 | 5.02, 1.46 (7, 20) | 5.74, 1.35 (5, 23) | 1.047 | 6.1 |

The crossed cases keep at least 0.64 MHz of margin on bandwidth (ss, hot to cold) and 0.54 dB on peaking (ff, cold to hot). The same runs give a fractional spur of −62.8, −65.3 and −59.5 dBc and an edge-to-linear step difference of 2.22, 2.78 and 2.66%. The jitter estimate at tt is 3.30 ps (the jitter note's attempt 9).

The oscillator bench (`signoff sim signoff/alcmash.toml vco --corner X`) and the same bench at the crossings (`signoff sim tools/crossings.toml vco --corner X`), schematic:

| Corner | fmin (GHz) | fmax (GHz) | Overlap | Latched starts | Before |
|---|---|---|---|---|---|
| tt | 1.902 | 6.141 | 77.0% | 0 | 1.828, 5.856 GHz |
| ss | 1.507 | 5.176 | 69.1% | 0 | 1.805, 5.571 GHz |
| ff | 2.601 | 7.429 | 83.1% | 0 | 2.031, 6.397 GHz |
| ss_cold (ss, 0.665 V, −40 °C) | 1.419 | 5.253 | 66.9% | 0 | 4.14 GHz at the top |
| ff_hot_low (ff, 0.665 V, 125 °C) | 2.734 | 6.996 | 79.8% | 0 | 3.403, 7.813 GHz |
| ss_passives_low (ss, passives ×0.8) | 2.564 | 6.715 | 72.2% | 0 | 2.907, 7.078 GHz |
| ff_passives_high (ff, passives ×1.2) | 1.468 | 5.406 | 78.4% | 0 | 1.163, 4.635 GHz |

Every corner keeps the 5% margin, with 0.136 GHz at the top at ss and 0.439 GHz at the bottom at ff, and every crossing meets both tuning rows. The figures before are the tree's before these attempts, from the clean-clone run under Results in the project's guide "alcmash" for the corners, and from "Corner crossings" for the crossings, where the bench at ss_cold gave only the top of the range.

The ring moves by 4.1 to 4.9% from −40 to 125 °C at the signed-off corners. With the passives against the devices it moves by 0.976 at ss with passives ×0.8 and 1.126 at ff with passives ×1.2 (ratio as above), since the resistors set the fixed share and the capacitors part of the ring's load. Those two are not signed-off corners, and their ranges above meet their rows.

The bias rows of the pump block bench (`signoff sim signoff/alcmash.toml pump_block --corner X`, schematic) are met at every corner, and the pump bench at ss ran all 16 seeds.

| Figure | tt | ss | ff |
|---|---|---|---|
| bias_start_errors | 0 | 0 | 0 |
| pump mismatch | 0.23% | 1.12% | 0.17% |
| trim sign errors | 0 | 0 | 0 |
| bias and pump power | 489 µW | 479 µW | 547 µW |
| vpreset at tap 32 | 0.3502 V | 0.3333 V | 0.3676 V |

The spread of the stages' starving current under 20 mV of threshold offset a device, over seeds 1 to 64 (schematic, the tool of "Ring starving current spread", run from a scratch copy whose bias instance has the ladder's six pcode ports, since the tool's own instance line still has the two psel ports), fell with the merged block and converter:

| Corner | Down sigma | Down worst | Up sigma | Up worst | Before, down and up sigma |
|---|---|---|---|---|---|
| tt | 3.15% | +7.1% | 2.53% | −5.7% | 5.68%, 5.16% |
| ss | 2.68% | +6.2% | 2.21% | −4.9% | 4.11%, 3.46% |
| ff | 3.42% | +7.4% | 2.71% | −6.1% | 6.86%, 6.41% |

The bias block and converter draw 1.57 mW at tt in that tool's operating point, against 1.08 mW before, since both shares now flow through the up reference at ratio 1. A transistor run of the bias block, the filter and the converter from the enable (`tools/bias_settle.py`, the script of `make bias-settle`, schematic) puts the starving current within one count in 2048 of its final value 159, 221 and 103 µs after the enable at tt, ss and ff, inside the sequencer's 262 µs wait.

The pump bench (`signoff sim signoff/alcmash.toml pump --corner ss`) gives a static error of 38.5 ps (43.85 ps before), trim steps from 0.066 to 115.9 ps, an Icp sigma of 50.9% and a reference spur of −86.9 dBc. Those rows follow the pump's own mismatch, which is later work. At tt and ff it stops at seed 2, whose pump gives no charge curve, as before. The power bench (`signoff sim signoff/alcmash.toml power --corner tt`) gives 3.77 mW, with the ring at 2.57 mW (3.18 and 2.00 mW before), against 20 mW.
