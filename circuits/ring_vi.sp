* Ring control converter
.subckt ring_vi vctrl nbias nstarve pstarve vdd vss

* Mirror the fixed share from nbias
* Filter its gate, because the bias block's noise reaches every stage through this share, and the fixed share
* carries no loop signal, so its pole can sit far below the loop bandwidth.
* The share settles with a time constant of 20 us after the bias starts, so the band search must wait about 100 us.
Rfixed_filter nbias nbias_filtered {1meg*res_scale} $ pole near 8 kHz with the capacitor; its own noise current falls as 1/(f C) above it
Cfixed_filter nbias_filtered vss {20p*cap_scale} $ pole near 8 kHz, 56 dB below the bias noise at the 5 MHz bandwidth
Nfixed sum nbias_filtered fixed_source vss nmos_rvt l=21n nfin=1 m=128 $ twice the nbias diode at its density for 160 uA, the share vctrl does not move
Rfixed_source fixed_source vss {465*res_scale} $ the nbias diode's drop at twice its current

* Convert vctrl to the moving share
* Every device and resistor of the converter is four times the first cut, at the same node voltages, because the
* converter's own channel noise reaches every stage and falls as the square root of its current.
Ncontrol sum vctrl degen vss nmos_slvt l=21n nfin=1 m=32 $ 32 fins: 0.25 uA/fin at 0.15 V keeps it conducting at the bottom of the vctrl range (gmid.csv, nmos_slvt tt 21 nm)

* Set kappa with the degeneration
Rdegen degen vss {2.375k*res_scale} $ a quarter of 9.5 kOhm for four times the control device

* Sum both shares in a low diode
Nsum_diode sum sum sum_source vdd pmos_slvt l=21n nfin=1 m=160 $ 160 fins at 1 to 2 uA/fin, gm/ID 20 (gmid.csv, pmos_slvt tt 21 nm), 160 copies for matching
Rsum_diode vdd sum_source {90*res_scale} $ 21 mV at mid range takes gm/ID to 14 and keeps sum within 25 mV of its level at 80 fins

* Copy the sum to the down reference
Nsum_copy nstarve sum copy_source vdd pmos_slvt l=21n nfin=1 m=162 $ the sum diode's density, 2 more copies give the level that its drain voltage gave at 80 fins
Rsum_copy vdd copy_source {88.9*res_scale} $ the sum diode's drop
Nreference_down nstarve nstarve vss vss nmos_lvt l=21n nfin=1 m=64 $ 64 fins against 208 in each stage tail: ratio 3.25

* Copy the sum to the up reference through its own mirror
* The up reference has its own copy of the sum, so the down reference's offset does not reach it.
Nsum_mirror mirror sum mirror_source vdd pmos_slvt l=21n nfin=1 m=159 $ the sum diode's density, one copy fewer centres the up current over the corners
Rsum_mirror vdd mirror_source {90.6*res_scale} $ matches rsum_diode
Nmirror_diode mirror mirror mirror_diode_source vss nmos_lvt l=21n nfin=1 m=128 $ 1.8 uA/fin, gm/ID 22 (gmid.csv, nmos_lvt tt 21 nm), 128 copies for matching
Rmirror_diode mirror_diode_source vss {430*res_scale} $ 100 mV takes the mirror's gm/ID from 22 to 7
Nreference_copy pstarve mirror copy_n_source vss nmos_lvt l=21n nfin=1 m=136 $ the mirror diode's density, 8 more copies give the level that the copy from nstarve gave
Rreference_copy copy_n_source vss {405*res_scale} $ the mirror diode's drop
Nreference_up pstarve pstarve vdd vdd pmos_lvt l=21n nfin=1 m=64 $ 64 fins against 208 in each stage tail: ratio 3.25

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
Cwire_fixed_source fixed_source vss {cwire}
Cwire_sum_source sum_source vss {cwire}
Cwire_copy_source copy_source vss {cwire}
Cwire_mirror_source mirror_source vss {cwire}
Cwire_mirror mirror vss {cwire}
Cwire_mirror_diode_source mirror_diode_source vss {cwire}
Cwire_copy_n_source copy_n_source vss {cwire}
.ends ring_vi
