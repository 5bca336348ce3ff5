* Phase detector bench
.include ../circuits/inbuf.sp
.include ../circuits/pfd.sp
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm

.param vdd=0.7 res_scale=1 cap_scale=1 cwire=0.15f
.param offset=0 enable=1 start=0.3n

* Supply the cells and the drivers apart
Vsupply vdd 0 {vdd}
Vdrive drive 0 {vdd}

* Make the reference clock edges
* Load each driver with 1 fF of route, which gives input edges of about 23 ps (20 to 80 %) at tt and 40 ps at ss.
Vref_source ref_source 0 pulse({vdd} 0 {start} 15p 15p {2n-15p} 4n)
Nn_ref_driver ref ref_source 0 0 nmos_rvt l=21n nfin=1 $ 1 fin: slow edge like a logic output
Np_ref_driver ref ref_source drive drive pmos_rvt l=21n nfin=1 $ 1 fin: slow edge like a logic output
Croute_ref ref 0 1f

* Shift the divider clock by the offset
* Keep the divider output high for only 0.8 ns, the shortest the divider makes, so that the flops must hold past its falling edge.
Vdiv_source div_source 0 pulse({vdd} 0 {start+offset} 15p 15p {0.8n-15p} 4n)
Nn_div_driver divout div_source 0 0 nmos_rvt l=21n nfin=1 $ 1 fin: slow edge like a logic output
Np_div_driver divout div_source drive drive pmos_rvt l=21n nfin=1 $ 1 fin: slow edge like a logic output
Croute_divout divout 0 1f

* Drive the enable like a logic output
* Start every run enabled and take en low at 0.1 ns, before the first edge at 0.3 ns, because with en low from the start
* the DC point leaves four more nodes between two off devices and Newton diverged to NaN at ss, 0.665 V and -40 C.
Venable_source enable_source 0 pwl(0 0 0.1n 0 0.115n {vdd*(1-enable)})
Nn_enable_driver en enable_source 0 0 nmos_rvt l=21n nfin=1 $ 1 fin: logic output
Np_enable_driver en enable_source drive drive pmos_rvt l=21n nfin=1 $ 1 fin: logic output

* Buffer both paths and detect
xrefbuf ref refbuf_out vdd 0 inbuf
xdivbuf divout divbuf_out vdd 0 inbuf
xpfd refbuf_out divbuf_out en up upb dn dnb bbpd vdd 0 pfd
Cwire_refbuf_out refbuf_out 0 {cwire}
Cwire_divbuf_out divbuf_out 0 {cwire}

* Load the pump switch gates
Cload_up up 0 1f
Cload_upb upb 0 1f
Cload_dn dn 0 1f
Cload_dnb dnb 0 1f
Cload_bbpd bbpd 0 0.5f

* Shunt every node with 100 Gohm, allow more DC iterations and hint the enable level, because the stacked and dynamic nodes leave the DC point singular at -40 C. The shunt moves a dynamic node by under 50 mV in a half period.
.options method=trap rshunt=1e11 itl1=1000
.nodeset v(en)={vdd}

.control
let dead_zone_errors = 0
let bbpd_errors = 0
let enable_errors = 0
let hold_errors = 0
let reset_pulse = -1
let delay_to_up = -1
let skew_worst = -1
let power_uw = -1

* Sweep the div phase against ref
* Put div 1.5 ns early first, which checks that the down flop holds after div falls. Start ref 2 ns later there, so that a div edge comes first.
foreach offset_ps -1500 -100 -20 -5 0 5 20 100
  echo "running offset $offset_ps ps"
  alterparam offset = {$offset_ps*1e-12}
  alterparam enable = 1
  if $offset_ps = -1500
    alterparam start = 2.3n
    let first_edge = 2.3n
    set cycle_list = ( 1 )
    let cycle_count = 1
  else
    alterparam start = 0.3n
    let first_edge = 0.3n
    set cycle_list = ( 1 2 )
    let cycle_count = 2
  end
  reset
  * A largest step of 2 ps gave the same error counts and widths within 0.1 ps of 1 ps at tt, ss and ff, at 56% of the time.
  tran 0.5p 8.7n 0 2p
  let half = v(vdd)[0]/2
  let up_sum = 0
  let dn_sum = 0
  let bbpd_wrong = 0

  * Measure the cycles after the first
  foreach cycle $cycle_list
    let start_time = first_edge + $cycle*4n - 2n
    let up_width = -1
    meas tran up_width trig v(up) val=$&half rise=1 td=$&start_time targ v(up) val=$&half fall=1 td=$&start_time
    let dn_width = -1
    meas tran dn_width trig v(dn) val=$&half rise=1 td=$&start_time targ v(dn) val=$&half fall=1 td=$&start_time
    let sample_time = start_time + 2.3n
    let bbpd_level = -1
    meas tran bbpd_level find v(bbpd) at=$&sample_time
    if up_width < 0 or dn_width < 0 or bbpd_level < 0
      echo "measure failed at offset $offset_ps ps, cycle $cycle"
      quit 1
    end
    let up_sum = up_sum + up_width
    let dn_sum = dn_sum + dn_width
    if $offset_ps < 0 and bbpd_level < half
      let bbpd_wrong = 1
    end
    if $offset_ps > 0 and bbpd_level > half
      let bbpd_wrong = 1
    end
  end

  * Compare the charge with the offset
  let up_mean_ps = up_sum/cycle_count*1e12
  let dn_mean_ps = dn_sum/cycle_count*1e12
  let difference_ps = up_mean_ps - dn_mean_ps
  let error_ps = difference_ps - $offset_ps
  echo "offset $offset_ps ps: up $&up_mean_ps ps, dn $&dn_mean_ps ps, up-dn $&difference_ps ps, bbpd $&bbpd_level V"
  if $offset_ps = -1500
    if abs(error_ps) > 3
      let hold_errors = 1
    end
  else
    if abs(error_ps) > 3 or difference_ps*$offset_ps < 0
      let dead_zone_errors = dead_zone_errors + 1
    end
    let bbpd_errors = bbpd_errors + bbpd_wrong
  end

  * Time the edges and the power when aligned
  if $offset_ps = 0
    let reset_pulse = (up_mean_ps + dn_mean_ps)/2
    let edge_start = 4.3n - 1n
    let input_rise = -1
    meas tran input_rise when v(ref)=$&half rise=1 td=$&edge_start
    let up_rise = -1
    meas tran up_rise when v(up)=$&half rise=1 td=$&edge_start
    let up_fall = -1
    meas tran up_fall when v(up)=$&half fall=1 td=$&edge_start
    let upb_fall = -1
    meas tran upb_fall when v(upb)=$&half fall=1 td=$&edge_start
    let upb_rise = -1
    meas tran upb_rise when v(upb)=$&half rise=1 td=$&edge_start
    let dn_rise = -1
    meas tran dn_rise when v(dn)=$&half rise=1 td=$&edge_start
    let dn_fall = -1
    meas tran dn_fall when v(dn)=$&half fall=1 td=$&edge_start
    let dnb_fall = -1
    meas tran dnb_fall when v(dnb)=$&half fall=1 td=$&edge_start
    let dnb_rise = -1
    meas tran dnb_rise when v(dnb)=$&half rise=1 td=$&edge_start
    let supply_current = 1
    meas tran supply_current avg i(vsupply) from=4.3n to=8.3n
    if input_rise < 0 or up_rise < 0 or up_fall < 0 or upb_fall < 0 or upb_rise < 0 or dn_rise < 0 or dn_fall < 0 or dnb_fall < 0 or dnb_rise < 0 or supply_current > 0
      echo "measure failed on the aligned edges"
      quit 1
    end
    let delay_to_up = (up_rise - input_rise)*1e12
    let skews = abs(vector(4))
    let skews[0] = abs(upb_fall - up_rise)*1e12
    let skews[1] = abs(upb_rise - up_fall)*1e12
    let skews[2] = abs(dnb_fall - dn_rise)*1e12
    let skews[3] = abs(dnb_rise - dn_fall)*1e12
    let skew_worst = vecmax(skews)
    let power_uw = -supply_current*v(vdd)[0]*1e6
  end
end

* Hold the detector disabled
echo "running with enable low"
alterparam offset = 20p
alterparam start = 0.3n
alterparam enable = 0
reset
tran 0.5p 5n 0 1p
let half = v(vdd)[0]/2
let up_peak = -1
meas tran up_peak max v(up)
let dn_peak = -1
meas tran dn_peak max v(dn)
if up_peak < 0 or dn_peak < 0
  echo "measure failed with enable low"
  quit 1
end
if up_peak > half or dn_peak > half
  let enable_errors = 1
end

echo "reset_pulse_ps = $&reset_pulse"
echo "dead_zone_errors = $&dead_zone_errors"
echo "bbpd_errors = $&bbpd_errors"
echo "enable_errors = $&enable_errors"
echo "hold_errors = $&hold_errors"
echo "delay_to_up_ps = $&delay_to_up"
echo "skew_worst_ps = $&skew_worst"
echo "power_uw = $&power_uw"
quit 0
.endc
.end
