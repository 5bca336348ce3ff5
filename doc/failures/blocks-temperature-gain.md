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

No change was made to `circuits/bias.sp`, so the pump bench's rows stand as they were. The crossed case is left to the logic, which searches again when it loses lock. Two findings remain open, outside the signed-off corners, where ss runs at 125 °C and ff at −40 °C. At ss and −40 °C the highest frequency is 4.01 GHz, below 4.8 GHz, and at ff and 125 °C the lowest is 3.65 GHz, above 3.2 GHz.
