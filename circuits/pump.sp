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

* Mirror icp_ref into the bias branches
* Every copy of icp_ref is one-fin copies at 15.6 nA a fin with 0.1 V across its source resistor, like the
* reference's own diode, so that a ratio of copies and of resistors sets each current.
Nmid_feed mid icp_ref mid_feed_source vdd pmos_lvt l=42n nfin=1 m=256 $ 4 uA
Rmid_feed vdd mid_feed_source {25k*res_scale} $ 0.1 V, as the reference's diode
Nmid mid mid mid_source vss nmos_lvt l=42n nfin=1 m=1024 $ 15.6 nA/fin, gm/ID 37 (gmid.csv, nmos_lvt tt 42 nm), 0.1 V below it
Rmid mid_source vss {25k*res_scale} $ 0.1 V, so the nmos copies of mid follow the same rule
Nncas_feed ncas icp_ref ncas_feed_source vdd pmos_lvt l=42n nfin=1 m=128 $ 2 uA
Rncas_feed vdd ncas_feed_source {50k*res_scale} $ 0.1 V
Nncas ncas ncas ncas_source vss nmos_slvt l=42n nfin=1 m=16 $ 0.125 uA/fin like the steering, 0.17 V (gmid.csv, nmos_slvt tt 42 nm)
Rncas ncas_source vss {115k*res_scale} $ 0.23 V: the unit's 0.1 V, 0.125 V of drain and the switch
Npcas_feed pcas mid pcas_feed_source vss nmos_lvt l=42n nfin=1 m=128 $ 2 uA from mid
Rpcas_feed pcas_feed_source vss {50k*res_scale} $ 0.1 V
Npcas pcas pcas pcas_source vdd pmos_slvt l=42n nfin=1 m=16 $ 0.125 uA/fin like the steering, 0.17 V (gmid.csv, pmos_slvt tt 42 nm)
Rpcas vdd pcas_source {115k*res_scale} $ 0.23 V, as rncas
Cncas ncas vss {200f*cap_scale} $ absorbs the steering gate charge, under 2 mV a switch
Cpcas pcas vdd {200f*cap_scale} $ absorbs the steering gate charge, under 2 mV a switch

* Switch the up units by code
* A unit is 64 one-fin copies of icp_ref's device with 0.1 V of degeneration, 1 uA. The switch sits at the drain,
* so its drop does not move the unit's current.
Nup_unit0 up_d0 icp_ref up_s0 vdd pmos_lvt l=42n nfin=1 m=64 $ 1 unit, 15.6 nA/fin, gm/ID 37 (gmid.csv, pmos_lvt tt 42 nm)
Rup0 vdd up_s0 {100k*res_scale} $ 0.1 V takes the unit's gm/ID from 37 to 7.9
Nup_on0 up_y icp0b up_d0 vdd pmos_lvt l=21n nfin=1 m=1 $ 1 uA a fin, a few mV
Nup_unit1 up_d1 icp_ref up_s1 vdd pmos_lvt l=42n nfin=1 m=128 $ 2 units
Rup1 vdd up_s1 {50k*res_scale} $ 0.1 V
Nup_on1 up_y icp1b up_d1 vdd pmos_lvt l=21n nfin=1 m=2 $ 1 uA a fin
Nup_unit2 up_d2 icp_ref up_s2 vdd pmos_lvt l=42n nfin=1 m=256 $ 4 units
Rup2 vdd up_s2 {25k*res_scale} $ 0.1 V
Nup_on2 up_y icp2b up_d2 vdd pmos_lvt l=21n nfin=1 m=4 $ 1 uA a fin
Nup_unit3 up_d3 icp_ref up_s3 vdd pmos_lvt l=42n nfin=1 m=512 $ 8 units
Rup3 vdd up_s3 {12.5k*res_scale} $ 0.1 V
Nup_on3 up_y icp3b up_d3 vdd pmos_lvt l=21n nfin=1 m=8 $ 1 uA a fin
Nup_unit4 up_d4 icp_ref up_s4 vdd pmos_lvt l=42n nfin=1 m=1024 $ 16 units
Rup4 vdd up_s4 {6.25k*res_scale} $ 0.1 V
Nup_on4 up_y icp4b up_d4 vdd pmos_lvt l=21n nfin=1 m=16 $ 1 uA a fin
Nup_unit5 up_d5 icp_ref up_s5 vdd pmos_lvt l=42n nfin=1 m=2048 $ 32 units
Rup5 vdd up_s5 {3.125k*res_scale} $ 0.1 V
Nup_on5 up_y icp5b up_d5 vdd pmos_lvt l=21n nfin=1 m=32 $ 1 uA a fin

* Steer the up current
Nup_gate_p up_gate up vdd vdd pmos_rvt l=21n nfin=1 $ off level vdd
Nup_gate_n up_gate up pcas vss nmos_slvt l=21n nfin=16 $ on level pcas, 16 fins: with 8 a 30 ps up pulse gave a third of a down pulse's charge at ss
Nupb_gate_p upb_gate upb vdd vdd pmos_rvt l=21n nfin=1 $ off level vdd
Nupb_gate_n upb_gate upb pcas vss nmos_slvt l=21n nfin=16 $ on level pcas, matches up_gate_n
Nup_steer vcp up_gate up_y vdd pmos_slvt l=42n nfin=1 m=128 $ 0.16 uA/fin at code 21, 0.18 V (gmid.csv, pmos_slvt tt 42 nm), 42 nm doubles the cascode gain
Nup_dummy dummy upb_gate up_y vdd pmos_slvt l=42n nfin=1 m=128 $ matches up_steer

* Steer the down current
Ndn_gate_p dn_gate dnb ncas vdd pmos_slvt l=21n nfin=14 $ on level ncas, 14 fins turn the steer on near the up side's time at every corner
Ndn_gate_n dn_gate dnb vss vss nmos_rvt l=21n nfin=1 $ off level vss
Ndnb_gate_p dnb_gate dn ncas vdd pmos_slvt l=21n nfin=14 $ on level ncas, matches dn_gate_p
Ndnb_gate_n dnb_gate dn vss vss nmos_rvt l=21n nfin=1 $ off level vss
Ndn_steer vcp dn_gate dn_x vss nmos_slvt l=42n nfin=1 m=128 $ 0.16 uA/fin at code 21, 0.16 V (gmid.csv, nmos_slvt tt 42 nm), 42 nm doubles the cascode gain
Ndn_dummy dummy dnb_gate dn_x vss nmos_slvt l=42n nfin=1 m=128 $ matches dn_steer

* Switch the down units by code
* A down unit has 50 mV of degeneration, half the up unit's: at vcp = 0.15 V and ss, 0.1 V left the stack in triode
* and the balance loop held the replica 18 mV off vcp. dnbias is the loop's own node, so no copy of icp_ref follows it.
Ndn_on0 dn_x icp0 dn_d0 vss nmos_lvt l=21n nfin=1 m=1 $ 1 uA a fin, a few mV
Ndn_unit0 dn_d0 dnbias dn_s0 vss nmos_lvt l=42n nfin=1 m=64 $ 1 unit, 15.6 nA/fin, gm/ID 37 (gmid.csv, nmos_lvt tt 42 nm)
Rdn0 dn_s0 vss {50k*res_scale} $ 50 mV takes the unit's gm/ID from 37 to 13 and leaves the unit its drain at vcp = 0.15 V
Ndn_on1 dn_x icp1 dn_d1 vss nmos_lvt l=21n nfin=1 m=2 $ 1 uA a fin
Ndn_unit1 dn_d1 dnbias dn_s1 vss nmos_lvt l=42n nfin=1 m=128 $ 2 units
Rdn1 dn_s1 vss {25k*res_scale} $ 50 mV
Ndn_on2 dn_x icp2 dn_d2 vss nmos_lvt l=21n nfin=1 m=4 $ 1 uA a fin
Ndn_unit2 dn_d2 dnbias dn_s2 vss nmos_lvt l=42n nfin=1 m=256 $ 4 units
Rdn2 dn_s2 vss {12.5k*res_scale} $ 50 mV
Ndn_on3 dn_x icp3 dn_d3 vss nmos_lvt l=21n nfin=1 m=8 $ 1 uA a fin
Ndn_unit3 dn_d3 dnbias dn_s3 vss nmos_lvt l=42n nfin=1 m=512 $ 8 units
Rdn3 dn_s3 vss {6.25k*res_scale} $ 50 mV
Ndn_on4 dn_x icp4 dn_d4 vss nmos_lvt l=21n nfin=1 m=16 $ 1 uA a fin
Ndn_unit4 dn_d4 dnbias dn_s4 vss nmos_lvt l=42n nfin=1 m=1024 $ 16 units
Rdn4 dn_s4 vss {3.125k*res_scale} $ 50 mV
Ndn_on5 dn_x icp5 dn_d5 vss nmos_lvt l=21n nfin=1 m=32 $ 1 uA a fin
Ndn_unit5 dn_d5 dnbias dn_s5 vss nmos_lvt l=42n nfin=1 m=2048 $ 32 units
Rdn5 dn_s5 vss {1.5625k*res_scale} $ 50 mV

* Set the down unit current
Ndn_fixed dnbias icp_ref dn_fixed_source vdd pmos_lvt l=42n nfin=1 m=128 $ copies icp_ref, 2 uA
Rdn_fixed vdd dn_fixed_source {50k*res_scale} $ 0.1 V
Ndn_master_cas dnbias ncas dn_master_x vss nmos_slvt l=42n nfin=1 m=8 $ steering density at code 32, 0.25 uA/fin
Ndn_master_on dn_master_x vdd dn_master_d vss nmos_lvt l=21n nfin=1 m=2 $ copies the code switches
Ndn_master dn_master_d dnbias dn_master_source vss nmos_lvt l=42n nfin=1 m=128 $ 2 down units, the balance loop trims it
Rdn_master dn_master_source vss {25k*res_scale} $ 50 mV, as the down units

* Replicate two up and two down units
* The balance loop copies the replica's up-down ratio onto the whole down array, so the replica is 128 copies a
* side, two units, against the arrays' 1344 copies at code 21.
Nrep_up rep_up_d icp_ref rep_up_source vdd pmos_lvt l=42n nfin=1 m=128 $ two up units
Rrep_up vdd rep_up_source {50k*res_scale} $ 0.1 V
Nrep_up_on rep_up_y vss rep_up_d vdd pmos_lvt l=21n nfin=1 m=2 $ copies the code switches
Nrep_up_cas replica pcas rep_up_y vdd pmos_slvt l=42n nfin=1 m=8 $ steering density at code 32, 0.25 uA/fin
Nrep_dn_cas replica ncas rep_dn_x vss nmos_slvt l=42n nfin=1 m=8 $ steering density at code 32, 0.25 uA/fin
Nrep_dn_on rep_dn_x vdd rep_dn_d vss nmos_lvt l=21n nfin=1 m=2 $ copies the code switches
Nrep_dn rep_dn_d dnbias rep_dn_source vss nmos_lvt l=42n nfin=1 m=128 $ two down units
Rrep_dn rep_dn_source vss {25k*res_scale} $ 50 mV, as the down units
Creplica replica vss {0.1p*cap_scale} $ dominant pole of the balance loop, which with two units on dnbias rang against dnbias without it; 0.5 pF left it 25% off after the 0.18 V step of pump_block at ss

* Trim the down current until the replica sits at vcp
* A pmos-pair half and a folded nmos-pair half share dnbias, so the half whose pair has headroom at this vcp does the work.
Nbal_ptail bal_ptail icp_ref bal_ptail_source vdd pmos_lvt l=42n nfin=1 m=256 $ 4 uA, twice dnbias's own 2 uA, so the loop can move it far where the units leave saturation
Rbal_ptail vdd bal_ptail_source {25k*res_scale} $ 0.1 V
Nbal_pa bal_pmirror replica bal_ptail vdd pmos_slvt l=42n nfin=1 m=64 $ 31 nA/fin, gm/ID 35 (gmid.csv, pmos_slvt tt 42 nm), 64 copies: one draw of 20 mV left the replica 27 mV off vcp
Nbal_pb dnbias vcp bal_ptail vdd pmos_slvt l=42n nfin=1 m=64 $ matches bal_pa
Nbal_pload_a bal_pmirror bal_pmirror vss vss nmos_lvt l=42n nfin=1 m=64 $ 31 nA/fin diode, 64 copies
Nbal_pload_b dnbias bal_pmirror vss vss nmos_lvt l=42n nfin=1 m=64 $ matches bal_pload_a
Nbal_ntail bal_ntail mid bal_ntail_source vss nmos_lvt l=42n nfin=1 m=256 $ 4 uA from mid, as bal_ptail
Rbal_ntail bal_ntail_source vss {25k*res_scale} $ 0.1 V
Nbal_na bal_nleft replica bal_ntail vss nmos_slvt l=42n nfin=1 m=64 $ 31 nA/fin, gm/ID 36 (gmid.csv, nmos_slvt tt 42 nm), 64 copies
Nbal_nb bal_nright vcp bal_ntail vss nmos_slvt l=42n nfin=1 m=64 $ matches bal_na
Nbal_nload_a bal_nleft bal_nleft vdd vdd pmos_lvt l=42n nfin=1 m=64 $ 31 nA/fin diode, 64 copies
Nbal_nload_b bal_nright bal_nright vdd vdd pmos_lvt l=42n nfin=1 m=64 $ matches bal_nload_a
Nbal_nout_a dnbias bal_nleft vdd vdd pmos_lvt l=42n nfin=1 m=64 $ sources the replica side into dnbias
Nbal_nout_b bal_nfold_top bal_nright vdd vdd pmos_lvt l=42n nfin=1 m=64 $ folds the vcp side down
Rbal_nfold bal_nfold_top bal_nfold {40k*res_scale} $ 80 mV lifts nout_b's drain to the dnbias level that nout_a sees, which took 10 mV off the loop's offset at ss
Nbal_nfold bal_nfold bal_nfold vss vss nmos_lvt l=42n nfin=1 m=64 $ 31 nA/fin diode, 64 copies
Nbal_nsink dnbias bal_nfold vss vss nmos_lvt l=42n nfin=1 m=64 $ sinks the vcp side from dnbias

* Follow vcp on the dummy with two 5T amplifiers
* Both halves share the dummy, so each one drives it where its pair has headroom and floats where it starves.
Nfollow_ptail follow_ptail icp_ref follow_ptail_source vdd pmos_lvt l=42n nfin=1 m=128 $ 2 uA
Rfollow_ptail vdd follow_ptail_source {50k*res_scale} $ 0.1 V
Nfollow_pa follow_pmirror vcp follow_ptail vdd pmos_slvt l=42n nfin=1 m=32 $ 31 nA/fin, gm/ID 35 (gmid.csv, pmos_slvt tt 42 nm), works for vcp low, 32 copies
Nfollow_pb dummy dummy follow_ptail vdd pmos_slvt l=42n nfin=1 m=32 $ matches follow_pa
Nfollow_pload_a follow_pmirror follow_pmirror vss vss nmos_lvt l=42n nfin=1 m=32 $ 31 nA/fin diode, 32 copies
Nfollow_pload_b dummy follow_pmirror vss vss nmos_lvt l=42n nfin=1 m=32 $ matches follow_pload_a
Nfollow_ntail follow_ntail mid follow_ntail_source vss nmos_lvt l=42n nfin=1 m=128 $ 2 uA from mid
Rfollow_ntail follow_ntail_source vss {50k*res_scale} $ 0.1 V
Nfollow_na follow_nmirror vcp follow_ntail vss nmos_slvt l=42n nfin=1 m=32 $ 31 nA/fin, gm/ID 36 (gmid.csv, nmos_slvt tt 42 nm), works for vcp high, 32 copies
Nfollow_nb dummy dummy follow_ntail vss nmos_slvt l=42n nfin=1 m=32 $ matches follow_na
Nfollow_nload_a follow_nmirror follow_nmirror vdd vdd pmos_lvt l=42n nfin=1 m=32 $ 31 nA/fin diode, 32 copies
Nfollow_nload_b dummy follow_nmirror vdd vdd pmos_lvt l=42n nfin=1 m=32 $ matches follow_nload_a
Cdummy dummy vss {2p*cap_scale} $ a lone 2 ns pulse moves the dummy by 16 mV

* Bias the trim cells
* The cells run at 7.8 nA a fin with 0.1 V across their source resistors, so that 128 copies a step hold a
* step within 1.4% (sigma). Cascodes hold trim_n and trim_turn at one drain level, so the pmos cells copy
* the nmos cells' current and the park node carries little of either.
Ntrim_feed trim_n icp_ref trim_feed_source vdd pmos_lvt l=42n nfin=1 m=128 $ 2 uA
Rtrim_feed vdd trim_feed_source {50k*res_scale} $ 0.1 V
Ntrim_n_cas trim_n ncas trim_n_d vss nmos_slvt l=42n nfin=1 m=8 $ 0.25 uA/fin, holds trim_n_d near 0.2 V
Ntrim_n trim_n_d trim_n trim_n_source vss nmos_lvt l=42n nfin=1 m=256 $ 7.8 nA/fin, gm/ID 38 (gmid.csv, nmos_lvt tt 42 nm)
Rtrim_n trim_n_source vss {50k*res_scale} $ 0.1 V takes gm/ID from 38 to 7.9
Ntrim_turn_cas trim_p ncas trim_turn_d vss nmos_slvt l=42n nfin=1 m=8 $ matches trim_n_cas
Ntrim_turn trim_turn_d trim_n trim_turn_source vss nmos_lvt l=42n nfin=1 m=256 $ copies trim_n, 2 uA
Rtrim_turn trim_turn_source vss {50k*res_scale} $ 0.1 V
Ntrim_p trim_p trim_p trim_p_source vdd pmos_lvt l=42n nfin=1 m=256 $ 7.8 nA/fin, gm/ID 38 (gmid.csv, pmos_lvt tt 42 nm)
Rtrim_p vdd trim_p_source {50k*res_scale} $ 0.1 V
Ctrim_n trim_n vss {2p*cap_scale} $ the cells' drains kick their gates at each code change, and the bias nodes alone settle in 4 ns
Ctrim_p trim_p vdd {2p*cap_scale} $ as ctrim_n

* Source 1 uA a step into the split node for positive codes
* Each cell always runs: its bit sends it to source_sum or else to the park node, and the sign sends source_sum
* to the split node or else to the park node, so the park node's current moves only by the bleed.
Nsource_cell0 source_d0 trim_p source_cell0_source vdd pmos_lvt l=42n nfin=1 m=128 $ 1 step of 1 uA
Rsource_cell0 vdd source_cell0_source {100k*res_scale} $ 0.1 V
Nsource_on0 source_sum trim0b source_d0 vdd pmos_lvt l=21n nfin=1 m=1 $ on for trim0 high, 1 uA a fin
Nsource_off0 park trim0 source_d0 vdd pmos_lvt l=21n nfin=1 m=1 $ on for trim0 low
Nsource_cell1 source_d1 trim_p source_cell1_source vdd pmos_lvt l=42n nfin=1 m=256 $ 2 steps of 1 uA
Rsource_cell1 vdd source_cell1_source {50k*res_scale} $ 0.1 V
Nsource_on1 source_sum trim1b source_d1 vdd pmos_lvt l=21n nfin=1 m=2 $ on for trim1 high, 1 uA a fin
Nsource_off1 park trim1 source_d1 vdd pmos_lvt l=21n nfin=1 m=2 $ on for trim1 low
Nsource_cell2 source_d2 trim_p source_cell2_source vdd pmos_lvt l=42n nfin=1 m=512 $ 4 steps of 1 uA
Rsource_cell2 vdd source_cell2_source {25k*res_scale} $ 0.1 V
Nsource_on2 source_sum trim2b source_d2 vdd pmos_lvt l=21n nfin=1 m=4 $ on for trim2 high, 1 uA a fin
Nsource_off2 park trim2 source_d2 vdd pmos_lvt l=21n nfin=1 m=4 $ on for trim2 low
Nsource_cell3 source_d3 trim_p source_cell3_source vdd pmos_lvt l=42n nfin=1 m=1024 $ 8 steps of 1 uA
Rsource_cell3 vdd source_cell3_source {12.5k*res_scale} $ 0.1 V
Nsource_on3 source_sum trim3b source_d3 vdd pmos_lvt l=21n nfin=1 m=8 $ on for trim3 high, 1 uA a fin
Nsource_off3 park trim3 source_d3 vdd pmos_lvt l=21n nfin=1 m=8 $ on for trim3 low
Nsource_sign split trim4b source_sum vdd pmos_lvt l=21n nfin=1 m=16 $ on for trim4 high
Nsource_unsigned park trim4 source_sum vdd pmos_lvt l=21n nfin=1 m=16 $ on for trim4 low

* Sink 1 uA a step from the split node for negative codes
Nsink_cell0 sink_d0 trim_n sink_cell0_source vss nmos_lvt l=42n nfin=1 m=128 $ 1 step of 1 uA
Rsink_cell0 sink_cell0_source vss {100k*res_scale} $ 0.1 V
Nsink_on0 sink_sum trim0 sink_d0 vss nmos_lvt l=21n nfin=1 m=1 $ on for trim0 high, 1 uA a fin
Nsink_off0 park trim0b sink_d0 vss nmos_lvt l=21n nfin=1 m=1 $ on for trim0 low
Nsink_cell1 sink_d1 trim_n sink_cell1_source vss nmos_lvt l=42n nfin=1 m=256 $ 2 steps of 1 uA
Rsink_cell1 sink_cell1_source vss {50k*res_scale} $ 0.1 V
Nsink_on1 sink_sum trim1 sink_d1 vss nmos_lvt l=21n nfin=1 m=2 $ on for trim1 high, 1 uA a fin
Nsink_off1 park trim1b sink_d1 vss nmos_lvt l=21n nfin=1 m=2 $ on for trim1 low
Nsink_cell2 sink_d2 trim_n sink_cell2_source vss nmos_lvt l=42n nfin=1 m=512 $ 4 steps of 1 uA
Rsink_cell2 sink_cell2_source vss {25k*res_scale} $ 0.1 V
Nsink_on2 sink_sum trim2 sink_d2 vss nmos_lvt l=21n nfin=1 m=4 $ on for trim2 high, 1 uA a fin
Nsink_off2 park trim2b sink_d2 vss nmos_lvt l=21n nfin=1 m=4 $ on for trim2 low
Nsink_cell3 sink_d3 trim_n sink_cell3_source vss nmos_lvt l=42n nfin=1 m=1024 $ 8 steps of 1 uA
Rsink_cell3 sink_cell3_source vss {12.5k*res_scale} $ 0.1 V
Nsink_on3 sink_sum trim3 sink_d3 vss nmos_lvt l=21n nfin=1 m=8 $ on for trim3 high, 1 uA a fin
Nsink_off3 park trim3b sink_d3 vss nmos_lvt l=21n nfin=1 m=8 $ on for trim3 low
Nsink_sign split trim4b sink_sum vss nmos_lvt l=21n nfin=1 m=16 $ on for trim4 low
Nsink_unsigned park trim4 sink_sum vss nmos_lvt l=21n nfin=1 m=16 $ on for trim4 high

* Split the trim current between vcp and the park node
* The share into vcp is the conductance that the code switches in over the total, code/(code + 339), so a step is
* 1 uA times it, near 0.25% of Icp whatever the code. The share is a ratio of resistors.
Rsplit_park split park {2.95k*res_scale} $ holds the split node within 45 mV of the park node at 15 steps; 5% over 2.8k, to centre the steps between ff and tt
Rshare0 split share0 {1meg*res_scale} $ 1 unit of conductance
Nshare_on0 vcp icp0 share0 vss nmos_slvt l=21n nfin=1 m=1 $ under 0.5% of its resistor
Rshare1 split share1 {500k*res_scale} $ 2 units
Nshare_on1 vcp icp1 share1 vss nmos_slvt l=21n nfin=1 m=1 $ under 1% of its resistor
Rshare2 split share2 {250k*res_scale} $ 4 units
Nshare_on2 vcp icp2 share2 vss nmos_slvt l=21n nfin=1 m=1 $ about 2% of its resistor
Rshare3 split share3 {125k*res_scale} $ 8 units
Nshare_on3 vcp icp3 share3 vss nmos_slvt l=21n nfin=1 m=2 $ about 2% of its resistor
Rshare4 split share4 {62.5k*res_scale} $ 16 units
Nshare_on4 vcp icp4 share4 vss nmos_slvt l=21n nfin=1 m=4 $ about 2% of its resistor
Rshare5 split share5 {31.25k*res_scale} $ 32 units
Nshare_on5 vcp icp5 share5 vss nmos_slvt l=21n nfin=1 m=8 $ about 2% of its resistor

* Hold the park node at vcp
* A 5T follower with 40 uA of tail gives the park node about 1.5 kohm, 3% of the split's vcp side at code 21.
* Its tail has no source resistor and its own diode, since at ss the pair's source sits 0.1 V under vdd.
Npark_feed park_bias mid park_feed_source vss nmos_lvt l=42n nfin=1 m=256 $ 4 uA from mid
Rpark_feed park_feed_source vss {25k*res_scale} $ 0.1 V
Npark_diode park_bias park_bias vdd vdd pmos_lvt l=42n nfin=1 m=32 $ 0.125 uA/fin, 0.215 V (gmid.csv, pmos_lvt tt 42 nm)
Npark_tail park_tail park_bias vdd vdd pmos_lvt l=42n nfin=1 m=320 $ ten times park_diode, 40 uA
Npark_a park_mirror vcp park_tail vdd pmos_lvt l=42n nfin=1 m=512 $ 39 nA/fin, gm/ID 36 (gmid.csv, pmos_lvt tt 42 nm); slvt sat near zero gate drive at ss and lost 17 mV to its drain levels
Npark_b park park park_tail vdd pmos_lvt l=42n nfin=1 m=512 $ matches park_a
Npark_load_a park_mirror park_mirror park_load_a_source vss nmos_lvt l=42n nfin=1 m=1024 $ 19.5 nA/fin diode
Rpark_load_a park_load_a_source vss {10k*res_scale} $ 0.2 V lifts park_mirror near vcp, so both sides of the pair and load see the same drain levels
Npark_load_b park park_mirror park_load_b_source vss nmos_lvt l=42n nfin=1 m=1024 $ matches park_load_a
Rpark_load_b park_load_b_source vss {10k*res_scale} $ matches rpark_load_a
Cpark_load_a park_load_a_source vss {1p*cap_scale} $ bypasses the load's resistor above 80 MHz: degenerated there, the mirror pole near 200 MHz rang the follower
Cpark_load_b park_load_b_source vss {1p*cap_scale} $ matches cpark_load_a
Cpark park vss {0.3p*cap_scale} $ holds the follower's unity gain near 400 MHz, under its mirror pole; with wiring alone it rang at 2.5 GHz

* Load the local nets
Cwire_mid mid vss {cwire}
Cwire_mid_feed_source mid_feed_source vss {cwire}
Cwire_mid_source mid_source vss {cwire}
Cwire_ncas ncas vss {cwire}
Cwire_ncas_feed_source ncas_feed_source vss {cwire}
Cwire_ncas_source ncas_source vss {cwire}
Cwire_pcas pcas vss {cwire}
Cwire_pcas_feed_source pcas_feed_source vss {cwire}
Cwire_pcas_source pcas_source vss {cwire}
Cwire_up_d0 up_d0 vss {cwire}
Cwire_up_s0 up_s0 vss {cwire}
Cwire_up_y up_y vss {cwire}
Cwire_up_d1 up_d1 vss {cwire}
Cwire_up_s1 up_s1 vss {cwire}
Cwire_up_d2 up_d2 vss {cwire}
Cwire_up_s2 up_s2 vss {cwire}
Cwire_up_d3 up_d3 vss {cwire}
Cwire_up_s3 up_s3 vss {cwire}
Cwire_up_d4 up_d4 vss {cwire}
Cwire_up_s4 up_s4 vss {cwire}
Cwire_up_d5 up_d5 vss {cwire}
Cwire_up_s5 up_s5 vss {cwire}
Cwire_up_gate up_gate vss {cwire}
Cwire_upb_gate upb_gate vss {cwire}
Cwire_dummy dummy vss {cwire}
Cwire_dn_gate dn_gate vss {cwire}
Cwire_dnb_gate dnb_gate vss {cwire}
Cwire_dn_x dn_x vss {cwire}
Cwire_dn_d0 dn_d0 vss {cwire}
Cwire_dnbias dnbias vss {cwire}
Cwire_dn_s0 dn_s0 vss {cwire}
Cwire_dn_d1 dn_d1 vss {cwire}
Cwire_dn_s1 dn_s1 vss {cwire}
Cwire_dn_d2 dn_d2 vss {cwire}
Cwire_dn_s2 dn_s2 vss {cwire}
Cwire_dn_d3 dn_d3 vss {cwire}
Cwire_dn_s3 dn_s3 vss {cwire}
Cwire_dn_d4 dn_d4 vss {cwire}
Cwire_dn_s4 dn_s4 vss {cwire}
Cwire_dn_d5 dn_d5 vss {cwire}
Cwire_dn_s5 dn_s5 vss {cwire}
Cwire_dn_fixed_source dn_fixed_source vss {cwire}
Cwire_dn_master_x dn_master_x vss {cwire}
Cwire_dn_master_d dn_master_d vss {cwire}
Cwire_dn_master_source dn_master_source vss {cwire}
Cwire_rep_up_d rep_up_d vss {cwire}
Cwire_rep_up_source rep_up_source vss {cwire}
Cwire_rep_up_y rep_up_y vss {cwire}
Cwire_replica replica vss {cwire}
Cwire_rep_dn_x rep_dn_x vss {cwire}
Cwire_rep_dn_d rep_dn_d vss {cwire}
Cwire_rep_dn_source rep_dn_source vss {cwire}
Cwire_bal_ptail bal_ptail vss {cwire}
Cwire_bal_ptail_source bal_ptail_source vss {cwire}
Cwire_bal_pmirror bal_pmirror vss {cwire}
Cwire_bal_ntail bal_ntail vss {cwire}
Cwire_bal_ntail_source bal_ntail_source vss {cwire}
Cwire_bal_nleft bal_nleft vss {cwire}
Cwire_bal_nright bal_nright vss {cwire}
Cwire_bal_nfold bal_nfold vss {cwire}
Cwire_bal_nfold_top bal_nfold_top vss {cwire}
Cwire_follow_ptail follow_ptail vss {cwire}
Cwire_follow_ptail_source follow_ptail_source vss {cwire}
Cwire_follow_pmirror follow_pmirror vss {cwire}
Cwire_follow_ntail follow_ntail vss {cwire}
Cwire_follow_ntail_source follow_ntail_source vss {cwire}
Cwire_follow_nmirror follow_nmirror vss {cwire}
Cwire_trim_n trim_n vss {cwire}
Cwire_trim_feed_source trim_feed_source vss {cwire}
Cwire_trim_n_source trim_n_source vss {cwire}
Cwire_trim_n_d trim_n_d vss {cwire}
Cwire_trim_turn_d trim_turn_d vss {cwire}
Cwire_trim_p trim_p vss {cwire}
Cwire_trim_turn_source trim_turn_source vss {cwire}
Cwire_trim_p_source trim_p_source vss {cwire}
Cwire_source_d0 source_d0 vss {cwire}
Cwire_source_cell0_source source_cell0_source vss {cwire}
Cwire_source_sum source_sum vss {cwire}
Cwire_park park vss {cwire}
Cwire_source_d1 source_d1 vss {cwire}
Cwire_source_cell1_source source_cell1_source vss {cwire}
Cwire_source_d2 source_d2 vss {cwire}
Cwire_source_cell2_source source_cell2_source vss {cwire}
Cwire_source_d3 source_d3 vss {cwire}
Cwire_source_cell3_source source_cell3_source vss {cwire}
Cwire_split split vss {cwire}
Cwire_sink_d0 sink_d0 vss {cwire}
Cwire_sink_cell0_source sink_cell0_source vss {cwire}
Cwire_sink_sum sink_sum vss {cwire}
Cwire_sink_d1 sink_d1 vss {cwire}
Cwire_sink_cell1_source sink_cell1_source vss {cwire}
Cwire_sink_d2 sink_d2 vss {cwire}
Cwire_sink_cell2_source sink_cell2_source vss {cwire}
Cwire_sink_d3 sink_d3 vss {cwire}
Cwire_sink_cell3_source sink_cell3_source vss {cwire}
Cwire_share0 share0 vss {cwire}
Cwire_share1 share1 vss {cwire}
Cwire_share2 share2 vss {cwire}
Cwire_share3 share3 vss {cwire}
Cwire_share4 share4 vss {cwire}
Cwire_share5 share5 vss {cwire}
Cwire_park_tail park_tail vss {cwire}
Cwire_park_feed_source park_feed_source vss {cwire}
Cwire_park_bias park_bias vss {cwire}
Cwire_park_mirror park_mirror vss {cwire}
Cwire_park_load_a_source park_load_a_source vss {cwire}
Cwire_park_load_b_source park_load_b_source vss {cwire}
.ends pump
