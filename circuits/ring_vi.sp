* Ring control converter
.subckt ring_vi vctrl nbias nstarve pstarve vdd vss

* Mirror the fixed share from nbias
* Filter its gate, because the bias block's noise reaches every stage through this share, and the fixed share
* carries no loop signal, so its pole can sit far below the loop bandwidth.
* The share settles with a time constant of 20 us after the bias starts, so the band search must wait about 100 us.
Rfixed_filter nbias nbias_filtered {1meg*res_scale} $ pole near 8 kHz with the capacitor; its own noise current falls as 1/(f C) above it
Cfixed_filter nbias_filtered vss {20p*cap_scale} $ pole near 8 kHz, 56 dB below the bias noise at the 5 MHz bandwidth
Nfixed sum nbias_filtered vss vss nmos_rvt l=21n nfin=2 m=16 $ sixteen copies of the 10 uA diode give 160 uA, the share vctrl does not move

* Convert vctrl to the moving share
* Every device and resistor of the converter is four times the first cut, at the same node voltages, because the
* converter's own channel noise reaches every stage and falls as the square root of its current.
Ncontrol sum vctrl degen vss nmos_slvt l=21n nfin=2 m=16 $ 32 fins: 0.25 uA/fin at 0.15 V keeps it conducting at the bottom of the vctrl range (gmid.csv, nmos_slvt tt 21 nm)

* Set kappa with the degeneration
Rdegen degen vss {2.375k*res_scale} $ a quarter of 9.5 kOhm for four times the control device

* Sum both shares in a low diode
Nsum_diode sum sum vdd vdd pmos_slvt l=21n nfin=2 m=40 $ 80 fins at 2 to 3 uA/fin: Vsg near 0.25 V leaves the control device in saturation (gmid.csv, pmos_slvt tt 21 nm)

* Copy the sum to the starving references
Nsum_copy nstarve sum vdd vdd pmos_slvt l=21n nfin=2 m=40 $ matches the sum diode
Nreference_down nstarve nstarve vss vss nmos_lvt l=21n nfin=4 m=16 $ 64 fins against 208 in each stage tail: ratio 3.25
Nreference_copy pstarve nstarve vss vss nmos_lvt l=21n nfin=4 m=16 $ matches the down reference
Nreference_up pstarve pstarve vdd vdd pmos_lvt l=21n nfin=4 m=16 $ 64 fins against 208 in each stage tail: ratio 3.25

* Filter the bias nodes
* Keep these capacitors, since without them the sum and degeneration nodes settle in about 1 ps and stall trap integration at 10 ps steps.
* Each is four times the first cut, so the node time constants stay as they were.
Cfilter_sum sum vss {200f*cap_scale}
Cfilter_degen degen vss {80f*cap_scale}
Cfilter_nstarve nstarve vss {400f*cap_scale}
Cfilter_pstarve pstarve vdd {400f*cap_scale}

* Add the wire loads
Cwire_sum sum vss {cwire}
Cwire_nbias_filtered nbias_filtered vss {cwire}
Cwire_degen degen vss {cwire}
.ends ring_vi
