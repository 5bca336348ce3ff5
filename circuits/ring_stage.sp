* Ring stage
.subckt ring_stage inp inn outp outn band3 band2 band1 band0 nstarve pstarve vdd vss

* Starve the stage from both rails
* Each starving device's offset moves its own stage's delay, and so one quadrature spacing, by about 0.37 ps/mV.
* The offset falls with the root of the copies, so both are drawn as one-fin copies, at the fins and current density that keep their headroom.
Nstarve_down bottom nstarve vss vss nmos_lvt l=21n nfin=1 m=208 $ 208 one-fin copies at about 3 uA/fin: gm/ID 25 at 0.30 V keeps Vdsat near 0.1 V (gmid.csv, nmos_lvt tt 21 nm), and 208 copies give 1.4 mV of offset sigma, half that of 52 four-fin copies
Nstarve_up top pstarve vdd vdd pmos_lvt l=21n nfin=1 m=208 $ 208 one-fin copies at about 3 uA/fin: gm/ID 17 at 0.30 V keeps Vdsat near 0.1 V (gmid.csv, pmos_lvt tt 21 nm), 208 copies as the pull-down

* Invert each input
Ndrive_pdown outp inp bottom vss nmos_slvt l=21n nfin=4 m=50 $ 200 fins: 16 uA/fin at 0.40 V outruns the 0.6 mA starving current fivefold (gmid.csv, nmos_slvt tt 21 nm)
Ndrive_pup outp inp top vdd pmos_slvt l=21n nfin=4 m=50 $ 200 fins: 12 uA/fin at 0.40 V matches the pull-down (gmid.csv, pmos_slvt tt 21 nm)
Ndrive_ndown outn inn bottom vss nmos_slvt l=21n nfin=4 m=50 $ as the p side
Ndrive_nup outn inn top vdd pmos_slvt l=21n nfin=4 m=50 $ as the p side

* Cross-couple the outputs
Ncouple_pdown outp outn bottom vss nmos_slvt l=21n nfin=4 m=36 $ 0.72 of the drive: breaks the eight-inverter latch yet lets the drive flip it
Ncouple_pup outp outn top vdd pmos_slvt l=21n nfin=4 m=36 $ 0.72 of the drive
Ncouple_ndown outn outp bottom vss nmos_slvt l=21n nfin=4 m=36 $ 0.72 of the drive
Ncouple_nup outn outp top vdd pmos_slvt l=21n nfin=4 m=36 $ 0.72 of the drive

* Invert the band bits
Nselect0_down connect0 band0 vss vss nmos_rvt l=21n nfin=1 $ static gate, minimum size
Nselect0_up connect0 band0 vdd vdd pmos_rvt l=21n nfin=1 $ static gate, minimum size
Nselect1_down connect1 band1 vss vss nmos_rvt l=21n nfin=1 $ static gate, minimum size
Nselect1_up connect1 band1 vdd vdd pmos_rvt l=21n nfin=1 $ static gate, minimum size
Nselect2_down connect2 band2 vss vss nmos_rvt l=21n nfin=1 $ static gate, minimum size
Nselect2_up connect2 band2 vdd vdd pmos_rvt l=21n nfin=1 $ static gate, minimum size
Nselect3_down connect3 band3 vss vss nmos_rvt l=21n nfin=1 $ static gate, minimum size
Nselect3_up connect3 band3 vdd vdd pmos_rvt l=21n nfin=1 $ static gate, minimum size

* Load each output with the fixed capacitor
Cfixed_p outp vss {8f*cap_scale} $ 8 fF, not 10, lifts band 15 by about 4% at ss for the temperature-flat fixed share and band 0 by under 2%
Cfixed_n outn vss {8f*cap_scale} $ as the p side

* Switch the binary bank on outp
Cbank0_p outp plate0_p {6f*cap_scale}
Cbank1_p outp plate1_p {12f*cap_scale}
Cbank2_p outp plate2_p {24f*cap_scale}
Cbank3_p outp plate3_p {48f*cap_scale}
Nswitch0_p plate0_p connect0 vss vss nmos_lvt l=21n nfin=4 m=1 $ 4 fins per 6 fF: 37 uA/fin at 0.70 V (gmid.csv, nmos_lvt tt 21 nm) gives about 2 kOhm, an RC near 12 ps against a 200 ps period
Nswitch1_p plate1_p connect1 vss vss nmos_lvt l=21n nfin=4 m=2 $ scaled with its capacitor
Nswitch2_p plate2_p connect2 vss vss nmos_lvt l=21n nfin=4 m=4 $ scaled with its capacitor
Nswitch3_p plate3_p connect3 vss vss nmos_lvt l=21n nfin=4 m=8 $ scaled with its capacitor

* Switch the binary bank on outn
Cbank0_n outn plate0_n {6f*cap_scale}
Cbank1_n outn plate1_n {12f*cap_scale}
Cbank2_n outn plate2_n {24f*cap_scale}
Cbank3_n outn plate3_n {48f*cap_scale}
Nswitch0_n plate0_n connect0 vss vss nmos_lvt l=21n nfin=4 m=1 $ as the p side
Nswitch1_n plate1_n connect1 vss vss nmos_lvt l=21n nfin=4 m=2 $ as the p side
Nswitch2_n plate2_n connect2 vss vss nmos_lvt l=21n nfin=4 m=4 $ as the p side
Nswitch3_n plate3_n connect3 vss vss nmos_lvt l=21n nfin=4 m=8 $ as the p side

* Add the wire loads
Cwire_top top vss {cwire}
Cwire_bottom bottom vss {cwire}
Cwire_connect0 connect0 vss {cwire}
Cwire_connect1 connect1 vss {cwire}
Cwire_connect2 connect2 vss {cwire}
Cwire_connect3 connect3 vss {cwire}
Cwire_plate0_p plate0_p vss {cwire}
Cwire_plate1_p plate1_p vss {cwire}
Cwire_plate2_p plate2_p vss {cwire}
Cwire_plate3_p plate3_p vss {cwire}
Cwire_plate0_n plate0_n vss {cwire}
Cwire_plate1_n plate1_n vss {cwire}
Cwire_plate2_n plate2_n vss {cwire}
Cwire_plate3_n plate3_n vss {cwire}
.ends ring_stage
