* alcmash analog top level
.subckt alcmash ref ck0 ck90 ck180 ck270 divout r4 r3 r2 r1 r0 band3 band2 band1 band0
+ icp5 icp4 icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0 bias_enable detector_enable pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 preset
+ duty0_4 duty0_3 duty0_2 duty0_1 duty0_0 duty90_4 duty90_3 duty90_2 duty90_1 duty90_0 duty180_4 duty180_3 duty180_2 duty180_1 duty180_0 duty270_4 duty270_3 duty270_2 duty270_1 duty270_0 dcc_enable sign0 sign90 sign180 sign270 vcp vctrl vdd vss

* Bias the loop
xbias vdd vss bias_enable pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 nbias pbias icp_ref vpreset bias

* Buffer both detector inputs alike
xrefbuf ref refbuf_out vdd vss inbuf
xdivbuf divout divbuf_out vdd vss inbuf

* Compare phases and pump
xpfd refbuf_out divbuf_out detector_enable up upb dn dnb bbpd vdd vss pfd
xpump up upb dn dnb pump_out icp5 icp4 icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0 icp_ref vdd vss pump
xfilter vcp vctrl preset vpreset vdd vss filter

* Read the pump current
* This 0 V source is a wire in the design. Benches read the pump's charge through it.
Vpump_current pump_out vcp 0

* Oscillate and divide
xoscillator ck0 ck90 ck180 ck270 tap band3 band2 band1 band0 vctrl nbias pbias
+ duty0_4 duty0_3 duty0_2 duty0_1 duty0_0 duty90_4 duty90_3 duty90_2 duty90_1 duty90_0 duty180_4 duty180_3 duty180_2 duty180_1 duty180_0 duty270_4 duty270_3 duty270_2 duty270_1 duty270_0 vdd vss oscillator
xdivider tap divout r4 r3 r2 r1 r0 vdd vss divider

* Sense each phase's duty on the reference
xsense0 ck0 refbuf_out dcc_enable sign0 vdd vss dcc_sense
xsense90 ck90 refbuf_out dcc_enable sign90 vdd vss dcc_sense
xsense180 ck180 refbuf_out dcc_enable sign180 vdd vss dcc_sense
xsense270 ck270 refbuf_out dcc_enable sign270 vdd vss dcc_sense

* Load the divided path as the senses load the reference
* The senses' four one-fin inverters equal the first stages of two input buffers, so the detector's two inputs
* keep equal delays.
xsense_load1 divbuf_out sense_load1 vdd vss inbuf
xsense_load2 divbuf_out sense_load2 vdd vss inbuf

* Load the nets between blocks
Cwire_nbias nbias vss {cwire}
Cwire_pbias pbias vss {cwire}
Cwire_icp_ref icp_ref vss {cwire}
Cwire_vpreset vpreset vss {cwire}
Cwire_refbuf_out refbuf_out vss {cwire}
Cwire_divbuf_out divbuf_out vss {cwire}
Cwire_up up vss {cwire}
Cwire_upb upb vss {cwire}
Cwire_dn dn vss {cwire}
Cwire_dnb dnb vss {cwire}
Cwire_bbpd bbpd vss {cwire}
Cwire_tap tap vss {cwire}
Cwire_sense_load1 sense_load1 vss {cwire}
Cwire_sense_load2 sense_load2 vss {cwire}
.ends alcmash
