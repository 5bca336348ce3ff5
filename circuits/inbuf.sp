* Detector input buffer

.subckt inbuf in out vdd vss

* Square up the input edge
Nn1 mid in vss vss nmos_rvt l=21n nfin=2 $ 2 fins: FO4 7.3 ps fall (delay.csv, tt 2 fins)
Np1 mid in vdd vdd pmos_rvt l=21n nfin=2 $ 2 fins: FO4 7.8 ps rise (delay.csv, tt 2 fins)
Cwire_mid mid vss {cwire}

* Drive the detector input
Nn2 out mid vss vss nmos_rvt l=21n nfin=4 $ 4 fins: FO4 6.6 ps fall into about 11 fins of clock gates (delay.csv, tt 4 fins)
Np2 out mid vdd vdd pmos_rvt l=21n nfin=4 $ 4 fins: FO4 7.1 ps rise into about 11 fins of clock gates (delay.csv, tt 4 fins)

.ends inbuf
