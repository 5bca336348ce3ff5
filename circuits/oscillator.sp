* Oscillator
.subckt oscillator ck0 ck90 ck180 ck270 tap band3 band2 band1 band0 vctrl nbias pbias duty0_4 duty0_3 duty0_2 duty0_1 duty0_0 duty90_4 duty90_3 duty90_2 duty90_1 duty90_0 duty180_4 duty180_3 duty180_2 duty180_1 duty180_0 duty270_4 duty270_3 duty270_2 duty270_1 duty270_0 vdd vss

* Convert vctrl to the starving bias
xconverter vctrl nbias nstarve pstarve vdd vss ring_vi

* Close the ring with a crossed wrap
xstage1 ring4n ring4p ring1p ring1n band3 band2 band1 band0 nstarve pstarve vdd vss ring_stage
xstage2 ring1p ring1n ring2p ring2n band3 band2 band1 band0 nstarve pstarve vdd vss ring_stage
xstage3 ring2p ring2n ring3p ring3n band3 band2 band1 band0 nstarve pstarve vdd vss ring_stage
xstage4 ring3p ring3n ring4p ring4n band3 band2 band1 band0 nstarve pstarve vdd vss ring_stage

* Buffer the four phases
xclock0 ring1p ck0 duty0_4 duty0_3 duty0_2 duty0_1 duty0_0 vdd vss clkbuf
xclock90 ring3p ck90 duty90_4 duty90_3 duty90_2 duty90_1 duty90_0 vdd vss clkbuf
xclock180 ring1n ck180 duty180_4 duty180_3 duty180_2 duty180_1 duty180_0 vdd vss clkbuf
xclock270 ring3n ck270 duty270_4 duty270_3 duty270_2 duty270_1 duty270_0 vdd vss clkbuf

* Tap the divider clock
xtap0 ring1p tap vdd vss tapbuf

* Load the other phases equally
xtap90 ring3p dummy90 vdd vss tapbuf
xtap180 ring1n dummy180 vdd vss tapbuf
xtap270 ring3n dummy270 vdd vss tapbuf
Ndummy90_down load90 dummy90 vss vss nmos_rvt l=21n nfin=4 $ same clock input as the divider
Ndummy90_up load90 dummy90 vdd vdd pmos_rvt l=21n nfin=4 $ same clock input as the divider
Ndummy180_down load180 dummy180 vss vss nmos_rvt l=21n nfin=4 $ same clock input as the divider
Ndummy180_up load180 dummy180 vdd vdd pmos_rvt l=21n nfin=4 $ same clock input as the divider
Ndummy270_down load270 dummy270 vss vss nmos_rvt l=21n nfin=4 $ same clock input as the divider
Ndummy270_up load270 dummy270 vdd vdd pmos_rvt l=21n nfin=4 $ same clock input as the divider

* Load each dummy like the divider's first node and route
* Keep the 2 fF route and the 1 fF node, since bare gate loads here are too stiff for trap integration at 10 ps steps and stall the run.
Croute90 dummy90 vss {2f*cap_scale}
Croute180 dummy180 vss {2f*cap_scale}
Croute270 dummy270 vss {2f*cap_scale}
Cdummy90 load90 vss {1f*cap_scale}
Cdummy180 load180 vss {1f*cap_scale}
Cdummy270 load270 vss {1f*cap_scale}

* Add the wire loads
Cwire_nstarve nstarve vss {cwire}
Cwire_pstarve pstarve vss {cwire}
Cwire_ring1p ring1p vss {cwire}
Cwire_ring1n ring1n vss {cwire}
Cwire_ring2p ring2p vss {cwire}
Cwire_ring2n ring2n vss {cwire}
Cwire_ring3p ring3p vss {cwire}
Cwire_ring3n ring3n vss {cwire}
Cwire_ring4p ring4p vss {cwire}
Cwire_ring4n ring4n vss {cwire}
Cwire_dummy90 dummy90 vss {cwire}
Cwire_dummy180 dummy180 vss {cwire}
Cwire_dummy270 dummy270 vss {cwire}
Cwire_load90 load90 vss {cwire}
Cwire_load180 load180 vss {cwire}
Cwire_load270 load270 vss {cwire}
.ends oscillator
