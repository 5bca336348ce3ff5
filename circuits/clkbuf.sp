* Clock buffer
.subckt clkbuf in out vdd vss

* Sense the ring node
Nfirst_down middle in vss vss nmos_lvt l=21n nfin=1 m=15 $ 15 one-fin copies: the first stage's threshold against the ring's slow edge sets the buffer's delay, and 15 copies bring its offset within the buffers' share of a spacing's sigma
Nfirst_up middle in vdd vdd pmos_lvt l=21n nfin=1 m=15 $ 15 one-fin copies, as the pull-down

* Drive the clock tree
Nlast_down out middle vss vss nmos_lvt l=21n nfin=4 m=8 $ 32 fins: 20 fF is about fanout 6, edges near 15 ps (delay.csv, tt)
Nlast_up out middle vdd vdd pmos_lvt l=21n nfin=4 m=8 $ 32 fins, as the pull-down

* Add the wire load
Cwire_middle middle vss {cwire}
.ends clkbuf
