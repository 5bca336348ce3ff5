* Divide-by-2/3 cell

.subckt div23 fin fout modin modout p extend vdd vss

* Invert the extension input
* With extend low the cell holds its count low and its modulus output high, so the cell below ends the chain.
Nextend_p extend_bar extend vdd vdd pmos_rvt l=21n nfin=1 $ 1 fin: static input, fo4 13.0 ps at ss (delay.csv)
Nextend_n extend_bar extend vss vss nmos_rvt l=21n nfin=1 $ 1 fin: static input, fo4 12.3 ps at ss (delay.csv)

* Gate the swallow with the program bit
Nswallow_p1 swallow_bar modout vdd vdd pmos_rvt l=21n nfin=1 $ 1 fin: a whole input period of slack, fo4 13.0 ps at ss (delay.csv)
Nswallow_p2 swallow_bar p vdd vdd pmos_rvt l=21n nfin=1 $ 1 fin: static input, fo4 13.0 ps at ss (delay.csv)
Nswallow_n1 swallow_bar modout swallow_stack vss nmos_rvt l=21n nfin=1 $ 1 fin: a whole input period of slack, fo4 12.3 ps at ss (delay.csv)
Nswallow_n2 swallow_stack p vss vss nmos_rvt l=21n nfin=1 $ 1 fin: static input, fo4 12.3 ps at ss (delay.csv)

* Sample the next count state while fin is low
* Put the clock device next to the sample node, so that no inner node of the pull-up shares its charge into it while fin is high.
Ncount_clock_p count_sample fin count_pull vdd pmos_rvt l=21n nfin=1 $ 1 fin: half of 364 ps to settle, fo4 13.0 ps at ss (delay.csv)
Ncount_bar_p count_pull count_bar vdd vdd pmos_rvt l=21n nfin=1 $ 1 fin: toggle feedback, fo4 13.0 ps at ss (delay.csv)
Ncount_swallow_p count_pull swallow_bar vdd vdd pmos_rvt l=21n nfin=1 $ 1 fin: as the feedback branch (delay.csv)
Ncount_extend_p count_pull extend vdd vdd pmos_rvt l=21n nfin=1 $ 1 fin: static input (delay.csv)
Ncount_bar_n count_sample count_bar count_sample_stack1 vss nmos_rvt l=21n nfin=2 $ 2 fins: three in series, fo4 10.0 ps at ss (delay.csv)
Ncount_swallow_n count_sample_stack1 swallow_bar count_sample_stack2 vss nmos_rvt l=21n nfin=2 $ 2 fins: three in series (delay.csv)
Ncount_extend_n count_sample_stack2 extend vss vss nmos_rvt l=21n nfin=2 $ 2 fins: three in series (delay.csv)

* Precharge while fin is low
Ncount_precharge_p count_precharge fin vdd vdd pmos_rvt l=21n nfin=1 $ 1 fin: weak precharge lets the evaluate stack win on a slow clock (gmid.csv)
Ncount_evaluate_n count_precharge count_sample count_precharge_stack vss nmos_rvt l=21n nfin=3 $ 3 fins: falls 3x faster than the hold node to keep the output glitch small, 20.7 uA/fin at ss (gmid.csv)
Ncount_evaluate_clock count_precharge_stack fin vss vss nmos_rvt l=21n nfin=3 $ 3 fins: in series with the evaluate device (gmid.csv)

* Hold the count state while fin is high
Ncount_hold_p count_bar count_precharge vdd vdd pmos_rvt l=21n nfin=2 $ 2 fins: 15.1 uA/fin at ss, drives the output inverter (gmid.csv)
Ncount_hold_n count_bar count_precharge count_bar_stack vss nmos_rvt l=21n nfin=2 $ 2 fins: two in series, fo4 10.0 ps at ss (delay.csv)
Ncount_hold_clock count_bar_stack fin vss vss nmos_rvt l=21n nfin=2 $ 2 fins: two in series, fo4 10.0 ps at ss (delay.csv)

* Buffer the count state to the next cell
Nfout_p fout count_bar vdd vdd pmos_rvt l=21n nfin=3 $ 3 fins: sharp edges into the next cell clock, 15.1 uA/fin at ss (gmid.csv)
Nfout_n fout count_bar vss vss nmos_rvt l=21n nfin=2 $ 2 fins: nmos 20.7 uA/fin against pmos 15.1 at ss (gmid.csv)

* Sample the modulus state while fin is low
Nmod_clock_p mod_sample fin mod_pull vdd pmos_rvt l=21n nfin=1 $ 1 fin: a whole input period of slack, fo4 13.0 ps at ss (delay.csv)
Nmod_fout_p mod_pull fout mod_pull2 vdd pmos_rvt l=21n nfin=1 $ 1 fin: a whole input period of slack (delay.csv)
Nmod_modin_p mod_pull modin mod_pull2 vdd pmos_rvt l=21n nfin=1 $ 1 fin: a whole input period of slack (delay.csv)
Nmod_extend_p mod_pull2 extend_bar vdd vdd pmos_rvt l=21n nfin=1 $ 1 fin: static input (delay.csv)
Nmod_fout_n mod_sample fout mod_sample_stack vss nmos_rvt l=21n nfin=1 $ 1 fin: a whole input period of slack, fo4 12.3 ps at ss (delay.csv)
Nmod_modin_n mod_sample_stack modin vss vss nmos_rvt l=21n nfin=1 $ 1 fin: a whole input period of slack (delay.csv)
Nmod_extend_n mod_sample extend_bar vss vss nmos_rvt l=21n nfin=1 $ 1 fin: static input (delay.csv)

* Precharge the modulus stage while fin is low
Nmod_precharge_p mod_precharge fin vdd vdd pmos_rvt l=21n nfin=1 $ 1 fin: weak precharge lets the evaluate stack win (gmid.csv)
Nmod_evaluate_n mod_precharge mod_sample mod_precharge_stack vss nmos_rvt l=21n nfin=3 $ 3 fins: falls 6x faster than the hold node to keep the output glitch small (gmid.csv)
Nmod_evaluate_clock mod_precharge_stack fin vss vss nmos_rvt l=21n nfin=3 $ 3 fins: in series with the evaluate device (gmid.csv)

* Hold the modulus state while fin is high
Nmod_hold_p mod_bar mod_precharge vdd vdd pmos_rvt l=21n nfin=1 $ 1 fin: 15.1 uA/fin at ss into one inverter (gmid.csv)
Nmod_hold_n mod_bar mod_precharge mod_bar_stack vss nmos_rvt l=21n nfin=1 $ 1 fin: fo4 12.3 ps at ss (delay.csv)
Nmod_hold_clock mod_bar_stack fin vss vss nmos_rvt l=21n nfin=1 $ 1 fin: fo4 12.3 ps at ss (delay.csv)

* Buffer the modulus state
Nmodout_p modout mod_bar vdd vdd pmos_rvt l=21n nfin=2 $ 2 fins: drives the lower cell and the retimer, fo4 10.7 ps at ss (delay.csv)
Nmodout_n modout mod_bar vss vss nmos_rvt l=21n nfin=2 $ 2 fins: fo4 10.0 ps at ss (delay.csv)

* Load the local nets
Cwire_extend_bar extend_bar vss {cwire}
Cwire_swallow_bar swallow_bar vss {cwire}
Cwire_swallow_stack swallow_stack vss {cwire}
Cwire_count_pull count_pull vss {cwire}
Cwire_count_sample count_sample vss {cwire}
Cwire_count_sample_stack1 count_sample_stack1 vss {cwire}
Cwire_count_sample_stack2 count_sample_stack2 vss {cwire}
Cwire_count_precharge count_precharge vss {cwire}
Cwire_count_precharge_stack count_precharge_stack vss {cwire}
Cwire_count_bar count_bar vss {cwire}
Cwire_count_bar_stack count_bar_stack vss {cwire}
Cwire_mod_pull mod_pull vss {cwire}
Cwire_mod_pull2 mod_pull2 vss {cwire}
Cwire_mod_sample mod_sample vss {cwire}
Cwire_mod_sample_stack mod_sample_stack vss {cwire}
Cwire_mod_precharge mod_precharge vss {cwire}
Cwire_mod_precharge_stack mod_precharge_stack vss {cwire}
Cwire_mod_bar mod_bar vss {cwire}
Cwire_mod_bar_stack mod_bar_stack vss {cwire}

.ends div23
