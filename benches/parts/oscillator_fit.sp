* Fitted oscillator
.subckt oscillator ck0 ck90 ck180 ck270 tap band3 band2 band1 band0 vctrl nbias pbias duty0_4 duty0_3 duty0_2 duty0_1 duty0_0 duty90_4 duty90_3 duty90_2 duty90_1 duty90_0 duty180_4 duty180_3 duty180_2 duty180_1 duty180_0 duty270_4 duty270_3 duty270_2 duty270_1 duty270_0 vdd vss

* Integrate frequency into phase, in cycles
Bphase vss tap I = 1e-9 * (fit_f0 + fit_f1 * (v(vctrl) - fit_v0) + fit_f2 * (v(vctrl) - fit_v0) ** 2 + fit_f3 * (v(vctrl) - fit_v0) ** 3)
Cphase tap vss 1n

* Give the phase node a DC path
* At 1e15 ohms the leak is below 1e-12 of the integrating current, so it moves no edge.
Rphase tap vss 1e15

* Load the control node as the ring does
Cvctrl vctrl vss {fit_cin}

* Park the unused phases
Rck0 ck0 vss 1k
Rck90 ck90 vss 1k
Rck180 ck180 vss 1k
Rck270 ck270 vss 1k
.ends oscillator
