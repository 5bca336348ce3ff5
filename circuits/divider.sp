* Multi-modulus divider

.subckt divider fin fout r4 r3 r2 r1 r0 vdd vss

* Divide the full rate
Xstage1 fin fin2 modin1 modout1 r0 vdd vss div23_tspc

* Divide the lower rates
* Stage 4 takes r4 as its extension input. With r4 low it holds its modulus output high, so stage 3 ends the chain and the ratio is 8 to 15.
Xstage2 fin2 fin3 modin2 modin1 r1 vdd vdd vss div23
Xstage3 fin3 fin4 modin3 modin2 r2 vdd vdd vss div23
Xstage4 fin4 fout4 vdd modin3 r3 r4 vdd vss div23

* Retime the stage 3 modulus output on the input edge
Xretime fin modin2 fout vdd vss retime

* Load the local nets
Cwire_fin2 fin2 vss {cwire}
Cwire_fin3 fin3 vss {cwire}
Cwire_fin4 fin4 vss {cwire}
Cwire_fout4 fout4 vss {cwire}
Cwire_modin1 modin1 vss {cwire}
Cwire_modout1 modout1 vss {cwire}
Cwire_modin2 modin2 vss {cwire}
Cwire_modin3 modin3 vss {cwire}

.ends divider
