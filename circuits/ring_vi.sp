* Ring control converter
.subckt ring_vi vctrl nbias nstarve pstarve vdd vss

* Copy nbias into a degenerated reference
Nlocal_sink local_p nbias vss vss nmos_rvt l=21n nfin=2 $ copy of the 10 uA nbias diode, about 9.6 uA at its lower drain voltage
Nlocal_diode local_p local_p vdd vdd pmos_rvt l=21n nfin=2 $ 4.8 uA/fin, Vsg near 0.43 V (gmid.csv, pmos_rvt tt 21 nm)
Nlocal_copy fixed_reference local_p vdd vdd pmos_rvt l=21n nfin=2 $ matches the local diode, 0.3 V of drain room above the reference
Nfixed_reference fixed_reference fixed_reference reference_degen vss nmos_slvt l=21n nfin=2 $ 4.8 uA/fin, Vgs near 0.27 V (gmid.csv, nmos_slvt tt 21 nm)
Rfixed_reference reference_degen vss {15k*res_scale} $ 0.14 V of degeneration at 9.6 uA

* Filter the fixed share's gate
* The fixed share carries no loop signal, so its pole can sit far below the loop bandwidth, and the bias block's
* noise and the local reference's reach no stage above it.
* The share settles with a time constant of 20 us after the bias starts, so the band search must wait about 100 us.
Rfixed_filter fixed_reference fixed_gate {1meg*res_scale} $ pole near 8 kHz with the capacitor; its own noise current falls as 1/(f C) above it
Cfixed_filter fixed_gate vss {20p*cap_scale} $ pole near 8 kHz, 56 dB below the reference's noise at the 5 MHz bandwidth

* Draw the fixed share through a degeneration resistor
* nbias falls with temperature, so this share cancels the stages' own rise at a fixed current.
* Its relative current noise is about 4kT/(Vdeg I) against 4kT gamma (gm/ID)/I undegenerated, so 0.13 V of
* degeneration cuts the share's noise power about three times against a plain mirror at gm/ID 14, and the
* resistor adds no flicker.
Nfixed pstarve fixed_gate fixed_degen vss nmos_slvt l=21n nfin=2 m=59 $ 118 fins near the reference's 4.8 uA/fin
Rfixed fixed_degen vss {222*res_scale} $ 0.13 V over 222 Ohm gives 570 uA at tt, the share vctrl does not move, and puts the typical lock point within 4 mV of vpreset; leaves at least 0.16 V across the device at ss at the top of vctrl

* Convert vctrl to the moving share
Ncontrol pstarve vctrl degen vss nmos_slvt l=21n nfin=2 m=55 $ 110 fins: 0.25 uA/fin at 0.15 V keeps it conducting at the bottom of the vctrl range (gmid.csv, nmos_slvt tt 21 nm)

* Set kappa with the degeneration
Rdegen degen vss {691*res_scale} $ 2.375 kOhm times 32/110 fins, the node voltages of the 32-fin control device

* Sink both shares in the up reference
* Both shares are drawn straight from the up reference, so the pstarve rail needs no mirror and the nstarve rail
* one, and each reference is as large as a stage's starving device, so no mirror ratio multiplies its noise.
Nreference_up pstarve pstarve vdd vdd pmos_lvt l=21n nfin=4 m=52 $ 208 fins as in each stage tail: ratio 1

* Copy the up reference to the down reference
Nreference_copy nstarve pstarve vdd vdd pmos_lvt l=21n nfin=4 m=52 $ matches the up reference
Nreference_down nstarve nstarve vss vss nmos_lvt l=21n nfin=4 m=52 $ 208 fins as in each stage tail: ratio 1

* Filter the bias nodes
* Keep these capacitors, since without them the degeneration and rail nodes settle in about 1 ps and stall trap integration at 10 ps steps.
* Each scales with its node's current, so the node time constants stay as they were.
Cfilter_degen degen vss {260f*cap_scale}
Cfilter_fixed_degen fixed_degen vss {260f*cap_scale}
Cfilter_nstarve nstarve vss {1.3p*cap_scale}
Cfilter_pstarve pstarve vdd {1.3p*cap_scale}

* Add the wire loads
Cwire_local_p local_p vss {cwire}
Cwire_fixed_reference fixed_reference vss {cwire}
Cwire_reference_degen reference_degen vss {cwire}
Cwire_fixed_gate fixed_gate vss {cwire}
Cwire_fixed_degen fixed_degen vss {cwire}
Cwire_degen degen vss {cwire}
.ends ring_vi
