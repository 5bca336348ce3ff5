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
* The resistor and the fixed capacitor delay the rise as the code's 16 units delay the fall, so code 0 sits near
* 50% duty, and both delays follow the passives' spread alike. The pull-up turns the output's pull-up off at once.
Nrise_down rise_drive second vss vss nmos_lvt l=21n nfin=1 m=32 $ 32 one-fin copies: a switch far stronger than the resistor, so the resistor sets the delay and the device's offset barely moves it
Rrise rise_drive rise_gate {0.54k*res_scale} $ 0.54 kOhm, as the pull-down's predriver
Crise rise_gate vss {6.2f*cap_scale} $ 6.2 fF: code 0 at 50.2%, 49.6% and 50.4% duty at tt, ss and ff (oscillator at 4.8 GHz, no offsets, 1 ps steps)
Nrise_up rise_gate second vdd vdd pmos_lvt l=21n nfin=1 m=16 $ 16 one-fin copies: empties the fixed capacitor ahead of the output's fall

* Predrive the output's pull-down
* The pull-up charges the coded capacitors through the resistor, so the code sets the output's fall. The pull-down
* empties them ahead of the output's rise. Stronger, it pulls the predrivers' common input harder through its gate
* as the load changes, and weaker, it leaves the output's pull-down on into the rise. The two effects on the
* rising edge cancel near 30 copies.
Nfall_down fall_gate second vss vss nmos_lvt l=21n nfin=1 m=30 $ 30 one-fin copies: the rising edge moves under 0.08 ps over the code at tt, ss and ff, also with seed 1's offsets (48 copies: -0.15 ps at tt)
Nfall_up fall_drive second vdd vdd pmos_lvt l=21n nfin=1 m=40 $ 40 one-fin copies: a switch far stronger than the resistor, so the resistor sets most of the step
Rfall fall_drive fall_gate {0.54k*res_scale} $ 0.54 kOhm: steps of 0.164, 0.286 and 0.444 ps at ff, tt and ss, and at most 0.474 ps at ss with seed 1's offsets (oscillator at 4.8 GHz, 1 ps steps). The device's current alone spread the step 4 to 1 from ss to ff

* Drive the clock tree
Nlast_down out fall_gate vss vss nmos_lvt l=21n nfin=4 m=8 $ 32 fins: 20 fF is about fanout 6, edges near 15 ps (delay.csv, tt)
Nlast_up out rise_gate vdd vdd pmos_lvt l=21n nfin=4 m=8 $ 32 fins, as the pull-down

* Invert the code's sign bit
Ninvert_down duty4_inverted duty4 vss vss nmos_rvt l=21n nfin=1 $ static gate, minimum size
Ninvert_up duty4_inverted duty4 vdd vdd pmos_rvt l=21n nfin=1 $ static gate, minimum size

* Switch 16 + code unit capacitors onto the pull-down's predriver
* Each unit has its own plate, switch and wire load, so every unit adds the same delay and the code is linear.
* Bit 4's 16 units are in while duty4 is low.
Cbit4_0 fall_gate plate4_0 {0.5f*cap_scale} $ 0.5 fF a unit: a 0.29 ps step at tt through the predriver's resistor, since an open unit still couples part of it through its plate's wire load
Nbit4_0 plate4_0 duty4_inverted vss vss nmos_lvt l=21n nfin=1 $ 1 fin: the same switch in every unit keeps the steps equal
Cbit4_1 fall_gate plate4_1 {0.5f*cap_scale}
Nbit4_1 plate4_1 duty4_inverted vss vss nmos_lvt l=21n nfin=1
Cbit4_2 fall_gate plate4_2 {0.5f*cap_scale}
Nbit4_2 plate4_2 duty4_inverted vss vss nmos_lvt l=21n nfin=1
Cbit4_3 fall_gate plate4_3 {0.5f*cap_scale}
Nbit4_3 plate4_3 duty4_inverted vss vss nmos_lvt l=21n nfin=1
Cbit4_4 fall_gate plate4_4 {0.5f*cap_scale}
Nbit4_4 plate4_4 duty4_inverted vss vss nmos_lvt l=21n nfin=1
Cbit4_5 fall_gate plate4_5 {0.5f*cap_scale}
Nbit4_5 plate4_5 duty4_inverted vss vss nmos_lvt l=21n nfin=1
Cbit4_6 fall_gate plate4_6 {0.5f*cap_scale}
Nbit4_6 plate4_6 duty4_inverted vss vss nmos_lvt l=21n nfin=1
Cbit4_7 fall_gate plate4_7 {0.5f*cap_scale}
Nbit4_7 plate4_7 duty4_inverted vss vss nmos_lvt l=21n nfin=1
Cbit4_8 fall_gate plate4_8 {0.5f*cap_scale}
Nbit4_8 plate4_8 duty4_inverted vss vss nmos_lvt l=21n nfin=1
Cbit4_9 fall_gate plate4_9 {0.5f*cap_scale}
Nbit4_9 plate4_9 duty4_inverted vss vss nmos_lvt l=21n nfin=1
Cbit4_10 fall_gate plate4_10 {0.5f*cap_scale}
Nbit4_10 plate4_10 duty4_inverted vss vss nmos_lvt l=21n nfin=1
Cbit4_11 fall_gate plate4_11 {0.5f*cap_scale}
Nbit4_11 plate4_11 duty4_inverted vss vss nmos_lvt l=21n nfin=1
Cbit4_12 fall_gate plate4_12 {0.5f*cap_scale}
Nbit4_12 plate4_12 duty4_inverted vss vss nmos_lvt l=21n nfin=1
Cbit4_13 fall_gate plate4_13 {0.5f*cap_scale}
Nbit4_13 plate4_13 duty4_inverted vss vss nmos_lvt l=21n nfin=1
Cbit4_14 fall_gate plate4_14 {0.5f*cap_scale}
Nbit4_14 plate4_14 duty4_inverted vss vss nmos_lvt l=21n nfin=1
Cbit4_15 fall_gate plate4_15 {0.5f*cap_scale}
Nbit4_15 plate4_15 duty4_inverted vss vss nmos_lvt l=21n nfin=1

* Switch bit 3's 8 units
Cbit3_0 fall_gate plate3_0 {0.5f*cap_scale}
Nbit3_0 plate3_0 duty3 vss vss nmos_lvt l=21n nfin=1
Cbit3_1 fall_gate plate3_1 {0.5f*cap_scale}
Nbit3_1 plate3_1 duty3 vss vss nmos_lvt l=21n nfin=1
Cbit3_2 fall_gate plate3_2 {0.5f*cap_scale}
Nbit3_2 plate3_2 duty3 vss vss nmos_lvt l=21n nfin=1
Cbit3_3 fall_gate plate3_3 {0.5f*cap_scale}
Nbit3_3 plate3_3 duty3 vss vss nmos_lvt l=21n nfin=1
Cbit3_4 fall_gate plate3_4 {0.5f*cap_scale}
Nbit3_4 plate3_4 duty3 vss vss nmos_lvt l=21n nfin=1
Cbit3_5 fall_gate plate3_5 {0.5f*cap_scale}
Nbit3_5 plate3_5 duty3 vss vss nmos_lvt l=21n nfin=1
Cbit3_6 fall_gate plate3_6 {0.5f*cap_scale}
Nbit3_6 plate3_6 duty3 vss vss nmos_lvt l=21n nfin=1
Cbit3_7 fall_gate plate3_7 {0.5f*cap_scale}
Nbit3_7 plate3_7 duty3 vss vss nmos_lvt l=21n nfin=1

* Switch bit 2's 4 units
Cbit2_0 fall_gate plate2_0 {0.5f*cap_scale}
Nbit2_0 plate2_0 duty2 vss vss nmos_lvt l=21n nfin=1
Cbit2_1 fall_gate plate2_1 {0.5f*cap_scale}
Nbit2_1 plate2_1 duty2 vss vss nmos_lvt l=21n nfin=1
Cbit2_2 fall_gate plate2_2 {0.5f*cap_scale}
Nbit2_2 plate2_2 duty2 vss vss nmos_lvt l=21n nfin=1
Cbit2_3 fall_gate plate2_3 {0.5f*cap_scale}
Nbit2_3 plate2_3 duty2 vss vss nmos_lvt l=21n nfin=1

* Switch bit 1's 2 units
Cbit1_0 fall_gate plate1_0 {0.5f*cap_scale}
Nbit1_0 plate1_0 duty1 vss vss nmos_lvt l=21n nfin=1
Cbit1_1 fall_gate plate1_1 {0.5f*cap_scale}
Nbit1_1 plate1_1 duty1 vss vss nmos_lvt l=21n nfin=1

* Switch bit 0's unit
Cbit0_0 fall_gate plate0_0 {0.5f*cap_scale}
Nbit0_0 plate0_0 duty0 vss vss nmos_lvt l=21n nfin=1

* Add the wire loads
Cwire_middle middle vss {cwire}
Cwire_second second vss {cwire}
Cwire_rise_drive rise_drive vss {cwire}
Cwire_fall_drive fall_drive vss {cwire}
Cwire_rise_gate rise_gate vss {cwire}
Cwire_fall_gate fall_gate vss {cwire}
Cwire_duty4_inverted duty4_inverted vss {cwire}
Cwire_plate4_0 plate4_0 vss {cwire}
Cwire_plate4_1 plate4_1 vss {cwire}
Cwire_plate4_2 plate4_2 vss {cwire}
Cwire_plate4_3 plate4_3 vss {cwire}
Cwire_plate4_4 plate4_4 vss {cwire}
Cwire_plate4_5 plate4_5 vss {cwire}
Cwire_plate4_6 plate4_6 vss {cwire}
Cwire_plate4_7 plate4_7 vss {cwire}
Cwire_plate4_8 plate4_8 vss {cwire}
Cwire_plate4_9 plate4_9 vss {cwire}
Cwire_plate4_10 plate4_10 vss {cwire}
Cwire_plate4_11 plate4_11 vss {cwire}
Cwire_plate4_12 plate4_12 vss {cwire}
Cwire_plate4_13 plate4_13 vss {cwire}
Cwire_plate4_14 plate4_14 vss {cwire}
Cwire_plate4_15 plate4_15 vss {cwire}
Cwire_plate3_0 plate3_0 vss {cwire}
Cwire_plate3_1 plate3_1 vss {cwire}
Cwire_plate3_2 plate3_2 vss {cwire}
Cwire_plate3_3 plate3_3 vss {cwire}
Cwire_plate3_4 plate3_4 vss {cwire}
Cwire_plate3_5 plate3_5 vss {cwire}
Cwire_plate3_6 plate3_6 vss {cwire}
Cwire_plate3_7 plate3_7 vss {cwire}
Cwire_plate2_0 plate2_0 vss {cwire}
Cwire_plate2_1 plate2_1 vss {cwire}
Cwire_plate2_2 plate2_2 vss {cwire}
Cwire_plate2_3 plate2_3 vss {cwire}
Cwire_plate1_0 plate1_0 vss {cwire}
Cwire_plate1_1 plate1_1 vss {cwire}
Cwire_plate0_0 plate0_0 vss {cwire}
.ends clkbuf
