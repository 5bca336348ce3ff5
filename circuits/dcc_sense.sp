* Duty sense
.subckt dcc_sense ck ref en sign vdd vss

* Average the clock
Rmean ck mean {100k*res_scale} $ 100 kOhm: draws under 4 uA from the 20 fF clock net
Cmean mean vss {0.5p*cap_scale} $ 0.5 pF: tau 50 ns, about 1 mV of ripple peak to peak at 3.2 GHz

* Divide the supply
* The divider's Thevenin resistance and capacitor equal the mean's, so the comparator's kicks move both inputs
* alike, about 12 mV above their settled levels at each decision at tt. What the kicks leave between them
* depends on the last decision, a hysteresis of about 0.5 mV either side of the trip point. The divider stays
* on with en low, since a switch in each leg would add its resistance as an offset and half would settle over
* 50 ns at every enable, to save 1.2 uW.
* Set half 0.25% of vdd below vdd/2, since the clock's fall is slower than its rise and its mean at 50% duty
* lies about 1.8 mV below vdd/2 (no offsets, tt). With half at vdd/2 the duties after correction sat 0.2 to 0.4%
* above 50%.
Rtop vdd half {201k*res_scale} $ 201 kOhm: with the bottom leg, half at 0.4975 of vdd and 100 kOhm seen from half, as the mean's resistor
Rbottom half vss {199k*res_scale} $ 199 kOhm, as the top leg
Chalf half vss {0.5p*cap_scale} $ as the mean's capacitor

* Gate the reference with en
Nref_down ref_inverted ref vss vss nmos_rvt l=21n nfin=1 $ 1 fin: the least load on the buffered reference
Nref_up ref_inverted ref vdd vdd pmos_rvt l=21n nfin=1 $ 1 fin, as the pull-down
Nenable_down en_inverted en vss vss nmos_rvt l=21n nfin=1 $ static gate, minimum size
Nenable_up en_inverted en vdd vdd pmos_rvt l=21n nfin=1 $ static gate, minimum size
Ngate_down1 gated ref_inverted vss vss nmos_rvt l=21n nfin=2 $ 2 fins: the NOR of the inverted inputs is ref and en
Ngate_down2 gated en_inverted vss vss nmos_rvt l=21n nfin=2 $ 2 fins, as the other input
Ngate_up1 gate_stack ref_inverted vdd vdd pmos_rvt l=21n nfin=4 $ 4 fins: two in series match the pull-down
Ngate_up2 gated en_inverted gate_stack vdd pmos_rvt l=21n nfin=4 $ 4 fins, in series
Nclock_bar_down clock_bar gated vss vss nmos_rvt l=21n nfin=4 $ 4 fins: fanout 4 into the clock driver
Nclock_bar_up clock_bar gated vdd vdd pmos_rvt l=21n nfin=4 $ 4 fins, as the pull-down
Nclock_down clock clock_bar vss vss nmos_lvt l=21n nfin=4 m=4 $ 16 fins: about 80 fins of tail and reset gates
Nclock_up clock clock_bar vdd vdd pmos_lvt l=21n nfin=4 m=4 $ 16 fins, as the pull-down

* Compare the mean with half
* The input pair is drawn as one-fin copies for matching, 720 a side for 0.75 mV of offset sigma a side. The
* latch's pull-downs add 0.67 mV a side and its pull-ups 0.22 mV (the trip point's move for a shifted device at
* tt), so the comparator's offset sigma is about 1.46 mV, 0.21% of duty.
Ntail tail clock vss vss nmos_lvt l=21n nfin=1 m=48 $ 48 one-fin copies: 1 mV resolves 57, 77 and 42 ps after the reference edge at tt, ss and ff
Ninput_mean drop_mean mean tail vss nmos_slvt l=21n nfin=1 m=720 $ 720 one-fin copies: slvt keeps the pair on over its tail with its inputs at 0.33 V at ss
Ninput_half drop_half half tail vss nmos_slvt l=21n nfin=1 m=720 $ as the mean's side
Nlatch_mean_down decide_mean decide_half drop_mean vss nmos_lvt l=21n nfin=1 m=32 $ 32 one-fin copies: 128 copies regenerated sooner and raised the latch's share of the offset by a third and the hysteresis from 0.74 to 1.23 mV
Nlatch_half_down decide_half decide_mean drop_half vss nmos_lvt l=21n nfin=1 m=32 $ as the mean's side
Nlatch_mean_up decide_mean decide_half vdd vdd pmos_lvt l=21n nfin=1 m=32 $ 32 one-fin copies, as the latch's pull-down
Nlatch_half_up decide_half decide_mean vdd vdd pmos_lvt l=21n nfin=1 m=32 $ as the mean's side

* Reset the comparator while the clock is low
Nreset_drop_mean drop_mean clock vdd vdd pmos_lvt l=21n nfin=1 m=8 $ 8 one-fin copies: resets the pair's drains within the low half period
Nreset_drop_half drop_half clock vdd vdd pmos_lvt l=21n nfin=1 m=8 $ as the mean's side
Nreset_decide_mean decide_mean clock vdd vdd pmos_lvt l=21n nfin=1 m=8 $ 8 one-fin copies, as the drains
Nreset_decide_half decide_half clock vdd vdd pmos_lvt l=21n nfin=1 m=8 $ as the mean's side

* Hold the decision between edges
* A NAND latch keeps its state while both decision nodes are reset high, and en low forces decided low.
Nset_up1 decided decide_mean vdd vdd pmos_rvt l=21n nfin=1 $ 1 fin: the same gate on each decision node
Nset_up2 decided decided_inverted vdd vdd pmos_rvt l=21n nfin=1 $ minimum size
Nset_down1 decided decide_mean set_stack vss nmos_rvt l=21n nfin=1 $ 1 fin: the same gate on each decision node
Nset_down2 set_stack decided_inverted vss vss nmos_rvt l=21n nfin=1 $ minimum size
Nhold_up1 decided_inverted decide_half vdd vdd pmos_rvt l=21n nfin=1 $ 1 fin: the same gate on each decision node
Nhold_up2 decided_inverted decided vdd vdd pmos_rvt l=21n nfin=1 $ minimum size
Nhold_up3 decided_inverted en vdd vdd pmos_rvt l=21n nfin=1 $ minimum size
Nhold_down1 decided_inverted decide_half hold_stack1 vss nmos_rvt l=21n nfin=1 $ 1 fin: the same gate on each decision node
Nhold_down2 hold_stack1 decided hold_stack2 vss nmos_rvt l=21n nfin=1 $ minimum size
Nhold_down3 hold_stack2 en vss vss nmos_rvt l=21n nfin=1 $ minimum size

* Drive the sign
Nsign_down sign decided_inverted vss vss nmos_rvt l=21n nfin=2 $ 2 fins: drives the logic's input
Nsign_up sign decided_inverted vdd vdd pmos_rvt l=21n nfin=2 $ 2 fins, as the pull-down

* Add the wire loads
Cwire_mean mean vss {cwire}
Cwire_half half vss {cwire}
Cwire_ref_inverted ref_inverted vss {cwire}
Cwire_en_inverted en_inverted vss {cwire}
Cwire_gate_stack gate_stack vss {cwire}
Cwire_gated gated vss {cwire}
Cwire_clock_bar clock_bar vss {cwire}
Cwire_clock clock vss {cwire}
Cwire_tail tail vss {cwire}
Cwire_drop_mean drop_mean vss {cwire}
Cwire_drop_half drop_half vss {cwire}
Cwire_decide_mean decide_mean vss {cwire}
Cwire_decide_half decide_half vss {cwire}
Cwire_decided decided vss {cwire}
Cwire_decided_inverted decided_inverted vss {cwire}
Cwire_set_stack set_stack vss {cwire}
Cwire_hold_stack1 hold_stack1 vss {cwire}
Cwire_hold_stack2 hold_stack2 vss {cwire}
.ends dcc_sense
