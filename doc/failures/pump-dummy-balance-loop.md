# Pump balance loop on the dummy node was too slow

The first pump matched down to up with a loop that sensed the dummy node against vcp and trimmed the down mirror. The dummy node needs a large capacitor to absorb the charge of a lone up or down pulse, so that loop could only cross at about 1 MHz. Whenever vcp moved, the dummy was recharged by the difference of the two currents, and the down current into vcp was off by that charging current. In the vcp sweep of the pump bench it read 14% low.

The balance loop now senses a separate replica of one up unit and one down unit, whose node has only a few femtofarads, against vcp. The dummy is held at vcp by its own follower made of two 5T amplifiers, one with an nmos pair and one with a pmos pair, and it carries the charge of lone pulses. Near the top of the vcp range the nmos half of the balance amplifier must fold its output through a mirror, because its tail sits above the 0.26 V of dnbias there and an unfolded output stalls with the replica 100 mV below vcp.
