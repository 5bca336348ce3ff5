# The steering turns off slowly, so short pulses steepen the charge curve (open)

The pump bench's no-mismatch sweep at tt gave a charge curve about 25% steeper for offsets within ±6 ps than beyond ±12 ps (0.024 against 0.019 to 0.020 fC/ps, schematic, pump code 21), so the trim step from code 0 to +1, which falls near the lock point, was about 20% smaller than the others.

The cause is in the steering gate drivers. Each driver pulls its steering gate to the on level through 16 or 14 fins but back to the off level through one fin. In the same sweep, with the pump's own nodes printed every 8 ps, the up steering's gate took about 100 ps after the end of a reset-width pulse to climb from pcas (0.42 V) back to vdd, and the dummy's gate was still rising 60 ps into a pulse, so for about 100 ps after the start of a pulse the current was still moving from the dummy to vcp and the tail after its end still depended on how far the gate had got. A pulse's charge therefore grew faster than Icp with its width for widths under about 100 ps, the widths that the offsets near the lock point give. The steering source nodes up_y and dn_x moved by under 15 mV and were not the cause.

Tried: more fins on the four off devices (up_gate_p, upb_gate_p, dn_gate_n, dnb_gate_n). The same sweep with 1, 4, 8 and 16 fins gave these slopes between adjacent offsets, in fC/ps (schematic, tt, no mismatch, with the down units at 50 mV):

| Off fins | −40 to −12 ps | −6 to 6 ps | 12 to 40 ps |
|---|---|---|---|
| 1 | 0.020 to 0.023 | 0.024 | 0.019 |
| 4 | 0.019 to 0.021 | 0.019 to 0.021 | 0.018 |
| 8 | 0.019 to 0.020 | 0.018 to 0.021 | 0.018 |
| 16 | 0.019 to 0.020 | 0.019 to 0.022 | 0.019 |

Between −2 and +2 ps the curve is still about 15% steeper than beyond ±12 ps, where both pulses are reset-width and the up and down edges meet. The slope far from the lock point fell about 5% with the faster turn-off, since the slow dummy had also added charge to pulses of up to 100 ps.

With 8 fins the pump bench over 16 seeds was worse at every corner, so the off devices are back at one fin. At ss the down pulses lost charge (no-mismatch up and down slopes 20.7 and 17.5 µA, against 20.1 and 19.4 µA with one fin), and the steps ran from 9.57 to 17.03 ps at tt, 8.39 to 20.07 ps at ss and 8.97 to 15.50 ps at ff, with Icp's sigma 3.25 to 3.30% (schematic, signoff sim of the pump bench at each corner). A turn-off that is fast without unbalancing the pulses at ss is still to be found.
