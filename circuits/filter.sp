* Loop filter with preset switch
.subckt filter vcp vctrl preset vpreset vdd vss

* Place the zero and the poles
R1 vcp zero {4.3k*res_scale} $ zero at fc/7
C1 zero vss {78p*cap_scale} $ integrating capacitor
C2 vcp vss {2p*cap_scale} $ C1/39
R3 vcp vctrl {4.3k*res_scale} $ pole near 40 MHz with C3
C3 vctrl vss {0.92p*cap_scale} $ pole near 40 MHz with R3
Cwire_zero zero vss {cwire}

* Invert the preset
Npreset_p presetb preset vdd vdd pmos_rvt l=21n nfin=1 $ static logic, 1 fin
Npreset_n presetb preset vss vss nmos_rvt l=21n nfin=1 $ static logic, 1 fin
Cwire_presetb presetb vss {cwire}

* Hold vcp at vpreset
Nhold_vcp_n vcp preset vpreset vss nmos_slvt l=21n nfin=8 $ mid-rail pass, 0.35 V gate drive
Nhold_vcp_p vcp presetb vpreset vdd pmos_slvt l=21n nfin=8 $ mid-rail pass, 0.35 V gate drive

* Hold the zero node at vpreset
* The zero node gets its own switch because charging C1 through R1 alone takes over 1 us.
Nhold_zero_n zero preset vpreset vss nmos_slvt l=21n nfin=64 $ tens of ohms with the pmos, C1 settles in under 100 ns at ss
Nhold_zero_p zero presetb vpreset vdd pmos_slvt l=21n nfin=64 $ matches hold_zero_n
.ends filter
