# Pump matching read C1's recharge as pump current

At ff, 125 °C and vdd 0.665 V, the pump bench gave a mismatch of 2.35% against its row of 2%, at the lowest vcp level of 0.15 V (up 20.33 µA, down 19.86 µA, schematic). At tt the same level gave the bench's largest figure too, 1.24%.

The deck held vcp through 1 Ω from a stepped source and read the up and down currents from that source, with a baseline taken from idle windows on either side of each pulse. The filter sits on vcp. The first level is a step of about 180 mV from vdd/2, and C1 then recharges through R1 with a time constant of 214 ns at ff (R1 and C1 at 0.8 of nominal) and 335 ns at tt, so 59 ns after the step the source still carried about 20 µA of C1's current, falling by about 0.09 µA a ns. The idle windows' mean stood 1.5 ns from the up window's centre and 2.5 ns from the down window's, so the falling current was read as more up and less down current, about 1% of Icp at this corner. Held at 0.15 V with no filter, the pump's own mismatch there is 1.28% (up 20.20 µA, down 19.94 µA, schematic, pulsed block run). Giving the pulses 40 ns more to settle brought the deck's figure to 1.96%, and doubling the dummy followers' tails and the balance amplifier's tail moved it only to 2.14%.

The deck now takes the filter's own current out of vhold's: the current through R1 and R3 from their end voltages, and C2's from the slope of vcp, with the values read from the filter's devices at the corner. The same crossing then gave 1.03% (up 20.20 µA, down 20.00 µA at 0.15 V), and a 0 V source in series with the pump's output read the same to within 0.001%, but made the deck's run five times as long at tt, since ngspice then had to converge that branch's nanoampere current too. No pump device changed for this.
