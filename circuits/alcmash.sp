* alcmash analog top level
.subckt alcmash ref ck0 ck90 ck180 ck270 divout r4 r3 r2 r1 r0 band3 band2 band1 band0
+ icp5 icp4 icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0 bias_enable detector_enable pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 preset vcp vctrl vdd vss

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
xoscillator ck0 ck90 ck180 ck270 tap band3 band2 band1 band0 vctrl nbias pbias vdd vss oscillator
xdivider tap divout r4 r3 r2 r1 r0 vdd vss divider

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
.ends alcmash
