* Ring control converter
.subckt ring_vi vctrl nbias nstarve pstarve vdd vss

* Mirror the fixed share from nbias
Nfixed sum nbias vss vss nmos_rvt l=21n nfin=2 m=4 $ four copies of the 10 uA diode give 40 uA, the share vctrl does not move

* Convert vctrl to the moving share
Ncontrol sum vctrl degen vss nmos_slvt l=21n nfin=2 m=4 $ 8 fins: 0.25 uA/fin at 0.15 V keeps it conducting at the bottom of the vctrl range (gmid.csv, nmos_slvt tt 21 nm)

* Set kappa with the degeneration
Rdegen degen vss {9.5k*res_scale}

* Sum both shares in a low diode
Nsum_diode sum sum vdd vdd pmos_slvt l=21n nfin=2 m=10 $ 20 fins at 2 to 3 uA/fin: Vsg near 0.25 V leaves the control device in saturation (gmid.csv, pmos_slvt tt 21 nm)

* Copy the sum to the starving references
Nsum_copy nstarve sum vdd vdd pmos_slvt l=21n nfin=2 m=10 $ matches the sum diode
Nreference_down nstarve nstarve vss vss nmos_lvt l=21n nfin=4 m=4 $ 16 fins against 208 in each stage tail: ratio 13
Nreference_copy pstarve nstarve vss vss nmos_lvt l=21n nfin=4 m=4 $ matches the down reference
Nreference_up pstarve pstarve vdd vdd pmos_lvt l=21n nfin=4 m=4 $ 16 fins against 208 in each stage tail: ratio 13

* Filter the bias nodes
* Keep these capacitors, since without them the sum and degeneration nodes settle in about 1 ps and stall trap integration at 10 ps steps.
Cfilter_sum sum vss {50f*cap_scale}
Cfilter_degen degen vss {20f*cap_scale}
Cfilter_nstarve nstarve vss {100f*cap_scale}
Cfilter_pstarve pstarve vdd {100f*cap_scale}

* Add the wire loads
Cwire_sum sum vss {cwire}
Cwire_degen degen vss {cwire}
.ends ring_vi
