* Clock buffer
.subckt clkbuf in out duty4 duty3 duty2 duty1 duty0 vdd vss

* Sense the ring node
Nfirst_down middle in vss vss nmos_lvt l=21n nfin=1 m=15 $ 15 one-fin copies: the first stage's threshold against the ring's slow edge sets the buffer's delay, and 15 copies bring its offset within the buffers' share of a spacing's sigma
Nfirst_up middle in vdd vdd pmos_lvt l=21n nfin=1 m=15 $ 15 one-fin copies, as the pull-down

* Restore the edge
* A second inversion keeps the output in phase with its ring node, so its rising edge follows the ring node's
* rising edge. Taken from the opposite node through three inversions, the spacings spread 1.81 ps rms over eight
* seeds at tt against 1.18 ps this way and 1.15 ps with the buffer before the duty code.
Nsecond_down second middle vss vss nmos_lvt l=21n nfin=1 m=24 $ 24 one-fin copies: fanout 4 into the predrivers, and its offset under the first stage's
Nsecond_up second middle vdd vdd pmos_lvt l=21n nfin=1 m=24 $ 24 one-fin copies, as the pull-down

* Predrive the output's pull-up
* The resistor and the fixed gate capacitor delay the rise as the code's 16 units delay the fall, so code 0 sits
* near 50% duty. The pull-up turns the output's pull-up off at once.
Nrise_down rise_drive second vss vss nmos_lvt l=21n nfin=1 m=32 $ 32 one-fin copies: a switch far stronger than the resistor, so the resistor sets the delay and the device's offset barely moves it
Rrise rise_drive rise_gate {0.54k*res_scale} $ 0.54 kOhm, as the pull-down's predriver
Nfixed vss rise_gate vss vss nmos_lvt l=21n nfin=1 m=300 $ 300 one-fin gate copies, whose threshold offset moves the rising edge, so 15 copies of 20 fins spread the spacings more: code 0 near 50% duty at tt, ss and ff (oscillator at 4.8 GHz, no offsets)
Nrise_up rise_gate second vdd vdd pmos_lvt l=21n nfin=1 m=16 $ 16 one-fin copies: empties the fixed capacitor ahead of the output's fall

* Predrive the output's pull-down
* The pull-up charges the coded units through the resistor, so the code sets the output's fall. The pull-down
* empties them ahead of the output's rise. Stronger, it pulls the predrivers' common input harder through its gate
* as the load changes, and weaker, it leaves the output's pull-down on into the rise. The two effects on the
* rising edge cancel near 30 copies.
Nfall_down fall_gate second vss vss nmos_lvt l=21n nfin=1 m=30 $ 30 one-fin copies: the rising edge moves under 0.05 ps over the code at tt, ss and ff with seed 1's offsets
Nfall_up fall_drive second vdd vdd pmos_lvt l=21n nfin=1 m=40 $ 40 one-fin copies: a switch far stronger than the resistor, so the resistor sets most of the step
Rfall fall_drive fall_gate {0.57k*res_scale} $ 0.57 kOhm: with the gate units, steps of 0.41 to 0.47 ps over the corners

* Drive the clock tree
Nlast_down out fall_gate vss vss nmos_lvt l=21n nfin=4 m=8 $ 32 fins: 20 fF is about fanout 6, edges near 15 ps (delay.csv, tt)
Nlast_up out rise_gate vdd vdd pmos_lvt l=21n nfin=4 m=8 $ 32 fins, as the pull-down

* Drive the unit plates from the code
* Each plate carries its units' channel charge at every fall_gate edge, so its driver has two fins a unit. A weaker
* driver lets the plate follow the gate, and one fin for sixteen units left a step of 0.01 ps.
Nplate4_down plate4 duty4 vss vss nmos_lvt l=21n nfin=1 m=32 $ 2 fins a unit, and bit 4 is in while duty4 is low
Nplate4_up plate4 duty4 vdd vdd pmos_lvt l=21n nfin=1 m=32 $ as the pull-down
Ninvert3_down duty3_inverted duty3 vss vss nmos_rvt l=21n nfin=1 $ static gate, minimum size
Ninvert3_up duty3_inverted duty3 vdd vdd pmos_rvt l=21n nfin=1 $ static gate, minimum size
Nplate3_down plate3 duty3_inverted vss vss nmos_lvt l=21n nfin=1 m=16 $ 2 fins a unit
Nplate3_up plate3 duty3_inverted vdd vdd pmos_lvt l=21n nfin=1 m=16 $ as the pull-down
Ninvert2_down duty2_inverted duty2 vss vss nmos_rvt l=21n nfin=1 $ static gate, minimum size
Ninvert2_up duty2_inverted duty2 vdd vdd pmos_rvt l=21n nfin=1 $ static gate, minimum size
Nplate2_down plate2 duty2_inverted vss vss nmos_lvt l=21n nfin=1 m=8 $ 2 fins a unit
Nplate2_up plate2 duty2_inverted vdd vdd pmos_lvt l=21n nfin=1 m=8 $ as the pull-down
Ninvert1_down duty1_inverted duty1 vss vss nmos_rvt l=21n nfin=1 $ static gate, minimum size
Ninvert1_up duty1_inverted duty1 vdd vdd pmos_rvt l=21n nfin=1 $ static gate, minimum size
Nplate1_down plate1 duty1_inverted vss vss nmos_lvt l=21n nfin=1 m=4 $ 2 fins a unit
Nplate1_up plate1 duty1_inverted vdd vdd pmos_lvt l=21n nfin=1 m=4 $ as the pull-down
Ninvert0_down duty0_inverted duty0 vss vss nmos_rvt l=21n nfin=1 $ static gate, minimum size
Ninvert0_up duty0_inverted duty0 vdd vdd pmos_rvt l=21n nfin=1 $ static gate, minimum size
Nplate0_down plate0 duty0_inverted vss vss nmos_lvt l=21n nfin=1 m=2 $ 2 fins a unit
Nplate0_up plate0 duty0_inverted vdd vdd pmos_lvt l=21n nfin=1 m=2 $ as the pull-down

* Load the predriver with 16 + code units
* A unit is 16 fins of pmos gate on fall_gate. With its plate at vdd its channel is inverted while fall_gate rises
* toward the output's threshold, and with its plate at 0 it is off, so only its overlap remains. Gate capacitance
* does not take the passives' spread, and it is larger at ff, where the predriver is stronger, so the step stays
* within 0.41 to 0.47 ps over the corners. Ideal capacitors through the same resistor gave 0.17 ps at ff and
* 0.49 ps at ss, since the resistor and the capacitors both take the corner's spread.
Nunit4 plate4 fall_gate plate4 vdd pmos_lvt l=21n nfin=16 m=16 $ 16 units of 16 fins
Nunit3 plate3 fall_gate plate3 vdd pmos_lvt l=21n nfin=16 m=8 $ 8 units
Nunit2 plate2 fall_gate plate2 vdd pmos_lvt l=21n nfin=16 m=4 $ 4 units
Nunit1 plate1 fall_gate plate1 vdd pmos_lvt l=21n nfin=16 m=2 $ 2 units
Nunit0 plate0 fall_gate plate0 vdd pmos_lvt l=21n nfin=16 m=1 $ 1 unit

* Add the wire loads
Cwire_middle middle vss {cwire}
Cwire_second second vss {cwire}
Cwire_rise_drive rise_drive vss {cwire}
Cwire_rise_gate rise_gate vss {cwire}
Cwire_fall_drive fall_drive vss {cwire}
Cwire_fall_gate fall_gate vss {cwire}
Cwire_duty3_inverted duty3_inverted vss {cwire}
Cwire_duty2_inverted duty2_inverted vss {cwire}
Cwire_duty1_inverted duty1_inverted vss {cwire}
Cwire_duty0_inverted duty0_inverted vss {cwire}
Cwire_plate4 plate4 vss {cwire}
Cwire_plate3 plate3 vss {cwire}
Cwire_plate2 plate2 vss {cwire}
Cwire_plate1 plate1 vss {cwire}
Cwire_plate0 plate0 vss {cwire}
.ends clkbuf
