# Pump's down steer turned on late and left a static offset

The ten-cycle transistor runs of the loop showed the pump charge of each cycle about 0.28 fC above Icp times the detector's time error at every corner, an offset near 25 ps that the trim had to take out. The no-mismatch sweep of the pump bench (detector, pump, filter, both input buffers and the bias on transistors, schematic) found the same at tt before the change: 0.23 fC at a zero offset at the buffer inputs, and a loop that locks with the divided edge 15.5 ps early at trim code 0.

The cause is in the pump, not the detector's paths. In that run the reference and divided paths to the detector matched within 0.2 ps (10.1 ps through each buffer, 27.5 to 27.7 ps on to up and dn), and up and dn were high for 44.9 and 44.6 ps at a zero offset. Driven from ideal pulses through logic drivers at tt, code 21 and vcp at 0.362 V, the pump alone gave +0.294 fC for a 45 ps up pulse and only −0.064 fC for a 45 ps down pulse, and +0.245 fC for the two together. The down steer's gate is pulled up to ncas by a pmos whose source sits at ncas, with only about 0.26 V of drive, while the up steer's gate is pulled down to pcas by an nmos of the same 8 fins. The pmos is the weaker of the two, so the down steer turned on about 20 ps after the up steer, and for a reset-width pulse it hardly conducted.

The two gate pmos devices (dn_gate_p and dnb_gate_p, the dummy's to keep the pair alike) now have 14 fins in place of 8. The same two 45 ps pulses together gave, in fC (schematic, pump and bias alone):

| Fins | tt, code 21 | ss, 125 °C, code 35 | ff, −40 °C, code 16 |
|---|---|---|---|
| 8 | +0.245 | +0.10 | +0.33 |
| 12 | +0.12 | −0.05 | +0.18 |
| 14, chosen | +0.07 | −0.10 | +0.12 |
| 16 | +0.03 | −0.15 | +0.07 |
| 18 | 0.00 | not run | not run |

The balance moves with the corner, since the pmos and nmos strengths do not track, so 14 fins split the error between ss and ff. With 14 fins the no-mismatch sweep gave a static error at trim code 0 of −1.06 ps at tt, 6.96 ps at ss and −6.06 ps at ff, and up and down charge slopes of 12.88 and 12.81 µA at tt, where they had been 13.0 and 17.3 µA. What is left is taken out by the trim, whose search the pump bench emulates at every corner (`doc/pump.md`).
