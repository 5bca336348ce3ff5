* Output retiming flip-flop

.subckt retime clock data q vdd vss

* Sample the data while the clock is low
Nsample_clock_p sample clock sample_pull vdd pmos_rvt l=21n nfin=1 $ 1 fin: data settles a period ahead, fo4 13.0 ps at ss (delay.csv)
Nsample_p sample_pull data vdd vdd pmos_rvt l=21n nfin=1 $ 1 fin: fo4 13.0 ps at ss (delay.csv)
Nsample_n sample data vss vss nmos_rvt l=21n nfin=1 $ 1 fin: fo4 12.3 ps at ss (delay.csv)

* Precharge while the clock is low
Nprecharge_p precharge clock vdd vdd pmos_rvt l=21n nfin=1 $ 1 fin: 15.1 uA/fin at ss into 0.2 fF (gmid.csv)
Nevaluate_n precharge sample precharge_stack vss nmos_rvt l=21n nfin=3 $ 3 fins: falls 4x faster than the hold node to keep the output glitch small, 20.7 uA/fin at ss (gmid.csv)
Nevaluate_clock precharge_stack clock vss vss nmos_rvt l=21n nfin=3 $ 3 fins: in series with the evaluate device (gmid.csv)

* Hold the output state while the clock is high
Nhold_p q_bar precharge vdd vdd pmos_rvt l=21n nfin=2 $ 2 fins: 15.1 uA/fin at ss, drives the output inverter (gmid.csv)
Nhold_n q_bar precharge q_bar_stack vss nmos_rvt l=21n nfin=1 $ 1 fin: a weak pull-down keeps the output glitch small, fo4 12.3 ps at ss (delay.csv)
Nhold_clock q_bar_stack clock vss vss nmos_rvt l=21n nfin=1 $ 1 fin: in series with the hold device (delay.csv)

* Drive the output
Nq_p q q_bar vdd vdd pmos_rvt l=21n nfin=3 $ 3 fins: drives a 3+3 fin buffer, fo4 10.0 ps at ss (delay.csv)
Nq_n q q_bar vss vss nmos_rvt l=21n nfin=2 $ 2 fins: nmos 20.7 uA/fin against pmos 15.1 at ss (gmid.csv)

* Load the local nets
Cwire_sample_pull sample_pull vss {cwire}
Cwire_sample sample vss {cwire}
Cwire_precharge precharge vss {cwire}
Cwire_precharge_stack precharge_stack vss {cwire}
Cwire_q_bar q_bar vss {cwire}
Cwire_q_bar_stack q_bar_stack vss {cwire}

.ends retime
