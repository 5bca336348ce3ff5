* Tap buffer
.subckt tapbuf in out vdd vss

* Sense the ring node
Nfirst_down middle in vss vss nmos_lvt l=21n nfin=2 m=1 $ 2 fins: smallest load on the ring
Nfirst_up middle in vdd vdd pmos_lvt l=21n nfin=2 m=1 $ 2 fins, as the pull-down

* Drive the divider input
Nlast_down out middle vss vss nmos_lvt l=21n nfin=2 m=2 $ 4 fins: the 8-fin divider clock input is fanout 2 (delay.csv, tt)
Nlast_up out middle vdd vdd pmos_lvt l=21n nfin=2 m=2 $ 4 fins, as the pull-down

* Add the wire load
Cwire_middle middle vss {cwire}
.ends tapbuf
