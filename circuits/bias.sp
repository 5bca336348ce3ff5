* Bias and pump reference
.subckt bias vdd vss en psel1 psel0 nbias pbias icp_ref vpreset

* Invert the enable
Nen_p enb en vdd vdd pmos_rvt l=21n nfin=1 $ logic only, 1 fin (delay.csv, 1 fin)
Nen_n enb en vss vss nmos_rvt l=21n nfin=1 $ logic only, 1 fin (delay.csv, 1 fin)
Cwire_enb enb vss {cwire}

* Mirror the beta-multiplier core
* Each matched device is drawn as 1-fin copies, each with its own threshold offset. The core carries 16 times
* its first current at the same density, since it amplifies its mirror errors into the current.
Ncore_p1 ncore pcore core_p1_source vdd pmos_lvt l=42n nfin=1 m=64 $ 0.6 uA/fin, gm/ID 23 (gmid.csv, pmos_lvt tt 42 nm), 64 copies for matching
Rcore_p1 vdd core_p1_source {2.05k*res_scale} $ 82 mV at tt takes the mirror's gm/ID from 23 to 8
Ncore_n1 ncore ncore vss vss nmos_lvt l=42n nfin=1 m=64 $ 0.6 uA/fin, gm/ID 28 (gmid.csv, nmos_lvt tt 42 nm), 64 copies for matching
Ncore_p2 pcore pcore core_p2_source vdd pmos_lvt l=42n nfin=1 m=64 $ matches core_p1
Rcore_p2 vdd core_p2_source {2.05k*res_scale} $ matches rcore_p1
Ncore_n2 pcore ncore source vss nmos_lvt l=42n nfin=1 m=2048 $ 32 times core_n1 at 0.02 uA/fin, gm/ID 38 (gmid.csv, nmos_lvt tt 42 nm): 101 mV across the resistor, so each offset counts for less
Rcore source vss {2.529k*res_scale} $ 40 uA a branch at tt, sized from simulation so the fixed share keeps its level
Cwire_pcore pcore vss {cwire}
Cwire_ncore ncore vss {cwire}
Cwire_source source vss {cwire}

* Kick the core while ncore is low
Nkick_p1 kick_a enb vdd vdd pmos_rvt l=42n nfin=1 $ gate of the start-up pull-up
Nkick_p2 kick_b ncore kick_a vdd pmos_rvt l=42n nfin=1 $ stacked long pull-up, under 1 uA
Nkick_p3 kick_c ncore kick_b vdd pmos_rvt l=42n nfin=1 $ stacked long pull-up
Nkick_p4 kick ncore kick_c vdd pmos_rvt l=42n nfin=1 $ stacked long pull-up
Nkick_n1 kick ncore vss vss nmos_slvt l=21n nfin=4 $ about 3 uA/fin at 0.26 V (gmid.csv, nmos_slvt tt 21 nm), wins by 10
Nkick_n2 kick enb vss vss nmos_rvt l=21n nfin=1 $ hold the kick off while disabled
Nstart pcore kick ncore vss nmos_rvt l=21n nfin=1 $ start-up injection, off once kick falls
Cwire_kick_a kick_a vss {cwire}
Cwire_kick_b kick_b vss {cwire}
Cwire_kick_c kick_c vss {cwire}
Cwire_kick kick vss {cwire}

* Hold the core off while disabled
Noff_p pcore en vdd vdd pmos_rvt l=21n nfin=1 $ pull pcore to vdd
Noff_n ncore enb vss vss nmos_rvt l=21n nfin=1 $ pull ncore to vss

* Make nbias
Nnbias_p nbias pcore nbias_p_source vdd pmos_lvt l=42n nfin=1 m=128 $ twice core_p1 for 80 uA
Rnbias_p vdd nbias_p_source {1.025k*res_scale} $ the core's drop at twice its current
Nnbias nbias nbias nbias_source vss nmos_rvt l=21n nfin=1 m=64 $ 1.25 uA/fin, gm/ID 24 (gmid.csv, nmos_rvt tt 21 nm), 64 copies for matching
Rnbias nbias_source vss {930*res_scale} $ 74 mV takes gm/ID to 9, and this PTAT drop makes up the lower density, so nbias stays at 0.41 V
Nnbias_off nbias enb vss vss nmos_rvt l=21n nfin=1 $ pull nbias low while disabled

* Make pbias
Npbias_n pbias ncore vss vss nmos_lvt l=42n nfin=16 $ 16 fins at core_n1's density for 10 uA
Npbias pbias pbias vdd vdd pmos_rvt l=21n nfin=2 $ 5 uA/fin, 0.43 V (gmid.csv, pmos_rvt tt 21 nm)
Npbias_off pbias en vdd vdd pmos_rvt l=21n nfin=1 $ pull pbias high while disabled

* Divide vdd by six for the pump reference
Ndivide_on divide_top enb vdd vdd pmos_lvt l=21n nfin=2 $ under 0.5% of the divider resistance
Rdivide_top divide_top reference {1meg*res_scale} $ five parts of six, 0.6 uA
Rdivide_bottom reference vss {200k*res_scale} $ one part of six
Creference reference vss {1p*cap_scale} $ filters divider noise below 1 MHz
Cwire_reference reference vss {cwire}
Cwire_divide_top divide_top vss {cwire}

* Force vdd/6 across the reference resistor
Ntail_ref tail_ref pcore tail_ref_source vdd pmos_lvt l=42n nfin=1 m=16 $ 10 uA tail at the core's density
Rtail_ref vdd tail_ref_source {8.2k*res_scale} $ the core's drop at a quarter of its current
Nin_ref_a mirror_ref reference tail_ref vdd pmos_rvt l=42n nfin=1 m=8 $ 8 copies for matching, 0.6 uA/fin, gm/ID 22 (gmid.csv, pmos_rvt tt 42 nm), rvt keeps the tail above the output
Nin_ref_b drive_ref sense_ref tail_ref vdd pmos_rvt l=42n nfin=1 m=8 $ matches in_ref_a
Nload_ref_a mirror_ref mirror_ref vss vss nmos_rvt l=42n nfin=1 m=8 $ 0.33 V diode, near the output level, 8 copies for matching
Nload_ref_b drive_ref mirror_ref vss vss nmos_rvt l=42n nfin=1 m=8 $ matches load_ref_a
Ccomp_ref drive_ref vss {200f*cap_scale} $ dominant pole of the reference loop, scaled with the pair's gm
Nfollow_ref icp_ref drive_ref sense_ref vss nmos_slvt l=42n nfin=4 m=4 $ 16 fins for 16 uA, 1 uA/fin, 0.22 V (gmid.csv, nmos_slvt tt 42 nm)
Rref sense_ref vss {7.29k*res_scale} $ vdd/6 over it gives 16 uA at tt
Nicp_ref icp_ref icp_ref vdd vdd pmos_rvt l=42n nfin=1 m=8 $ 8 copies for matching, 2 uA/fin, 0.40 V (gmid.csv, pmos_rvt tt 42 nm)
Noff_drive drive_ref enb vss vss nmos_rvt l=21n nfin=1 $ hold the follower off while disabled
Noff_icp icp_ref en vdd vdd pmos_rvt l=21n nfin=1 $ pull icp_ref high while disabled

* Decouple icp_ref to vdd
* Without it the enable edge kicks an unloaded icp_ref above vdd through noff_icp, where nothing pulls it back.
Cicp_ref icp_ref vdd {200f*cap_scale} $ about 10 times the gate load of one pump
Cwire_tail_ref tail_ref vss {cwire}
Cwire_mirror_ref mirror_ref vss {cwire}
Cwire_drive_ref drive_ref vss {cwire}
Cwire_sense_ref sense_ref vss {cwire}

* Tap the preset ladder
Nladder_on ladder_bottom en vss vss nmos_lvt l=21n nfin=8 $ under 1 mV of offset on the taps
Rladder_top vdd high {120k*res_scale} $ six of fourteen parts, 2.5 uA
Rladder_high high middle {20k*res_scale} $ one part, vdd/14 or 50 mV
Rladder_low middle low {20k*res_scale} $ one part
Rladder_bottom low ladder_bottom {120k*res_scale} $ six parts
Cwire_high high vss {cwire}
Cwire_middle middle vss {cwire}
Cwire_low low vss {cwire}
Cwire_ladder_bottom ladder_bottom vss {cwire}

* Invert the preset selects
Nsel1_p psel1b psel1 vdd vdd pmos_rvt l=21n nfin=1 $ logic only
Nsel1_n psel1b psel1 vss vss nmos_rvt l=21n nfin=1 $ logic only
Nsel0_p psel0b psel0 vdd vdd pmos_rvt l=21n nfin=1 $ logic only
Nsel0_n psel0b psel0 vss vss nmos_rvt l=21n nfin=1 $ logic only
Cwire_psel1b psel1b vss {cwire}
Cwire_psel0b psel0b vss {cwire}

* Select by psel1 for psel0 high
Nmux_a0_n high psel1b choice_a vss nmos_lvt l=21n nfin=1 $ gate-only load, 1 fin
Nmux_a0_p high psel1 choice_a vdd pmos_lvt l=21n nfin=1 $ gate-only load, 1 fin
Nmux_a1_n middle psel1 choice_a vss nmos_lvt l=21n nfin=1 $ gate-only load, 1 fin
Nmux_a1_p middle psel1b choice_a vdd pmos_lvt l=21n nfin=1 $ gate-only load, 1 fin
Cwire_choice_a choice_a vss {cwire}

* Select by psel1 for psel0 low
Nmux_b0_n middle psel1b choice_b vss nmos_lvt l=21n nfin=1 $ gate-only load, 1 fin
Nmux_b0_p middle psel1 choice_b vdd pmos_lvt l=21n nfin=1 $ gate-only load, 1 fin
Nmux_b1_n low psel1 choice_b vss nmos_lvt l=21n nfin=1 $ gate-only load, 1 fin
Nmux_b1_p low psel1b choice_b vdd pmos_lvt l=21n nfin=1 $ gate-only load, 1 fin
Cwire_choice_b choice_b vss {cwire}

* Select by psel0
Nmux_c0_n choice_a psel0 target vss nmos_lvt l=21n nfin=1 $ gate-only load, 1 fin
Nmux_c0_p choice_a psel0b target vdd pmos_lvt l=21n nfin=1 $ gate-only load, 1 fin
Nmux_c1_n choice_b psel0b target vss nmos_lvt l=21n nfin=1 $ gate-only load, 1 fin
Nmux_c1_p choice_b psel0 target vdd pmos_lvt l=21n nfin=1 $ gate-only load, 1 fin
Cwire_target target vss {cwire}

* Buffer the preset voltage
Ntail_buf tail_buf ncore vss vss nmos_lvt l=42n nfin=96 $ 96 fins at core_n1's density, 60 uA tail
Nin_buf_a side_a vpreset tail_buf vss nmos_slvt l=21n nfin=48 $ 0.6 uA/fin, gm/ID 30 (gmid.csv, nmos_slvt tt 21 nm)
Nin_buf_b side_b target tail_buf vss nmos_slvt l=21n nfin=48 $ matches in_buf_a
Nload_buf_a side_a side_a vdd vdd pmos_lvt l=42n nfin=12 $ 2.5 uA/fin diode
Nload_buf_b side_b side_b vdd vdd pmos_lvt l=42n nfin=12 $ matches load_buf_a
Nturn_buf_p turn_buf side_a vdd vdd pmos_lvt l=42n nfin=12 $ copies side_a
Nturn_buf_n turn_buf turn_buf vss vss nmos_lvt l=42n nfin=12 $ 2.5 uA/fin diode
Nout_buf_p vpreset side_b vdd vdd pmos_lvt l=42n nfin=12 m=12 $ 12 times side_b, up to 720 uA to slew the filter
Nout_buf_n vpreset turn_buf vss vss nmos_lvt l=42n nfin=12 m=12 $ 12 times turn_buf
Cload_buf vpreset vss {2p*cap_scale} $ keeps the output pole below the mirror poles with the switch open
Noff_buf vpreset enb vss vss nmos_rvt l=21n nfin=1 $ pull vpreset low while disabled
Cwire_tail_buf tail_buf vss {cwire}
Cwire_side_a side_a vss {cwire}
Cwire_side_b side_b vss {cwire}
Cwire_turn_buf turn_buf vss {cwire}

* Add the wire loads of the degeneration nodes
Cwire_core_p1_source core_p1_source vss {cwire}
Cwire_core_p2_source core_p2_source vss {cwire}
Cwire_nbias_p_source nbias_p_source vss {cwire}
Cwire_nbias_source nbias_source vss {cwire}
Cwire_tail_ref_source tail_ref_source vss {cwire}
.ends bias
