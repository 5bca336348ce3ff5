* Tri-state phase detector

.subckt pfd ref div en up upb dn dnb bbpd vdd vss

* Arm the up flop while ref is low
Np_up_arm_reset up_arm_stack reset vdd vdd pmos_rvt l=21n nfin=2 $ 2 fins: 17 uA/fin at 0.6 V rearms within the low half (gmid.csv, pmos_rvt tt 21 nm)
Np_up_arm_clock up_arm ref up_arm_stack vdd pmos_rvt l=21n nfin=2 $ 2 fins: matches the stacked reset device
Nn_up_arm_reset up_arm reset vss vss nmos_rvt l=21n nfin=1 $ 1 fin: 31 uA at 0.7 V clears the arm node (gmid.csv, nmos_rvt tt 21 nm)
Cwire_up_arm_stack up_arm_stack vss {cwire}
Cwire_up_arm up_arm vss {cwire}

* Evaluate the up flop on the ref edge
Np_up_precharge up_sense ref vdd vdd pmos_rvt l=21n nfin=1 $ 1 fin: precharge has a whole half period
Np_up_clear up_sense resetb vdd vdd pmos_rvt l=21n nfin=2 $ 2 fins: 25 uA/fin at 0.7 V sets the reset edge (gmid.csv, pmos_rvt tt 21 nm)
Nn_up_evaluate up_sense up_arm up_foot vss nmos_rvt l=21n nfin=2 $ 2 fins: 31 uA/fin at 0.7 V sets the clock edge (gmid.csv, nmos_rvt tt 21 nm)
Nn_up_clock up_foot ref vss vss nmos_rvt l=21n nfin=2 $ 2 fins: matches the evaluate device
Cwire_up_sense up_sense vss {cwire}
Cwire_up_foot up_foot vss {cwire}

* Latch the up state past the ref falling edge
* Hold the flop state in a static latch, because the sense node precharges when ref falls and the divider output is high for only about 0.8 ns.
Np_up_set up_drive up_sense vdd vdd pmos_rvt l=21n nfin=4 $ 4 fins: FO4 7.1 ps rise settles the late pulse before its reset (delay.csv, tt 4 fins)
Np_up_keep up_drive up_held vdd vdd pmos_rvt l=21n nfin=1 $ 1 fin: keeps the latched level only
Nn_up_release up_drive up_sense up_latch_stack vss nmos_rvt l=21n nfin=2 $ 2 fins: stacked pair at FO4 speed (delay.csv, tt 2 fins)
Nn_up_hold up_latch_stack up_held vss vss nmos_rvt l=21n nfin=4 $ 4 fins: 126 uA speeds the reset edge without loading the sense node (gmid.csv, nmos_rvt tt 21 nm)
Cwire_up_drive up_drive vss {cwire}
Cwire_up_latch_stack up_latch_stack vss {cwire}

* Release the up latch on reset
* Let the clear device overpower the single pull-down instead of stacking a reset device under it, because that stack node left the DC point with en low unsolvable at ff.
Np_up_held_clear up_held resetb vdd vdd pmos_rvt l=21n nfin=3 $ 3 fins: 74 uA overrides the 42 nm pull-down 3 to 1 (gmid.csv, pmos_rvt tt 21 nm)
Np_up_held_keep up_held up_drive vdd vdd pmos_rvt l=21n nfin=1 $ 1 fin: keeps the latched level only
Nn_up_held_set up_held up_drive vss vss nmos_rvt l=42n nfin=1 $ 1 fin at 42 nm: 25 uA loses to the clear device (gmid.csv, nmos_rvt tt 42 nm)
Cwire_up_held up_held vss {cwire}

* Split up into aligned phases
* Pass the upb branch through an always-on gate so that it lags by about one inverter, like the up branch.
Nn_up_invert up_inverted up_drive vss vss nmos_rvt l=21n nfin=2 $ 2 fins: FO4 7.3 ps fall (delay.csv, tt 2 fins)
Np_up_invert up_inverted up_drive vdd vdd pmos_rvt l=21n nfin=2 $ 2 fins: FO4 7.8 ps rise (delay.csv, tt 2 fins)
Nn_up_pass up_drive vdd up_passed vss nmos_rvt l=21n nfin=2 $ 2 fins: pass delay matches the 2-fin inverter
Np_up_pass up_drive vss up_passed vdd pmos_rvt l=21n nfin=2 $ 2 fins: pass delay matches the 2-fin inverter
Cwire_up_inverted up_inverted vss {cwire}
Cwire_up_passed up_passed vss {cwire}

* Drive the up switch gates
Nn_up_out up up_inverted vss vss nmos_rvt l=21n nfin=4 $ 4 fins: FO4 6.6 ps fall keeps short pulses full swing (delay.csv, tt 4 fins)
Np_up_out up up_inverted vdd vdd pmos_rvt l=21n nfin=4 $ 4 fins: FO4 7.1 ps rise keeps short pulses full swing (delay.csv, tt 4 fins)
Nn_upb_out upb up_passed vss vss nmos_rvt l=21n nfin=4 $ 4 fins: FO4 6.6 ps fall keeps short pulses full swing (delay.csv, tt 4 fins)
Np_upb_out upb up_passed vdd vdd pmos_rvt l=21n nfin=4 $ 4 fins: FO4 7.1 ps rise keeps short pulses full swing (delay.csv, tt 4 fins)

* Arm the down flop while div is low
Np_dn_arm_reset dn_arm_stack reset vdd vdd pmos_rvt l=21n nfin=2 $ 2 fins: mirrors the up flop
Np_dn_arm_clock dn_arm div dn_arm_stack vdd pmos_rvt l=21n nfin=2 $ 2 fins: mirrors the up flop
Nn_dn_arm_reset dn_arm reset vss vss nmos_rvt l=21n nfin=1 $ 1 fin: mirrors the up flop
Cwire_dn_arm_stack dn_arm_stack vss {cwire}
Cwire_dn_arm dn_arm vss {cwire}

* Evaluate the down flop on the div edge
Np_dn_precharge dn_sense div vdd vdd pmos_rvt l=21n nfin=1 $ 1 fin: mirrors the up flop
Np_dn_clear dn_sense resetb vdd vdd pmos_rvt l=21n nfin=2 $ 2 fins: mirrors the up flop
Nn_dn_evaluate dn_sense dn_arm dn_foot vss nmos_rvt l=21n nfin=2 $ 2 fins: mirrors the up flop
Nn_dn_clock dn_foot div vss vss nmos_rvt l=21n nfin=2 $ 2 fins: mirrors the up flop
Cwire_dn_sense dn_sense vss {cwire}
Cwire_dn_foot dn_foot vss {cwire}

* Latch the down state past the div falling edge
Np_dn_set dn_drive dn_sense vdd vdd pmos_rvt l=21n nfin=4 $ 4 fins: mirrors the up flop
Np_dn_keep dn_drive dn_held vdd vdd pmos_rvt l=21n nfin=1 $ 1 fin: mirrors the up flop
Nn_dn_release dn_drive dn_sense dn_latch_stack vss nmos_rvt l=21n nfin=2 $ 2 fins: mirrors the up flop
Nn_dn_hold dn_latch_stack dn_held vss vss nmos_rvt l=21n nfin=4 $ 4 fins: mirrors the up flop
Cwire_dn_drive dn_drive vss {cwire}
Cwire_dn_latch_stack dn_latch_stack vss {cwire}

* Release the down latch on reset
Np_dn_held_clear dn_held resetb vdd vdd pmos_rvt l=21n nfin=3 $ 3 fins: mirrors the up flop
Np_dn_held_keep dn_held dn_drive vdd vdd pmos_rvt l=21n nfin=1 $ 1 fin: mirrors the up flop
Nn_dn_held_set dn_held dn_drive vss vss nmos_rvt l=42n nfin=1 $ 1 fin at 42 nm: mirrors the up flop
Cwire_dn_held dn_held vss {cwire}

* Split down into aligned phases
Nn_dn_invert dn_inverted dn_drive vss vss nmos_rvt l=21n nfin=2 $ 2 fins: mirrors the up flop
Np_dn_invert dn_inverted dn_drive vdd vdd pmos_rvt l=21n nfin=2 $ 2 fins: mirrors the up flop
Nn_dn_pass dn_drive vdd dn_passed vss nmos_rvt l=21n nfin=2 $ 2 fins: mirrors the up flop
Np_dn_pass dn_drive vss dn_passed vdd pmos_rvt l=21n nfin=2 $ 2 fins: mirrors the up flop
Cwire_dn_inverted dn_inverted vss {cwire}
Cwire_dn_passed dn_passed vss {cwire}

* Drive the down switch gates
Nn_dn_out dn dn_inverted vss vss nmos_rvt l=21n nfin=4 $ 4 fins: mirrors the up flop
Np_dn_out dn dn_inverted vdd vdd pmos_rvt l=21n nfin=4 $ 4 fins: mirrors the up flop
Nn_dnb_out dnb dn_passed vss vss nmos_rvt l=21n nfin=4 $ 4 fins: mirrors the up flop
Np_dnb_out dnb dn_passed vdd vdd pmos_rvt l=21n nfin=4 $ 4 fins: mirrors the up flop

* Detect up and down both high
* Take the reset straight through the gates and the latch, whose delay alone gives the overlap of about 45 ps at tt that removes the dead zone.
Nn_both_a both_low up_drive both_stack vss nmos_rvt l=21n nfin=3 $ 3 fins: stacked pair at FO4 6.8 ps (delay.csv, tt 3 fins)
Nn_both_b both_stack dn_drive vss vss nmos_rvt l=21n nfin=3 $ 3 fins: stacked pair at FO4 6.8 ps
Np_both_a both_low up_drive vdd vdd pmos_rvt l=21n nfin=2 $ 2 fins: FO4 7.8 ps ends the reset (delay.csv, tt 2 fins)
Np_both_b both_low dn_drive vdd vdd pmos_rvt l=21n nfin=2 $ 2 fins: FO4 7.8 ps ends the reset
Cwire_both_low both_low vss {cwire}
Cwire_both_stack both_stack vss {cwire}

* Force the reset while disabled
Nn_reset_a reset en reset_stack vss nmos_rvt l=21n nfin=4 $ 4 fins: FO4 6.6 ps into fourteen fins of load (delay.csv, tt 4 fins)
Nn_reset_b reset_stack both_low vss vss nmos_rvt l=21n nfin=4 $ 4 fins: FO4 6.6 ps into fourteen fins of load
Np_reset_a reset en vdd vdd pmos_rvt l=21n nfin=4 $ 4 fins: FO4 7.1 ps into fourteen fins of load (delay.csv, tt 4 fins)
Np_reset_b reset both_low vdd vdd pmos_rvt l=21n nfin=4 $ 4 fins: FO4 7.1 ps into fourteen fins of load
Cwire_reset reset vss {cwire}
Cwire_reset_stack reset_stack vss {cwire}

* Invert the reset for the clear devices
Nn_resetb resetb reset vss vss nmos_rvt l=21n nfin=4 $ 4 fins: FO4 6.6 ps into ten fins of clear devices (delay.csv, tt 4 fins)
Np_resetb resetb reset vdd vdd pmos_rvt l=21n nfin=4 $ 4 fins: FO4 7.1 ps into ten fins of clear devices (delay.csv, tt 4 fins)
Cwire_resetb resetb vss {cwire}

* Delay div to center the sampler
* Delay the sampled div by two fast inverters, which cancels the sampler setup time and puts its threshold within 1 ps of zero at every corner.
Nn_sample_delay_first sample_delay_first div vss vss nmos_lvt l=21n nfin=2 $ 2 fins lvt: 37 uA/fin at 0.7 V cancels the sampler setup (gmid.csv, nmos_lvt tt 21 nm)
Np_sample_delay_first sample_delay_first div vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins lvt: 30 uA/fin at 0.7 V cancels the sampler setup (gmid.csv, pmos_lvt tt 21 nm)
Nn_sample_delay_second sample_data sample_delay_first vss vss nmos_lvt l=21n nfin=2 $ 2 fins lvt: 37 uA/fin at 0.7 V cancels the sampler setup
Np_sample_delay_second sample_data sample_delay_first vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins lvt: 30 uA/fin at 0.7 V cancels the sampler setup
Cwire_sample_delay_first sample_delay_first vss {cwire}
Cwire_sample_data sample_data vss {cwire}

* Sample the inverted div level while ref is low
Np_sample_data sample_stack sample_data vdd vdd pmos_rvt l=21n nfin=1 $ 1 fin: sampler load kept small
Np_sample_clock sample_invert ref sample_stack vdd pmos_rvt l=21n nfin=1 $ 1 fin: sampler load kept small
Nn_sample_data sample_invert sample_data vss vss nmos_rvt l=21n nfin=1 $ 1 fin: sampler load kept small
Cwire_sample_stack sample_stack vss {cwire}
Cwire_sample_invert sample_invert vss {cwire}

* Evaluate the sample on the ref edge
Np_sample_precharge sample_sense ref vdd vdd pmos_rvt l=21n nfin=1 $ 1 fin: precharge has a whole half period
Nn_sample_evaluate sample_sense sample_invert sample_foot vss nmos_rvt l=21n nfin=2 $ 2 fins: discharges ahead of the output stage
Nn_sample_clock sample_foot ref vss vss nmos_rvt l=21n nfin=2 $ 2 fins: discharges ahead of the output stage
Cwire_sample_sense sample_sense vss {cwire}
Cwire_sample_foot sample_foot vss {cwire}

* Hold the sample while ref is high
Np_sample_hold sample_hold sample_sense vdd vdd pmos_rvt l=21n nfin=2 $ 2 fins: 49 uA overrides the keeper (gmid.csv, pmos_rvt tt 21 nm)
Nn_sample_hold_clock sample_hold ref sample_hold_stack vss nmos_rvt l=21n nfin=2 $ 2 fins: 63 uA stacked overrides the keeper (gmid.csv, nmos_rvt tt 21 nm)
Nn_sample_hold sample_hold_stack sample_sense vss vss nmos_rvt l=21n nfin=2 $ 2 fins: 63 uA stacked overrides the keeper
Cwire_sample_hold sample_hold vss {cwire}
Cwire_sample_hold_stack sample_hold_stack vss {cwire}

* Keep the sample while ref is low
* Hold the output node with a weak keeper, because it floats while ref is low and the DC point has no solution without it.
Np_keep_top keep_high_stack bbpd vdd vdd pmos_rvt l=42n nfin=1 $ 1 fin at 42 nm: 17 uA halved by the stack (gmid.csv, pmos_rvt tt 42 nm)
Np_keep_bottom sample_hold bbpd keep_high_stack vdd pmos_rvt l=42n nfin=1 $ 1 fin at 42 nm: weak stacked keeper
Nn_keep_top sample_hold bbpd keep_low_stack vss nmos_rvt l=42n nfin=1 $ 1 fin at 42 nm: 25 uA halved by the stack (gmid.csv, nmos_rvt tt 42 nm)
Nn_keep_bottom keep_low_stack bbpd vss vss nmos_rvt l=42n nfin=1 $ 1 fin at 42 nm: weak stacked keeper
Cwire_keep_high_stack keep_high_stack vss {cwire}
Cwire_keep_low_stack keep_low_stack vss {cwire}

* Drive the early flag
Nn_bbpd bbpd sample_hold vss vss nmos_rvt l=21n nfin=1 $ 1 fin: FO4 8.9 ps fall into logic (delay.csv, tt 1 fin)
Np_bbpd bbpd sample_hold vdd vdd pmos_rvt l=21n nfin=1 $ 1 fin: FO4 9.4 ps rise into logic (delay.csv, tt 1 fin)

.ends pfd
