* Current-steering charge pump
.subckt pump up upb dn dnb vcp icp5 icp4 icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0 icp_ref vdd vss

* Invert the code bits
Ninv_icp0_p icp0b icp0 vdd vdd pmos_rvt l=21n nfin=1 $ static logic, 1 fin
Ninv_icp0_n icp0b icp0 vss vss nmos_rvt l=21n nfin=1 $ static logic, 1 fin
Ninv_icp1_p icp1b icp1 vdd vdd pmos_rvt l=21n nfin=1 $ static logic, 1 fin
Ninv_icp1_n icp1b icp1 vss vss nmos_rvt l=21n nfin=1 $ static logic, 1 fin
Ninv_icp2_p icp2b icp2 vdd vdd pmos_rvt l=21n nfin=1 $ static logic, 1 fin
Ninv_icp2_n icp2b icp2 vss vss nmos_rvt l=21n nfin=1 $ static logic, 1 fin
Ninv_icp3_p icp3b icp3 vdd vdd pmos_rvt l=21n nfin=1 $ static logic, 1 fin
Ninv_icp3_n icp3b icp3 vss vss nmos_rvt l=21n nfin=1 $ static logic, 1 fin
Ninv_icp4_p icp4b icp4 vdd vdd pmos_rvt l=21n nfin=1 $ static logic, 1 fin
Ninv_icp4_n icp4b icp4 vss vss nmos_rvt l=21n nfin=1 $ static logic, 1 fin
Ninv_icp5_p icp5b icp5 vdd vdd pmos_rvt l=21n nfin=1 $ static logic, 1 fin
Ninv_icp5_n icp5b icp5 vss vss nmos_rvt l=21n nfin=1 $ static logic, 1 fin
Ninv_trim0_p trim0b trim0 vdd vdd pmos_rvt l=21n nfin=1 $ static logic, 1 fin
Ninv_trim0_n trim0b trim0 vss vss nmos_rvt l=21n nfin=1 $ static logic, 1 fin
Ninv_trim1_p trim1b trim1 vdd vdd pmos_rvt l=21n nfin=1 $ static logic, 1 fin
Ninv_trim1_n trim1b trim1 vss vss nmos_rvt l=21n nfin=1 $ static logic, 1 fin
Ninv_trim2_p trim2b trim2 vdd vdd pmos_rvt l=21n nfin=1 $ static logic, 1 fin
Ninv_trim2_n trim2b trim2 vss vss nmos_rvt l=21n nfin=1 $ static logic, 1 fin
Ninv_trim3_p trim3b trim3 vdd vdd pmos_rvt l=21n nfin=1 $ static logic, 1 fin
Ninv_trim3_n trim3b trim3 vss vss nmos_rvt l=21n nfin=1 $ static logic, 1 fin
Ninv_trim4_p trim4b trim4 vdd vdd pmos_rvt l=21n nfin=1 $ static logic, 1 fin
Ninv_trim4_n trim4b trim4 vss vss nmos_rvt l=21n nfin=1 $ static logic, 1 fin
Cwire_icp0b icp0b vss {cwire}
Cwire_icp1b icp1b vss {cwire}
Cwire_icp2b icp2b vss {cwire}
Cwire_icp3b icp3b vss {cwire}
Cwire_icp4b icp4b vss {cwire}
Cwire_icp5b icp5b vss {cwire}
Cwire_trim0b trim0b vss {cwire}
Cwire_trim1b trim1b vss {cwire}
Cwire_trim2b trim2b vss {cwire}
Cwire_trim3b trim3b vss {cwire}
Cwire_trim4b trim4b vss {cwire}

* Bias the cascodes
Nncas_p ncas icp_ref vdd vdd pmos_rvt l=42n nfin=1 $ half of icp_ref, 2 uA
Nncas ncas ncas vss vss nmos_lvt l=42n nfin=4 $ 0.5 uA/fin, 0.255 V (gmid.csv, nmos_lvt tt 42 nm), leaves about 85 mV under the cascode
Npcas_n pcas mid vss vss nmos_lvt l=42n nfin=4 $ 2 uA from the middle mirror
Npcas pcas pcas vdd vdd pmos_lvt l=42n nfin=4 $ 0.5 uA/fin, 0.265 V (gmid.csv, pmos_lvt tt 42 nm)
Cncas ncas vss {200f*cap_scale} $ absorbs the steering gate charge, under 2 mV a switch
Cpcas pcas vdd {200f*cap_scale} $ absorbs the steering gate charge, under 2 mV a switch

* Set the middle mirror from icp_ref
Nmid_p mid icp_ref vdd vdd pmos_rvt l=42n nfin=2 $ copies icp_ref, 4 uA
Nmid_cas mid ncas mid_x vss nmos_slvt l=42n nfin=32 $ 0.25 uA/fin, 0.17 V (gmid.csv, nmos_slvt tt 42 nm), like the steering
Nmid_on mid_s vdd vss vss nmos_lvt l=21n nfin=1 m=8 $ copies the code switches
Nmid mid_x mid mid_s vss nmos_lvt l=42n nfin=1 m=8 $ 8 down units at 85 mV, 0.5 uA/fin (gmid.csv, nmos_lvt tt 42 nm)
Nmid_copy_cas upbias ncas copy_x vss nmos_slvt l=42n nfin=32 $ matches mid_cas
Nmid_copy_on copy_s vdd vss vss nmos_lvt l=21n nfin=1 m=8 $ copies the code switches
Nmid_copy copy_x mid copy_s vss nmos_lvt l=42n nfin=1 m=8 $ matches mid

* Set the up unit current
Nup_master_on master_s vss vdd vdd pmos_lvt l=21n nfin=1 m=8 $ copies the code switches
Nup_master master_y upbias master_s vdd pmos_lvt l=42n nfin=1 m=8 $ 8 units of 0.5 uA, gm/ID 23 (gmid.csv, pmos_lvt tt 42 nm)
Nup_master_cas upbias pcas master_y vdd pmos_slvt l=42n nfin=32 $ copies the steering cascode density

* Switch the up units by code
Nup_on0 up_s0 icp0b vdd vdd pmos_lvt l=21n nfin=1 m=1 $ one fin a unit, mV drop
Nup_unit0 up_y upbias up_s0 vdd pmos_lvt l=42n nfin=1 m=1 $ 1 unit of 0.5 uA
Nup_on1 up_s1 icp1b vdd vdd pmos_lvt l=21n nfin=1 m=2 $ one fin a unit, mV drop
Nup_unit1 up_y upbias up_s1 vdd pmos_lvt l=42n nfin=1 m=2 $ 2 units of 0.5 uA
Nup_on2 up_s2 icp2b vdd vdd pmos_lvt l=21n nfin=1 m=4 $ one fin a unit, mV drop
Nup_unit2 up_y upbias up_s2 vdd pmos_lvt l=42n nfin=1 m=4 $ 4 units of 0.5 uA
Nup_on3 up_s3 icp3b vdd vdd pmos_lvt l=21n nfin=1 m=8 $ one fin a unit, mV drop
Nup_unit3 up_y upbias up_s3 vdd pmos_lvt l=42n nfin=1 m=8 $ 8 units of 0.5 uA
Nup_on4 up_s4 icp4b vdd vdd pmos_lvt l=21n nfin=1 m=16 $ one fin a unit, mV drop
Nup_unit4 up_y upbias up_s4 vdd pmos_lvt l=42n nfin=1 m=16 $ 16 units of 0.5 uA
Nup_on5 up_s5 icp5b vdd vdd pmos_lvt l=21n nfin=1 m=32 $ one fin a unit, mV drop
Nup_unit5 up_y upbias up_s5 vdd pmos_lvt l=42n nfin=1 m=32 $ 32 units of 0.5 uA

* Steer the up current
Nup_gate_p up_gate up vdd vdd pmos_rvt l=21n nfin=1 $ off level vdd
Nup_gate_n up_gate up pcas vss nmos_slvt l=21n nfin=8 $ on level pcas, only 0.27 V of drive, 8 fins for 20 ps
Nupb_gate_p upb_gate upb vdd vdd pmos_rvt l=21n nfin=1 $ off level vdd
Nupb_gate_n upb_gate upb pcas vss nmos_slvt l=21n nfin=8 $ on level pcas, matches up_gate_n
Nup_steer vcp up_gate up_y vdd pmos_slvt l=42n nfin=128 $ 0.25 uA/fin at code 32, 0.175 V (gmid.csv, pmos_slvt tt 42 nm), 42 nm doubles the cascode gain
Nup_dummy dummy upb_gate up_y vdd pmos_slvt l=42n nfin=128 $ matches up_steer

* Steer the down current
Ndn_gate_p dn_gate dnb ncas vdd pmos_slvt l=21n nfin=14 $ on level ncas, only 0.26 V of drive, 14 fins turn the steer on near the up side's time at every corner
Ndn_gate_n dn_gate dnb vss vss nmos_rvt l=21n nfin=1 $ off level vss
Ndnb_gate_p dnb_gate dn ncas vdd pmos_slvt l=21n nfin=14 $ on level ncas, matches dn_gate_p
Ndnb_gate_n dnb_gate dn vss vss nmos_rvt l=21n nfin=1 $ off level vss
Ndn_steer vcp dn_gate dn_x vss nmos_slvt l=42n nfin=128 $ 0.25 uA/fin at code 32, 0.17 V (gmid.csv, nmos_slvt tt 42 nm), 42 nm doubles the cascode gain
Ndn_dummy dummy dnb_gate dn_x vss nmos_slvt l=42n nfin=128 $ matches dn_steer

* Switch the down units by code
Ndn_on0 dn_s0 icp0 vss vss nmos_lvt l=21n nfin=1 m=1 $ one fin a unit, mV drop
Ndn_unit0 dn_x dnbias dn_s0 vss nmos_lvt l=42n nfin=1 m=1 $ 1 unit of 0.5 uA
Ndn_on1 dn_s1 icp1 vss vss nmos_lvt l=21n nfin=1 m=2 $ one fin a unit, mV drop
Ndn_unit1 dn_x dnbias dn_s1 vss nmos_lvt l=42n nfin=1 m=2 $ 2 units of 0.5 uA
Ndn_on2 dn_s2 icp2 vss vss nmos_lvt l=21n nfin=1 m=4 $ one fin a unit, mV drop
Ndn_unit2 dn_x dnbias dn_s2 vss nmos_lvt l=42n nfin=1 m=4 $ 4 units of 0.5 uA
Ndn_on3 dn_s3 icp3 vss vss nmos_lvt l=21n nfin=1 m=8 $ one fin a unit, mV drop
Ndn_unit3 dn_x dnbias dn_s3 vss nmos_lvt l=42n nfin=1 m=8 $ 8 units of 0.5 uA
Ndn_on4 dn_s4 icp4 vss vss nmos_lvt l=21n nfin=1 m=16 $ one fin a unit, mV drop
Ndn_unit4 dn_x dnbias dn_s4 vss nmos_lvt l=42n nfin=1 m=16 $ 16 units of 0.5 uA
Ndn_on5 dn_s5 icp5 vss vss nmos_lvt l=21n nfin=1 m=32 $ one fin a unit, mV drop
Ndn_unit5 dn_x dnbias dn_s5 vss nmos_lvt l=42n nfin=1 m=32 $ 32 units of 0.5 uA

* Set the down unit current
Ndn_fixed dnbias icp_ref vdd vdd pmos_rvt l=42n nfin=2 $ copies icp_ref, 4 uA
Ndn_master_cas dnbias ncas dnmaster_x vss nmos_slvt l=42n nfin=32 $ matches mid_cas
Ndn_master dnmaster_x dnbias dnmaster_s vss nmos_lvt l=42n nfin=1 m=8 $ 8 down units at the unit drain level, the balance loop trims it
Ndn_master_on dnmaster_s vdd vss vss nmos_lvt l=21n nfin=1 m=8 $ copies the code switches

* Replicate one up and one down unit
Nrep_up_on rep_up_s vss vdd vdd pmos_lvt l=21n nfin=1 $ copies the code switch
Nrep_up rep_up_y upbias rep_up_s vdd pmos_lvt l=42n nfin=1 $ one up unit
Nrep_up_cas replica pcas rep_up_y vdd pmos_slvt l=42n nfin=4 $ steering density, 0.125 uA/fin
Nrep_dn_cas replica ncas rep_dn_x vss nmos_slvt l=42n nfin=4 $ steering density, 0.125 uA/fin
Nrep_dn rep_dn_x dnbias rep_dn_s vss nmos_lvt l=42n nfin=1 $ one down unit
Nrep_dn_on rep_dn_s vdd vss vss nmos_lvt l=21n nfin=1 $ copies the code switch

* Trim the down current until the replica sits at vcp
* A pmos-pair half and a folded nmos-pair half share dnbias, so the half whose pair has headroom at this vcp does the work.
Nbal_ptail_top bal_pstack icp_ref vdd vdd pmos_rvt l=42n nfin=1 $ two in series give about 1 uA
Nbal_ptail bal_ptail icp_ref bal_pstack vdd pmos_rvt l=42n nfin=1 $ stacked with bal_ptail_top
Nbal_pa bal_pmirror replica bal_ptail vdd pmos_slvt l=42n nfin=2 $ 0.25 uA/fin, 0.175 V (gmid.csv, pmos_slvt tt 42 nm)
Nbal_pb dnbias vcp bal_ptail vdd pmos_slvt l=42n nfin=2 $ matches bal_pa
Nbal_pload_a bal_pmirror bal_pmirror vss vss nmos_lvt l=42n nfin=1 $ 0.5 uA/fin diode
Nbal_pload_b dnbias bal_pmirror vss vss nmos_lvt l=42n nfin=1 $ matches bal_pload_a
Nbal_ntail bal_ntail mid vss vss nmos_lvt l=42n nfin=2 $ 1 uA from the middle mirror
Nbal_na bal_nleft replica bal_ntail vss nmos_slvt l=42n nfin=2 $ 0.25 uA/fin, 0.15 V (gmid.csv, nmos_slvt tt 42 nm)
Nbal_nb bal_nright vcp bal_ntail vss nmos_slvt l=42n nfin=2 $ matches bal_na
Nbal_nload_a bal_nleft bal_nleft vdd vdd pmos_lvt l=42n nfin=1 $ 0.5 uA/fin diode
Nbal_nload_b bal_nright bal_nright vdd vdd pmos_lvt l=42n nfin=1 $ matches bal_nload_a
Nbal_nout_a dnbias bal_nleft vdd vdd pmos_lvt l=42n nfin=1 $ sources the replica side into dnbias
Nbal_nout_b bal_nfold bal_nright vdd vdd pmos_lvt l=42n nfin=1 $ folds the vcp side down
Nbal_nfold bal_nfold bal_nfold vss vss nmos_lvt l=42n nfin=1 $ 0.5 uA/fin diode
Nbal_nsink dnbias bal_nfold vss vss nmos_lvt l=42n nfin=1 $ sinks the vcp side from dnbias

* Follow vcp on the dummy with two 5T amplifiers
* Both halves share the dummy, so each one drives it where its pair has headroom and floats where it starves.
Nfollow_ptail follow_ptail icp_ref vdd vdd pmos_rvt l=42n nfin=1 $ half of icp_ref, 2 uA
Nfollow_pa follow_pmirror vcp follow_ptail vdd pmos_slvt l=42n nfin=4 $ 0.25 uA/fin, 0.175 V (gmid.csv, pmos_slvt tt 42 nm), works for vcp low
Nfollow_pb dummy dummy follow_ptail vdd pmos_slvt l=42n nfin=4 $ matches follow_pa
Nfollow_pload_a follow_pmirror follow_pmirror vss vss nmos_lvt l=42n nfin=2 $ 0.5 uA/fin diode
Nfollow_pload_b dummy follow_pmirror vss vss nmos_lvt l=42n nfin=2 $ matches follow_pload_a
Nfollow_ntail follow_ntail mid vss vss nmos_lvt l=42n nfin=4 $ 2 uA from the middle mirror
Nfollow_na follow_nmirror vcp follow_ntail vss nmos_slvt l=42n nfin=4 $ 0.25 uA/fin, 0.15 V (gmid.csv, nmos_slvt tt 42 nm), works for vcp high
Nfollow_nb dummy dummy follow_ntail vss nmos_slvt l=42n nfin=4 $ matches follow_na
Nfollow_nload_a follow_nmirror follow_nmirror vdd vdd pmos_lvt l=42n nfin=2 $ 0.5 uA/fin diode
Nfollow_nload_b dummy follow_nmirror vdd vdd pmos_lvt l=42n nfin=2 $ matches follow_nload_a
Cdummy dummy vss {2p*cap_scale} $ a lone 2 ns pulse moves the dummy by 16 mV

* Make the trim bleed bias
Ntrim_source trim_source_y upbias vdd vdd pmos_lvt l=42n nfin=2 $ two up units, 1 uA
Ntrim_source_cas trim_n pcas trim_source_y vdd pmos_slvt l=42n nfin=8 $ holds the unit drain level, 0.25 uA/fin
Ntrim_sink trim_n trim_n vss vss nmos_lvt l=42n nfin=29 $ 40 nA/fin, deep weak inversion, sized from the simulated 1.1 uA
Ntrim_turn trim_p trim_n vss vss nmos_lvt l=42n nfin=27 $ two fins short to offset its higher drain level
Ntrim_mirror trim_p trim_p vdd vdd pmos_lvt l=42n nfin=29 $ 40 nA/fin, deep weak inversion

* Sink the bleed for negative codes
Nsink_unit0 sink_d0 trim_n vss vss nmos_lvt l=42n nfin=1 m=1 $ 1 steps of 40 nA, weak inversion
Nsink_on0 sink_sum trim0 sink_d0 vss nmos_rvt l=21n nfin=1 $ passes nA only, rvt like the source side
Nsink_unit1 sink_d1 trim_n vss vss nmos_lvt l=42n nfin=1 m=2 $ 2 steps of 40 nA, weak inversion
Nsink_on1 sink_sum trim1 sink_d1 vss nmos_rvt l=21n nfin=1 $ passes nA only, rvt like the source side
Nsink_unit2 sink_d2 trim_n vss vss nmos_lvt l=42n nfin=1 m=4 $ 4 steps of 40 nA, weak inversion
Nsink_on2 sink_sum trim2 sink_d2 vss nmos_rvt l=21n nfin=1 $ passes nA only, rvt like the source side
Nsink_unit3 sink_d3 trim_n vss vss nmos_lvt l=42n nfin=1 m=8 $ 8 steps of 40 nA, weak inversion
Nsink_on3 sink_sum trim3 sink_d3 vss nmos_rvt l=21n nfin=1 $ passes nA only, rvt like the source side
Nsink_sign vcp trim4b sink_sum vss nmos_lvt l=21n nfin=1 $ on for trim4 low

* Source the bleed for positive codes
Nsource_unit0 source_d0 trim_p vdd vdd pmos_lvt l=42n nfin=1 m=1 $ 1 steps of 40 nA, weak inversion
Nsource_on0 source_sum trim0b source_d0 vdd pmos_rvt l=21n nfin=1 $ passes nA only, rvt since off lvt switches leaked about 20 nA at ss
Nsource_unit1 source_d1 trim_p vdd vdd pmos_lvt l=42n nfin=1 m=2 $ 2 steps of 40 nA, weak inversion
Nsource_on1 source_sum trim1b source_d1 vdd pmos_rvt l=21n nfin=1 $ passes nA only, rvt since off lvt switches leaked about 20 nA at ss
Nsource_unit2 source_d2 trim_p vdd vdd pmos_lvt l=42n nfin=1 m=4 $ 4 steps of 40 nA, weak inversion
Nsource_on2 source_sum trim2b source_d2 vdd pmos_rvt l=21n nfin=1 $ passes nA only, rvt since off lvt switches leaked about 20 nA at ss
Nsource_unit3 source_d3 trim_p vdd vdd pmos_lvt l=42n nfin=1 m=8 $ 8 steps of 40 nA, weak inversion
Nsource_on3 source_sum trim3b source_d3 vdd pmos_rvt l=21n nfin=1 $ passes nA only, rvt since off lvt switches leaked about 20 nA at ss
Nsource_sign vcp trim4b source_sum vdd pmos_lvt l=21n nfin=1 $ on for trim4 high

* Load the local nets
Cwire_ncas ncas vss {cwire}
Cwire_dummy dummy vss {cwire}
Cwire_pcas pcas vss {cwire}
Cwire_mid mid vss {cwire}
Cwire_mid_x mid_x vss {cwire}
Cwire_dnbias dnbias vss {cwire}
Cwire_dnmaster_x dnmaster_x vss {cwire}
Cwire_dnmaster_s dnmaster_s vss {cwire}
Cwire_rep_up_s rep_up_s vss {cwire}
Cwire_rep_up_y rep_up_y vss {cwire}
Cwire_replica replica vss {cwire}
Cwire_rep_dn_x rep_dn_x vss {cwire}
Cwire_rep_dn_s rep_dn_s vss {cwire}
Cwire_bal_pstack bal_pstack vss {cwire}
Cwire_bal_ptail bal_ptail vss {cwire}
Cwire_bal_pmirror bal_pmirror vss {cwire}
Cwire_bal_ntail bal_ntail vss {cwire}
Cwire_bal_nleft bal_nleft vss {cwire}
Cwire_bal_nright bal_nright vss {cwire}
Cwire_bal_nfold bal_nfold vss {cwire}
Cwire_mid_s mid_s vss {cwire}
Cwire_copy_s copy_s vss {cwire}
Cwire_follow_ptail follow_ptail vss {cwire}
Cwire_follow_pmirror follow_pmirror vss {cwire}
Cwire_follow_ntail follow_ntail vss {cwire}
Cwire_follow_nmirror follow_nmirror vss {cwire}
Cwire_upbias upbias vss {cwire}
Cwire_copy_x copy_x vss {cwire}
Cwire_master_s master_s vss {cwire}
Cwire_master_y master_y vss {cwire}
Cwire_up_y up_y vss {cwire}
Cwire_up_gate up_gate vss {cwire}
Cwire_upb_gate upb_gate vss {cwire}
Cwire_dn_gate dn_gate vss {cwire}
Cwire_dnb_gate dnb_gate vss {cwire}
Cwire_dn_x dn_x vss {cwire}
Cwire_trim_n trim_n vss {cwire}
Cwire_trim_source_y trim_source_y vss {cwire}
Cwire_trim_p trim_p vss {cwire}
Cwire_sink_sum sink_sum vss {cwire}
Cwire_source_sum source_sum vss {cwire}
Cwire_up_s0 up_s0 vss {cwire}
Cwire_up_s1 up_s1 vss {cwire}
Cwire_up_s2 up_s2 vss {cwire}
Cwire_up_s3 up_s3 vss {cwire}
Cwire_up_s4 up_s4 vss {cwire}
Cwire_up_s5 up_s5 vss {cwire}
Cwire_dn_s0 dn_s0 vss {cwire}
Cwire_dn_s1 dn_s1 vss {cwire}
Cwire_dn_s2 dn_s2 vss {cwire}
Cwire_dn_s3 dn_s3 vss {cwire}
Cwire_dn_s4 dn_s4 vss {cwire}
Cwire_dn_s5 dn_s5 vss {cwire}
Cwire_sink_d0 sink_d0 vss {cwire}
Cwire_sink_d1 sink_d1 vss {cwire}
Cwire_sink_d2 sink_d2 vss {cwire}
Cwire_sink_d3 sink_d3 vss {cwire}
Cwire_source_d0 source_d0 vss {cwire}
Cwire_source_d1 source_d1 vss {cwire}
Cwire_source_d2 source_d2 vss {cwire}
Cwire_source_d3 source_d3 vss {cwire}
.ends pump
